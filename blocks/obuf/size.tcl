# size.tcl: sizing as code for obuf, the OPRAIL rail-to-rail class-AB buffer.
# From a few design choices (currents, L per role, densities, Vds targets, Cc
# from a GBW target) and device figures the script extracts itself from
# one-point kit simulations (cached in runs/obuf/size/), it sizes every device,
# predicts every row of the spec table at tt (27 C, 3.3 V, input at VDD/2) and
#   -write  writes netlist/obuf.spice (committed; `make size` regenerates it
#           into -out and fails when it differs)
#   -note   writes milestone-1.md, the milestone-one note, once: it refuses to
#           overwrite it (the table is fixed after the note)
#   -results FILE   prints the predictions beside the simulated tt figures
#   -check  then holds each hand figure to its tt simulation (scripts/handcheck.tcl:
#           a factor of 2, 6 dB, 10 degrees) and exits 1 on a miss, on a figure the
#           results do not hold, or without -results
#
#   tclsh size.tcl [-write [-out FILE]] [-note] [-results runs/obuf/sim/sch/tt/results.txt [-check]]
#
# Topology (Hogervorst-style): PMOS and NMOS input pairs; a current switch
# (XMP6, gate at vref) hands the PMOS tail over to the NMOS pair above vref,
# scaled so that the NMOS pair's gm equals the PMOS pair's (constant gm); a folded-cascode summing stage (top mirror
# XMP7/8, cascodes XMP9/10, sinks XMN7/8, cascodes XMN9/10) with a floating
# current source (XMP11/XMN11) in its left branch and the floating class-AB
# control (XMP12/XMN12) in its right branch, biased by two translinear stacks
# (XMPd1/XMPd2, XMNd1/XMNd2) that set the quiescent current of the common-source
# output devices XMPO/XMNO; cascoded Miller capacitors from OUT to the summing
# cascodes' sources (fp2 over A, fn2 over B). Bias: an rppd beta multiplier in weak inversion (constant
# gm: gm ~ 1/R) with a start-up leg; cascode gates from a replica diode plus
# I*R, so the sinks' Vds tracks their weak-inversion Vdsat (both PTAT).
set here [file dirname [file normalize [info script]]]
set top [file normalize [file join $here .. ..]]
array set opt {-write 0 -note 0 -check 0 -results "" -out ""}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k in {-write -note -check}} { set opt($k) 1 } else { set opt($k) [lindex $argv [incr i]] }
}
source [file join [file dirname [file normalize [info script]]] .. .. scripts kit.tcl]
set why [kit_nokit]; if {$why ne ""} { puts $why; exit 2 }
set kit [kit_root]
set env(PDK) ihp-sg13g2
set cache [file join $top runs obuf size]
file mkdir $cache

# ---------------------------------------------------------------- choices --
set VDD 3.3; set RL 2e3; set CL 20e-12; set UT 0.025852; set T 300.15
set rsh 260.0          ;# rppd sheet resistance, ohm/sq (cornerRES res_typ)
set cmim 1.5e-3        ;# cap_cmim, F/m^2 (1.5 fF/um^2)
set cmim_p 0.19e-9     ;# cap_cmim perimeter, F/m
set ch {
    Ib      5e-6    K 4     W1 20   L1 1
    Wup 4   Lup 2           Wsn 24  Lsn 3
    tail    3.4     sink    3.5
    Lpair   1       Wpp 240 Wpn 120
    Lmir    1       Lcp 1 Wcp 240 Lcn 2 Wcn 80 Lsink 3
    Vcp     0.23    Vcn 0.25
    Iab     0.5     Iqout 95e-6
    Wab_p 4 Wab_n 2 Lab 1
    Lout    0.5     swing_margin 2.0
    gbw     6.9e6   zeta 0.35   kappa 2     Istep 1e-3  kgate 1.25
    Iref    0.5     Wref 5 Lref 1
}
# Meaning (currents are multiples of Ib unless in A):
#  Ib: unit bias current (beta multiplier, PMOS unit mirror Wup/Lup); K: beta-
#    multiplier ratio, XMB1 W1/L1 in weak inversion so Ib*R = n UT ln K.
#  Wsn/Lsn: NMOS diode that sets the sink bias (strong enough for matching).
#  tail: PMOS tail XMP5 = tail*Ib; sink: each sink XMN7/8 = sink*Ib (at least
#    the tail, so the PMOS pair can steer all of it into one side). The tail
#    sets gm_in, so with the Miller capacitance (Cc + Cd) it sets the GBW
#    spread: 3.4 Ib keeps the slow corner's GBW near 5.6 MHz.
#  Wpp, Wpn at Lpair: the pairs, wide enough for weak inversion (gm = I/(n UT)).
#  Lmir, Lcp/Wcp, Lcn/Wcn, Lsink: the summing stage; the top mirror's L is
#    short (its gate is a signal node: the mirror pole); its W is solved below.
#    The cascodes carry the Miller current to the output gates, so their gm
#    and their own capacitance set how far up the cascoded Miller works (the
#    damping below): the PMOS ones short (1 um), both wide (deep weak
#    inversion: most gm for the current, and gm ro for the DC gain).
#  Vcp, Vcn: Vds targets (27 C) of the top mirror and the sinks, set by I*R.
#  Iab: the class-AB stacks' current; Iqout: output quiescent current.
#  swing_margin: the output devices' width over the width that just meets
#    150 mV into 2 kOhm at ss, 125 C, 3.0 V (the gates stop short of the
#    rails, and at 2.5 Vpp the stage must stay well out of triode). 2x, not
#    more: the output gates' capacitance sets the gate loops' resonance below.
#  gbw: the GBW target at tt for the Miller capacitance Cc + Cd (hand:
#    gm_in/(2 pi 2 (Cc + Cd)) x A2/(1+A2); the cascode's zero lifts the real
#    crossover ~15 %).
#  zeta, kappa, Istep, kgate: the damping branch at each output gate (an rppd
#    Rd, 1 um wide, in series with a cmim Cd to OUT). zeta: the damping ratio of
#    the gate loops with the buffer sourcing or sinking Istep (the load step's
#    current, where they ring); kappa: Rd over the reactance of Cd at their
#    resonance (the branch must be a resistor there); kgate: the gate node's
#    capacitance over the output device's own Cgg (the cascode's drain, the
#    class-AB pair, the damping resistor's body).
#  Iref, Wref/Lref: the switch reference (two NMOS diodes at Iref).
dict with ch {}

# ------------------------------------------------------ device figures (kit) --
# One DC sweep of Vgs per device type and L at |Vds| = 0.3 V (summing-stage
# devices near their Vdsat) and 1.65 V (pairs, output, class-AB), tt, 27 C, W = 10 um.
# Cached: a sweep is rerun only when its deck text changed.
proc ngspice_cached {name deck} {
    global cache
    set dir [file join $cache $name]
    set f [file join $dir deck.spice]
    if {[file exists $f] && [file exists $dir/out.txt]} {
        set h [open $f]; set old [read $h]; close $h
        if {$old eq $deck} { return $dir }
    }
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::kit libs.tech ngspice .spiceinit] $dir
    set h [open $f w]; puts -nonewline $h $deck; close $h
    if {[catch {exec sh -c "cd $dir && ngspice -b deck.spice > deck.log 2>&1"}] || ![file exists $dir/out.txt]} {
        puts stderr "size: kit simulation $name failed (see $dir/deck.log)"; exit 1
    }
    return $dir
}
proc sweep {type L vds} {
    set s [expr {$type eq "n" ? 1 : -1}]
    set m "@n.xm.nsg13_hv_${type}mos"
    set deck "* size.tcl device sweep $type L=$L Vds=$vds\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "VD d 0 [expr {$s * $vds}]\nVG g 0 0\nXM d g 0 0 sg13_hv_${type}mos w=10u l=${L}u ng=1 m=1\n"
    append deck ".control\nset num_threads=1\nsave $m\[ids\] $m\[gm\] $m\[gds\] $m\[vdss\] $m\[cgg\]\n"
    append deck "dc vg [expr {$s * 0.15}] [expr {$s * 1.8}] [expr {$s * 0.01}]\n"
    append deck "wrdata out.txt $m\[ids\] $m\[gm\] $m\[gds\] $m\[vdss\] $m\[cgg\]\n.endc\n.end\n"
    set dir [ngspice_cached ${type}_L${L}_V${vds} $deck]
    set rows {}
    set h [open $dir/out.txt]
    foreach line [split [read $h] \n] {
        if {[llength $line] < 10} continue
        lassign $line vg id - gm - gds - vdss - cgg
        # per um of width: current density, gm/Id, gds/Id; |Vgs|, Vdsat, gate capacitance
        lappend rows [list [expr {abs($id) / 10.0}] [expr {abs($vg)}] [expr {$gm / abs($id)}] [expr {$gds / abs($id)}] $vdss [expr {$cgg / 10.0}]]
    }
    close $h
    return $rows
}
# figures of a device at a current I (A) and width W (um): vgs gm gds vdsat cgg
proc dev {type L W I {vds 0.3}} {
    global tab
    if {![info exists tab($type,$L,$vds)]} { set tab($type,$L,$vds) [sweep $type $L $vds] }
    set j [expr {$I / $W}]
    set prev ""
    foreach r $tab($type,$L,$vds) {
        if {[lindex $r 0] >= $j && $prev ne ""} {
            set a [expr {(log($j) - log([lindex $prev 0])) / (log([lindex $r 0]) - log([lindex $prev 0]))}]
            set out {}
            foreach k {1 2 3 4 5} { lappend out [expr {[lindex $prev $k] + $a * ([lindex $r $k] - [lindex $prev $k])}] }
            lassign $out vgs gmid gdsid vdsat cggw
            return [dict create vgs $vgs gm [expr {$gmid * $I}] gds [expr {$gdsid * $I}] vdsat $vdsat gmid $gmid cgg [expr {$cggw * $W}]]
        }
        set prev $r
    }
    error "size: $type L=$L: density $j A/um outside the sweep"
}
# slope factor from the weak-inversion plateau of gm/Id
proc slope {type L} { global UT tab; dev $type $L 10 1e-10 1.65; return [expr {1.0 / ($UT * [lindex [lindex $tab($type,$L,1.65) 5] 2])}] }

