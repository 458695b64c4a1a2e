# hand.tcl: hand analysis of ota2 (the two-stage Miller OTA that was obuf's
# small form), from the sizes in the netlist.
# Predicts bias current, branch currents, gm, poles, zero, GBW, PM, DC gain,
# swing and offset sigma, and prints them beside the simulated figures when a
# results file is given; then the extremes over PVT that spec.tcl's limits
# rest on.
#
#   tclsh hand.tcl [-netlist netlist/ota2.spice] [-results runs/ota2/sim/sch/tt/results.txt]
#
# Device model: EKV-style gm/Id of the inversion coefficient,
#   gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC))),  IC = Id / (Is * W/L),
# with n, Is and the Early voltage per um of L read off a tt, 27 C,
# |Vds| = 1.65 V sweep of 10 um devices (gm/Id of 28.8 and 25 in weak inversion
# give n; gm/Id at 5-20 uA gives Is). Mismatch from the kit's *_mismatch
# sections (A_Vt 7.0 mV.um n, 4.5 mV.um p per device).

set here [file dirname [file normalize [info script]]]
array set opt [list -netlist [file join $here netlist ota2.spice] -results ""]
foreach {k v} $argv { set opt($k) $v }

set UT 0.02585
set dev {
    n {n 1.34 Is 0.28e-6 VAum 11.0 Avt 7.0e-3}
    p {n 1.54 Is 0.115e-6 VAum 90.0 Avt 4.5e-3}
}
# Early voltage of the short (0.5 um) PMOS sources; far below 90 V/um x 0.5 um
set VA_p_short 25.0
set VDD 3.3
set RL 2e3
set CL 20e-12
set rsh_rppd 260.0
set cmim_area 1.5e-3 ;# F/m^2 = 1.5 fF/um^2
set cmim_peri 0.19e-9 ;# F/m  = 0.19 fF/um

# ---- read the sizes from the netlist ----
source [file join $here .. .. scripts netlist.tcl]
foreach {name p} [netlist_sizes $opt(-netlist)] { set size($name) $p }
proc wl {name} { expr {[dict get $::size($name) w] / [dict get $::size($name) l]} }
proc L {name}  { dict get $::size($name) l }

proc gmid {type id wl} {
    set d [dict get $::dev $type]
    set ic [expr {$id / ([dict get $d Is] * $wl)}]
    return [expr {2.0 / ([dict get $d n] * $::UT * (1 + sqrt(1 + 4*$ic)))}]
}
# EKV pinch-off voltage over UT for an inversion coefficient (inverse of
# IC = ln^2(1 + e^(v/2))); differences of it give Vgs differences.
proc vp {ic} { expr {2.0 * log(exp(sqrt($ic)) - 1.0)} }

# ---- bias: beta multiplier, MB2 = K x MB1, I R = n UT (v(IC1) - v(IC2)) ----
set R [expr {$rsh_rppd * [dict get $size(RB) l] / [dict get $size(RB) w]}]
set nn [dict get $dev n n]
set Isn [dict get $dev n Is]
set lo 1e-8; set hi 1e-3
for {set i 0} {$i < 100} {incr i} {
    set ib [expr {sqrt($lo * $hi)}]
    set dv [expr {$nn * $UT * ([vp [expr {$ib/($Isn*[wl MB1])}]] - [vp [expr {$ib/($Isn*[wl MB2])}]])}]
    if {$ib * $R > $dv} { set hi $ib } else { set lo $ib }
}
# PMOS mirror ratios from the unit MB4
set k_tail [expr {[wl MP5] / [wl MB4]}]
set k_2    [expr {[wl MP6] / [wl MB4]}]
set i_tail [expr {$k_tail * $ib}]
set i_2    [expr {$k_2 * $ib}]
set i_su 0.9e-6 ;# start-up leg: a 0.5/50 PMOS fully on
set iq [expr {2*$ib + $i_tail + $i_2 + $i_su}]

