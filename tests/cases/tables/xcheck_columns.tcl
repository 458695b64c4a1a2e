# expect: pair gain has 5 columns, want 6 or 7
# a good toy pair file
set xviews {sch}
set pairs {
    {gain loop.gain_db ol.gain_db abs 0.5}
    {gain_tt loop.gain_db ol.gain_db abs 0.5 "toy" {corners {tt}}}
}
