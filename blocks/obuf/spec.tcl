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
# Limits equal the client's figures. Milestone one may revise a limit once, from
# hand analysis, by a factor of 2 at most; the client's figure stays beside it.
# Stretch limits where the client gives no figure are ours, from hand analysis:
# offset from A_Vt of the pair and mirror, PSRR/CMRR of a two-stage Miller
# amplifier, noise of the input pair, area of a 200 um x 200 um tile.

set cell obuf
# views every simulated row is held at: pre-layout, C-extracted, R+C-extracted
set views {sch c rc}

set rows {
    {iq        binding op.iq_ua            max 250   250  uA      "unity gain, input and load at VDD/2"}
    {dc_gain   binding loop.dc_gain_db     min 80    80   dB      "loop gain at 1 Hz, unity gain, 2 kOhm || 20 pF to VDD/2"}
    {gbw       binding loop.gbw_mhz        min 5     5    MHz     "loop-gain crossover, unity gain, 2 kOhm || 20 pF"}
    {pm        binding loop.pm_deg         min 55    55   deg     "loop gain by probe (double injection), 2 kOhm || 20 pF"}
    {swing     binding swing.swing_mv      max 150   150  mV      "worse headroom to either rail, 2 kOhm to VDD/2, open loop +-100 mV overdrive"}
    {thd       binding thd.thd_db          max -66   -66  dB      "1 kHz, 2.5 Vpp, unity gain, 2 kOhm || 20 pF, coherent DFT, H2..H10"}
    {vos_sigma stretch mc.vos_sigma_mv     max 2     -    mV      "local mismatch Monte Carlo, 30 draws, seed 12"}
    {gm_spread stretch -                   max 15    -    %       "input-stage gm over input common mode 0..VDD"}
    {psrr      stretch psrr.psrr_db        min 60    -    dB      "VDD to output at 1 kHz, unity gain"}
    {cmrr      stretch cmrr.cmrr_db        min 60    -    dB      "1 kHz, closed-loop method"}
    {noise     stretch noise.en_nv         max 100   -    nV/rtHz "input-referred at 1 kHz, unity gain"}
    {area      stretch layout.area_um2     max 40000 -    um2     "bounding box of the layout"}
    {drc       binding drc.drc_errors      max 0     0    errors  "kit KLayout deck, full, --no_density (block is not a finished tile)"}
    {lvs       binding lvs.lvs_pass        min 1     1    match   "kit KLayout deck against CDL from the netlist: match, no warnings, device counts equal and non-zero"}
}
