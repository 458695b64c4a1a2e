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
#
#   tclsh size.tcl [-write [-out FILE]] [-note] [-results runs/obuf/sim/sch/tt/results.txt]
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
array set opt {-write 0 -note 0 -results "" -out ""}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k in {-write -note}} { set opt($k) 1 } else { set opt($k) [lindex $argv [incr i]] }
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
proc ronw {type} {
    set s [expr {$type eq "n" ? 1 : -1}]
    set m "@n.xm.nsg13_hv_${type}mos"
    set deck "* size.tcl triode point $type\n.lib cornerMOShv.lib mos_ss\n.temp 125\n"
    append deck "VD d 0 [expr {$s * 0.15}]\nVG g 0 [expr {$s * 3.0}]\nXM d g 0 0 sg13_hv_${type}mos w=10u l=$::Lout\u ng=1 m=1\n"
    append deck ".control\nset num_threads=1\nop\nlet r = abs(0.15/$m\[ids\])*10\nwrdata out.txt r\n.endc\n.end\n"
    set dir [ngspice_cached ron_$type $deck]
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
# currents from the supply at VDD/2: bias legs, then the core as the tail splits
set Ibias [expr {5 * $Ibh + 2 * $Iabh + $Irefh}]
# where the input sits on the hand-over at VDD/2: vref is two NMOS diodes at
# Iref; the switch XMP6 and the pair share the tail in weak inversion as
# I6 / Ipair = W6 / (2 Wpp) exp((Vcm - vref) / (np UT))
# (one-point kit sim of the stack: the upper diode's body effect is ~0.2 V)
proc vstack {I} {
    set deck "* size.tcl switch reference: two stacked NMOS diodes at I=$I\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "IR 0 vref $I\nXA vref vref nr1 0 sg13_hv_nmos w=$::Wref\u l=$::Lref\u ng=1 m=1\n"
    append deck "XB nr1 nr1 0 0 sg13_hv_nmos w=$::Wref\u l=$::Lref\u ng=1 m=1\n"
    append deck ".control\nset num_threads=1\nop\nwrdata out.txt v(vref)\n.endc\n.end\n"
    set dir [ngspice_cached vref [string map [list $I [format %.4g $I]] $deck]]
    set h [open $dir/out.txt]; set v [lindex [read $h] 1]; close $h
    return $v
}
set vref [vstack $Irefh]
set r6 [expr {20.0 / (2 * $Wpp) * exp(($VDD / 2 - $vref) / ($np * $UT))}]
set fsw [expr {$r6 / (1 + $r6)}]
# supply current: the tail, the top mirror (the NMOS pair's share plus both
# summing branches, Isink less the PMOS pair's share each) and the output
set Iq [expr {$Ibias + $Ip + ($In * $fsw) + 2 * $Isink - $Ip * (1 - $fsw) + $Iqout}]
# first stage: output resistance at A (top) and B (bottom), folded cascodes
set g10 [dev p $Lcp $Wcp $Ibr 0.3]
set g8  [dev p $Lmir $Wmir [expr {$Ibr + $In / 2}] 0.3]
set gn10 [dev n $Lcn $Wcn $Ibr 0.3]
set gn8  [dev n $Lsink $Wsk $Isink 0.3]
set gpair [dev n $Lpair $Wpn [expr {$In / 2}] 1.65]
set Rup [expr {[dict get $g10 gm] / [dict get $g10 gds] / ([dict get $g8 gds] + [dict get $gpair gds])}]
set Rdn [expr {[dict get $gn10 gm] / [dict get $gn10 gds] / [dict get $gn8 gds]}]
set R1 [expr {$Rup * $Rdn / ($Rup + $Rdn)}]
set A0 [expr {20 * log10($gm_in * $R1 * $A2)}]
set GBWh [expr {$gm_in / (4 * acos(-1) * ($Cc + $Cd)) * $A2 / (1 + $A2)}]
# the top mirror's pole-zero doublet (half the signal passes it): gate cap of
# XMP7 + XMP8 (Cox ~ 4.9 fF/um^2 for the thick oxide, 2/3 W L in saturation)
set Cmir [expr {2 * 2.0/3 * 4.9e-3 * $Wmir * $Lmir * 1e-12}]
set pm_m [expr {[dict get $g8 gm] / (2 * acos(-1) * $Cmir)}]
set d2r [expr {acos(-1) / 180}]
# cascoded Miller: the output pole moves to gm_out Cc / (C_A (CL + Cc)), C_A the
# output gate (the kit's Cgg of XMPO at its quiescent current, kgate for the rest
# of the node); the cascode's own node (its Cgs) adds a pole at gm(XMP10) / Cgs(XMP10)
set Cgo [expr {$kgate * [dict get $gpo cgg]}]
set p2 [expr {($gm_out + 1.0 / $RL) * $Cc / ($Cgo * ($CL + $Cc)) / (2 * acos(-1))}]
set pcas [expr {[dict get $g10 gm] / (2.0/3 * 4.9e-3 * $Wcp * $Lcp * 1e-12) / (2 * acos(-1))}]
set PMh [expr {90 - atan($GBWh / $p2) / $d2r - atan($GBWh / $pcas) / $d2r
               - atan($GBWh / $pm_m) / $d2r + atan($GBWh / (2 * $pm_m)) / $d2r}]
# gain margin: the main loop falls at 20 dB/decade from GBW to the gate loops'
# resonance w0 and peaks there by Q = 1/(2 zeta); the worse side at Istep
set GMh 1e9
dict for {side v} $damp {
    lassign $v w z
    set GMh [expr {min($GMh, 20 * log10($w / (2 * acos(-1) * $GBWh)) + 20 * log10(2 * $z))}]
}
# swing at ss, 125 C, 3.0 V: h = (VDD/2) Ron / (RL + Ron)
set hp [expr {$VDDs / 2 * ([ronw p] / $Wpo) / ($RL + [ronw p] / $Wpo) * 1e3}]
set hn [expr {$VDDs / 2 * ([ronw n] / $Wno) / ($RL + [ronw n] / $Wno) * 1e3}]
set swingh [expr {max($hp, $hn)}]
# THD: the output gates swing n UT ln(Ipeak/Iq) to drive 2.5 Vpp into 2 kOhm; about a
# third of it is harmonic and reaches the input divided by the first stage's gain at 1 kHz
set Ipk [expr {1.25 / $RL}]
set vg [expr {$np * $UT * log($Ipk / $Iqout)}]
set A1k [expr {$GBWh / 1e3 / $A2}]
set THDh [expr {20 * log10($vg / 3.0 / $A1k / 1.25)}]
# offset (Pelgrom, kit coefficients): pair, sinks and mirror referred to the input
proc kitmm {name} {
    set f [open [file join $::kit libs.tech ngspice models sg13g2_moshv_mismatch.lib]]; set t [read $f]; close $f
    regexp "$name\\s*=\\s*(\[0-9.eE+-\]+)" $t -> v; return $v
}
set avn [kitmm sg13g2_hv_nmos_delvto_mm]; set avp [kitmm sg13g2_hv_pmos_delvto_mm]
proc svt {a W L} { return [expr {$a / sqrt($W * $L)}] }
set s2 [expr {2 * [svt $avn $Wpn $Lpair]**2 \
             + 2 * ([dict get $gn8 gm] / $gm_in * [svt $avn $Wsk $Lsink])**2 \
             + 2 * ([dict get $g8 gm] / $gm_in * [svt $avp $Wmir $Lmir])**2}]
set VOSh [expr {sqrt($s2) * 1e3}]
# gm spread over input common mode: weak inversion, each pair alone or both
set gmP [dict get [dev p $Lpair $Wpp [expr {$Ip / 2}] 1.65] gm]
set gmN $gm_n
# in moderate inversion gm grows slower than the current, so the hand-over
# (half the tail in each pair) gives more gm than either pair alone
set gmX [expr {[dict get [dev p $Lpair $Wpp [expr {$Ip / 4}] 1.65] gm] + [dict get [dev n $Lpair $Wpn [expr {$In / 4}] 1.65] gm]}]
set gms [list $gmP $gmN $gmX]
set spreadh [expr {200.0 * ([tcl::mathfunc::max {*}$gms] - [tcl::mathfunc::min {*}$gms]) / ([tcl::mathfunc::max {*}$gms] + [tcl::mathfunc::min {*}$gms])}]
# PSRR, CMRR at 1 kHz: the loop suppresses what reaches the output stage by the
# loop gain there; both are taken as the loop gain at 1 kHz (first order)
set LG1k [expr {20 * log10($GBWh / 1e3)}]
# noise at 1 kHz: drain-current noise (thermal and flicker) of one NMOS pair
# device, one sink and one mirror device, each simulated alone at its bias
# (one-point kit .noise), summed and referred to the input by gm_in
proc sid {type L W I} {
    set s [expr {$type eq "n" ? 1 : -1}]
    set vgs [dict get [dev $type $L $W $I 1.65] vgs]
    set deck "* size.tcl drain noise $type L=$L W=$W I=$I\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "VD dd 0 [expr {$s * 1.65}]\nVS d dd 0\nVG g 0 dc [expr {$s * $vgs}] ac 1\n"
    append deck "XM d g 0 0 sg13_hv_${type}mos w=[fmtu $W]u l=[fmtu $L]u ng=[lindex [fingers $W] 1] m=1\nH1 o 0 VS 1\n"
    append deck ".control\nset num_threads=1\nnoise v(o) VG lin 1 1k 1k\nsetplot noise1\nlet s = onoise_spectrum^2\nwrdata out.txt s\n.endc\n.end\n"
    set dir [ngspice_cached noise_${type}_[fmtu $L]_[fmtu $W] $deck]
    set h [open $dir/out.txt]; set v [lindex [read $h] 1]; close $h
    return $v
}
set Sn [expr {[sid n $Lpair $Wpn [expr {$In / 2}]] + [sid n $Lsink $Wsk $Isink] + [sid p $Lmir $Wmir [expr {$Ibr + $In / 2}]]}]
set ENh [expr {sqrt(2 * $Sn) / $gm_in * 1e9}]
# load step 0 -> 1 mA: the 20 pF carries the step until the loop answers
# (~1/(2 pi GBW)); line step 0.3 V in 1 us: PSRR at the edge's frequency (~160 kHz)
set DROOPh [expr {1e-3 / $CL / (2 * acos(-1) * $GBWh) * 1e3}]
set LINEh [expr {0.3 / 10**(($LG1k - 20 * log10(160.0)) / 20) * 1e3}]
# settling after the load edge: the loop's time constant 1/(2 pi GBW), from the
# droop down to 1 mV
set SETTLEh [expr {log($DROOPh / 1.0) / (2 * acos(-1) * $GBWh) * 1e6}]
# start-up: once the bias loop has started, the output slews from 0 to VDD/2 on
# the Miller capacitor with the tail current (the upper bound: slewing from scratch)
set SRh [expr {$Ip / ($Cc + $Cd)}]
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
    iq [expr {$Iq * 1e6}] dc_gain $A0 gbw [expr {$GBWh / 1e6}] pm $PMh swing $swingh thd $THDh \
    vos_sigma $VOSh gm_spread $spreadh psrr $LG1k cmrr $LG1k noise $ENh area $AREAh \
    load_droop $DROOPh load_settle $SETTLEh line_dev $LINEh startup $STARTh thd_mc $THDMCh \
    gain_margin $GMh]

