# frozen.tcl: every spec row of every block, at the limit it was first committed
# with (read off the history of each blocks/<block>/spec.tcl). A limit never changes:
# tests/brief.tcl fails when a row's limit or unit differs from this table, in
# either direction, and when a row is missing here. A new row enters at the limit
# it is first committed with. obuf.noise stands at its first figure, 100: the
# milestone-one note had eased it to 200 (issue 12 restored it).
#   <cell>.<row>  limit  unit  first commit (or issue)
set frozen {
    obuf.iq                250      uA       154bb30
    obuf.dc_gain           80       dB       154bb30
    obuf.gbw               5        MHz      154bb30
    obuf.pm                55       deg      154bb30
    obuf.swing             150      mV       154bb30
    obuf.thd               -66      dB       154bb30
    obuf.vos_sigma         2        mV       154bb30
    obuf.gm_spread         15       %        154bb30
    obuf.psrr              60       dB       154bb30
    obuf.cmrr              60       dB       154bb30
    obuf.noise             100      nV/rtHz  154bb30
    obuf.area              40000    um2      154bb30
    obuf.drc               0        errors   154bb30
    obuf.lvs               1        match    154bb30
    obuf.ring              1        mV       dba1525
    obuf.pm_load           45       deg      dba1525
    obuf.iq_pex            250      uA       dba1525
    obuf.dc_gain_pex       80       dB       dba1525
    obuf.gbw_pex           5        MHz      dba1525
    obuf.pm_pex            55       deg      dba1525
    obuf.swing_pex         150      mV       dba1525
    obuf.thd_pex           -66      dB       dba1525
    obuf.thd_mc            -66      dB       dba1525
    obuf.load_droop        700      mV       dba1525
    obuf.load_settle       1        us       dba1525
    obuf.line_dev          10       mV       dba1525
    obuf.startup           10       us       dba1525
    obuf.gain_margin       6        dB       2aaec26
    obuf.gain_margin_10    10       dB       2aaec26
    obuf.peaking           1        dB       2aaec26
    obuf.overshoot         15       %        2aaec26
    obuf.ring_pex          1        mV       2aaec26
    obuf.gain_margin_pex   6        dB       2aaec26
    obuf.gain_margin_10_pex 10       dB       2aaec26
    obuf.peaking_pex       1        dB       2aaec26
    obuf.overshoot_pex     15       %        2aaec26
    ota2.iq                300      uA       dba1525
    ota2.dc_gain           40       dB       dba1525
    ota2.gbw               5        MHz      dba1525
    ota2.pm                55       deg      dba1525
    ota2.area              5000     um2      dba1525
    ota2.drc               0        errors   dba1525
    ota2.lvs               1        match    dba1525
    bias.iref              5        %        4912d36
    bias.iref_lo           3.2      uA       4912d36
    bias.iref_hi           8.0      uA       4912d36
    bias.ratio             0.5      %        4912d36
    bias.psens             4        %/V      4912d36
    bias.tc                3500     ppm/K    4912d36
    bias.comp              0.5      V        4912d36
    bias.startup           10       us       4912d36
    bias.grad              0.05     %        4912d36
    bias.mc_sigma          2        %        4912d36
    bias.iref_pex          5        %        4912d36
    bias.iref_lo_pex       3.2      uA       4912d36
    bias.iref_hi_pex       8.0      uA       4912d36
    bias.ratio_pex         0.5      %        4912d36
    bias.psens_pex         4        %/V      4912d36
    bias.tc_pex            3500     ppm/K    4912d36
    bias.comp_pex          0.5      V        4912d36
    bias.startup_pex       10       us       4912d36
    bias.grad_pex          0.05     %        4912d36
    bias.mc_sigma_pex      2        %        4912d36
    bias.drc1              0        errors   4912d36
    bias.lvs1              1        match    4912d36
    bias.lcheck1           0        problems 4912d36
    bias.area1             5000     um2      4912d36
    bias.drc2              0        errors   4912d36
    bias.lvs2              1        match    4912d36
    bias.lcheck2           0        problems 4912d36
    bias.area2             5000     um2      4912d36
    obuf.vos_sigma_pex     2        mV       issue14
    obuf.thd_mc_pex        -66      dB       issue14
}
