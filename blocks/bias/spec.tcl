# bias specification table. Data only; scripts/check.tcl reads it and compares.
#
# Columns of a row (as obuf's): id class source cmp limit client unit cond opts
#   source  <bench>.<result>, or <layout>:<step>.<result> for one of the two
#           layouts (ring1: bias_ring1, ring2: bias_ring2; scripts/results.tcl)
#   opts    views, corners, reason
# The client gives the bias block no figures (statement of work, requirement
# 3): the client column is "-" everywhere and every limit is ours, from the
# hand analysis (hand.tcl, `make hand`), each with its reason. Mirror mismatch
# is a stretch row, as the client says; the layout check is binding.
#
# Views: sch (the hand-written netlist), c1 rc1 (bias_ring1 extracted, C and
# R+C), c2 rc2 (bias_ring2). The gradient bench runs on the gradient view of
# sch (the pattern's order) and of c1, c2 (the order the layout check found in
# each layout, on Magic's C extraction): gradient.tcl.

set cell bias
set views {sch c1 rc1 c2 rc2}
set pexviews {c1 rc1 c2 rc2}
# post-layout rows (*_pex) are held at every corner their view ran at (corners
# ran): the C views at all 17, the R+C views at tt, at each binding row's
# pre-layout worst corner (scripts/pexcorners.tcl) and at the two ends of the
# reference current (slow MOS, high R, cold, 3.0 V: the least; fast, low R,
# hot, 3.6 V: the most, and the worst compliance), the speed extremes
set speedcorners {ss_m40_3v0 ff_125_3v6}

set r_iref   "ours: the design value 5 uA (R = 148 squares chosen for it); 5 % holds it at tt against the model's spread of R and the mirrors, not the PVT band (iref_lo, iref_hi). The EKV hand gives 3.7 uA, 25 % low: its body-effect term for MN2 is too strong; its PVT ratios are used for the band"
set r_lo     "ours: hand 0.72 x tt at ss, -40 C (the beta multiplier's I ~ UT^2 / (Is R^2): cold and high R), 3.6 uA at the 5 uA design value; 3.2 uA leaves 10 % for the hand's temperature law"
set r_hi     "ours: hand 1.45 x tt at ff, 125 C, 7.3 uA; 8 uA leaves 10 %"
set r_ratio  "ours: hand 0 with the outputs at one voltage (the bench holds them at VDD/2); 0.5 % is what 0.4 V between two outputs' voltages costs at the NMOS's 1.3 %/V channel-length modulation"
set r_psens  "ours: hand 2.3 %/V at 27 C (the PMOS outputs: the core's 1.0 %/V from MP1 and MN2 plus MN3's own 1.3 %/V, its drain moves with VDD); x 1.45 cold (the Early voltage falls with the current density); 4 %/V. A cascoded core would reach ~0.3 %/V (README)"
set r_tc     "ours: hand 3100 ppm/K (I ~ T^1.03 from the L = 4 um devices' mobility, rppd +170 ppm/K); 3500 ppm/K. A constant-gm reference is meant to rise with T (gm ~ 1/R stays); this row holds the slope"
set r_comp   "ours: hand EKV saturation voltage of one finger, 0.32 V at tt, 0.44 V hot at the largest current; 0.5 V"
set r_start  "ours: hand: the loop's node time constants are C/gm ~ 0.1 us; 10 us is a hundredth of the slow ramp and a tenth of the fast one's margin (obuf's start-up limit)"
set r_grad   "ours: hand 0 to first order for the common centroid (every device's fingers sit symmetrically about the row's middle); the bench's second-order rest is ~0.001 %. One B and one C finger traded (2 pitches) moves r11 by 0.34 % (hand): 0.05 % sits well below that and far above the centroid's rest"
set r_mc     "ours: Pelgrom hand 1.66 % for the NMOS 1:1 pair (two 2/4 um fingers a device, gm/Id 5.8/V, k_vt 7 mV um); 2 %. Stretch: the client asks mismatch as a stretch figure"
set r_area   "ours: the two banks (12 fingers of 5.2 um pitch in their rings, ~70 x 12 um each) over the core and the resistors (~78 x 22 um): ~78 x 45 um single ring, ~78 x 53 um double; 5000 um2. Stretch"

