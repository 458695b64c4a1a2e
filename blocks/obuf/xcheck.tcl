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

# views the pairs run on: the schematic and both extracted views (a pair's
# views: the second methods that see only the pins run on the extracted
# netlists too, where their primaries run: scripts/pexcorners.tcl -pairs;
# pelgrom, gmcm_fd and noisesum read device names: the schematic only)
set xviews {sch c rc}

set pairs {
    {iq        op.iq_ua              iqtran.iq_ua            rel 0.02
     "op vs the average of -i(VDD) over 40..60 us of a transient from 0 V on every node (uic), VDD, input and load return ramped from 0 in 10 us: the state start-up reaches, not the DC solver's; a second operating point or a lost factor 2 shows as tens of %" {views {sch c rc}}}
    {dc_gain   loop.dc_gain_db       ol.dc_gain_db           abs 0.5
     "loop gain at 1 Hz by double injection vs open-loop gain with the loop closed for DC only (1e9 H, 1 F); a factor 2 is 6 dB" {views {sch c rc}}}
    {gbw       loop.gbw_mhz          ol.gbw_mhz              rel 0.05
     "loop-gain crossover vs open-loop crossover; a halved or doubled GBW is 50 or 100 %" {views {sch c rc}}}
    {pm        loop.pm_deg           ol.pm_deg               abs 2.0
     "the worst phase margin over every 0 dB crossing, no load current, by the two loop methods (each with its own crossing search: linear and log-frequency interpolation); PM is 64..79 deg at the 17 corners, so a factor 2 is > 30 deg, a sign or unwrap error > 100 deg, and the first crossing taken where a later one is worse reads tens of degrees high" {views {sch c rc}}}
    {pm_load   loop.pm_load_deg      ol.pm_load_deg          abs 2.0
     "phase margin with the buffer sourcing and sinking 1 mA, the worse of the two and of every crossing, by the two loop methods; the landed netlist at ff_m40_3v0, sinking 1 mA, read -11.3 vs -12.8 deg (three crossings), a stable one agrees within 0.5 deg" {views {sch c rc}}}
    {gain_margin loop.gm_db          ol.gm_db                abs 1.0
     "gain margin, the worst of no load, sourcing and sinking 1 mA and of every -180 deg crossing, by the two loop methods; the landed netlist at ff_m40_3v0 read -1.01 vs -1.02 dB, the new one 8.89 vs 8.81 dB; a factor 2 of the loop gain is 6 dB" {views {sch c rc}}}
    {gm_noload loop.gm0_db           ol.gm0_db               abs 1.0
     "as gain_margin, no load current alone: the worst of three taken for the best is caught where the loads differ by more than 1 dB" {views {sch c rc}}}
    {gm_src    loop.gms_db           ol.gms_db               abs 1.0
     "as gain_margin, sourcing 1 mA alone" {views {sch c rc}}}
    {gm_snk    loop.gmk_db           ol.gmk_db               abs 1.0
     "as gain_margin, sinking 1 mA alone" {views {sch c rc}}}
    {peaking   loop.peak_db          stepfd.peak_db          abs 0.5
     "closed-loop peaking, the worst load: |T/(1+T)| from the probed loop gain vs |v(out)/v(inp)| of the closed loop itself (another deck); 0 to 0.01 dB on a stable buffer, 15 to 19 dB on the landed one sinking at ff_m40_3v0 (unstable, where both are ill-defined); a factor 2 at 1 dB is 6 dB" {views {sch c rc}}}
    {overshoot step.overshoot_pct    steptr.overshoot_pct    rel 0.05
     "10 mV step, the worst load: step (one buffer, IL altered in a loop, gear, final = average over 0.85..1.0 us, meas max) vs steptr (three buffers, one per load, in one transient, trapezoidal, final = DC operating point at the step's top, vecmax); a transient too, because the 10 mV step is not small-signal at the cold corners: a 1 mV step overshoots 0.57x as much at ss_m40_3v0 and 1.43x at ff_m40_3v6, so the linear response built from AC (stepfd's earlier figure) read 0.94 vs 1.69 % and 2.37 vs 1.61 % there. The two transients agree within 0.21 %, but 1.8 % at ff_m40_3v6: gear's own error at 0.3 ns on the 28 MHz ring there (step at 0.15 ns and trap at 0.3 ns both read 1.59 %). A factor 2 is 50/100 %; the least-overshooting load is 40 % or more below the worst at every corner (a min taken for the max); a falling edge for the rising one reads 48 % more at ff_m40_3v6 and 54 % less at ss_m40_3v0 (where the step is linear, both edges read the same)" {views {sch c}}}
    {os_noload step.os0_pct          steptr.os0_pct          rel 0.05
     "as overshoot, no load current alone: 0.11 to 1.7 % over the loads and corners, read on OUT - MID (meas keeps 7 digits: on OUT itself 1 uV, 9 % of the least, 0.11 %); one load's figure taken for another's is caught where they differ by more than 5 %" {views {sch c}}}
    {os_src    step.oss_pct          steptr.oss_pct          rel 0.05
     "as os_noload, sourcing 1 mA" {views {sch c}}}
    {os_snk    step.osk_pct          steptr.osk_pct          rel 0.05
     "as os_noload, sinking 1 mA" {views {sch c}}}
    {ring      ring.early_mv         stepfd.early_mv         rel 0.10
     "the ring row's kick, early, the worse of sourcing and sinking 1 mA: peak-to-peak of OUT over 0.1..0.4 us after ring's 2 mV kick, in ring's own two runs (the measure ring_mv takes 1.4 us later, where a stable buffer is at the simulator's floor), vs the same kick (2 mV in 5 ns) built from the closed-loop AC response by the sine integral (stepfd, no time axis); 4 to 23 uV, within 1.0 % at 14 corners; 2 mV is not quite small-signal at the cold 3.0 V corners (5.3 % at ss_m40_3v0 sinking, 2.9 % at fs_m40_3v0, 2.4 % at sf_m40_3v0), where a 0.2 mV kick agrees within 0.6 %. A factor 2 is 50/100 %; a buffer that oscillates grows in the window, which the linear response cannot (the landed netlist at ff_m40_3v0 sinking: 9.2 vs 0.35 mV; ring_mv 186 mV)" {views {sch c rc} floor {ring.ring_mv 0.01}}}
    {ring_src  ring.early_src_mv     stepfd.early_src_mv     rel 0.10
     "as ring, sourcing 1 mA alone (within 1.7 % but the cold 3.0 V corners, 2.9 % at fs_m40_3v0); the loads differ by more than 10 % at 14 corners, where one taken for the other is caught" {views {sch c rc}}}
    {ring_snk  ring.early_snk_mv     stepfd.early_snk_mv     rel 0.10
     "as ring_src, sinking 1 mA (5.3 % at ss_m40_3v0)" {views {sch c rc}}}
    {swing_hi  swing.swing_hi_mv     swingcl.swing_hi_mv     abs 3
     "open loop, 100 mV overdrive vs closed-loop inverting gain of 10 asked for +-3 V, input common mode at mid; headroom is 40..90 mV, so a factor 2 is >= 20 mV; hi and lo swapped is caught where they differ by > 3 mV" {views {sch c rc}}}
    {swing_lo  swing.swing_lo_mv     swingcl.swing_lo_mv     abs 3
     "as swing_hi, low rail" {views {sch c rc}}}
    {swing_mv  swing.swing_mv        swingcl.swing_mv        abs 1.2
     "the row's figure, the worse (larger) of the two headrooms, by both methods (the same definition in both decks); they agree within 0.97 mV (0.80 of the tolerance, sf_125_3v6: the closed loop drives the low side with ~130 mV at an input common mode ~115 mV above the open loop's, at the hot 3.6 V corners that reads up to 1 mV more headroom); headroom is 40..90 mV, so a factor 2 is >= 20 mV; a min taken for the max is caught where hi and lo differ by more than 1.2 mV: 14 of the 17 corners (not ss_125_3v6, ff_m40_3v0, sf_m40_3v0: 0.25, 0.35, 0.58 mV apart)" {views {sch c rc}}}
    {thd       thd.thd_db            thdfour.thd_db          abs 0.5
     "coherent DFT bins on 2 periods, gear, 0.5 us steps, resampled linearly (thd) vs ngspice's fourier command over the last 10 periods of a transient of its own (thdfour: trapezoidal, 12.5 us steps, fourier at 100 Hz so that 1 kHz and H2..H10 are its 10th..100th multiples, cubic resampling on 800 points); they agree within 0.15 dB (fs_m40_3v0); a factor 2 in the harmonics is 6 dB" {views {sch c rc}}}
    {thd_fft   thd.thd_db            thdfft.thd_db           abs 0.5
     "the brief's FFT THD bench (accept.benches): ngspice's fft of the same kind of transient on 4 periods, linearized to 2^12 points (0.98 us steps); not independent of thd (the same stimulus and solver; thdfour is the second method), kept so that the client's FFT figure is shown beside the DFT one; a factor 2 in the harmonics is 6 dB"}
    {vos_sigma mc.vos_sigma_mv       pelgrom.vos_sigma_mv    rel 0.30
     "50-draw Monte Carlo (seed 12) vs Pelgrom from the kit's mismatch coefficients (delvto, factuo per sqrt(W L m); W and L 3 nm absolute, dI/dL from copies) and the op's gm and id of the pairs, sinks and top mirror; a 50-draw sigma has a 10 % standard error, 0.3 is three of them; a factor 2 is 50/100 %, a lost sqrt(2) in the hand sum 29/41 %"
     {corners {tt} views {sch c}}}
    {thd_mc    thdmc.thd_mc_db       thdqs.thd_mc_db         abs 0.5
     "transient DFT per draw vs quasi-static THD from a DC sweep over one period of the sine in phase, on the same 50 draws (seed 21; the pair thd_mc_draws shows they are the same): not the same deck, no time axis at all; a factor 2 is 6 dB; the worst draw and mean + 3 sigma (thd_mc takes the larger) differ by 1.8 dB at tt, so a min taken for the max is caught"
     {corners {tt} views {sch c}}}
    {thd_mc_draws thdmc.dvos_sigma_mv thdqs.dvos_sigma_mv    rel 0.001
     "not a figure: the offset step between the pairs (two ops per draw) computed in both decks; equal only when both drew the same mismatch values, which thd_mc's comparison relies on"
     {corners {tt} views {sch c}}}
    {gm_spread gmcm.gm_spread_pct    gmcm_fd.gm_spread_pct   abs 0.5
     "model gm of XMP1 + XMN1 read in a DC sweep vs central differences (+-1 mV on the gate) of the drain currents of copies of the two devices held at the buffer's own bias by bench sources, on the same 0.05 V grid; spreads are 6.8..12.2 %, so a factor 2 is >= 3.4 points"}
    {psrr      psrr.psrr_db          ol.psrr_db              abs 1.0
     "closed-loop supply-to-output at 1 kHz vs the ratio of open-loop gains A_dm / A_vdd at 1 kHz; a factor 2 is 6 dB"}
    {cmrr      cmrr.cmrr_db          ol.cmrr_db              abs 1.0
     "closed-loop method vs the ratio of open-loop gains A_dm / A_cm at 1 kHz; a factor 2 is 6 dB"}
    {noise     noise.en_nv           noisesum.en_nv          rel 0.02
     ".noise of the buffer vs a hand sum of the drain noise (thermal + flicker) of the PMOS and NMOS pair devices, the sinks and the top mirror, each copied standalone at its bias, over gm_in^2; a factor 2 is 50/100 %, a lost branch (sqrt 2) 29 %"}
    {load_droop loadstep.load_droop_mv loadstep_tr.load_droop_mv rel 0.05
     "the worse edge's droop: one 9 us transient with both edges, levels = averages of the half microsecond before each edge, meas max (loadstep) vs each edge alone from the DC op before it, levels from DC ops, vecmax on a 0.5 ns grid (loadstep_tr; reltol 1e-5 as loadstep); both large-signal, they agree within 0.5 %. The linear estimate from Re Zout (loadstep_ss) is no second method for it: the 1 mA step is 10x the output stage's quiescent current, whose gm grows along the step, so it reads 6..33 % high (ss_125_3v0..ff_m40_3v6) and a doubled droop passed at rel 0.35 (ff/fs_m40_3v6); it is held to loadstep's 10 uA step instead (load_droop_lin). A factor 2 is 50/100 %; the off edge droops 30..42 % less than the on edge, so the off edge taken for the max is caught at every corner"}
    {load_droop_lin loadstep.load_droop_lin_mv loadstep_ss.load_droop_on_mv rel 0.02
     "not a spec figure: the on edge of a 10 uA step x 100 in loadstep's deck vs the same from Re Zout at 0 mA; holds the two methods' linear machinery to each other"}
    {load_settle loadstep.load_settle_us loadstep_tr.load_settle_us rel 0.05
     "the later edge's settling into 1 mV: one 9 us transient with both edges, final = late average, meas fall=last (loadstep) vs each edge alone from its own op, final = DC op, the crossing after the last sample outside the band on a 0.5 ns grid, interpolated (loadstep_tr); they agree within 0.2 %; the linear estimate (loadstep_ss) misses by up to 70 % and is not used; the on edge settles 1.13..3.9x slower than the off edge (least apart: ss_125_3v6, sf_m40_3v6, 13 and 14 %), so the off edge taken for the max is caught at every corner"}
    {load_settle_on loadstep.load_settle_on_us loadstep_tr.load_settle_on_us rel 0.05
     "the on edge alone (the buffer starts sourcing 1 mA), by the two methods of load_settle: one edge's settling reported for the other (a swapped edge) is caught where the edges differ by more than 5 %: at every corner (least apart 13 %, ss_125_3v6)"}
    {load_settle_off loadstep.load_settle_off_us loadstep_tr.load_settle_off_us rel 0.05
     "the off edge alone (the buffer stops sourcing 1 mA), as load_settle_on"}
    {line_dev  linestep.line_dev_mv  linestep_ss.line_dev_mv rel 0.10
     "0.3 V supply edges in 1 us, transient, vs the same edges built from Re(VDD-to-OUT) (AC) at the supply before each edge; a factor 2 is 50/100 %"}
    {startup   startup.startup_us    startup_iq.startup_us   rel 0.05
     "output within 10 mV of VDD/2 after the ramp, meas fall=last on v(out), VDD/2 and the ramp's end as written (startup) vs the current into the 2 kOhm load through a sense source within 10 mV / 2 kOhm = 5 uA of its value at the full-supply op, the ramp's end read off v(vdd), the last sample outside on a 1 ns grid and the crossing interpolated (startup_iq); the same ramps (0 -> VDD in 1 us and in 1 ms). They agree within 0.5 %. The second method was the supply current within 2 % of its op value: it also carries the displacement currents of CL, the Miller and bias caps and the class-AB stage's own settling, which end later than the output's (0.190 vs 0.165 us at tt, 0.104 vs 0.074 at ff_125_3v0) or step when the ramp stops (ff_125_3v6: 0.021 us against 0), so no threshold on it holds the output's band and only abs 0.25 held; it is still reported (startup_iq.startup_supply_us), not paired. A factor 2 is 50/100 %; at ff_125_3v6 both are 0 (OUT is inside its band when the ramp ends), where a factor 2 cannot show. A bias that does not start fails both benches (the start-up leg removed, tt); a buffer whose op is dead too is startup's to catch (OUT at the load return)"}
    {drc       drc.drc_errors        magdrc.drc_errors       abs 0.5
     "the kit's KLayout deck on the GDS vs the kit's Magic deck (drc(full)) on the .mag files it was written from: two engines, two rule decks; Magic's boxes of the rules it checks stricter than the written rule are counted apart with their reason (spec/drc_magic.tcl); both must be 0, and both name the planted spacing fault (fault_drc_spacing)"}
    {lvs       lvs.lvs_pass          lvs.netgen_match        abs 0.4
     "the kit's KLayout deck (GDS extraction, CDL) vs Netgen on Magic's extraction of the same layout against the hand-written netlist: two extractors, two comparators; 1 vs 0 disagree, and every LVS fault must fail both"}
    {area      layout.area_um2       gds.area_um2            rel 0.02
     "Magic's bounding box vs the GDS stream read by a Tcl reader (scripts/gds_bbox.tcl); Magic's box holds ~0.2 um of its own past the drawn shapes; a factor 2 (or width taken for area) is far outside"}
}