puts "obuf sizing (tt, 27 C, VDD 3.3 V, input at VDD/2, hand analysis)"
puts [format "  Ib %.2f uA (RB %d sq), tail P %.1f uA, N %.1f uA (8:%s), sinks %.1f uA, output %.0f uA" \
          [expr {$Ibh*1e6}] $RBsq [expr {$Ip*1e6}] [expr {$In*1e6}] [fmtu $Wn5] [expr {$Isink*1e6}] [expr {$Iqout*1e6}]]
puts [format "  slope factors n %.3f p %.3f; gm_in %.0f uS (P pair alone %.0f uS)" $nn $np [expr {$gm_in*1e6}] [expr {$gmP*1e6}]]
puts [format "  R_up %.1f MOhm, R_down %.1f MOhm; A2 %.2f; output pole %.1f MHz, cascode pole %.1f MHz, mirror pole %.1f MHz" \
          [expr {$Rup/1e6}] [expr {$Rdn/1e6}] $A2 [expr {$p2/1e6}] [expr {$pcas/1e6}] [expr {$pm_m/1e6}]]
puts [format "  Cc %.2f pF (%d x %d um, cascoded Miller), damping %.1f kOhm + %.0f fF (%d x %d um); output W P %s N %s um (swing minimum %.1f, %.1f)" \
          [expr {$Cc*1e12}] $Wc $Wc [expr {$Rd/1e3}] [expr {$Cd*1e15}] $Wd $Wd [fmtu $Wpo] [fmtu $Wno] $Wpo_min $Wno_min]
