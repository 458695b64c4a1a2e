# ota2 cross-checks: every figure of spec.tcl beside a second, independent
# measurement. Data only; scripts/xcheck.tcl reads it and compares.
# Every tolerance is well under a factor of 2 (6 dB), so a halved or doubled
# figure, a swapped edge or sign, or a min taken for a max is caught. The
# worst disagreement of a run is in its report (runs/ota2/xcheck.md).
#   {id primary secondary abs|rel tolerance "why"}

# views both methods run on: the schematic and both extracted views (the
# second methods see only the pins, so they run on the extracted netlists too)
set xviews {sch c rc}

set pairs {
    {iq        op.iq_ua          iqtran.iq_ua          rel 0.02  "op vs the supply current averaged late in a transient started from 0 V on every node (uic): the same state, reached from start-up" {views {sch c rc}}}
    {dc_gain   loop.dc_gain_db   ol.dc_gain_db         abs 0.5   "double injection vs open loop with the loop closed for DC only (1 GH, 1 F), both at 1 Hz" {views {sch c rc}}}
    {gbw       loop.gbw_mhz      ol.gbw_mhz            rel 0.05  "loop-gain crossover vs open-loop crossover (the feedback goes to a gate, so the loops differ only by the probe)" {views {sch c rc}}}
    {pm        loop.pm_deg       ol.pm_deg             abs 2.0   "phase at the crossover by the two loop methods" {views {sch c rc}}}
    {drc       drc.drc_errors    magdrc.drc_errors     abs 0.5   "the kit's KLayout deck on the GDS vs the kit's Magic deck (drc(full)) on the .mag files it was written from: two engines, two rule decks; Magic's boxes of the rules it checks stricter than the written rule are counted apart with their reason (spec/drc_magic.tcl); both must be 0, and both name the planted spacing fault (fault_drc_spacing)"}
    {lvs       lvs.lvs_pass      lvs.netgen_match      abs 0.4   "the kit's KLayout deck (GDS extraction, CDL) vs Netgen on Magic's extraction of the same layout against the hand-written netlist: two extractors, two comparators; 1 vs 0 disagree, and every LVS fault must fail both"}
    {area      layout.area_um2   gds.area_um2          rel 0.02  "Magic's bounding box vs the GDS stream read by a Tcl reader; Magic's box holds ~0.2 um of its own past the drawn shapes"}
}