set rows [subst {
    {iref       binding op.iref_dev_pct     max 5    -  %      "IN1A (the 1:1 reference as delivered) against 5 uA, |I - 5 uA| / 5 uA, outputs at VDD/2"
                {views sch corners tt reason {$r_iref}}}
    {iref_lo    binding op.iref_ua          min 3.2  -  uA     "IN1A over PVT, outputs at VDD/2"
                {views sch reason {$r_lo}}}
    {iref_hi    binding op.iref_ua          max 8.0  -  uA     "IN1A over PVT, outputs at VDD/2"
                {views sch reason {$r_hi}}}
    {ratio      binding op.ratio_err_pct    max 0.5  -  %      "the worst of the four ratio errors B/C - 1 and D/(2B) - 1, NMOS and PMOS, outputs at VDD/2"
                {views sch reason {$r_ratio}}}
    {psens      binding sweep.psens_pct_v   max 4    -  %/V    "VDD 3.0 -> 3.6 V, each output 1.65 V from its own rail: the worst output's change per volt"
                {views sch reason {$r_psens}}}
    {tc         binding sweep.tc_ppm        max 3500 -  ppm/K  "IN1A, box method over -40..125 C at the corner's process and supply"
                {views sch reason {$r_tc}}}
    {comp       binding sweep.comp_v        max 0.5  -  V      "output compliance: the voltage from its rail at which an output has lost 5 % of its current at 1.65 V; the worst output"
                {views sch reason {$r_comp}}}
    {startup    binding startup.startup_us  max 10   -  us     "VDD ramped from 0 in 1 us and in 1 ms, every node from 0 V: time after the ramp until IN1A is within 1 % of its final value"
                {views sch reason {$r_start}}}
    {grad       binding grad.grad_err_pct   max 0.05 -  %      "ratio shift under a 0.05 mV/um threshold gradient along each bank row, the pattern's order: the worst ratio"
                {views sch reason {$r_grad}}}
    {mc_sigma   stretch mc.sigma_pct        max 2    -  %      "local mismatch Monte Carlo, 50 draws, seed 17: sigma of the worst ratio (B/C, D/2B; NMOS, PMOS)"
                {views sch corners tt reason {$r_mc}}}
    {iref_pex     binding op.iref_dev_pct    max 5    -  %      "as iref, extracted views" {views {$pexviews} corners tt reason {$r_iref}}}
    {iref_lo_pex  binding op.iref_ua         min 3.2  -  uA     "as iref_lo, extracted views" {views {$pexviews} corners ran reason {$r_lo}}}
    {iref_hi_pex  binding op.iref_ua         max 8.0  -  uA     "as iref_hi, extracted views" {views {$pexviews} corners ran reason {$r_hi}}}
    {ratio_pex    binding op.ratio_err_pct   max 0.5  -  %      "as ratio, extracted views" {views {$pexviews} corners ran reason {$r_ratio}}}
    {psens_pex    binding sweep.psens_pct_v  max 4    -  %/V    "as psens, extracted views" {views {$pexviews} corners ran reason {$r_psens}}}
    {tc_pex       binding sweep.tc_ppm       max 3500 -  ppm/K  "as tc, extracted views" {views {$pexviews} corners ran reason {$r_tc}}}
    {comp_pex     binding sweep.comp_v       max 0.5  -  V      "as comp, extracted views" {views {$pexviews} corners ran reason {$r_comp}}}
    {startup_pex  binding startup.startup_us max 10   -  us     "as startup, extracted views" {views {$pexviews} corners ran reason {$r_start}}}
    {grad_pex     binding grad.grad_err_pct  max 0.05 -  %      "as grad, on the C extraction with each finger where the layout check found it (bias_ring1: c1, bias_ring2: c2)"
                  {views {c1 c2} corners ran reason {$r_grad}}}
    {mc_sigma_pex stretch mc.sigma_pct       max 2    -  %      "as mc_sigma, extracted views (the draws follow each netlist's device order: another sample of the same spread)"
                  {views {$pexviews} corners tt reason {$r_mc}}}
    {drc1       binding ring1:drc.drc_errors       max 0 - errors "bias_ring1: kit KLayout deck, full with the antenna rules (--antenna), --no_density (a block, not a finished tile)" {reason "sign-off"}}
    {lvs1       binding ring1:lvs.lvs_pass         min 1 - match  "bias_ring1: kit KLayout deck against CDL from the one netlist: match, no warnings, device counts equal (as compared: fingers combined) and non-zero" {reason "sign-off"}}
    {lcheck1    binding ring1:lcheck.lcheck_problems max 0 - problems "bias_ring1: layout check (scripts/layout_check.tcl): finger order as intended, each guard ring closed, taps at most 1.5 um apart, tied to its rail" {reason "ours: the statement of work's acceptance: extraction cannot see a missing or open ring"}}
    {area1      stretch ring1:layout.area_um2      max 5000 - um2 "bias_ring1: bounding box of the layout" {reason {$r_area}}}
    {drc2       binding ring2:drc.drc_errors       max 0 - errors "bias_ring2: as drc1" {reason "sign-off"}}
    {lvs2       binding ring2:lvs.lvs_pass         min 1 - match  "bias_ring2: as lvs1" {reason "sign-off"}}
    {lcheck2    binding ring2:lcheck.lcheck_problems max 0 - problems "bias_ring2: as lcheck1, two rings round each bank" {reason "ours: as lcheck1"}}
    {area2      stretch ring2:layout.area_um2      max 5000 - um2 "bias_ring2: bounding box of the layout" {reason {$r_area}}}
}]
