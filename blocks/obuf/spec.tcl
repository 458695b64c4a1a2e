# obuf specification table: every row of the statement of work's obuf table.
# Data only; scripts/check.tcl reads it and compares.
#
# Columns of a row:
#   id      row name (the not-yet-met list says <cell>.<id>)
#   class   binding | stretch (stretch rows are measured and printed, gate nothing)
#   source  <bench>.<result> from the benches, or <step>.<result> from drc/lvs/layout;
#           "-" when no bench measures it yet (row is "not measured")
#   cmp     min (value >= limit) | max (value <= limit)
#   limit   the limit we hold the block to
#   client  the client's figure ("-" when the statement of work gives none)
#   unit    unit of value and limit
#   cond    conditions
#   opts    views (default: all of `views`), corners (default: every corner of
#           spec/corners.tcl; "ran": every corner its bench ran at in a view),
#           reason (why the limit is what it is: the milestone-one note,
#           blocks/obuf/milestone-1.md), worstof (a row whose pre-layout figure
#           sits at the simulator's floor everywhere: its worst corner is also
#           that row's, for the post-layout corners: ring, by gain_margin)
# The table was fixed at milestone one (milestone-1.md); tests/brief.tcl holds
# every limit to the note's table, to the client's figure (one revision, by a
# factor of 2 at most: 6 dB, 10 degrees) and asks for a reason where they differ.

set cell obuf
# views the rows are held at: pre-layout, C-extracted, R+C-extracted
set views {sch c rc}
# the post-layout rows (*_pex) are held at every corner their view ran at
# (corners ran): the C view runs at all 17, the R+C view at tt, at the corner
# where each binding row held post-layout is worst before layout (chosen from
# the pre-layout run by scripts/pexcorners.tcl) and at the two speed extremes:
# ss hot at the low supply (least GBW), ff cold at the high supply (least PM).
# The checker fails a complete run whose post-layout views did not run at a
# binding row's pre-layout worst corner.
set speedcorners {ss_125_3v0 ff_m40_3v6}

