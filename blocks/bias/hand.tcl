# hand.tcl: hand analysis of bias (rppd beta multiplier and mirror bank), from
# the sizes in the netlist; prints its predictions beside the typical
# simulation when a results file is given, and the extremes over PVT that
# spec.tcl's limits rest on.
#
#   tclsh hand.tcl [-netlist netlist/bias.spice] [-results runs/bias/sim/sch/tt/results.txt]
#
# Device model: EKV, all regions, source-referred (bulk at the rail):
#   I = Is (W/L) ln^2(1 + e^(v/2)),  v = (VP - VS)/UT,  Is = 2 n muCox UT^2 per square
# n, Is, its temperature exponent and the Early voltage per um of L for the
# L = 4 um devices of this block, read off the kit's models at tt (a 4/4 um
# device at |Vds| = 1.65 V): n from gm/Id at 5 nA (28.0/V at 27 C), Is from
# gm/Id at 5 uA (5.82/V n, 3.26/V p: IC 19.6 and 37), its temperature law from
# gm/Id at 5 uA at -40 and 125 C (6.52 and 4.81/V: Is ~ T^0.97, i.e. mobility
# ~ T^-1.03 rather than the textbook T^-1.5), VA from gds/Id at 5 uA
# (1.3 %/V n, 0.24 %/V p). UT = kT/q; rppd +170 ppm/K (the kit's tc1).
#
# Reference: MN1 and MN2 (K = W/L ratio) share the gate, MN2's source sits on
# R; the PMOS mirror forces equal currents, so
#   I R = UT (v(I / (Is S1)) - v(I / (Is K S1)))      (v: inverse of the EKV law)
# which holds in every region: no threshold, no n (the bulk is at VSS), so
# I depends on UT, Is and R only: the constant-gm property (gm1 ~ 1/R).
# Supply: MP1's and MN2's drains move with VDD (their channel-length
# modulation, VA = VAum x L): MP1 then carries (1 + dV/VA_p) of MP2's current
# and MN2 acts as K (1 + dV/VA_n); solved again at +0.6 V. The outputs add the
# feeding device's own modulation (MP3's for the NMOS bank, MN3's for the PMOS
# bank, whose drains also move with VDD).
# Bank: B, C, D mirror the diode A; compliance ~ EKV saturation voltage
# 2 UT sqrt(IC + 1/4) + 3 UT of one finger; mismatch by Pelgrom (the kit's
# delvto, factuo over sqrt(W L)); gradient: a common centroid cancels a linear
# threshold gradient, a finger moved by d pitches shifts a ratio by
# gm/Id x grad x d x pitch / (fingers of the device).

set here [file dirname [file normalize [info script]]]
array set opt [list -netlist [file join $here netlist bias.spice] -results ""]
foreach {k v} $argv { set opt($k) $v }
source [file join $here layout pattern.tcl]

set k_B 1.380649e-23; set q 1.602177e-19
set dev {
    n {n 1.35 Is 0.255e-6 Tx 0.97 VAum 19.2 kvt 7.0e-3 ku 0.005}
    p {n 1.55 Is 0.085e-6 Tx 0.97 VAum 105.0 kvt 4.5e-3 ku 0.004}
}
set rsh {typ 260.0 wcs 286.0 bcs 234.0}
set tc1_rppd 170e-6

# ---- sizes from the netlist ----
source [file join $here .. .. scripts netlist.tcl]
set rsq 0
foreach {name p} [netlist_sizes $opt(-netlist)] { set size($name) $p }
# the reference's rppd pieces in series: their squares add
set f [open $opt(-netlist)]
foreach line [split [read $f] \n] {
    if {[regexp {^X(\S+)\s} $line -> name] && [lsearch $line rppd] >= 0} {
        set rsq [expr {$rsq + [dict get $size($name) l] / [dict get $size($name) w]}]
    }
}
close $f
proc wl {name} { expr {[dict get $::size($name) w] / [dict get $::size($name) l]} }
proc L {name}  { expr {[dict get $::size($name) l] * 1e6} }

# EKV: forward law and its inverse (v in units of UT)
proc ekv_i {v} { expr {log(1 + exp($v / 2.0)) ** 2} }
proc ekv_v {ic} { expr {2.0 * log(exp(sqrt($ic)) - 1.0)} }

