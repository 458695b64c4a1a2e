# obuf cross-checks: every figure of spec.tcl beside a second, independent
# measurement. Data only; scripts/xcheck.tcl reads it and compares.
#   {id primary secondary abs|rel tolerance "why" ?opts?}
# abs: |secondary - primary| <= tolerance; rel: <= tolerance x |primary|.
# opts (a dict, optional): corners {tt} for the mismatch pairs, which run at tt
# only. Every tolerance is tight enough to catch a factor of 2 (6 dB) in either
# direction, a swapped edge or sign and a min taken for a max where those
# differ by more than the tolerance; the "why" says what the two methods are
# and why the tolerance catches those errors. The worst disagreement of a run is
# in its report (runs/obuf/xcheck.md), not here, where it would go stale.
# A failed run on either side is a disagreement (a buffer that rings under the
# load step fails loadstep and loadstep_tr outright, as the earlier compensation
# did at the -40 C, 3.6 V corners).

# views both methods run on (the second methods read device names and
# internal nodes of the hand-written netlist, so the schematic view;
# post-layout figures are held against pre-layout in the spec table)
set xviews {sch}

set pairs {
    {iq        op.iq_ua              iqtran.iq_ua            rel 0.02
     "op vs the average of -i(VDD) over 40..60 us of a transient from 0 V on every node (uic), VDD, input and load return ramped from 0 in 10 us: the state start-up reaches, not the DC solver's; a second operating point or a lost factor 2 shows as tens of %"}
    {dc_gain   loop.dc_gain_db       ol.dc_gain_db           abs 0.5
     "loop gain at 1 Hz by double injection vs open-loop gain with the loop closed for DC only (1e9 H, 1 F); a factor 2 is 6 dB"}
    {gbw       loop.gbw_mhz          ol.gbw_mhz              rel 0.05
     "loop-gain crossover vs open-loop crossover; a halved or doubled GBW is 50 or 100 %"}
    {pm        loop.pm_deg           ol.pm_deg               abs 2.0
     "the worst phase margin over every 0 dB crossing, no load current, by the two loop methods (each with its own crossing search: linear and log-frequency interpolation); PM is 64..79 deg at the 17 corners, so a factor 2 is > 30 deg, a sign or unwrap error > 100 deg, and the first crossing taken where a later one is worse reads tens of degrees high"}
    {pm_load   loop.pm_load_deg      ol.pm_load_deg          abs 2.0
     "phase margin with the buffer sourcing and sinking 1 mA, the worse of the two and of every crossing, by the two loop methods; the landed netlist at ff_m40_3v0, sinking 1 mA, read -11.3 vs -12.8 deg (three crossings), a stable one agrees within 0.5 deg"}
    {gain_margin loop.gm_db          ol.gm_db                abs 1.0
     "gain margin, the worst of no load, sourcing and sinking 1 mA and of every -180 deg crossing, by the two loop methods; the landed netlist at ff_m40_3v0 read -1.01 vs -1.02 dB, the new one 8.89 vs 8.81 dB; a factor 2 of the loop gain is 6 dB"}
    {gm_noload loop.gm0_db           ol.gm0_db               abs 1.0
     "as gain_margin, no load current alone: the worst of three taken for the best is caught where the loads differ by more than 1 dB"}
    {gm_src    loop.gms_db           ol.gms_db               abs 1.0
     "as gain_margin, sourcing 1 mA alone"}
    {gm_snk    loop.gmk_db           ol.gmk_db               abs 1.0
     "as gain_margin, sinking 1 mA alone"}
    {peaking   loop.peak_db          stepfd.peak_db          abs 0.5
     "closed-loop peaking, the worst load: |T/(1+T)| from the probed loop gain vs |v(out)/v(inp)| of the closed loop itself (another deck); 0 to 0.01 dB on a stable buffer, 15 to 19 dB on the landed one sinking at ff_m40_3v0 (unstable, where both are ill-defined); a factor 2 at 1 dB is 6 dB"}
    {overshoot step.overshoot_pct    stepfd.overshoot_pct    abs 1.0
     "10 mV step, the worst load: transient (0.3 ns) vs the step response built from the closed-loop AC response by the sine integral (no time axis simulated); 1.25/0.62/1.30 vs 1.15/0.58/1.18 % at ff_m40_3v0 (no load, sourcing, sinking); at 5 to 15 % a factor 2 is 5 points or more"}
    {ring      ring.ring_mv          step.tail_mv            abs 1.0
     "late peak-to-peak at +-1 mA after a 2 mV kick (1.7..2.0 us) vs after a 10 mV step (0.7..1.0 us, another deck), both at a 0.3 ns step (1/20 of the period at loop.f20_mhz): both far below 1 uV when stable, both the limit cycle when the buffer oscillates (the landed netlist at ff_m40_3v0: 187 mV)"}
    {swing_hi  swing.swing_hi_mv     swingcl.swing_hi_mv     abs 3
     "open loop, 100 mV overdrive vs closed-loop inverting gain of 10 asked for +-3 V, input common mode at mid; headroom is 40..90 mV, so a factor 2 is >= 20 mV; hi and lo swapped is caught where they differ by > 3 mV"}
    {swing_lo  swing.swing_lo_mv     swingcl.swing_lo_mv     abs 3
     "as swing_hi, low rail"}
    {thd       thd.thd_db            thdfft.thd_db           abs 0.5
     "DFT bins on 2 periods (0.5 us steps) vs ngspice fft on 4 periods linearized to 2^12 points (0.98 us steps), both coherent; a factor 2 in the harmonics is 6 dB"}
    {vos_sigma mc.vos_sigma_mv       pelgrom.vos_sigma_mv    rel 0.30
     "50-draw Monte Carlo (seed 12) vs Pelgrom from the kit's mismatch coefficients (delvto, factuo per sqrt(W L m); W and L 3 nm absolute, dI/dL from copies) and the op's gm and id of the pairs, sinks and top mirror; a 50-draw sigma has a 10 % standard error, 0.3 is three of them; a factor 2 is 50/100 %, a lost sqrt(2) in the hand sum 29/41 %"
     {corners {tt}}}
    {thd_mc    thdmc.thd_mc_db       thdqs.thd_mc_db         abs 0.5
     "transient DFT per draw vs quasi-static THD from a DC sweep over one period of the sine in phase, on the same 50 draws (seed 21; the pair thd_mc_draws shows they are the same): not the same deck, no time axis at all; a factor 2 is 6 dB; the worst draw and mean + 3 sigma (thd_mc takes the larger) differ by 1.8 dB at tt, so a min taken for the max is caught"
     {corners {tt}}}
    {thd_mc_draws thdmc.dvos_sigma_mv thdqs.dvos_sigma_mv    rel 0.001
     "not a figure: the offset step between the pairs (two ops per draw) computed in both decks; equal only when both drew the same mismatch values, which thd_mc's comparison relies on"
     {corners {tt}}}
    {gm_spread gmcm.gm_spread_pct    gmcm_fd.gm_spread_pct   abs 0.5
     "model gm of XMP1 + XMN1 read in a DC sweep vs central differences (+-1 mV on the gate) of the drain currents of copies of the two devices held at the buffer's own bias by bench sources, on the same 0.05 V grid; spreads are 6.8..12.2 %, so a factor 2 is >= 3.4 points"}
    {psrr      psrr.psrr_db          ol.psrr_db              abs 1.0
     "closed-loop supply-to-output at 1 kHz vs the ratio of open-loop gains A_dm / A_vdd at 1 kHz; a factor 2 is 6 dB"}
    {cmrr      cmrr.cmrr_db          ol.cmrr_db              abs 1.0
     "closed-loop method vs the ratio of open-loop gains A_dm / A_cm at 1 kHz; a factor 2 is 6 dB"}
    {noise     noise.en_nv           noisesum.en_nv          rel 0.02
     ".noise of the buffer vs a hand sum of the drain noise (thermal + flicker) of the PMOS and NMOS pair devices, the sinks and the top mirror, each copied standalone at its bias, over gm_in^2; a factor 2 is 50/100 %, a lost branch (sqrt 2) 29 %"}
    {load_droop loadstep.load_droop_mv loadstep_ss.load_droop_mv rel 0.35
     "1 mA step transient vs the same edges built from Re Zout (AC) at the state before each edge: linear, and the 1 mA step is 10x the output stage's quiescent current, whose gm grows along the step, so the linear figure is the larger; a factor 2 is 50/100 %; the off edge droops 26..43 % less than the on edge, so the off edge taken for the max is caught at the five corners where that passes 35 % (ff/fs_m40_3v6, sf_m40_3v6, ss_m40_3v6, fs_125_3v6): one disagreeing corner fails the pair"}
    {load_droop_lin loadstep.load_droop_lin_mv loadstep_ss.load_droop_on_mv rel 0.02
     "not a spec figure: the on edge of a 10 uA step x 100 in loadstep's deck vs the same from Re Zout at 0 mA; holds the two methods' linear machinery to each other"}
    {load_settle loadstep.load_settle_us loadstep_tr.load_settle_us rel 0.15
     "one 9 us transient with both edges, final = late average, meas fall=last, vs each edge alone from its own op, final = DC op, last sample outside 1 mV by a vector scan; the linear estimate (loadstep_ss) misses by up to 70 % and is not used; the on edge settles 2.5x slower than the off edge at tt (1.09..2.6x at the other stable corners), so the wrong edge is caught except at ss_125_3v0 (9 % apart)"}
    {line_dev  linestep.line_dev_mv  linestep_ss.line_dev_mv rel 0.10
     "0.3 V supply edges in 1 us, transient, vs the same edges built from Re(VDD-to-OUT) (AC) at the supply before each edge; a factor 2 is 50/100 %"}
    {startup   startup.startup_us    startup_iq.startup_us   abs 0.25
     "output within 10 mV of VDD/2 vs supply current within 2 % of its op value, the same ramps (0 -> VDD in 1 us and in 1 ms); both figures are 0..0.4 us after the ramp, near what either observable resolves, so a factor 2 of the figure is not caught here; what is caught is a start-up slower than 0.25 us in one observable only, and a buffer that does not start fails its bench outright (bias start-up removed: both fail; output stage removed: startup fails)"}
    {drc       drc.drc_errors        magdrc.drc_errors       abs 0.5
     "the kit's KLayout deck on the GDS vs the kit's Magic deck (drc(full)) on the .mag files it was written from: two engines, two rule decks; Magic's boxes of the rules it checks stricter than the written rule are counted apart with their reason (spec/drc_magic.tcl); both must be 0, and both name the planted spacing fault (fault_drc_spacing)"}
    {lvs       lvs.lvs_pass          lvs.netgen_match        abs 0.4
     "the kit's KLayout deck (GDS extraction, CDL) vs Netgen on Magic's extraction of the same layout against the hand-written netlist: two extractors, two comparators; 1 vs 0 disagree, and every LVS fault must fail both"}
    {area      layout.area_um2       gds.area_um2            rel 0.02
     "Magic's bounding box vs the GDS stream read by a Tcl reader (scripts/gds_bbox.tcl); Magic's box holds ~0.2 um of its own past the drawn shapes; a factor 2 (or width taken for area) is far outside"}
}
