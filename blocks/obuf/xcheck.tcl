# obuf cross-checks: every figure of spec.tcl beside a second, independent
# measurement. Data only; scripts/xcheck.tcl reads it and compares.
#   {id primary secondary abs|rel tolerance "why"}
# Every tolerance is well under a factor of 2 (6 dB), so a halved or doubled
# figure, a swapped edge or sign, or a min taken for a max is caught.

# views both methods run on (the second methods read device names of the
# hand-written netlist, so the schematic view; post-layout figures are held
# against pre-layout in the spec table)
set xviews {sch}

set pairs {
    {iq        op.iq_ua          iqtran.iq_ua          rel 0.02  "op vs the supply current averaged late in a transient started from 0 V on every node (uic): the same state, reached from start-up; seen equal to 0.001 %"}
    {dc_gain   loop.dc_gain_db   ol.dc_gain_db         abs 0.5   "double injection vs open loop with the loop closed for DC only (1 GH, 1 F), both at 1 Hz; seen equal to 0.001 dB"}
    {gbw       loop.gbw_mhz      ol.gbw_mhz            rel 0.05  "loop-gain crossover vs open-loop crossover (the feedback goes to a gate, so the loops differ only by the probe); seen within 0.3 %"}
    {pm        loop.pm_deg       ol.pm_deg             abs 2.0   "phase at the crossover by the two loop methods; seen within 0.15 deg, a sign or unwrap error is tens of degrees"}
    {swing_hi  swing.swing_hi_mv swingcl.swing_hi_mv   abs 10    "open loop, 100 mV overdrive vs closed-loop inverting gain of 10 asked for +-3 V with the input common mode at mid; seen within 1 mV"}
    {swing_lo  swing.swing_lo_mv swingcl.swing_lo_mv   abs 10    "as swing_hi, low rail; seen within 6 mV (the closed loop overdrives INN by ~130 mV, not 100)"}
    {thd       thd.thd_db        thdfft.thd_db         abs 1.0   "DFT bins on 2 periods vs ngspice fft on 4 periods with another time step; both coherent, seen within 0.001 dB"}
    {vos_sigma mc.vos_sigma_mv   pelgrom.vos_sigma_mv  rel 0.25  "30-draw Monte Carlo (its own sigma spreads ~13 %) vs Pelgrom from the kit's mismatch coefficients and the op's gm; a lost sqrt(2) is 41 %"}
    {psrr      psrr.psrr_db      ol.psrr_db            abs 1.0   "closed-loop supply-to-output vs the ratio of open-loop gains A_dm / A_vdd at 1 kHz; (1+A)/A is ~0.05 dB there"}
    {cmrr      cmrr.cmrr_db      ol.cmrr_db            abs 1.0   "closed-loop method vs the ratio of open-loop gains A_dm / A_cm at 1 kHz"}
    {noise     noise.en_nv       noisesum.en_nv        rel 0.10  ".noise of the buffer vs a hand sum of the pair and load devices' thermal and flicker noise, each device simulated alone at its bias; seen within 0.01 %"}
    {area      layout.area_um2   gds.area_um2          rel 0.02  "Magic's bounding box vs the GDS stream read by a Tcl reader; Magic's box holds ~0.2 um of its own past the drawn shapes"}
}