# --------------------------------------------------------------- sizing --
proc r05 {x} { return [expr {max(0.5, round($x * 2) / 2.0)}] }
# width rounded to fingers of at most 10 um (an even count when asked: matched
# and interdigitated devices), each finger on a 0.5 um grid
proc fingers {W {even 0}} {
    set ng [expr {int(ceil($W / 10.0 - 1e-9))}]
    if {$even && $ng % 2} { incr ng }
    set ng [expr {max($ng, 1)}]
    return [list [expr {[r05 [expr {$W / $ng}]] * $ng}] $ng]
}
proc fmtu {x} { return [string trimright [string trimright [format %.3f $x] 0] .] }

# bias: Ib R = Vgs(XMB1 at Ib) - Vgs(XMB2 at Ib over K W1), rounded to whole squares
set dV [expr {[dict get [dev n $L1 $W1 $Ib 1.65] vgs] - [dict get [dev n $L1 [expr {$K * $W1}] $Ib 1.65] vgs]}]
set RBsq [expr {round($dV / $Ib / $rsh)}]
set RB [expr {$RBsq * $rsh}]
# Ib with the rounded R: solve Vgs1 - Vgs2 = I R
set lo 1e-7; set hi 5e-5
for {set i 0} {$i < 60} {incr i} {
    set ib [expr {sqrt($lo * $hi)}]
    set d [expr {[dict get [dev n $L1 $W1 $ib 1.65] vgs] - [dict get [dev n $L1 [expr {$K * $W1}] $ib 1.65] vgs]}]
    if {$ib * $RB > $d} { set hi $ib } else { set lo $ib }
}
set Ibh $ib
set np [slope p $Lpair]; set nn [slope n $Lpair]
set Ip [expr {$tail * $Ibh}]
# NMOS tail: the current at which the NMOS pair's gm equals the PMOS pair's
# (constant gm across the hand-over). In weak inversion that is Ip x nn/np; the
# pairs sit at the edge of moderate inversion, so solve it on the kit figures.
# XMN5 is 8 um x In/Ip on a 0.5 um grid (XMN6, the switch's diode, is 8 um).
set gm_p [dict get [dev p $Lpair $Wpp [expr {$Ip / 2}] 1.65] gm]
set lo [expr {$Ip / 4}]; set hi [expr {$Ip * 2}]
for {set i 0} {$i < 60} {incr i} {
    set in [expr {($lo + $hi) / 2}]
    if {[dict get [dev n $Lpair $Wpn [expr {$in / 2}] 1.65] gm] > $gm_p} { set hi $in } else { set lo $in }
}
set Wn5 [r05 [expr {8.0 * $in / $Ip}]]
set In [expr {$Ip * $Wn5 / 8.0}]
set Isink [expr {$sink * $Ibh}]
# at VDD/2 the pairs share the tail near the hand-over; the hand analysis takes
# the NMOS pair's region (the larger branch current, the lesser headroom)
set Ibr [expr {$Isink}]
set Iabh [expr {$Iab * $Ibh}]
set Irefh [expr {$Iref * $Ibh}]
# cascode gates: replica diode at the cascode's density plus I*R
set RCP [expr {round($Vcp / $Ibh / $rsh * 0.5)}]   ;# um of 0.5 um wide rppd
set RCN [expr {round($Vcn / $Ibh / $rsh * 0.5)}]
lassign [fingers [expr {$Wcp * $Ibh / $Ibr}]] Wpbc ngpbc
lassign [fingers [expr {$Wcn * $Ibh / $Ibr}]] Wnbc ngnbc
# output devices from the swing: R_on x W at ss, 125 C, |Vgs| = 3.0 V, Vds = 0.15 V
# (at "tt": tt, 27 C, |Vgs| = VDD, for the hand figure held to the tt simulation)
proc ronw {type {at ""}} {
    set s [expr {$type eq "n" ? 1 : -1}]
    set m "@n.xm.nsg13_hv_${type}mos"
    if {$at eq "tt"} {
        set deck "* size.tcl triode point $type at tt\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
        set vg $::VDD; set name ron_tt_$type
    } else {
        set deck "* size.tcl triode point $type\n.lib cornerMOShv.lib mos_ss\n.temp 125\n"
        set vg 3.0; set name ron_$type
    }
    append deck "VD d 0 [expr {$s * 0.15}]\nVG g 0 [expr {$s * $vg}]\nXM d g 0 0 sg13_hv_${type}mos w=10u l=$::Lout\u ng=1 m=1\n"
    append deck ".control\nset num_threads=1\nop\nlet r = abs(0.15/$m\[ids\])*10\nwrdata out.txt r\n.endc\n.end\n"
    set dir [ngspice_cached $name $deck]
    set h [open $dir/out.txt]; set v [lindex [read $h] 1]; close $h
    return $v
}
set VDDs 3.0
set Iload [expr {($VDDs - 0.15 - $VDDs / 2) / $RL}]
set Wpo_min [expr {[ronw p] * $Iload / 0.15}]
set Wno_min [expr {[ronw n] * $Iload / 0.15}]
lassign [fingers [expr {$swing_margin * $Wpo_min}] 1] Wpo ngpo
lassign [fingers [expr {$swing_margin * $Wno_min}] 1] Wno ngno
# class-AB: Vgs(out) + Vgs(AB device) = Vgs(d1) + Vgs(d2); with the AB device
# and d2 at one density, I(out)/I(d1) = W(out)/W(d1) (translinear in weak inversion)
set Wpd1 [fmtu [expr {round($Wpo * $Iabh / $Iqout * 100) / 100.0}]]
set Wnd1 [fmtu [expr {round($Wno * $Iabh / $Iqout * 100) / 100.0}]]
# the AB devices' current: at VDD/2 the hand-over is about half done (the PMOS
# pair carries about half the tail), so the right branch carries Isink - Ip/4
set Iabdev [expr {($Isink - $Ip / 4) / 2}]
set Wpd2 [fmtu [r05 [expr {$Wab_p * $Iabh / $Iabdev}]]]
set Wnd2 [fmtu [expr {max(0.5, round($Wab_n * $Iabh / $Iabdev * 10) / 10.0)}]]
# Miller capacitors, cascoded (Ahuja): each from OUT to the source of a summing
# cascode (fp2 above A, fn2 above B), so the cap's current reaches the output
# gates through the cascodes. A plain Miller cap with a nulling resistor
# leaves a feed-forward gm_in (Rz - 1/gm_out) above the zero; with Rz for the
# zero near the crossover that plateau sat above 0 dB and the buffer rang at
# 40 to 60 MHz while it sourced 1 mA (gm_out x10). Through the cascodes the
# output pole also moves up by about Cc/C(gate).
# GBW = gm_in / (2 pi 2 (Cc + Cd)) x A2/(1 + A2): both sides' Miller capacitance
# (the cascoded Cc and the damping branch's Cd) loads the first stage, and the
# output stage gain A2 into 2 kOhm is only ~4.
set gm_n [dict get [dev n $Lpair $Wpn [expr {$In / 2}] 1.65] gm]
set gm_in $gm_n
set gpo [dev p $Lout $Wpo $Iqout 1.65]
set gno [dev n $Lout $Wno $Iqout 1.65]
set gm_out [expr {[dict get $gpo gm] + [dict get $gno gm]}]
set A2 [expr {$gm_out / (1.0 / $RL + [dict get $gpo gds] + [dict get $gno gds])}]
set CM [expr {$gm_in / (4 * acos(-1) * $gbw) * $A2 / (1 + $A2)}]
# a square cmim of capacitance C: its side in um (area a^2, perimeter 4a), and back
proc cmim_side {C} { global cmim cmim_p; return [expr {(-4 * $cmim_p + sqrt(16 * $cmim_p**2 + 4 * $cmim * $C)) / (2 * $cmim) * 1e6}] }
proc cmim_cap {a} { global cmim cmim_p; return [expr {$cmim * ($a * 1e-6)**2 + $cmim_p * 4 * $a * 1e-6}] }
# The gate loops. Each cascoded cap closes a local loop at its output gate:
# OUT -> Cc -> the cascode's source -> the cascode -> the gate -> the output
# device -> OUT. The cascode's source is 1/gm_c in series with Cc, so above
# gm_c/Cc (~20 MHz: gm_c ~ 0.2 mS, Cc ~ 1.4 pF) that branch is a conductance
# gm_c, not a capacitor: the gate node (C_G) and OUT (CL) are then two
# integrators in one loop, a resonance at
#   w0^2 = gm_o (gm_c + 1/Rd) / (C_G CL)
# that nothing damps but the damping branch: with Cd a short there, Rd from the
# gate to OUT gives 2 zeta w0 = 1 / (Rd C_G). gm_o is the output device's gm,
# ten times its quiescent value when the buffer sources or sinks Istep, which is
# where the landed buffer rang (68 MHz at ff, -40 C, 3.0 V, sinking 1 mA: Rd 13 k
# was right, but its 0.1 pF Cd was 5 kOhm at the resonance, not a short).
# Solve Rd for zeta on each side at Istep,
#   4 zeta^2 C_G gm_o (gm_c Rd^2 + Rd) = CL,
# take the smaller (more damping), then Cd from kappa at the lower resonance.
# Cd is Miller capacitance too: Cc = CM - Cd keeps the GBW target. Heavier
# damping (smaller Rd) would tie each gate to OUT by a resistor and pull the
# main loop's output pole at quiescent current down towards gm_o/CL (~10 MHz,
# the GBW): zeta is not raised past what the load step needs.
set gcp [dev p $Lcp $Wcp $Ibr 0.3]
set gcn [dev n $Lcn $Wcn $Ibr 0.3]
set sides [dict create \
    A [list [dev p $Lout $Wpo $Istep 1.65] [dict get $gcp gm]] \
    B [list [dev n $Lout $Wno $Istep 1.65] [dict get $gcn gm]]]
