# ota2 cross-checks: every figure of spec.tcl beside a second, independent
# measurement. Data only; scripts/xcheck.tcl reads it and compares.
# Every tolerance is well under a factor of 2 (6 dB), so a halved or doubled
# figure, a swapped edge or sign, or a min taken for a max is caught. The
# worst disagreement of a run is in its report (runs/ota2/xcheck.md).
#   {id primary secondary abs|rel tolerance "why"}

# views both methods run on (the second methods run on the hand-written
# netlist; post-layout figures are held against pre-layout in the spec table)
set xviews {sch}

set pairs {
    {iq        op.iq_ua          iqtran.iq_ua          rel 0.02  "op vs the supply current averaged late in a transient started from 0 V on every node (uic): the same state, reached from start-up"}
    {dc_gain   loop.dc_gain_db   ol.dc_gain_db         abs 0.5   "double injection vs open loop with the loop closed for DC only (1 GH, 1 F), both at 1 Hz"}
    {gbw       loop.gbw_mhz      ol.gbw_mhz            rel 0.05  "loop-gain crossover vs open-loop crossover (the feedback goes to a gate, so the loops differ only by the probe)"}
    {pm        loop.pm_deg       ol.pm_deg             abs 2.0   "phase at the crossover by the two loop methods"}
    {area      layout.area_um2   gds.area_um2          rel 0.02  "Magic's bounding box vs the GDS stream read by a Tcl reader; Magic's box holds ~0.2 um of its own past the drawn shapes"}
}
