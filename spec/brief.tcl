# brief.tcl: the statement of work written down once as data, one item per
# row, cell, bench, view and fault it asks for (requirements 1 to 6 and the
# acceptance list), each naming where it is checked:
#   row  <cell>.<row>      a row of that block's spec.tcl
#   test <block>.<target>  a make target of that block (a test of tests/run.tcl)
#   file <path>            a file of the repository
#   na   "<why>"           the item does not apply here (printed by CI)
# tests/list.tcl holds it against the repository and spec/not-yet-met.txt: an
# item whose checks do not all exist must stand in the list as not built (by
# its id), and an item listed as not built must not exist yet.
#   {id requirement "what the brief asks" {check ...}}
set brief_items {
    {sizing.script   1 "a Tcl script does the hand analysis and writes the netlist" {{file blocks/obuf/size.tcl} {test obuf.size}}}
    {sizing.note     1 "the milestone-one note, confirming or revising the table, fixed after" {{file blocks/obuf/milestone-1.md}}}
    {obuf.binding    2 "six binding rows: Iq, DC gain, GBW, PM by a probe, swing, THD by coherent FFT" {{row obuf.iq} {row obuf.dc_gain} {row obuf.gbw} {row obuf.pm} {row obuf.swing} {row obuf.thd}}}
    {obuf.stretch    2 "stretch rows: offset sigma, gm spread, PSRR and CMRR at 1 kHz, input noise at 1 kHz, area" {{row obuf.vos_sigma} {row obuf.gm_spread} {row obuf.psrr} {row obuf.cmrr} {row obuf.noise} {row obuf.area}}}
    {bias.reference  3 "an rppd-based current reference feeding a mirror bank" {{file blocks/bias/netlist/bias.spice} {test bias.sim}}}
    {bias.versions   3 "the bank laid out as a fine interdigitated centroid, dummies at both ends, single and double guard ring" {{file blocks/bias/layout/bias.tcl} {test bias.layout} {row bias.drc1} {row bias.drc2} {row bias.lvs1} {row bias.lvs2}}}
    {bias.mismatch   3 "mirror mismatch from Monte Carlo (stretch)" {{row bias.mc_sigma}}}
    {icmon.rings     4 "ring oscillators with a victim wire at one and at two minimum spacings" {{file blocks/icmon/netlist/icmon.spice} {test icmon.layout}}}
    {icmon.modes     4 "quiet, in-phase and out-of-phase aggressor modes" {{row icmon.f_quiet} {row icmon.f_inphase} {row icmon.f_outphase}}}
    {icmon.solve     4 "stage C, coupling C and switching R solved from the three frequencies" {{row icmon.c_stage} {row icmon.c_couple} {row icmon.r_switch}}}
    {icmon.agreement 4 "the solved values against R and C extraction of the same wires (stretch)" {{row icmon.c_couple_agree} {row icmon.r_switch_agree}}}
    {amux.cell       5 "an analog mux routing the buffer output or the monitor output to a test pin" {{file blocks/amux/netlist/amux.spice} {test amux.sim}}}
    {oprail.cell     5 "the top level" {{file blocks/oprail/netlist/oprail.spice} {test oprail.layout}}}
    {oprail.loadstep 5 "a top-level bench that steps the load" {{file blocks/oprail/bench/loadstep.spice}}}
    {oprail.startup  5 "a top-level bench that checks start-up" {{file blocks/oprail/bench/startup.spice}}}
    {oprail.cm_sweep 5 "a top-level bench that sweeps the input common mode rail to rail" {{file blocks/oprail/bench/cmsweep.spice}}}
    {handover.lef    6 "LEF" {{file blocks/obuf/views/obuf.lef}}}
    {handover.veriloga 6 "a Verilog-A model compiled by OpenVAF, checked against the transistor netlist for gain, GBW and swing" {{file blocks/obuf/views/obuf.va}}}
    {handover.datasheet 6 "a datasheet generated from the measured tables" {{file blocks/obuf/views/datasheet.md}}}
    {accept.laid_out A "the amplifier and the mirror bank laid out whole, extracted and re-simulated against the table" {{test obuf.layout} {test obuf.postsim} {test bias.postsim}}}
    {accept.benches  A "benches: loop gain, PSRR, CMRR, .noise, swing, FFT THD, load and line steps" {{file blocks/obuf/bench/loop.spice} {file blocks/obuf/bench/psrr.spice} {file blocks/obuf/bench/cmrr.spice} {file blocks/obuf/bench/noise.spice} {file blocks/obuf/bench/swing.spice} {file blocks/obuf/bench/thdfft.spice} {file blocks/obuf/bench/loadstep.spice} {file blocks/obuf/bench/linestep.spice}}}
    {accept.lcheck   A "a Magic Tcl layout check of the centroid finger order and closed guard rings with their taps" {{file scripts/layout_check.tcl} {test bias.fault_lcheck_limits}}}
    {fault.output_pmos A "output PMOS width cut by 4x, which fails swing into 2 kOhm" {{test obuf.fault_spec_wpo}}}
    {fault.miller_open A "Miller capacitor opened in layout, which fails phase margin and LVS" {{test obuf.fault_lvs_miller_open} {test obuf.fault_pex_miller_open}}}
    {fault.centroid_swap A "one centroid finger swapped to the other device, which fails the layout check and mirror mismatch" {{test bias.fault_lcheck_swap}}}
    {fault.guard_ring A "guard ring broken, which fails the layout check" {{test bias.fault_lcheck_ring_gap}}}
    {fault.spacing   A "a metal spacing cut below the rule, which fails DRC" {{test obuf.fault_drc_spacing}}}
    {ci.corners      A "typical and at least two extreme corners, a short fixed-seed Monte Carlo where matching matters" {{file spec/corners.tcl} {row obuf.vos_sigma} {row bias.mc_sigma}}}
    {ci.signoff      A "zero errors on the kit's full DRC deck, LVS with pins and device sizes, figures met after extraction" {{row obuf.drc} {row obuf.lvs} {row obuf.pm_pex}}}
    {ci.memory       A "memories pass a transistor-level write-and-read pattern test" {{na "no memory in this project: the brief's subsystem is a buffer, a reference, a monitor and a mux"}}}
}