set Rd 1e12
dict for {side v} $sides {
    lassign $v go gmc
    set CG [expr {$kgate * [dict get $go cgg]}]
    set qa [expr {4 * $zeta**2 * $CG * [dict get $go gm] * $gmc}]
    set qb [expr {4 * $zeta**2 * $CG * [dict get $go gm]}]
    set Rd [expr {min($Rd, (-$qb + sqrt($qb**2 + 4 * $qa * $CL)) / (2 * $qa))}]
}
# rppd 1 um wide, whole squares
set Rdsq [expr {int(round($Rd / $rsh))}]
set Rd [expr {$Rdsq * $rsh}]
set w0 1e12
set damp {}
dict for {side v} $sides {
    lassign $v go gmc
    set CG [expr {$kgate * [dict get $go cgg]}]
    set w [expr {sqrt([dict get $go gm] * ($gmc + 1.0 / $Rd) / ($CG * $CL))}]
    set w0 [expr {min($w0, $w)}]
    dict set damp $side [list $w [expr {1.0 / (2 * $Rd * $CG * $w)}] $CG [dict get $go gm] $gmc]
}
set Wd [expr {max(5, round([cmim_side [expr {$kappa / ($w0 * $Rd)}]]))}]
set Cd [cmim_cap $Wd]
set Wc [expr {round([cmim_side [expr {$CM - $Cd}]])}]
# the kit's cap_cmim generator draws at most 30 x 30 um (wmax, lmax)
if {$Wc > 30} { puts stderr "size: Cc needs a ${Wc} um cap_cmim, the kit's generator stops at 30 um: raise gbw or split the cap"; exit 1 }
set Cc [cmim_cap $Wc]
# top mirror width: the floating current source XMP11/XMN11 in the left branch
# sees nlt = VDD - Vsg(XMP7) where the class-AB control XMP12/XMN12 sees
# A = VDD - Vsg(XMPO); both take their gates from vbpab/vbnab, so they split
# their branch currents alike only when Vsg(XMP7) = Vsg(XMPO) at the quiescent
# point. XMP7 carries Isink - Ip/2 (PMOS pair on) to Isink + In/2 (NMOS pair
# on). The least current gives the smallest Vsg(XMP7), nlt nearest VDD and
# XMN11 nearest cut-off: solve W there. A wider mirror leaves XMN11 off, the
# left branch hangs on XMP11 alone and the mirror path slows down (seen: a
# doublet near 1 MHz and GBW down 40 % at sf, 3.0 V).
set I7 [expr {$Isink - $Ip / 2}]
set vsgo [dict get $gpo vgs]
set lo 2.0; set hi 400.0
for {set i 0} {$i < 50} {incr i} {
    set w [expr {sqrt($lo * $hi)}]
    if {[dict get [dev p $Lmir $w $I7 0.3] vgs] > $vsgo} { set lo $w } else { set hi $w }
}
set Wmir [expr {2 * round($w / 2)}]

# ---------------------------------------------------------- the netlist --
proc m {name d g s b type W L ng {note ""}} {
    return [list $name "$d $g $s $b sg13_hv_${type}mos w=[fmtu $W]u l=[fmtu $L]u ng=$ng m=1" $note]
}
lassign [fingers [expr {$tail * $Wup}] 1] Wtail ngtail
# the sinks are whole multiples of the reference's 6 um finger (exact ratio, even count)
set ngsk [expr {2 * int(round($sink * $Wsn / 12.0))}]
set Wsk [expr {6 * $ngsk}]
set devs [list \
  "* bias: rppd beta multiplier in weak inversion, K = $K: Ib R = n UT ln K ([format %.2f [expr {$Ibh*1e6}]] uA)" \
  [m XMB1 nbn nbn VSS VSS n $W1 $L1 [lindex [fingers $W1 1] 1]] \
  [m XMB2 vbp nbn nr VSS n [expr {$K*$W1}] $L1 [lindex [fingers [expr {$K*$W1}] 1] 1]] \
  [list XRB "nr VSS VSS rppd w=1u l=${RBsq}u b=0 m=1" ""] \
  [m XMB3 nbn vbp VDD VDD p $Wup $Lup 1] \
  [m XMB4 vbp vbp VDD VDD p $Wup $Lup 1] \
  "* start-up: XMS1 (weak, long) lifts xs while nbn is low; XMS3 then pulls vbp down;" \
  "* once running XMS2 holds xs near VSS (wide, so XMS3 stays off at 3.6 V and -40 C)" \
  [m XMS1 xs VSS VDD VDD p 0.5 50 1] \
  [m XMS2 xs nbn VSS VSS n 20 1 2] \
  [m XMS3 vbp xs VSS VSS n 1 2 1] \
  "* NMOS sink reference (strong inversion, long: the sinks mirror it)" \
  [m XMB5 nbs vbp VDD VDD p $Wup $Lup 1] \
  [m XMB6 nbs nbs VSS VSS n $Wsn $Lsn [expr {$Wsn / 6}]] \
  "* cascode gates: a replica diode at the cascode's density plus I R (PTAT, as the" \
  "* weak-inversion Vdsat of the mirror and sinks it sets: Vcp = $Vcp V, Vcn = $Vcn V at 27 C)" \
  [m XMNbcs vbpc nbs VSS VSS n $Wsn $Lsn [expr {$Wsn / 6}]] \
  [m XMPbc vbpc vbpc prc VDD p $Wpbc $Lcp $ngpbc] \
  [list XRPC "VDD prc VSS rppd w=0.5u l=${RCP}u b=0 m=1" ""] \
  [m XMPbcs vbnc vbp VDD VDD p $Wup $Lup 1] \
  [m XMNbc vbnc vbnc nrc VSS n $Wnbc $Lcn $ngnbc] \
  [list XRNC "nrc VSS VSS rppd w=0.5u l=${RCN}u b=0 m=1" ""] \
  "* class-AB stacks: Vgs(out) + Vgs(AB) = Vgs(d1) + Vgs(d2) sets I(out) = [format %.0f [expr {$Iqout*1e6}]] uA" \
  [m XMNabs vbpab nbs VSS VSS n [expr {$Wsn * $Iab}] $Lsn [expr {int($Wsn * $Iab / 6)}]] \
  [m XMPd1 pd1 pd1 VDD VDD p $Wpd1 $Lout 1] \
  [m XMPd2 vbpab vbpab pd1 VDD p $Wpd2 $Lab 1] \
  [m XMPabs vbnab vbp VDD VDD p [expr {$Wup * $Iab}] $Lup 1] \
  [m XMNd1 nd1 nd1 VSS VSS n $Wnd1 $Lout 1] \
  [m XMNd2 vbnab vbnab nd1 VSS n $Wnd2 $Lab 1] \
  "* switch reference: two NMOS diodes (tracks the NMOS pair's threshold)" \
  [m XMPrs vref vbp VDD VDD p [expr {$Wup * $Iref}] $Lup 1] \
  [m XMNr1 vref vref nr1 VSS n $Wref $Lref 1] \
  [m XMNr2 nr1 nr1 VSS VSS n $Wref $Lref 1] \
  "* input stage: PMOS pair on the tail; above vref XMP6 hands the tail to the NMOS" \
  "* pair through XMN6:XMN5 = 8:[fmtu $Wn5] (the NMOS pair's gm equals the PMOS pair's; nn/np = [format %.3f [expr {$nn/$np}]])" \
  [m XMP5 tp vbp VDD VDD p $Wtail $Lup $ngtail] \
  [m XMP1 fn1 INN tp VDD p $Wpp $Lpair [lindex [fingers $Wpp 1] 1]] \
  [m XMP2 fn2 INP tp VDD p $Wpp $Lpair [lindex [fingers $Wpp 1] 1]] \
  [m XMP6 nsw vref tp VDD p 20 $Lpair 2] \
  [m XMN6 nsw nsw VSS VSS n 8 $Lup 2] \
  [m XMN5 tn nsw VSS VSS n $Wn5 $Lup 2] \
  [m XMN1 fp1 INN tn VSS n $Wpn $Lpair [lindex [fingers $Wpn 1] 1]] \
  [m XMN2 fp2 INP tn VSS n $Wpn $Lpair [lindex [fingers $Wpn 1] 1]] \
  "* summing stage: top mirror, cascodes, sinks; floating source (left) and" \
  "* floating class-AB control (right) between the cascodes" \
  [m XMP7 fp1 nlt VDD VDD p $Wmir $Lmir [lindex [fingers $Wmir 1] 1]] \
  [m XMP8 fp2 nlt VDD VDD p $Wmir $Lmir [lindex [fingers $Wmir 1] 1]] \
  [m XMP9 nlt vbpc fp1 VDD p $Wcp $Lcp [lindex [fingers $Wcp 1] 1]] \
  [m XMP10 A vbpc fp2 VDD p $Wcp $Lcp [lindex [fingers $Wcp 1] 1]] \
  [m XMN7 fn1 nbs VSS VSS n $Wsk $Lsink $ngsk] \
  [m XMN8 fn2 nbs VSS VSS n $Wsk $Lsink $ngsk] \
  [m XMN9 nlb vbnc fn1 VSS n $Wcn $Lcn [lindex [fingers $Wcn 1] 1]] \
  [m XMN10 B vbnc fn2 VSS n $Wcn $Lcn [lindex [fingers $Wcn 1] 1]] \
  [m XMP11 nlb vbpab nlt VDD p $Wab_p $Lab 1] \
  [m XMN11 nlt vbnab nlb VSS n $Wab_n $Lab 1] \
  [m XMP12 B vbpab A VDD p $Wab_p $Lab 1] \
  [m XMN12 A vbnab B VSS n $Wab_n $Lab 1] \
  "* output: common source, sized for 150 mV into 2 kOhm at ss 125 C 3.0 V x $swing_margin" \
  [m XMPO OUT A VDD VDD p $Wpo $Lout $ngpo] \
  [m XMNO OUT B VSS VSS n $Wno $Lout $ngno] \
  "* Miller, cascoded: Cc = [format %.2f [expr {$Cc*1e12}]] pF from OUT to each cascode source (with Cd, GBW target [expr {$gbw/1e6}] MHz)" \
  [list XCMA "fp2 OUT cap_cmim w=${Wc}u l=${Wc}u m=1" ""] \
  [list XCMB "fn2 OUT cap_cmim w=${Wc}u l=${Wc}u m=1" ""] \
  "* damping of the gate loops at +-[expr {$Istep*1e3}] mA (zeta [format %.2f $zeta]): Rd [format %.1f [expr {$Rd/1e3}]] kOhm + Cd [format %.0f [expr {$Cd*1e15}]] fF to OUT" \
  [list XRDA "A cda VSS rppd w=1u l=${Rdsq}u b=0 m=1" ""] \
  [list XCDA "cda OUT cap_cmim w=${Wd}u l=${Wd}u m=1" ""] \
  [list XRDB "B cdb VSS rppd w=1u l=${Rdsq}u b=0 m=1" ""] \
  [list XCDB "cdb OUT cap_cmim w=${Wd}u l=${Wd}u m=1" ""] \
  "* bias-line decoupling: keeps the beta-multiplier loop quiet when the input swings" \
  [list XCDP "VDD vbp cap_cmim w=10u l=10u m=1" ""] \
  [list XCDN "nbn VSS cap_cmim w=10u l=10u m=1" ""] \
]
# dummies: the matched arrays of the layout (layout/obuf.tcl) end every row in a
# dummy finger at each end, gate, drain, source and bulk on the device's rail.
# They are devices of the layout, so the netlist lists them for LVS: one line
# per type and L (both LVS tools merge parallel devices of one L). The layout
# fails its build when what it draws differs from these lines.
#   {devices rows}: the array's devices (the first one's finger sets the dummy)
set arrays {
    {{XMP1 XMP2} 2} {{XMN1 XMN2} 2} {{XMP7 XMP8} 1} {{XMP9 XMP10} 1}
    {{XMN9 XMN10} 1} {{XMN7 XMN8} 2} {{XMPO} 1} {{XMNO} 1}
}
set dum [dict create]
set dumw [dict create]
foreach a $arrays {
    lassign $a names rows
    set d [lsearch -inline -index 0 $devs [lindex $names 0]]
    regexp {(sg13_hv_(\w)mos) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)} [lindex $d 1] -> model t w l ng
    set key [list $t $l]
    dict set dum $key [expr {([dict exists $dum $key] ? [dict get $dum $key] : 0) + 2 * $rows}]
    dict set dumw $key [expr {([dict exists $dumw $key] ? [dict get $dumw $key] : 0) + 2 * $rows * $w / $ng}]
    dict set dumm $key $model
}
lappend devs "* dummies: a finger at each end of every row of the matched arrays (layout/obuf.tcl)"
foreach key [lsort [dict keys $dum]] {
    lassign $key t l
    set n [dict get $dum $key]
    set rail [expr {$t eq "n" ? "VSS" : "VDD"}]
    set nm XDUM[string toupper $t][string map {. p} [fmtu $l]]
    lappend devs [list $nm "$rail $rail $rail $rail [dict get $dumm $key] w=[fmtu [dict get $dumw $key]]u l=[fmtu $l]u ng=$n m=1" ""]
}
set text "* obuf: OPRAIL 3.3 V rail-to-rail class-AB output buffer.\n"
append text "* Written by blocks/obuf/size.tcl from its design choices; do not edit, rerun it.\n"
append text "* Widths are total widths (w = ng x finger width). Pins: VDD VSS INP INN OUT\n"
append text ".subckt obuf VDD VSS INP INN OUT\n"
foreach d $devs {
    if {[string index $d 0] eq "*"} { append text "$d\n"; continue }
    append text "[lindex $d 0] [lindex $d 1]\n"
}
append text ".ends obuf\n"