dict for {side v} $damp {
    lassign $v w z CG go gmc
    puts [format "  gate loop %s at %.0f mA: gm_o %.2f mS, gm_c %.0f uS, C_G %.0f fF: f0 %.0f MHz, zeta %.2f" \
              $side [expr {$Istep*1e3}] [expr {$go*1e3}] [expr {$gmc*1e6}] [expr {$CG*1e15}] [expr {$w/(2*acos(-1))/1e6}] $z]
}

# simulated tt figures beside the predictions
set simsrc {iq op.iq_ua dc_gain loop.dc_gain_db gbw loop.gbw_mhz pm loop.pm_deg swing swing.swing_mv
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
set units {iq uA dc_gain dB gbw MHz pm deg swing mV thd dB vos_sigma mV gm_spread % psrr dB cmrr dB noise nV/rtHz area um2 load_droop mV line_dev mV load_settle us startup us thd_mc dB gain_margin dB}
puts "\n  quantity     predicted    simulated (tt)"
dict for {k v} $pred {
    set s "-"
    if {[dict exists $simsrc $k] && [dict exists $sim [dict get $simsrc $k]]} { set s [format %.4g [dict get $sim [dict get $simsrc $k]]] }
    puts [format "  %-12s %9.4g    %s %s" $k $v $s [dict get $units $k]]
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
