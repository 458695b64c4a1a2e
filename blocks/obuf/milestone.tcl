# milestone.tcl: writes blocks/obuf/milestone-1.md, the milestone-one note.
# Sourced by size.tcl -note after the predictions; reads the spec table
# (spec.tcl: limits, client figures, reasons) and the schematic-level results
# of every corner (runs/obuf/sim/sch/<corner>/results.txt). Writes the note once:
# after it the table is fixed (tests/brief.tcl holds spec.tcl to the note).
set note [file join $here milestone-1.md]
if {[file exists $note]} {
    puts "size: $note exists; the table was fixed at milestone one and is not written again"
    exit 1
}
source [file join $top spec corners.tcl]
source [file join $top scripts results.tcl]
source [file join $top scripts tables.tcl]
set rows [dict get [spec_load [file join $here spec.tcl]] rows]

# the limits of the spine's table (the small form of issue 2), before this note
set before {iq 250 dc_gain 80 gbw 5 pm 55 swing 150 thd -66 vos_sigma 2 gm_spread 15
            psrr 60 cmrr 60 noise 100 area 40000 drc 0 lvs 1}
# the schematic results of every corner
set simdir [file join $top runs obuf sim sch]
set res [dict create]
foreach c [dict keys $corners] {
    set fn [file join $simdir $c results.txt]
    if {![file exists $fn]} { puts "size: no results for $c in $simdir: run make -C blocks/obuf sim first"; exit 1 }
    dict set res $c [read_kv $fn]
}
proc f3 {x} { return [expr {[string is double -strict $x] ? [format %.3g $x] : $x}] }