# ------------------------------------------------------------ predictions --
# Every figure at tt, 27 C, 3.3 V, input and output at VDD/2, by hand from the
# kit figures of each device at the current and the terminal voltages it has
# there (one-point kit sims, cached like the sizing's).
set pi [expr {acos(-1)}]
set Vcm [expr {$VDD / 2}]
# a sweep of Vgs with the source Vsb off the bulk (the bulk on its rail, as in
# the netlist), |Vds| = vds: gm, gmb (the source's own transconductance is
# gm + gmb: a cascode's input conductance, a floating device's), gds, Cgg
proc sweepb {type L vds vsb} {
    set s [expr {$type eq "n" ? 1 : -1}]
    set m "@n.xm.nsg13_hv_${type}mos"
    set deck "* size.tcl device sweep $type L=$L Vds=$vds Vsb=$vsb\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "VS s 0 [expr {$s * $vsb}]\nVD d 0 [expr {$s * ($vsb + $vds)}]\nVG g 0 0\n"
    append deck "XM d g s 0 sg13_hv_${type}mos w=10u l=${L}u ng=1 m=1\n"
    append deck ".control\nset num_threads=1\nsave $m\[ids\] $m\[gm\] $m\[gmb\] $m\[gds\] $m\[cgg\]\n"
    append deck "dc vg [expr {$s * ($vsb + 0.15)}] [expr {$s * ($vsb + 1.8)}] [expr {$s * 0.01}]\n"
    append deck "wrdata out.txt $m\[ids\] $m\[gm\] $m\[gmb\] $m\[gds\] $m\[cgg\]\n.endc\n.end\n"
    set dir [ngspice_cached ${type}_L${L}_V${vds}_B${vsb} $deck]
    set rows {}
    set h [open $dir/out.txt]
    foreach line [split [read $h] \n] {
        if {[llength $line] < 10} continue
        lassign $line vg id - gm - gmb - gds - cgg
        lappend rows [list [expr {abs($id) / 10.0}] [expr {abs($vg) - $vsb}] [expr {$gm / abs($id)}] \
                          [expr {$gmb / abs($id)}] [expr {$gds / abs($id)}] [expr {$cgg / 10.0}]]
    }
    close $h
    return $rows
}
# Vds and Vsb on a 10 mV grid (one sweep serves a device wherever it sits within it)
proc v10 {x} { return [format %.2f [expr {round(abs($x) * 100) / 100.0}]] }
proc devb {type L W I vds vsb} {
    global tabb
    set vds [v10 $vds]; set vsb [v10 $vsb]
    if {![info exists tabb($type,$L,$vds,$vsb)]} { set tabb($type,$L,$vds,$vsb) [sweepb $type $L $vds $vsb] }
    set j [expr {$I / $W}]
    set prev ""
    foreach r $tabb($type,$L,$vds,$vsb) {
        if {[lindex $r 0] >= $j && $prev ne ""} {
            set a [expr {(log($j) - log([lindex $prev 0])) / (log([lindex $r 0]) - log([lindex $prev 0]))}]
            set out {}
            foreach k {1 2 3 4 5} { lappend out [expr {[lindex $prev $k] + $a * ([lindex $r $k] - [lindex $prev $k])}] }
            lassign $out vgs gmid gmbid gdsid cggw
            return [dict create vgs $vgs gm [expr {$gmid * $I}] gmb [expr {$gmbid * $I}] gds [expr {$gdsid * $I}] \
                        gms [expr {($gmid + $gmbid) * $I}] cgg [expr {$cggw * $W}]]
        }
        set prev $r
    }
    error "size: $type L=$L Vsb=$vsb: density $j A/um outside the sweep"
}
# and back: the current of a device at a gate-source voltage (the sizing's sweeps)
proc devi {type L W vgs {vds 1.65}} {
    global tab
    if {![info exists tab($type,$L,$vds)]} { set tab($type,$L,$vds) [sweep $type $L $vds] }
    set prev ""
    foreach r $tab($type,$L,$vds) {
        if {[lindex $r 1] >= $vgs && $prev ne ""} {
            set a [expr {($vgs - [lindex $prev 1]) / ([lindex $r 1] - [lindex $prev 1])}]
            return [expr {$W * exp(log([lindex $prev 0]) + $a * (log([lindex $r 0]) - log([lindex $prev 0])))}]
        }
        set prev $r
    }
    error "size: $type L=$L: Vgs $vgs V outside the sweep"
}

