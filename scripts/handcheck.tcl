# handcheck.tcl: hold each hand figure of a block's hand analysis to its
# typical simulation (sourced by blocks/*/hand.tcl). A hand figure more than a
# factor of 2 off its simulation (6 dB for a dB figure, 10 degrees for a phase
# margin: the brief's one allowed revision) says the hand analysis the limits
# came from is wrong, and the test <block>.hand fails.
#   hand_hold NAME UNIT HAND SIM   (SIM not a number: not compared)
#   hand_verdict                   prints the verdict; exits 1 on a miss or when nothing was compared
set ::hand_held {}
proc hand_hold {name unit hand sim} {
    if {![string is double -strict $hand] || ![string is double -strict $sim]} return
    switch -- $unit {
        dB      { set ok [expr {abs($hand - $sim) <= 6.0}];  set how "6 dB" }
        deg     { set ok [expr {abs($hand - $sim) <= 10.0}]; set how "10 deg" }
        default {
            set ok [expr {$hand * $sim > 0 && abs($hand / $sim) >= 0.5 && abs($hand / $sim) <= 2.0}]
            set how "a factor of 2"
        }
    }
    lappend ::hand_held [list $name $unit $hand $sim $ok $how]
}
proc hand_verdict {} {
    set bad 0
    foreach h $::hand_held {
        lassign $h name unit hand sim ok how
        if {!$ok} { incr bad; puts "hand FAIL: $name: hand [format %.4g $hand] $unit, simulated [format %.4g $sim]: more than $how apart" }
    }
    if {![llength $::hand_held]} { puts "hand FAIL: no simulated figure to hold the hand analysis against (run make sim first)"; exit 1 }
    if {$bad} { exit 1 }
    puts "hand PASS: [llength $::hand_held] hand figures each within a factor of 2 (6 dB, 10 deg) of the typical simulation"
}
