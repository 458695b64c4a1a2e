# expect: pair gain_tt: no reason for the tolerance
# a good toy pair file
set xviews {sch}
set pairs {
    {gain loop.gain_db ol.gain_db abs 0.5 "toy: a factor 2 is 6 dB"}
    {gain_tt loop.gain_db ol.gain_db abs 0.5 "" {corners {tt}}}
}