# --- the operating point at VDD/2 ---
# The bias current. The sizing solved Ib R = Vgs(XMB1) - Vgs(XMB2) with both
# sources at VSS. XMB2's source sits Ib R above its bulk: its threshold rises
# with it (body effect), less of the difference is left across R, and the bias
# runs below the sizing's Ib. One kit sweep of the two as they sit (XMB1 a
# diode on a swept current, XMB2 on XRB as drawn, the kit's rppd, its drain at
# vbp) gives the current XMB2 returns; the 1:1 PMOS mirror XMB3/XMB4 closes the
# loop where the two are equal.
proc betacore {} {
    global W1 L1 K RBsq VDD Ibh Wup Lup
    set vbp [expr {$VDD - [dict get [dev p $Lup $Wup $Ibh 1.65] vgs]}]
    set deck "* size.tcl beta-multiplier core: XMB2's current against XMB1's\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "IB 0 nbn dc 1u\nXA nbn nbn 0 0 sg13_hv_nmos w=${W1}u l=${L1}u ng=[lindex [fingers $W1 1] 1] m=1\n"
    append deck "XB d nbn nr 0 sg13_hv_nmos w=[expr {$K * $W1}]u l=${L1}u ng=[lindex [fingers [expr {$K * $W1}] 1] 1] m=1\n"
    append deck ".lib cornerRES.lib res_typ\nXRB nr 0 0 rppd w=1u l=${RBsq}u b=0 m=1\nVD d 0 [format %.3f $vbp]\n"
    append deck ".control\nset num_threads=1\ndc IB 1u 10u 0.01u\nlet i2 = -i(VD)\nwrdata out.txt i2\n.endc\n.end\n"
    set dir [ngspice_cached betacore $deck]
    set h [open $dir/out.txt]; set t [read $h]; close $h
    set prev ""
    foreach line [split $t \n] {
        if {[llength $line] < 2} continue
        lassign $line i1 i2
        set d [expr {$i2 - $i1}]
        if {$prev ne "" && [lindex $prev 1] > 0 && $d <= 0} {
            lassign $prev i0 d0
            return [expr {$i0 + ($i1 - $i0) * $d0 / ($d0 - $d)}]
        }
        set prev [list $i1 $d]
    }
    error "size: the beta-multiplier core has no crossing in 1..10 uA (see [file join $dir deck.log])"
}
set Ibq [betacore]
set kq [expr {$Ibq / $Ibh}]
# every current of the core is a copy of Ib: the sizing's currents scaled
set Ipq [expr {$Ip * $kq}]
set Isq [expr {$Isink * $kq}]
set Ibias [expr {(5 * $Ibh + 2 * $Iabh + $Irefh) * $kq}]
# where the input sits on the hand-over at VDD/2: vref is two NMOS diodes at
# Iref (one-point kit sim of the stack: the upper diode's body effect is ~0.2 V)
proc vstack {I} {
    set deck "* size.tcl switch reference: two stacked NMOS diodes at I=$I\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "IR 0 vref $I\nXA vref vref nr1 0 sg13_hv_nmos w=$::Wref\u l=$::Lref\u ng=1 m=1\n"
    append deck "XB nr1 nr1 0 0 sg13_hv_nmos w=$::Wref\u l=$::Lref\u ng=1 m=1\n"
    append deck ".control\nset num_threads=1\nop\nwrdata out.txt v(vref)\n.endc\n.end\n"
    set dir [ngspice_cached vref [string map [list $I [format %.4g $I]] $deck]]
    set h [open $dir/out.txt]; set v [lindex [read $h] 1]; close $h
    return $v
}
set vref [vstack [expr {$Irefh * $kq}]]
# The switch XMP6 (gate at vref) and the PMOS pair (gates at VDD/2) share the
# tail at one source node tp, so Vsg6(I6) - Vsg_pair((Ip - I6)/2) = VDD/2 - vref,
# on the kit's curves: XMP6 (20 um) sits in moderate inversion where the pair
# (240 um) is weak, so the exponential law of both is not the split. All three
# have their bulk at VDD and their source at tp, VDD - tp off it (the body
# effect lowers their slope factor): their curves at that Vsb, tp found with
# the split (two rounds settle it).
set vsbp [expr {$VDD - $Vcm - [dict get [dev p $Lpair $Wpp [expr {$Ipq / 2}] 1.65] vgs]}]
foreach round {1 2} {
    set lo [expr {$Ipq * 1e-4}]; set hi [expr {$Ipq * (1 - 1e-4)}]
    for {set i 0} {$i < 60} {incr i} {
        set I6 [expr {($lo + $hi) / 2}]
        set d [expr {[dict get [devb p $Lpair 20 $I6 1.65 $vsbp] vgs] - [dict get [devb p $Lpair $Wpp [expr {($Ipq - $I6) / 2}] 1.65 $vsbp] vgs]}]
        if {$d > $Vcm - $vref} { set hi $I6 } else { set lo $I6 }
    }
    set vsbp [expr {$VDD - $Vcm - [dict get [devb p $Lpair $Wpp [expr {($Ipq - $I6) / 2}] 1.65 $vsbp] vgs]}]
}
set fsw [expr {$I6 / $Ipq}]
# per device: the PMOS pair, the NMOS pair (XMN6:XMN5 copies I6), the summing
# branches (each sink less the PMOS pair's share) and the top mirror
set Ipd [expr {($Ipq - $I6) / 2}]
set Ind [expr {$I6 * $Wn5 / 8.0 / 2}]
set Icas [expr {$Isq - $Ipd}]
set I7 [expr {$Icas + $Ind}]
# supply current: the bias legs, the tail, both top mirror devices (each carries
# a summing branch and an NMOS pair device) and the output stage
set Iq [expr {$Ibias + $Ipq + 2 * $I7 + $Iqout}]
# the input transconductance at VDD/2: both pairs conduct, each with its
# source off its bulk (the NMOS pair's tail node tn = VDD/2 - Vgs)
set gP [devb p $Lpair $Wpp $Ipd 1.65 $vsbp]
set vsbn [expr {$Vcm - [dict get [dev n $Lpair $Wpn $Ind 1.65] vgs]}]
foreach round {1 2} { set vsbn [expr {$Vcm - [dict get [devb n $Lpair $Wpn $Ind 1.65 $vsbn] vgs]}] }
set gN [devb n $Lpair $Wpn $Ind 1.65 $vsbn]
set Gm [expr {[dict get $gP gm] + [dict get $gN gm]}]

# --- the summing stage where it sits ---
# The mirror's and the sinks' Vds are the cascode generators' Vcp and Vcn. The
# cascodes take the rest up to the output gates: |Vds(XMP10)| = Vsg(XMPO) - Vcp,
# Vds(XMN10) = Vgs(XMNO) - Vcn; their sources sit Vcp and Vcn off their bulks.
# The pairs' drains are the cascodes' sources, their sources the tails.
set vsgo [dict get $gpo vgs]
set vgso [dict get $gno vgs]
set gcasp [devb p $Lcp $Wcp $Icas [expr {$vsgo - $Vcp}] $Vcp]
set gcasn [devb n $Lcn $Wcn $Icas [expr {$vgso - $Vcn}] $Vcn]
set gmir [devb p $Lmir $Wmir $I7 $Vcp 0]
set gsk [devb n $Lsink $Wsk $Isq $Vcn 0]
set gPo [devb p $Lpair $Wpp $Ipd [expr {$Vcm + [dict get $gP vgs] - $Vcn}] $vsbp]
set gNo [devb n $Lpair $Wpn $Ind [expr {$VDD - $Vcp - $Vcm + [dict get $gN vgs]}] $vsbn]
# output resistance of each side of the summing node: the cascode multiplies
# the resistance under its source by its intrinsic gain from the source,
# (gm + gmb)/gds: the source moves against the bulk too
proc rcasc {gc gs} { return [expr {1.0 / [dict get $gc gds] + (1 + [dict get $gc gms] / [dict get $gc gds]) / $gs}] }
set Rup [rcasc $gcasp [expr {[dict get $gmir gds] + [dict get $gNo gds]}]]
set Rdn [rcasc $gcasn [expr {[dict get $gsk gds] + [dict get $gPo gds]}]]
set R1 [expr {$Rup * $Rdn / ($Rup + $Rdn)}]
# DC loop gain: A and B move together, and the floating class-AB control
# between them passes current only from one to the other: the first stage
# sees Rup || Rdn, and the output stage gains A2 into 2 kOhm
set A0 [expr {20 * log10($Gm * $R1 * $A2)}]

# --- GBW ---
# Cascoded Miller: Cc feeds OUT's current into the cascode's source, so the
# first stage's current carries s Cc vout per side and only s C_G vout / A2
# for the gate itself; the damping branch (Rd + Cd from gate to OUT, Cd's
# reactance some 6 Rd at the crossover) is a plain Miller cap, s Cd vout (1 +
# 1/A2). Both sides load the first stage (A and B move together):
#   GBW = Gm / (2 pi (2 Cc + 2 Cd (1 + 1/A2) + (C_A + C_B) / A2))
set CA [expr {$kgate * [dict get $gpo cgg]}]
set CB [expr {$kgate * [dict get $gno cgg]}]
set CMe [expr {2 * $Cc + 2 * $Cd * (1 + 1.0 / $A2) + ($CA + $CB) / $A2}]
set GBWh [expr {$Gm / (2 * $pi * $CMe)}]