set L {}
lappend L "# obuf milestone one: the specification table from hand analysis"
lappend L ""
lappend L "Written by \`size.tcl -note\` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the hand analysis (size.tcl, tt, 27 C, 3.3 V,"
lappend L "input at VDD/2) and the schematic-level benches at every corner of spec/corners.tcl. The table"
lappend L "below is fixed from here on: \`tests/brief.tcl\` fails when a limit of \`spec.tcl\` differs from the"
lappend L "\"limit\" column, differs from the client's figure without a reason, or by more than one revision"
lappend L "(a factor of 2; 6 dB; 10 degrees of phase margin)."
lappend L ""
lappend L "| row | class | client | before | limit | hand (tt) | sim tt | sim worst | at | decision |"
lappend L "|---|---|---|---|---|---|---|---|---|---|"
set reasons {}
foreach row $rows {
    lassign $row id class source cmp limit client unit cond opts
    set base [regsub {_pex$} $id {}]
    set b [expr {[dict exists $before $id] ? [dict get $before $id] : "new"}]
    set hand [expr {[dict exists $pred $base] ? [f3 [dict get $pred $base]] : "-"}]
    set rc [expr {[dict exists $opts corners] ? [dict get $opts corners] : [dict keys $corners]}]
    set rv [expr {[dict exists $opts views] ? [dict get $opts views] : {sch c rc}}]
    set tt "-"; set worst "-"; set at "-"
    if {[string match *_pex $id]} {
        set at "post-layout: issue 7"
    } elseif {"sch" in $rv && ![dict exists $stepfile [lindex [split $source .] 0]] && $source ne "-"} {
        foreach c $rc {
            set x [result_value [dict get $res $c] $source]
            if {$c eq "tt"} { set tt $x }
            if {![string is double -strict $x]} { set worst $x; set at $c; break }
            if {$worst eq "-" || ($cmp eq "min" ? $x < $worst : $x > $worst)} { set worst $x; set at $c }
        }
    } else {
        set at "layout: issue 7"
    }
    if {$b eq "new"} {
        set decision "set"
    } elseif {$b == $limit} {
        set decision "confirm"
    } elseif {$cmp eq "min" ? $limit > $b : $limit < $b} {
        set decision "tighten from $b"
    } else {
        # a limit never changes towards easier: the note may confirm or tighten only
        puts "size: $id: $limit would ease $b; the note may only confirm or tighten (keep $b and list the row)"
        exit 1
    }
    lappend L "| $id | $class | $client | $b | $limit $unit | $hand | [f3 $tt] | [f3 $worst] | $at | $decision |"
    if {[dict exists $opts reason]} { lappend reasons "- **$id**: [dict get $opts reason]" }
}
lappend L ""
lappend L "## Reasons, row by row"
lappend L ""
lappend L {*}$reasons
lappend L ""
lappend L "## Margins at the worst corner (schematic)"
lappend L ""
foreach {id what} {iq "quiescent current" gbw "GBW" pm "phase margin" swing "swing (worse rail)" dc_gain "DC gain" thd "THD"} {
    set row [lsearch -inline -index 0 $rows $id]
    lassign $row - - source cmp limit - unit
    set worst ""; set at ""
    dict for {c d} $res {
        set x [result_value $d $source]
        if {$worst eq "" || ($cmp eq "min" ? $x < $worst : $x > $worst)} { set worst $x; set at $c }
    }
    set m [expr {$cmp eq "min" ? $worst - $limit : $limit - $worst}]
    set pct [expr {$unit in {dB deg} ? "" : [format " (%.0f %% of the limit)" [expr {100.0 * $m / abs($limit)}]]}]
    lappend L "- $what: worst [f3 $worst] $unit at $at against $limit $unit: margin [f3 $m] $unit$pct."
}
lappend L ""
# ---- prose: where hand and simulation part, and what the corners taught ----
proc simtt {src} { return [result_value [dict get $::res tt] $src] }
lappend L "## Hand analysis against simulation (tt)"
lappend L ""
lappend L "| quantity | hand | simulated | note |"
lappend L "|---|---|---|---|"
foreach {k src why} {
    iq        op.iq_ua          "bias legs, tail split at VDD/2 by the switch (weak inversion), mirror, output"
    dc_gain   loop.dc_gain_db   "folded-cascode output resistance x output stage gain into 2 kOhm"
    gbw       loop.gbw_mhz      "gm_in / (2 pi 2 Cc); the real crossover also carries A2/(1+A2) (~0.8) and the zero's lift"
    pm        loop.pm_deg       "cascoded-Miller output pole, the cascode node and the mirror doublet only: the damping branch, the floating class-AB loop and the gate-drain capacitances are left out"
    swing     swing.swing_mv    "triode R_on of the output devices at ss, 125 C, 3.0 V against 2 kOhm (the hand is at that corner, the simulation at tt)"
    thd       thd.thd_db        "output-gate swing n UT ln(Ipk/Iq) over the first stage's gain at 1 kHz: an order of magnitude, not a figure"
    gm_spread gmcm.gm_spread_pct "pairs alone and half-and-half at the hand-over from the kit's gm/Id"
    noise     noise.en_nv       "drain noise of one NMOS pair device, one sink and one mirror device, each simulated alone"
    vos_sigma mc.vos_sigma_mv   "Pelgrom with the kit's mismatch coefficients: pair, sinks, mirror"
    load_droop loadstep.load_droop_mv "1 mA into 20 pF for 1/(2 pi GBW); the class-AB output answers faster than the loop"
    line_dev  linestep.line_dev_mv "0.3 V through the loop gain at the edge's frequency"
    startup   startup.startup_us "slew of VDD/2 on Cc with the tail current (an upper bound: the output follows the ramp)"
    thd_mc    thdmc.thd_mc_db   "3 sigma of the offset step between the pairs as a pulse train twice a period"
} {
    set x [simtt $src]
    lappend L "| $k | [f3 [dict get $pred $k]] | [f3 $x] | $why |"
}
lappend L ""
lappend L "## What the corner runs changed before this note"
lappend L ""
lappend L "- NMOS tail: sized so that the NMOS pair's gm equals the PMOS pair's at the kit's own gm/Id (8:6.5 of the"
lappend L "  switch's current), not by the weak-inversion slope factors alone (8:7 gave 19 % gm spread)."
lappend L "- Input pairs twice as wide (PMOS 240/1, NMOS 120/1 um): deeper in weak inversion, the hand-over bump in"
lappend L "  gm falls from 15 % to under 10 % at tt, and offset and flicker noise fall with the area."
lappend L "- Top mirror XMP7/8 solved from the floating current source's balance (Vsg(XMP7) = Vsg(XMPO) at the"
lappend L "  least mirror current), 34/1 um instead of 90/1.5 um: the mirror's gate capacitance fell 4x, the"
lappend L "  mirror doublet left the crossover region (PM +7 deg at ff, GBW +35 % at ss, -40 C, 3.0 V), and the"
lappend L "  floating source keeps both devices on (at 60/1 um XMN11 went off at sf, 3.0 V and GBW fell 40 %)."
lappend L "  The smaller mirror costs DC gain at ff, 125 C, 3.6 V (the NMOS cascodes sit near 0.3 V there) and"
lappend L "  flicker noise at the hot corners."
lappend L "- Compensation: Miller caps with nulling resistors (Rz on the output pole's zero) met every row of the"
lappend L "  table and rang at 40 to 60 MHz while the buffer sourced or sank 1 mA: above the zero the loop gain"
lappend L "  flattens at gm_in (Rz - 1/gm_out), which was above 0 dB, and at 1 mA gm_out is ten times its"
lappend L "  quiescent value. Now the caps go from OUT to the summing cascodes' sources (cascoded Miller, no"
lappend L "  feed-forward, output pole up by Cc/C(gate)); that alone rang too, in the local loop of each output"
lappend L "  gate through its cascode (1 V p-p at tt while sinking 1 mA), so a small RC (13 kOhm, 0.1 pF) from each"
lappend L "  gate to OUT damps it. New rows hold both: ring (binding, ours) and pm_load (stretch), since the"
lappend L "  client's phase-margin probe at the feedback point cannot see a local loop."
lappend L "- GBW target 8.5 MHz for the cascoded caps (30 x 30 um): the slowest corner keeps GBW above 6 MHz and the"
lappend L "  fastest keeps 63 deg before extraction."
lappend L ""
# THD under mismatch and the input-pair area it would need
set tmc [simtt thdmc.thd_mc_db]
lappend L "## THD under mismatch and the input-pair area"
lappend L ""
set apair [expr {2 * $Wpp * $Lpair + 2 * $Wpn * $Lpair}]
if {[string is double -strict $tmc]} {
    # the harmonics scale with the offset step, which scales as 1/sqrt(area)
    set need [expr {$apair * 10 ** (($tmc + 66.0) / 10.0)}]
    lappend L "A complementary-input buffer at unity gain crosses the pairs' hand-over twice a period; the offset"
    lappend L "step between the two pairs (each pair's own offset) is then a pulse train on the output, and its"
    lappend L "harmonics set the THD under mismatch. The 50-draw Monte Carlo at tt gives thd_mc = [f3 $tmc] dB"
    lappend L "(worse of the worst draw and mean + 3 sigma; hand [f3 [dict get $pred thd_mc]] dB). The offset step"
    lappend L "scales as 1/sqrt(W L) of the pairs, its harmonics with it: 10 dB per decade of area."
    if {$tmc > -66} {
        lappend L "For thd_mc to stay at -66 dB the pairs would need [format %.0f $need] um^2 of gate in all"
        lappend L "(now [format %.0f $apair] um^2: XMP1/2 2 x [fmtu $Wpp]/[fmtu $Lpair] um, XMN1/2 2 x [fmtu $Wpn]/[fmtu $Lpair] um),"
        lappend L "[format %.1f [expr {$need / $apair}]] times the present area. The row is stretch and stays a miss."
    } else {
        lappend L "It meets -66 dB with the present pairs ([format %.0f $apair] um^2 of gate in all); the area at which"
        lappend L "it would reach -66 dB is [format %.0f $need] um^2 ([format %.2f [expr {$need / $apair}]] x now)."
    }
} else {
    lappend L "thd_mc has no value: the Monte Carlo did not run."
}
lappend L ""
set f [open $note w]; puts $f [join $L \n]; close $f
puts "size: wrote $note"