# ---- small signal ----
set gm1 [expr {[gmid p [expr {$i_tail/2}] [wl MP2]] * $i_tail/2}]
set gm3 [expr {[gmid n [expr {$i_tail/2}] [wl MN3]] * $i_tail/2}]
set gm2 [expr {[gmid n $i_2 [wl MN7]] * $i_2}]
set ro2 [expr {[dict get $dev p VAum] * [L MP2]*1e6 / ($i_tail/2)}]
set ro4 [expr {[dict get $dev n VAum] * [L MN4]*1e6 / ($i_tail/2)}]
set ro7 [expr {[dict get $dev n VAum] * [L MN7]*1e6 / $i_2}]
set ro6 [expr {$VA_p_short / $i_2}]
proc par {args} { set g 0; foreach r $args { set g [expr {$g + 1.0/$r}] }; expr {1.0/$g} }
set a1 [expr {$gm1 * [par $ro2 $ro4]}]
set r2 [par $RL $ro6 $ro7]
set a2 [expr {$gm2 * $r2}]
set a0_db [expr {20*log10($a1*$a2)}]
set cw [dict get $size(CC) w]; set cl [dict get $size(CC) l]
set Cc [expr {$cmim_area*$cw*$cl + $cmim_peri*2*($cw+$cl)}]
set Rz [expr {$rsh_rppd * [dict get $size(RZ) l] / [dict get $size(RZ) w]}]
set pi 3.14159265358979
set gbw0 [expr {$gm1 / (2*$pi*$Cc)}]
# The 2 kohm load keeps the second-stage gain A2 low, so Cc is multiplied by
# (1 + A2), not by A2: the gain-bandwidth is gm1/Cc x A2/(1 + A2).
set gbw [expr {$gbw0 * $a2/(1 + $a2)}]
set p1  [expr {$gbw / ($a1*$a2)}]
set p2  [expr {($gm2 + 1.0/$r2) / (2*$pi*$CL)}]
# zero of Cc with Rz: 1/(Cc (1/gm2 - Rz)); Rz > 1/gm2 puts it in the left half plane
set z [expr {1.0 / (2*$pi*$Cc*($Rz - 1.0/$gm2))}]
# crossover of T = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), by bisection on log f
proc tmag {f} {
    global a1 a2 p1 p2 z
    expr {$a1*$a2*sqrt(1+pow($f/$z,2)) / (sqrt(1+pow($f/$p1,2))*sqrt(1+pow($f/$p2,2)))}
}
set flo $p1; set fhi 1e10
for {set i 0} {$i < 100} {incr i} {
    set fc [expr {sqrt($flo*$fhi)}]
    if {[tmag $fc] > 1} { set flo $fc } else { set fhi $fc }
}
set pm [expr {180 - (atan($fc/$p1) + atan($fc/$p2) - atan($fc/$z))*180/$pi}]

# swing: the class-A output sources at most I(MP6) into RL
set vhi [expr {min($VDD/2 + $i_2*$RL, $VDD - 0.2)}]
set swing_hi [expr {($VDD - $vhi)*1e3}]
# sinks through MN7 in triode (~2.2 kohm.um at Vgs 3 V) against RL
set ron7 [expr {3.0e3 / ([dict get $size(MN7) w]*1e6)}]
set swing_lo [expr {$VDD/2 * $ron7/($ron7 + $RL) * 1e3}]
set swing [expr {max($swing_hi, $swing_lo)}]

# offset sigma: pair plus mirror referred to the input by gm3/gm1
set sp [expr {sqrt(2)*[dict get $dev p Avt]/sqrt([dict get $size(MP1) w]*[dict get $size(MP1) l]*1e12)}]
set sn [expr {sqrt(2)*[dict get $dev n Avt]/sqrt([dict get $size(MN3) w]*[dict get $size(MN3) l]*1e12)}]
set vos [expr {sqrt($sp*$sp + pow($gm3/$gm1*$sn, 2))*1e3}]