# --- phase and gain margins ---
# The loop: the first stage's integrator (GBW) times the output stage's gate
# loop times (1 + M)/2: half the signal crosses the left branch (M) first.
# Gate loop: above gm_s/Cc the cascoded Cc is the cascode's source conductance
# gm_s = gm + gmb from OUT to the gate; with the output device that is a loop
# of two integrators (C_G at the gate, CL at OUT) damped by Rd:
#   w0^2 = gm_o (gm_s + 1/Rd) / (C_G CL),  2 zeta w0 = 1 / (Rd C_G)
# (the sizing's loop, with the cascode's source conductance at its current).
# The slower gate rules: the PMOS one (its gate capacitance is 4x the NMOS
# one's) at rest and sourcing, the NMOS one sinking. Left out: the other gate's
# loop and the two gates' coupling through the floating control, which add
# phase near -180 deg (this gain margin reads high), and the nodes' junction
# capacitances.
proc gateloop {go gs CG} {
    global Rd CL pi
    set w [expr {sqrt([dict get $go gm] * ($gs + 1.0 / $Rd) / ($CG * $CL))}]
    return [list [expr {$w / (2 * $pi)}] [expr {1.0 / (2 * $Rd * $CG * $w)}]]
}
# Mirror path: half of each pair's signal (its left device's) reaches A only
# through the left branch: the PMOS pair's through the sink node fn1 (the
# cascode XMN9's source: gm_s over its gate capacitance, the kit's Cgg, an upper
# bound on Cgs) and the mirror's gate nlt (gm of the diode over Cgg of XMP7
# and XMP8); the NMOS pair's through fp1 (XMP9's source) and nlt. The left
# cascodes sit as the right ones (the mirror's width makes nlt sit at A). The
# floating source's node nlb between them carries only junctions: its pole is
# far above.
set pfn1 [expr {[dict get $gcasn gms] / (2 * $pi * [dict get $gcasn cgg])}]
set pfp1 [expr {[dict get $gcasp gms] / (2 * $pi * [dict get $gcasp cgg])}]
set pnlt [expr {[dict get $gmir gm] / (2 * $pi * 2 * [dict get $gmir cgg])}]
# the loop gain at f as magnitude and phase (deg)
proc loopgain {f gbw f0 z} {
    global pfn1 pfp1 pnlt gP gN
    set x [expr {$f / $f0}]
    set mg [expr {$gbw / $f / hypot(1 - $x * $x, 2 * $z * $x)}]
    set ph [expr {-90 - atan2(2 * $z * $x, 1 - $x * $x) * 180 / acos(-1)}]
    # (1 + M) / 2, M the gm-weighted transfer of the two left paths
    set re 0; set im 0
    foreach pa [list $pfn1 $pfp1] g [list [dict get $gP gm] [dict get $gN gm]] {
        set a [expr {-atan($f / $pa) - atan($f / $pnlt)}]
        set m [expr {1.0 / hypot(1, $f / $pa) / hypot(1, $f / $pnlt)}]
        set re [expr {$re + $g * $m * cos($a)}]; set im [expr {$im + $g * $m * sin($a)}]
    }
    set gs [expr {[dict get $gP gm] + [dict get $gN gm]}]
    set re [expr {(1 + $re / $gs) / 2}]; set im [expr {$im / $gs / 2}]
    return [list [expr {$mg * hypot($re, $im)}] [expr {$ph + atan2($im, $re) * 180 / acos(-1)}]]
}
# crossover (|T| = 1) and phase crossover (-180 deg) of one load state
proc margins {gbw f0 z} {
    set lo [expr {$gbw / 4}]; set hi [expr {$gbw * 4}]
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        if {[lindex [loopgain $f $gbw $f0 $z] 0] > 1} { set lo $f } else { set hi $f }
    }
    set pm [expr {180 + [lindex [loopgain $f $gbw $f0 $z] 1]}]
    set lo $f; set hi [expr {$f0 * 10}]
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        if {[lindex [loopgain $f $gbw $f0 $z] 1] > -180} { set lo $f } else { set hi $f }
    }
    return [list $pm [expr {-20 * log10([lindex [loopgain $f $gbw $f0 $z] 0])}] $f]
}
# at rest, sourcing and sinking Istep (the loop bench's three loads): the
# output device that carries the load current sets the gate loop; the main
# loop's crossover moves with A2 (the device's gm over 1/RL and the rest)
set GL [expr {1.0 / $RL + [dict get $gpo gds] + [dict get $gno gds]}]
set states {}
lassign [gateloop $gpo [dict get $gcasp gms] $CA] f0 z
lappend states rest $GBWh $f0 $z
foreach {side type W C gc} [list source p $Wpo $CA $gcasp sink n $Wno $CB $gcasn] {
    set go [dev $type $Lout $W $Istep 1.65]
    set a2 [expr {[dict get $go gm] / $GL}]
    set gbw [expr {$Gm / (2 * $pi * (2 * $Cc + 2 * $Cd * (1 + 1.0 / $a2) + $C / $a2))}]
    lassign [gateloop $go [dict get $gc gms] [expr {$kgate * [dict get $go cgg]}]] f0 z
    lappend states $side $gbw $f0 $z
}
set GMh 1e9
set mtab {}
foreach {st gbw f0 z} $states {
    lassign [margins $gbw $f0 $z] pm gm f180
    if {$st eq "rest"} { set PMh $pm }
    set GMh [expr {min($GMh, $gm)}]
    lappend mtab $st $gbw $f0 $z $pm $gm $f180
}

# --- swing ---
# headroom into 2 kOhm to mid-supply with the gates driven to the far rail:
# h = (VDD/2) Ron / (RL + Ron), Ron of the output device in triode at Vds 0.15 V.
# At ss, 125 C, 3.0 V (the sizing's corner, for the README) and at tt, 27 C,
# 3.3 V (|Vgs| = VDD: the overdriven first stage takes the gates to the rail),
# the one held to the tt simulation.
set hp [expr {$VDDs / 2 * ([ronw p] / $Wpo) / ($RL + [ronw p] / $Wpo) * 1e3}]
set hn [expr {$VDDs / 2 * ([ronw n] / $Wno) / ($RL + [ronw n] / $Wno) * 1e3}]
set swingh [expr {max($hp, $hn)}]
set hpt [expr {$VDD / 2 * ([ronw p tt] / $Wpo) / ($RL + [ronw p tt] / $Wpo) * 1e3}]
set hnt [expr {$VDD / 2 * ([ronw n tt] / $Wno) / ($RL + [ronw n tt] / $Wno) * 1e3}]
set swingt [expr {max($hpt, $hnt)}]

# --- THD (1 kHz, 2.5 Vpp, unity gain, 2 kOhm) ---
# The output stage is the nonlinearity: to deliver Io = Ipk sin(wt) the
# floating class-AB control moves the gates A and B along its translinear
# loops, Vsg(XMPO) + Vsg(XMP12) and Vgs(XMNO) + Vgs(XMN12) fixed, with XMP12 and
# XMN12 sharing the branch current; XMP12's and XMN12's sources are the gates,
# so a gate moves by their gate-referred change over (gm + gmb)/gm. Solved on
# the kit's curves at each phase, the gate waveforms carry harmonics (tens of
# mV). OUT only follows the input: the first stage supplies the gates' harmonic
# current, vA_k (1/Rup + j k w C_A') + vB_k (1/Rdn + j k w C_B') (each gate's
# resistance and capacitance, Cd included; the cascoded Cc carries OUT's
# current only, which is a clean sine), and that current over Gm is the error
# at the input: the output's k-th harmonic. This is the harmonic divided by
# the loop gain at its own frequency, the loop gain of the gate node: the
# first stage's gain into R || C_G, not the Miller-loaded one.
# (Not counted: the input stage's common-mode offset as the input crosses the
# hand-over (the CMRR path below) adds static harmonics of the same order,
# which partly cancel these in the follower.)
set g12p [devb p $Lab $Wab_p [expr {$Icas / 2}] [expr {$VDD - $vsgo - $vgso}] $vsgo]
set g12n [devb n $Lab $Wab_n [expr {$Icas / 2}] [expr {$VDD - $vsgo - $vgso}] $vgso]
set np12 [expr {[dict get $g12p gms] / [dict get $g12p gm]}]
set nn12 [expr {[dict get $g12n gms] / [dict get $g12n gm]}]
proc gates {Io} {
    global Icas Lab Wab_p Wab_n Lout Wpo Wno vsgo vgso g12p g12n np12 nn12 VDD
    set vds12 [expr {$VDD - $vsgo - $vgso}]
    set lo [expr {$Icas * 1e-4}]; set hi [expr {$Icas * (1 - 1e-4)}]
    for {set i 0} {$i < 50} {incr i} {
        set i12p [expr {($lo + $hi) / 2}]
        set dA [expr {([dict get [devb p $Lab $Wab_p $i12p $vds12 $vsgo] vgs] - [dict get $g12p vgs]) / $np12}]
        set dB [expr {-([dict get [devb n $Lab $Wab_n [expr {$Icas - $i12p}] $vds12 $vgso] vgs] - [dict get $g12n vgs]) / $nn12}]
        set f [expr {[devi p $Lout $Wpo [expr {$vsgo - $dA}]] - [devi n $Lout $Wno [expr {$vgso + $dB}]] - $Io}]
        if {$f > 0} { set lo $i12p } else { set hi $i12p }
    }
    return [list $dA $dB]
}
set Ipk [expr {1.25 / $RL}]
set N 64
set vA {}; set vB {}
for {set m 0} {$m < $N} {incr m} {
    lassign [gates [expr {$Ipk * sin(2 * $pi * $m / $N)}]] a b
    lappend vA $a; lappend vB $b
}
set w1 [expr {2 * $pi * 1e3}]
set CAd [expr {$CA + $Cd}]; set CBd [expr {$CB + $Cd}]
set e2 0
for {set k 2} {$k <= 10} {incr k} {
    set ar 0; set ai 0; set br 0; set bi 0
    for {set m 0} {$m < $N} {incr m} {
        set t [expr {2 * $pi * $k * $m / $N}]
        set ar [expr {$ar + 2.0 / $N * [lindex $vA $m] * cos($t)}]; set ai [expr {$ai - 2.0 / $N * [lindex $vA $m] * sin($t)}]
        set br [expr {$br + 2.0 / $N * [lindex $vB $m] * cos($t)}]; set bi [expr {$bi - 2.0 / $N * [lindex $vB $m] * sin($t)}]
    }
    # (G + j k w C) (r + j i), summed over the two gates
    set ir [expr {$ar / $Rup - $k * $w1 * $CAd * $ai + $br / $Rdn - $k * $w1 * $CBd * $bi}]
    set ii [expr {$ai / $Rup + $k * $w1 * $CAd * $ar + $bi / $Rdn + $k * $w1 * $CBd * $br}]
    set e2 [expr {$e2 + ($ir * $ir + $ii * $ii) / $Gm / $Gm}]
}
set THDh [expr {20 * log10(sqrt($e2) / 1.25)}]

