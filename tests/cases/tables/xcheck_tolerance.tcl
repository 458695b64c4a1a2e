# expect: pair gain: tolerance '0' is not a number above 0
# a good toy pair file
set xviews {sch}
set pairs {
    {gain loop.gain_db ol.gain_db abs 0 "toy: a factor 2 is 6 dB"}
    {gain_tt loop.gain_db ol.gain_db abs 0.5 "toy" {corners {tt}}}
}