# the reference current: T (K), rsh (ohm/sq), Is scale (process), K scale and
# mirror error (supply)
proc iref {T rs isk {keps 0} {meps 0}} {
    global k_B q dev rsq tc1_rppd
    set UT [expr {$k_B * $T / $q}]
    set Is [expr {[dict get $dev n Is] * $isk * pow($T / 300.15, [dict get $dev n Tx])}]
    set R [expr {$rs * $rsq * (1 + $tc1_rppd * ($T - 300.15))}]
    set S1 [wl MN1]; set K [expr {[wl MN2] / [wl MN1] * (1 + $keps)}]
    # MN1 carries (1 + meps) times MN2's current (MP1 against MP2)
    set lo 1e-9; set hi 1e-3
    for {set i 0} {$i < 200} {incr i} {
        set I [expr {sqrt($lo * $hi)}]
        set d [expr {$UT * ([ekv_v [expr {(1 + $meps) * $I / ($Is * $S1)}]] - [ekv_v [expr {$I / ($Is * $K * $S1)}]])}]
        if {$I * $R > $d} { set hi $I } else { set lo $I }
    }
    return $I
}
set T0 300.15
set i_tt [iref $T0 [dict get $rsh typ] 1.0]
# process: Is of the slow and fast MOS corners taken as -10 % and +10 %
set corners_hand {
    ss_m40 {233.15 wcs 0.9} ss_125 {398.15 wcs 0.9}
    ff_m40 {233.15 bcs 1.1} ff_125 {398.15 bcs 1.1}
    tt_m40 {233.15 typ 1.0} tt_125 {398.15 typ 1.0}
}
set ilo 1; set ihi 0
dict for {name c} $corners_hand {
    lassign $c T r k
    set i [iref $T [dict get $rsh $r] $k]
    set I($name) $i
    set ilo [expr {min($ilo, $i)}]; set ihi [expr {max($ihi, $i)}]
}
# temperature coefficient (box over -40..125 C) at tt
set tc [expr {([iref 398.15 260 1.0] - [iref 233.15 260 1.0]) / $i_tt / 165.0 * 1e6}]
# supply sensitivity: +0.6 V on MN2's and MP1's drains
set VAn [expr {[dict get $dev n VAum] * [L MN2]}]
set VAp [expr {[dict get $dev p VAum] * [L MP1]}]
set i_hi [iref $T0 260 1.0 [expr {0.6 / $VAn}] [expr {0.6 / $VAp}]]
set s_core [expr {($i_hi - $i_tt) / $i_tt / 0.6 * 100}]
# the bank's feeders add their own: MP3 (NMOS outputs), MN3 (PMOS outputs)
set s_n [expr {$s_core + 100.0 / ([dict get $dev p VAum] * [L MP3])}]
set s_p [expr {$s_core + 100.0 / ([dict get $dev n VAum] * [L MN3])}]
set s_worst [expr {max($s_n, $s_p)}]

# bank: one finger of each polarity at the unit current
set UT0 [expr {$k_B * $T0 / $q}]
proc vdsat {ic UT} { expr {2 * $UT * sqrt($ic + 0.25) + 3 * $UT} }
set nb [dict get $bank_arrays N]; set pb [dict get $bank_arrays P]
set cnt [dict create]; foreach d $bank_pattern { dict incr cnt $d }
set nA [dict get $cnt A]
set if [expr {$i_tt / $nA}]
set icn [expr {$if / ([dict get $dev n Is] * [dict get $nb w] / double([dict get $nb l]))}]
set icp [expr {$if / ([dict get $dev p Is] * [dict get $pb w] / double([dict get $pb l]))}]
set vdn [vdsat $icn $UT0]; set vdp [vdsat $icp $UT0]
# hot and at the largest current: the worst compliance
set Thot 398.15; set UTh [expr {$k_B * $Thot / $q}]
set ifh [expr {$ihi / $nA}]
set icnh [expr {$ifh / ([dict get $dev n Is] * pow($Thot / 300.15, 0.97) * [dict get $nb w] / double([dict get $nb l]))}]
set icph [expr {$ifh / ([dict get $dev p Is] * pow($Thot / 300.15, 0.97) * [dict get $pb w] / double([dict get $pb l]))}]
set vd_worst [expr {max([vdsat $icnh $UTh], [vdsat $icph $UTh])}]
# gm/Id of a finger (EKV): 1 / (n UT (0.5 + sqrt(0.25 + IC)))
proc gmid {type ic UT} { expr {1.0 / ([dict get $::dev $type n] * $UT * (0.5 + sqrt(0.25 + $ic)))} }
set gn [gmid n $icn $UT0]; set gp [gmid p $icp $UT0]
# Pelgrom, per finger, and the 1:1 pair (two fingers a device): sqrt(2/2) s_f
proc sf {type gmid w l} {
    set a [expr {$w * $l}]
    expr {sqrt(($gmid * [dict get $::dev $type kvt])**2 / $a + [dict get $::dev $type ku]**2 / $a + (3e-3/$w)**2 + (3e-3/$l)**2)}
}
set sfn [sf n $gn [dict get $nb w] [dict get $nb l]]
set sfp [sf p $gp [dict get $pb w] [dict get $pb l]]
set nB [dict get $cnt B]; set nD [dict get $cnt D]
set s11n [expr {100 * $sfn * sqrt(2.0 / $nB)}]
set s11p [expr {100 * $sfp * sqrt(2.0 / $nB)}]
# gradient: the bench's 0.05 mV/um; the layout pitch 5.2 um; a swap of one B
# and one C finger two pitches apart moves each device's centroid by 2 pitches / 2
set grad 0.05e-3; set pitch 5.2
set g_swap [expr {100 * $gn * $grad * 2 * $pitch}]