# --- offset (Pelgrom, kit coefficients) ---
# each device's threshold mismatch, its drain current error (x gm) referred to
# the input by Gm: both pairs at their share of the tail, the sinks and the top
# mirror at their currents
proc kitmm {name} {
    set f [open [file join $::kit libs.tech ngspice models sg13g2_moshv_mismatch.lib]]; set t [read $f]; close $f
    regexp "$name\\s*=\\s*(\[0-9.eE+-\]+)" $t -> v; return $v
}
set avn [kitmm sg13g2_hv_nmos_delvto_mm]; set avp [kitmm sg13g2_hv_pmos_delvto_mm]
proc svt {a W L} { return [expr {$a / sqrt($W * $L)}] }
set s2 [expr {2 * (([dict get $gP gm] * [svt $avp $Wpp $Lpair])**2 + ([dict get $gN gm] * [svt $avn $Wpn $Lpair])**2 \
                   + ([dict get $gsk gm] * [svt $avn $Wsk $Lsink])**2 + ([dict get $gmir gm] * [svt $avp $Wmir $Lmir])**2) / $Gm**2}]
set VOSh [expr {sqrt($s2) * 1e3}]
# gm spread over input common mode: weak inversion, each pair alone or both
set gmP [dict get [dev p $Lpair $Wpp [expr {$Ip / 2}] 1.65] gm]
set gmN $gm_n
# in moderate inversion gm grows slower than the current, so the hand-over
# (half the tail in each pair) gives more gm than either pair alone
set gmX [expr {[dict get [dev p $Lpair $Wpp [expr {$Ip / 4}] 1.65] gm] + [dict get [dev n $Lpair $Wpn [expr {$In / 4}] 1.65] gm]}]
set gms [list $gmP $gmN $gmX]
set spreadh [expr {200.0 * ([tcl::mathfunc::max {*}$gms] - [tcl::mathfunc::min {*}$gms]) / ([tcl::mathfunc::max {*}$gms] + [tcl::mathfunc::min {*}$gms])}]

# --- PSRR at 1 kHz ---
# The supply reaches the summing node as a difference only where the stage is
# not symmetric: the mirror, the cascode gates and the output gates track
# their own rails, and the loop holds OUT. What is left is capacitive: the top
# Cc hangs from fp2 and the top damping branch from A, both of which ride on
# VDD while OUT stays put, so VDD pushes s (Cc + Cd) vdd into the summing node
# and the loop cancels it with an input error of that over Gm:
#   PSRR = Gm / (2 pi 1 kHz (Cc + Cd))
set PSRRh [expr {20 * log10($Gm / (2 * $pi * 1e3 * ($Cc + $Cd)))}]

# --- CMRR at 1 kHz ---
# The common mode moves the tail between the switch and the PMOS pair (tp
# follows the input): each pair device's current changes by
#   sigma_p = gm6 gmP / (gm6 + 2 gmP)  (the switch against both pair devices)
# and each NMOS pair device's by sigma_n = sigma_p Wn5/8. The summing stage
# cancels this to first order (it reaches both sides), but the left branch's
# nodes move with it where the right side's are held: the mirror's gate nlt by
# (sigma_p + sigma_n)/gm7, the floating source's node nlb as that source
# passes sigma_p more, while A and B only move as far as the floating class-AB
# control needs to pass sigma_p more at an unchanged output current. Through
# each cascode's finite gm_s/gds these differences reach the sink and the
# mirror, whose gds turn them into a current at the summing node (both terms
# pull the same way: each left node moves down against its right twin):
#   i = gds_sink gds_cn/gms_cn (dnlb - dB) + gds_mir gds_cp/gms_cp (dnlt - dA)
# and that current over Gm is the input error per volt of common mode.
set g6 [devb p $Lpair 20 $I6 1.65 $vsbp]
set sp [expr {[dict get $g6 gm] * [dict get $gP gm] / ([dict get $g6 gm] + 2 * [dict get $gP gm])}]
set sn [expr {$sp * $Wn5 / 8.0}]
set dnlt [expr {-($sp + $sn) / [dict get $gmir gm]}]
set dnlb [expr {([dict get $g12p gms] * $dnlt - $sp) / [dict get $g12n gms]}]
set dA [expr {$sp / ([dict get $g12p gms] + [dict get $g12n gms] * [dict get $gpo gm] / [dict get $gno gm])}]
set dB [expr {-$dA * [dict get $gpo gm] / [dict get $gno gm]}]
set icm [expr {[dict get $gsk gds] * [dict get $gcasn gds] / [dict get $gcasn gms] * abs($dnlb - $dB) \
             + [dict get $gmir gds] * [dict get $gcasp gds] / [dict get $gcasp gms] * abs($dnlt - $dA)}]
set CMRRh [expr {20 * log10($Gm / $icm)}]

# --- noise at 1 kHz ---
# drain-current noise (thermal and flicker) of each device that feeds the
# summing node, simulated alone at its current (one-point kit .noise): both
# pairs' devices, both sinks, both mirror devices; referred to the input by Gm
proc sid {type L W ng I} {
    set s [expr {$type eq "n" ? 1 : -1}]
    set vgs [dict get [dev $type $L $W $I 1.65] vgs]
    set deck "* size.tcl drain noise $type L=$L W=$W I=$I\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "VD dd 0 [expr {$s * 1.65}]\nVS d dd 0\nVG g 0 dc [expr {$s * $vgs}] ac 1\n"
    append deck "XM d g 0 0 sg13_hv_${type}mos w=[fmtu $W]u l=[fmtu $L]u ng=$ng m=1\nH1 o 0 VS 1\n"
    append deck ".control\nset num_threads=1\nnoise v(o) VG lin 1 1k 1k\nsetplot noise1\nlet s = onoise_spectrum^2\nwrdata out.txt s\n.endc\n.end\n"
    set dir [ngspice_cached noise_${type}_[fmtu $L]_[fmtu $W] $deck]
    set h [open $dir/out.txt]; set v [lindex [read $h] 1]; close $h
    return $v
}
set Sn [expr {[sid p $Lpair $Wpp [lindex [fingers $Wpp 1] 1] $Ipd] + [sid n $Lpair $Wpn [lindex [fingers $Wpn 1] 1] $Ind] \
           + [sid n $Lsink $Wsk $ngsk $Isq] + [sid p $Lmir $Wmir [lindex [fingers $Wmir 1] 1] $I7]}]
set ENh [expr {sqrt(2 * $Sn) / $Gm * 1e9}]

