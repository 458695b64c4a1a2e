# bias cross-checks: every figure of spec.tcl beside a second, independent
# measurement. Data only; scripts/xcheck.tcl reads it and compares.
#   {id primary secondary abs|rel tolerance "why" ?opts?}
# Every tolerance catches a factor of 2 in the figure (or, where the figure
# sits far below its limit, a factor of 2 of the limit), a swapped sign and a
# min taken for a max. The worst disagreement of a run is in its report
# (runs/bias/xcheck.md), not here, where it would go stale.

# views both methods run on: the hand-written netlist (the gradient pair on
# its gradient view); post-layout figures are held to the table directly
set xviews {sch}

set pairs {
    {iref      op.iref_ua          optran.iref_ua        rel 0.01
     "DC operating point vs IN1A averaged late (60..80 us) in a transient where VDD rises from 0 in 10 us with every node at 0 V (uic): the state start-up reaches, not the DC solver's; the other stable state (no current) or a factor 2 is 100 %"}
    {psens     sweep.psens_pct_v   smallsig.psens_pct_v  rel 0.25
     "the 3.0 -> 3.6 V secant of a DC sweep vs the small-signal slope (1 V AC on VDD at 1 Hz) at the corner's supply (3.0, 3.3 or 3.6 V): they differ by the curvature, most at the supply's ends: a factor 2 is 50/100 %, a sign is taken by abs in both"}
    {tc        sweep.tc_ppm        smallsig.tc_ppm       rel 0.02
     "a DC temperature sweep (5 K steps, I(27 C) interpolated) vs three separate operating points at -40, 27 and 125 C (option temp); the current is monotonic in T, so the box ends are the sweep's ends; a factor 2 is 50/100 %"}
    {comp      sweep.comp_v        optran.comp_v         abs 0.03
     "DC sweeps of each output from 1.65 V vs one slow (200 us) transient ramp of all six outputs at once from VDD/2: at the 3.0 and 3.6 V corners the two start 0.15 V apart, which moves the 5 % point by up to 11 mV (ss_m40_3v0) at the 2.3 %/V of the NMOS outputs; compliance is 0.26..0.35 V, a factor 2 is >= 0.13 V"}
    {startup   startup.startup_us  startup_iq.startup_us abs 0.2
     "IN1A within 1 % of its final value vs the supply current within 2 %: another observable of the same two ramps; both settle 0.03..0.08 us after the fast ramp and are settled at the end of the slow one (a reference that does not start fails both decks outright (the start-up device MS3 taken out: both fail at tt, ss_m40_3v0, sf_m40_3v6; at ff_125_3v6 leakage starts it in 3.2 us in both), and 0.2 us is a fiftieth of the 10 us limit, so a factor 2 of the limit is caught"}
    {grad      grad.grad_err_pct   gradlin.grad_err_pct  abs 0.005
     "the ratio shift by two DC operating points (gradient off and on) vs the same gradient as AC magnitudes on the fingers' gate sources, linear at the operating point; on the common centroid the linear figure is 0 and the DC one its second-order rest; a pair of fingers traded gives 0.303 vs 0.303 % ("}
    {mc_sigma  mc.sigma_pct        pelgrom.sigma_pct     rel 0.3
     "50-draw Monte Carlo (seed 17) vs Pelgrom from the kit's mismatch coefficients (delvto, factuo over sqrt(W L); W and L 3 nm) and the op's gm/Id of the output fingers: a 50-draw sigma has a 10 % standard error, 0.3 is three of them; a factor 2 is 50/100 %, a lost sqrt(2) (one device of the pair left out) 29 %"
     {corners {tt}}}
    {drc1      ring1:drc.drc_errors   ring1:magdrc.drc_errors abs 0.5
     "bias_ring1: the kit's KLayout deck on the GDS vs the kit's Magic deck (drc(full)) on the .mag files it was written from: two engines, two rule decks; Magic's boxes of the rules it checks stricter than the written rule are counted apart with their reason (spec/drc_magic.tcl); both must be 0, and both name the planted spacing fault (fault_drc_spacing)"}
    {lvs1      ring1:lvs.lvs_pass     ring1:lvs.netgen_match  abs 0.4
     "bias_ring1: the kit's KLayout deck (GDS extraction, CDL) vs Netgen on Magic's extraction of the same layout against the hand-written netlist: two extractors, two comparators; 1 vs 0 disagree, and every LVS fault must fail both"}
    {drc2      ring2:drc.drc_errors   ring2:magdrc.drc_errors abs 0.5
     "bias_ring2: as drc1"}
    {lvs2      ring2:lvs.lvs_pass     ring2:lvs.netgen_match  abs 0.4
     "bias_ring2: as lvs1"}
    {area1     ring1:layout.area_um2  ring1:gds.area_um2  rel 0.02
     "bias_ring1: Magic's bounding box vs the GDS stream read by scripts/gds_bbox.tcl; Magic's box holds 0.28 um of its own past the drawn shapes: "}
    {area2     ring2:layout.area_um2  ring2:gds.area_um2  rel 0.02
     "bias_ring2: as area1"}
}
