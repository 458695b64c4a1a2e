# ota2 specification table. Data only; scripts/check.tcl reads it and compares.
# ota2 is the two-stage Miller OTA that was obuf's small form, kept as a
# signed-off block of its own so that the physical flow (layout, DRC, LVS,
# extraction, post-layout simulation, the layout faults) keeps running.
#
# Columns of a row:
#   id      row name (the not-yet-met list says ota2.<id>)
#   class   binding | stretch (stretch rows are measured and printed, gate nothing)
#   source  <bench>.<result> from the benches, or <step>.<result> from drc/lvs/layout
#   cmp     min (value >= limit) | max (value <= limit)
#   limit   the limit we hold the block to
#   client  the client's figure: "-", the statement of work gives ota2 none
#   unit    unit of value and limit
#   cond    conditions
#   opts    reason (why the limit is what it is: tests/brief.tcl asks for it)
# Every limit is ours, from the hand analysis (hand.tcl: tt figures and the
# extremes over PVT it derives from them) with room for what the hand model
# leaves out; the simulated worst of 17 corners x 3 views stands beside each.
#   iq:      hand 197 uA at tt; the beta-multiplier bias is PTAT in weak
#            inversion (x 398/300 at 125 C) and ~1/R (res_bcs -10 %): hand
#            290 uA at ff 125 C, so 300 uA (simulated worst 284 uA, ff_125_3v6).
#   dc_gain: hand 44.8 dB; the 2 kOhm load holds the second stage near 5 dB,
#            and hot devices lose ~2 dB of Early voltage: 40 dB (worst 43.5 dB).
#   gbw:     hand 11.4 MHz crossover at tt, 8.3 MHz at ss 125 C (gm/Id -20 %,
#            Cc +10 %): 5 MHz, 40 % under that (worst 7.8 MHz, rc ss_125_3v0).
#   pm:      hand 73 deg at tt (the simulation gives ~6 deg less); at ff the
#            crossover rises with gm1/Cc faster than the output pole gm2/CL, so
#            PM falls: 55 deg, the usual floor for a unity-gain buffer into its
#            load capacitor (worst 61.6 deg, rc ff_125_3v0).
#   area:    the 30 x 30 um Miller cap (~31 um square with its enclosure)
#            beside a PMOS row, an NMOS row and the two rppd columns, ~55 um:
#            ~88 x 32 um as drawn (2822 um2); 5000 um2 leaves room to reroute.
#            Stretch: it gates nothing.
#   drc, lvs: clean and matched, as for every block.
set cell ota2
set views {sch c rc}

set rows {
    {iq        binding op.iq_ua            max 300   -    uA      "unity gain, input and load at VDD/2" {reason "ours: hand 290 uA at ff 125 C (PTAT bias, res_bcs), see above"}}
    {dc_gain   binding loop.dc_gain_db     min 40    -    dB      "loop gain at 1 Hz, unity gain, 2 kOhm || 20 pF to VDD/2" {reason "ours: hand 44.8 dB, less ~2 dB hot, see above"}}
    {gbw       binding loop.gbw_mhz        min 5     -    MHz     "loop-gain crossover, unity gain, 2 kOhm || 20 pF" {reason "ours: hand 8.3 MHz at ss 125 C, 40 % under it, see above"}}
    {pm        binding loop.pm_deg         min 55    -    deg     "loop gain by probe (double injection), 2 kOhm || 20 pF" {reason "ours: the usual floor for a unity-gain buffer into its load, see above"}}
    {area      stretch layout.area_um2     max 5000  -    um2     "bounding box of the layout" {reason "ours: the Miller cap and two device rows, with room to reroute, see above"}}
    {drc       binding drc.drc_errors      max 0     -    errors  "kit KLayout deck, full with the antenna rules (--antenna), --no_density (block is not a finished tile)" {reason "sign-off"}}
    {lvs       binding lvs.lvs_pass        min 1     -    match   "kit KLayout deck against CDL from the netlist: match, no warnings, device counts equal and non-zero" {reason "sign-off"}}
}