# white input noise of pair + mirror (gamma = 2/3 n), flicker not modelled
set kT [expr {1.380649e-23*300}]
set en [expr {sqrt(2*4*$kT*(2.0/3)*1.4/$gm1*(1 + $gm3/$gm1))*1e9}]

# ---- print ----
set sim [dict create]
if {$opt(-results) ne "" && [file exists $opt(-results)]} {
    set f [open $opt(-results)]
    foreach line [split [read $f] \n] {
        if {[llength $line] >= 2} { dict set sim [lindex $line 0] [lindex $line 1] }
    }
    close $f
}
source [file join [file dirname [info script]] .. .. scripts handcheck.tcl]
proc row {what unit value {key ""}} {
    set s [expr {$key ne "" && [dict exists $::sim $key] ? [format %.4g [dict get $::sim $key]] : "-"}]
    puts [format "%-34s %-8s %12.4g %12s" $what $unit $value $s]
    if {$s ne "-"} { hand_hold $what $unit $value [dict get $::sim $key] }
}
puts "ota2 hand analysis (tt, 27 C, VDD 3.3 V) from [file tail $opt(-netlist)]"
puts [format "%-34s %-8s %12s %12s" quantity unit predicted simulated]
row "bias resistor RB"              kohm [expr {$R/1e3}]
row "bias current Ib"               uA   [expr {$ib*1e6}]
row "tail current (MP5)"            uA   [expr {$i_tail*1e6}]
row "second-stage current (MP6)"    uA   [expr {$i_2*1e6}]
row "quiescent current"             uA   [expr {$iq*1e6}] op.iq_ua
row "gm1 input pair (each)"         uS   [expr {$gm1*1e6}]
row "gm2 second stage"              mS   [expr {$gm2*1e3}]
row "first-stage gain"              dB   [expr {20*log10($a1)}]
row "second-stage gain"             dB   [expr {20*log10($a2)}]
row "DC loop gain"                  dB   $a0_db loop.dc_gain_db
row "Miller cap Cc"                 pF   [expr {$Cc*1e12}]
row "nulling resistor Rz"           kohm [expr {$Rz/1e3}]
row "gm1 / 2 pi Cc"                 MHz  [expr {$gbw0/1e6}]
row "GBW (x A2/(1+A2))"             MHz  [expr {$gbw/1e6}]
row "output pole p2"                MHz  [expr {$p2/1e6}]
row "loop crossover"                MHz  [expr {$fc/1e6}] loop.gbw_mhz
row "LHP zero"                      MHz  [expr {$z/1e6}]
row "phase margin"                  deg  $pm loop.pm_deg
row "swing headroom high"           mV   $swing_hi
row "swing headroom low"            mV   $swing_lo
row "offset sigma"                  mV   $vos
row "white input noise"             nV   $en
# extremes over PVT from the typical figures: the basis of spec.tcl's limits
#  iq:  the beta multiplier runs its MB1/MB2 in weak inversion, so Ib = n UT ln(K)/R
#       is PTAT and ~1/R: x 398/300 at 125 C, / 0.9 at res_bcs (rppd -10 %)
#  gbw: ss, 125 C: gm/Id of the pair -20 % at 125 C (flow facts), Cc +10 % at cap_wcs
set iq_max  [expr {$iq * 398.15/300.15 / 0.9}]
set gbw_min [expr {$fc * 0.8 / 1.1}]
puts "extremes over PVT (hand, the basis of the spec limits in spec.tcl):"
row "quiescent current, ff 125 C"   uA   [expr {$iq_max*1e6}]
row "loop crossover, ss 125 C"      MHz  [expr {$gbw_min/1e6}]
puts "note: swing, offset and noise are predictions only: ota2's spec holds iq, gain, GBW, PM, area"
hand_verdict