set rows [subst {
    {iq        binding op.iq_ua            max 250   250  uA      "unity gain, input and load at VDD/2, whole block with its bias"
               {views sch reason "client figure, confirmed: hand and every corner below it (PTAT bias: the hot, low-R corners are the worst)"}}
    {dc_gain   binding loop.dc_gain_db     min 80    80   dB      "loop gain at 1 Hz, unity gain, 2 kOhm || 20 pF to VDD/2"
               {views sch reason "client figure, confirmed: folded cascode into a 2 kOhm output stage meets it at every corner (least at ff, 125 C, 3.6 V)"}}
    {gbw       binding loop.gbw_mhz        min 5     5    MHz     "loop-gain crossover, unity gain, 2 kOhm || 20 pF"
               {views sch reason "client figure, confirmed: constant-gm bias (gm ~ 1/R) and the Miller capacitance (Cc + Cd) from the GBW target in size.tcl leave margin at the slow corners"}}
    {pm        binding loop.pm_deg         min 55    55   deg     "loop gain by probe (double injection), 2 kOhm || 20 pF; the worst of every 0 dB crossing"
               {views sch reason "client figure, confirmed: cascoded Miller puts the output pole well above the crossover at every corner"}}
    {swing     binding swing.swing_mv      max 150   150  mV      "worse headroom to either rail, 2 kOhm to VDD/2, open loop +-100 mV overdrive"
               {views sch reason "client figure, confirmed: output devices sized 2.75 x the width that just meets it at ss 125 C 3.0 V"}}
    {thd       binding thd.thd_db          max -66   -66  dB      "1 kHz, 2.5 Vpp, unity gain, 2 kOhm || 20 pF, coherent DFT, H2..H10"
               {views sch reason "client figure, confirmed: the loop gain at 1 kHz holds the output stage's distortion far below it"}}
    {ring      binding ring.ring_mv        max 1     -    mV      "peak-to-peak of OUT 1.5 us after a 2 mV input kick (3.5 us until issue 11: shorter is stricter), sourcing and sinking 1 mA: the worse; time step 1/20 of the period at loop.f20_mhz"
               {views sch worstof gain_margin reason "ours: the local loops at the output gates, which the loop probe does not see, must not oscillate at the load step's current; 1 mV is far above a settled output (< 1 uV) and far below a ringing one (~1 V)"}}
    {pm_load   stretch loop.pm_load_deg    min 45    -    deg     "as pm, with the buffer sourcing and sinking 1 mA (the load step's current): the worse"
               {views sch reason "ours: the class-AB output's gm rises tenfold at 1 mA; 45 deg keeps the load step from ringing"}}
    {gain_margin binding loop.gm_db      min 6     -    dB      "loop gain by probe, -|T| at every crossing of the phase through -180 deg (mod 360), with no load current, sourcing and sinking 1 mA: the worst"
               {views sch reason "ours, added after milestone one (issue 11): 6 dB is the floor below which a 2x change in the loop's high-frequency gain (process, the client's wiring) makes it oscillate"}}
    {gain_margin_10 stretch loop.gm_db   min 10    -    dB      "as gain_margin"
               {views sch reason "ours, added after milestone one (issue 11): what a buffer whose load the client does not fully control should have"}}
    {peaking   stretch loop.peak_db        max 1     -    dB      "closed-loop peaking, max |T/(1+T)| over its DC value, with no load current, sourcing and sinking 1 mA: the worst"
               {views sch reason "ours, added after milestone one (issue 11): the client's 55 deg of phase margin on a two-pole loop peaks 0.7 dB"}}
    {overshoot stretch step.overshoot_pct  max 15    -    %       "overshoot of a 10 mV input step, unity gain at VDD/2, with no load current, sourcing and sinking 1 mA: the worst"
               {views sch reason "ours, added after milestone one (issue 11): the client's 55 deg of phase margin on a two-pole loop overshoots 13 %"}}
    {iq_pex      binding op.iq_ua          max 250   250  uA      "as iq, extracted views" {views {c rc} corners ran reason "client figure, post-layout"}}
    {dc_gain_pex binding loop.dc_gain_db   min 80    80   dB      "as dc_gain, extracted views" {views {c rc} corners ran reason "client figure, post-layout"}}
    {gbw_pex     binding loop.gbw_mhz      min 5     5    MHz     "as gbw, extracted views" {views {c rc} corners ran reason "client figure, post-layout"}}
    {pm_pex      binding loop.pm_deg       min 55    55   deg     "as pm, extracted views" {views {c rc} corners ran reason "client figure, post-layout"}}
    {swing_pex   binding swing.swing_mv    max 150   150  mV      "as swing, extracted views" {views {c rc} corners ran reason "client figure, post-layout"}}
    {thd_pex     binding thd.thd_db        max -66   -66  dB      "as thd, extracted views" {views {c rc} corners ran reason "client figure, post-layout"}}
    {ring_pex    binding ring.ring_mv      max 1     -    mV      "as ring, extracted views" {views {c rc} corners ran reason "ours (issue 11): ring, post-layout where the gain margin is least"}}
    {gain_margin_pex binding loop.gm_db    min 6     -    dB      "as gain_margin, extracted views" {views {c rc} corners ran reason "ours (issue 11): gain_margin, post-layout where it is least"}}
    {gain_margin_10_pex stretch loop.gm_db min 10    -    dB      "as gain_margin_10, extracted views" {views {c rc} corners ran reason "ours (issue 11): gain_margin_10, post-layout"}}
    {peaking_pex stretch loop.peak_db      max 1     -    dB      "as peaking, extracted views" {views {c rc} corners ran reason "ours (issue 11): peaking, post-layout"}}
    {overshoot_pex stretch step.overshoot_pct max 15 -    %       "as overshoot, C-extracted view (the R+C view runs the rows' benches only)" {views {c} corners ran reason "ours (issue 11): overshoot, post-layout"}}
    {vos_sigma stretch mc.vos_sigma_mv     max 2     -    mV      "local mismatch Monte Carlo, 50 draws, seed 12, unity gain at VDD/2"
               {views sch corners tt reason "ours: Pelgrom hand sum (pair, sinks, mirror) under it; 2 mV keeps a 3-sigma offset under 6 mV"}}
    {thd_mc    stretch thdmc.thd_mc_db     max -66   -    dB      "as thd under local mismatch, 50 draws, seed 21: worse of the worst draw and mean + 3 sigma"
               {views sch corners tt reason "ours: the client's THD figure held under mismatch"}}
    {vos_sigma_pex stretch mc.vos_sigma_mv max 2    -    mV      "as vos_sigma, C-extracted view" {views {c} corners tt reason "ours (issue 14): vos_sigma, post-layout"}}
    {thd_mc_pex stretch thdmc.thd_mc_db   max -66   -    dB      "as thd_mc, C-extracted view" {views {c} corners tt reason "ours (issue 14): thd_mc, post-layout"}}
    {gm_spread stretch gmcm.gm_spread_pct  max 15    -    %       "input-stage gm over input common mode 0..VDD, 0.05 V steps"
               {views sch reason "ours: hand from the kit gm/Id with the moderate-inversion bump at the hand-over; 15 % keeps GBW and PM within their margins"}}
    {psrr      stretch psrr.psrr_db        min 60    -    dB      "VDD to output at 1 kHz, unity gain"
               {views sch reason "ours: hand = loop gain at 1 kHz; 60 dB leaves ~20 dB for the supply paths the hand leaves out"}}
    {cmrr      stretch cmrr.cmrr_db        min 60    -    dB      "1 kHz, closed-loop method"
               {views sch reason "ours: as psrr"}}
    {noise     stretch noise.en_nv         max 100   -    nV/rtHz "input-referred at 1 kHz, unity gain"
               {views sch reason "ours, the figure first committed (a limit never changes: the milestone-one note had eased it to 200, issue 12 restored it): the hand sum of the NMOS pair, sinks and mirror flicker at 1 kHz is near 200 nV/rtHz, so the row stands in the not-yet-met list; the devices would need ~4.5x their area for 100"}}
    {load_droop  stretch loadstep.load_droop_mv  max 700 -    mV  "OUT deviation for a 0 -> 1 mA -> 0 load step (10 ns edges), unity gain at VDD/2"
               {views sch reason "ours: hand 1 mA / (CL 2 pi GBW) is an upper bound (the class-AB output answers before the loop); 700 mV keeps the output inside the 2.5 Vpp range"}}
    {load_settle stretch loadstep.load_settle_us max 1   -    us  "settling to 1 mV after each load edge"
               {views sch reason "ours: hand ln(droop / 1 mV) loop time constants; 1 us allows 5x for the slowest corner and the edge's slew"}}
    {line_dev  stretch linestep.line_dev_mv    max 10    -    mV  "OUT deviation for a 0.3 V supply step in 1 us, unity gain at VDD/2"
               {views sch reason "ours: hand 0.3 V through the loop gain at the edge's frequency, with margin for the supply paths the hand leaves out"}}
    {startup   stretch startup.startup_us      max 10    -    us  "VDD ramped from 0 in 1 us and in 1 ms: time after the ramp until OUT is within 10 mV of VDD/2"
               {views sch reason "ours: hand slew of VDD/2 on Cc with the tail current; 10 us allows for the bias loop and is a hundredth of the slow ramp"}}
    {area      stretch layout.area_um2     max 40000 -    um2     "bounding box of the layout"
               {reason "ours: a 200 um x 200 um tile; hand estimate 4 x the devices' W L"}}
    {drc       binding drc.drc_errors      max 0     0    errors  "kit KLayout deck, full with the antenna rules (--antenna), --no_density (block is not a finished tile)"
               {reason "sign-off"}}
    {lvs       binding lvs.lvs_pass        min 1     1    match   "kit KLayout deck against CDL from the netlist: match, no warnings, device counts equal and non-zero"
               {reason "sign-off"}}
}]
