# hand_cases.tcl: the hand-analysis gate (scripts/handcheck.tcl) at its limits:
# a hand figure 1.999x and 2.001x its simulation (and 1/1.999, 1/2.001), dB
# figures 5.99 and 6.01 dB apart, phase margins 9.99 and 10.01 deg apart, and a
# sign flipped. No kit needed.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts handcheck.tcl]
set cases {
    {ratio_high_inside  uA 1.999  1 1}   {ratio_high_past  uA 2.001  1 0}
    {ratio_low_inside   uA 0.50025 1 1}  {ratio_low_past   uA 0.49975 1 0}
    {db_inside          dB 85.99 80 1}   {db_past          dB 86.01 80 0}
    {db_below_inside    dB 74.01 80 1}   {db_below_past    dB 73.99 80 0}
    {deg_inside         deg 64.99 55 1}  {deg_past         deg 65.01 55 0}
    {sign_flipped       %/V -1 1 0}
}
set bad 0
foreach c $cases {
    lassign $c name unit hand sim want
    set ::hand_held {}
    hand_hold $name $unit $hand $sim
    set got [lindex $::hand_held 0 4]
    if {$got != $want} { puts "BAD  $name: hand $hand against $sim $unit held [expr {$got ? {within} : {past}}] the limit"; incr bad }
}
puts "hand cases: [llength $cases] run, $bad bad"
exit [expr {$bad ? 1 : 0}]