# --- load step 0 -> 1 mA in 10 ns (the bench's edge) ---
# The output device must change its gate-source voltage by dV = Vsg(XMPO at
# Istep) - Vsg(XMPO at rest) to carry the step (the NMOS is cut off by then).
# Over the edge the compensation moves the gates (the first stage's current is
# at most the tail's, against Cc dVout/dt ~ 20 uA in each cascode): OUT
# falling pulls charge out of the gates through each Cc and its
# cascode (Cc in series with the cascode's source resistance 1/gm_s: of a ramp
# of length T, the fraction eta = 1 - (tau/T)(1 - exp(-T/tau)), tau = Cc/gm_s,
# has passed) and through each damping branch (Rd Cd ~ 3 ns, passed), against
# the gates' own capacitance (the floating control ties A and B). So the
# gates move k times OUT, k = (Cc (eta_p + eta_n) + 2 Cd) / (C_A +
# C_B + 2 Cd), and OUT droops dV / k before the output current has caught up.
# (The Miller cap of a plain two-stage ties the gate to OUT: k = 1, the output
# stage a diode; the cascode makes k > 1.)
set Tedge 10e-9
proc eta {C gs T} { set tau [expr {$C / $gs}]; return [expr {1 - $tau / $T * (1 - exp(-$T / $tau))}] }
set kd [expr {($Cc * ([eta $Cc [dict get $gcasp gms] $Tedge] + [eta $Cc [dict get $gcasn gms] $Tedge]) + 2 * $Cd) / ($CA + $CB + 2 * $Cd)}]
set dVsg [expr {[dict get [dev p $Lout $Wpo $Istep 1.65] vgs] - $vsgo}]
set DROOPh [expr {$dVsg / $kd * 1e3}]
# settling: from the start of the edge, the edge plus the loop's decay from the
# droop to 1 mV at its closed-loop pole 2 pi GBW
set SETTLEh [expr {($Tedge + log($DROOPh / 1.0) / (2 * $pi * $GBWh)) * 1e6}]
# line step 0.3 V in 1 us: the loop follows the 1 us edge (its own time
# constant is ~20 ns), so OUT is off by the PSRR's capacitive current at the
# edge's slope, (Cc + Cd) 0.3 V/us, over Gm
set LINEh [expr {($Cc + $Cd) * 0.3 / 1e-6 / $Gm * 1e3}]
# start-up: once the bias loop has started, the output slews from 0 to VDD/2 on
# the Miller capacitor with the tail current (a bound: in the bench the output
# follows the ramp once the bias has started, and rings as it arrives)
set SRh [expr {$Ipq / ($Cc + $Cd)}]
set STARTh [expr {$VDD / 2 / $SRh * 1e6}]
# THD under mismatch: the input-referred offset steps by dvos where the input
# crosses the pairs' hand-over (vref). For a sine that crosses one level twice a
# period the error is a pulse train of height dvos; its harmonics 2..10 hold
# about 0.45 of dvos (rms, from the Fourier series of a rectangular wave near
# 50 % duty, less for the smooth hand-over); taken at 3 sigma of dvos from
# Pelgrom (each pair's own offset, with the sinks and mirror common to both).
set sdv [expr {sqrt(2 * [svt $avn $Wpn $Lpair]**2 + 2 * [svt $avp $Wpp $Lpair]**2)}]
set THDMCh [expr {20 * log10(0.45 * 3 * $sdv / 1.25)}]
# area: devices' W L plus the capacitors, times 4 for rings, wiring and spacing
set area 0
foreach d $devs {
    if {[string index $d 0] eq "*"} continue
    if {[regexp {w=([0-9.]+)u l=([0-9.]+)u} [lindex $d 1] -> w l]} { set area [expr {$area + $w * $l}] }
}
set AREAh [expr {4 * $area}]

set pred [dict create \
    iq [expr {$Iq * 1e6}] dc_gain $A0 gbw [expr {$GBWh / 1e6}] pm $PMh swing $swingh swing_tt $swingt thd $THDh \
    vos_sigma $VOSh gm_spread $spreadh psrr $PSRRh cmrr $CMRRh noise $ENh area $AREAh \
    load_droop $DROOPh load_settle $SETTLEh line_dev $LINEh startup $STARTh thd_mc $THDMCh \
    gain_margin $GMh]

puts "obuf sizing (tt, 27 C, VDD 3.3 V, input at VDD/2, hand analysis)"
puts [format "  Ib %.2f uA as sized (RB %d sq), %.2f uA at the operating point (XMB2's body effect); at that point:" \
          [expr {$Ibh*1e6}] $RBsq [expr {$Ibq*1e6}]]
puts [format "  tail P %.1f uA (switch %.0f %%), N pair 8:%s, sinks %.1f uA, summing branches %.1f uA, mirror %.1f uA, output %.0f uA" \
          [expr {$Ipq*1e6}] [expr {$fsw*100}] [fmtu $Wn5] [expr {$Isq*1e6}] [expr {$Icas*1e6}] [expr {$I7*1e6}] [expr {$Iqout*1e6}]]
puts [format "  slope factors n %.3f p %.3f; Gm %.0f uS at VDD/2 (P %.0f, N %.0f); sized on gm_in %.0f uS" \
          $nn $np [expr {$Gm*1e6}] [expr {[dict get $gP gm]*1e6}] [expr {[dict get $gN gm]*1e6}] [expr {$gm_in*1e6}]]
puts [format "  R_up %.0f MOhm, R_down %.0f MOhm; A2 %.2f; Miller load %.2f pF; mirror path poles %.0f (fn1), %.0f (fp1), %.0f (nlt) MHz" \
          [expr {$Rup/1e6}] [expr {$Rdn/1e6}] $A2 [expr {$CMe*1e12}] [expr {$pfn1/1e6}] [expr {$pfp1/1e6}] [expr {$pnlt/1e6}]]
puts [format "  Cc %.2f pF (%d x %d um, cascoded Miller), damping %.1f kOhm + %.0f fF (%d x %d um); output W P %s N %s um (swing minimum %.1f, %.1f)" \
          [expr {$Cc*1e12}] $Wc $Wc [expr {$Rd/1e3}] [expr {$Cd*1e15}] $Wd $Wd [fmtu $Wpo] [fmtu $Wno] $Wpo_min $Wno_min]
dict for {side v} $damp {
    lassign $v w z CG go gmc
    puts [format "  gate loop %s at %.0f mA (sizing): gm_o %.2f mS, gm_c %.0f uS, C_G %.0f fF: f0 %.0f MHz, zeta %.2f" \
              $side [expr {$Istep*1e3}] [expr {$go*1e3}] [expr {$gmc*1e6}] [expr {$CG*1e15}] [expr {$w/(2*acos(-1))/1e6}] $z]
}
foreach {st gbw f0 z pm gm f180} $mtab {
    puts [format "  loop %-6s: crossover %.2f MHz, gate loop f0 %.0f MHz zeta %.2f: PM %.1f deg, -180 deg at %.0f MHz, GM %.1f dB" \
              $st [expr {$gbw/1e6}] [expr {$f0/1e6}] $z $pm [expr {$f180/1e6}] $gm]
}
puts [format "  load step: dVsg %.0f mV, gates move %.2f x OUT; CMRR path: dnlt %.2f, dnlb %.2f, dA %.2f, dB %.2f V/V" \
          [expr {$dVsg*1e3}] $kd $dnlt $dnlb $dA $dB]

# simulated tt figures beside the predictions
set simsrc {iq op.iq_ua dc_gain loop.dc_gain_db gbw loop.gbw_mhz pm loop.pm_deg swing swing.swing_mv swing_tt swing.swing_mv
            thd thd.thd_db vos_sigma mc.vos_sigma_mv gm_spread gmcm.gm_spread_pct psrr psrr.psrr_db
            cmrr cmrr.cmrr_db noise noise.en_nv load_droop loadstep.load_droop_mv line_dev linestep.line_dev_mv
            load_settle loadstep.load_settle_us startup startup.startup_us thd_mc thdmc.thd_mc_db
            gain_margin loop.gm_db}
set sim [dict create]
if {$opt(-results) ne "" && [file exists $opt(-results)]} {
    set f [open $opt(-results)]
    foreach line [split [read $f] \n] { if {[llength $line] >= 2} { dict set sim [lindex $line 0] [lindex $line 1] } }
    close $f
}
set units {iq uA dc_gain dB gbw MHz pm deg swing mV swing_tt mV thd dB vos_sigma mV gm_spread % psrr dB cmrr dB noise nV/rtHz area um2 load_droop mV line_dev mV load_settle us startup us thd_mc dB gain_margin dB}
set notes {swing "(hand at ss, 125 C, 3.0 V)" swing_tt "(hand at tt)"}
puts "\n  quantity     predicted    simulated (tt)"
dict for {k v} $pred {
    set s "-"
    if {[dict exists $simsrc $k] && [dict exists $sim [dict get $simsrc $k]]} { set s [format %.4g [dict get $sim [dict get $simsrc $k]]] }
    puts [string trimright [format "  %-12s %9.4g    %s %s %s" $k $v $s [dict get $units $k] [expr {[dict exists $notes $k] ? [dict get $notes $k] : ""}]]]
}

if {$opt(-write)} {
    set fn [expr {$opt(-out) eq "" ? [file join $here netlist obuf.spice] : $opt(-out)}]
    file mkdir [file dirname $fn]
    set f [open $fn w]; puts -nonewline $f $text; close $f
    puts "size: wrote $fn ([llength [lsearch -all -not -glob $devs {\**}]] devices)"
}
# the predictions for other scripts (milestone note, README)
set f [open [file join $cache predicted.txt] w]
dict for {k v} $pred { puts $f "$k $v" }
close $f
if {$opt(-note)} { source [file join $here milestone.tcl] }

# -check: hold every predicted figure that has a typical simulation to it
# (scripts/handcheck.tcl: a factor of 2, 6 dB, 10 degrees). The swing is held
# by its tt hand figure (the ss one is no like for like); the area has no
# simulation. A predicted figure the results do not hold is a failure.
if {$opt(-check)} {
    source [file join $top scripts handcheck.tcl]
    if {$opt(-results) eq "" || ![file exists $opt(-results)]} {
        puts "hand FAIL: no results file to hold the hand analysis against (-results [expr {$opt(-results) eq "" ? "not given" : "$opt(-results) missing"}])"
        exit 1
    }
    set missing {}
    dict for {k v} $pred {
        if {$k in {area swing}} continue
        set src [dict get $simsrc $k]
        if {![dict exists $sim $src] || ![string is double -strict [dict get $sim $src]] || ![string is double -strict $v]} {
            lappend missing "$k ($src)"; continue
        }
        hand_hold $k [dict get $units $k] $v [dict get $sim $src]
    }
    if {[llength $missing]} {
        puts "hand FAIL: predicted but no number to hold it to in $opt(-results): [join $missing {, }]"
        exit 1
    }
    hand_verdict
}