set sim [dict create]
if {$opt(-results) ne "" && [file exists $opt(-results)]} {
    set f [open $opt(-results)]
    foreach l [split [read $f] \n] { if {[llength $l] >= 2} { dict set sim [lindex $l 0] [lindex $l 1] } }
    close $f
}
proc simv {k {scale 1}} {
    if {![dict exists $::sim $k] || ![string is double -strict [dict get $::sim $k]]} { return "-" }
    return [format %.3g [expr {[dict get $::sim $k] * $scale}]]
}
source [file join [file dirname [info script]] .. .. scripts handcheck.tcl]
puts "hand: bias, from [file tail $opt(-netlist)]: R = [format %.0f [expr {$rsq * 260}]] ohm ([format %.0f $rsq] squares), K = [format %.0f [expr {[wl MN2] / [wl MN1]}]]"
puts [format "| %-44s | %-10s | %-10s |" quantity predicted simulated]
puts "|---|---|---|"
puts [format "| %-44s | %-10s | %-10s |" "reference current at tt (uA)" [format %.3g [expr {$i_tt * 1e6}]] [simv op.iref_ua]]
puts [format "| %-44s | %-10s | %-10s |" "  IC of MN1 / MN2" [format "%.1f / %.1f" [expr {$i_tt / ([dict get $dev n Is] * [wl MN1])}] [expr {$i_tt / ([dict get $dev n Is] * [wl MN2])}]] "-"]
puts [format "| %-44s | %-10s | %-10s |" "temperature coefficient, box -40..125 C (ppm/K)" [format %.0f $tc] [simv sweep.tc_ppm]]
puts [format "| %-44s | %-10s | %-10s |" "supply sensitivity, worst output (%/V)" [format %.2f $s_worst] [simv sweep.psens_pct_v]]
puts [format "| %-44s | %-10s | %-10s |" "  core / NMOS outputs / PMOS outputs (%/V)" [format "%.2f / %.2f / %.2f" $s_core $s_n $s_p] "-"]
puts [format "| %-44s | %-10s | %-10s |" "compliance at tt, worse polarity (V)" [format %.3f [expr {max($vdn, $vdp)}]] [simv sweep.comp_v]]
puts [format "| %-44s | %-10s | %-10s |" "  IC of a finger: NMOS / PMOS" [format "%.1f / %.1f" $icn $icp] "-"]
puts [format "| %-44s | %-10s | %-10s |" "mirror 1:1 sigma, NMOS / PMOS (%)" [format "%.2f / %.2f" $s11n $s11p] "[simv mc.s11n_pct] / [simv mc.s11p_pct]"]
puts [format "| %-44s | %-10s | %-10s |" "ratio shift, common centroid, gradient (%)" "0 (1st order)" [simv grad.grad_err_pct]]
puts ""
puts "Extremes over PVT (the limits' basis):"
dict for {name c} $corners_hand { puts [format "  %-7s Iref %.2f uA" $name [expr {$I($name) * 1e6}]] }
puts [format "  Iref range %.2f .. %.2f uA, %.2f .. %.2f of tt: at the 5 uA design value %.2f .. %.2f uA" \
          [expr {$ilo * 1e6}] [expr {$ihi * 1e6}] [expr {$ilo / $i_tt}] [expr {$ihi / $i_tt}] [expr {5 * $ilo / $i_tt}] [expr {5 * $ihi / $i_tt}]]
puts [format "  compliance hot at the largest current %.3f V" $vd_worst]
puts [format "  a B and a C finger swapped (2 pitches) under the gradient bench: %.2f %% shift of r11" $g_swap]
puts "hand: predicted (limits in spec.tcl from these)"
hand_hold "reference current at tt" uA [expr {$i_tt * 1e6}] [simv op.iref_ua]
hand_hold "temperature coefficient" ppm/K $tc [simv sweep.tc_ppm]
hand_hold "supply sensitivity" %/V $s_worst [simv sweep.psens_pct_v]
hand_hold "compliance" V [expr {max($vdn, $vdp)}] [simv sweep.comp_v]
hand_hold "mirror 1:1 sigma, NMOS" % $s11n [simv mc.s11n_pct]
hand_hold "mirror 1:1 sigma, PMOS" % $s11p [simv mc.s11p_pct]
hand_verdict
