# expect: pair gain_floor: floor bound '-1e-4' is not a number above 0
# a pair's floor bound is a number above 0
set xviews {sch}
set pairs {
    {gain loop.gain_db ol.gain_db abs 0.5 "toy: a factor 2 is 6 dB"}
    {gain_floor loop.gain_db ol.gain_db abs 0.5 "toy" {floor {loop.gain_db -1e-4}}}
}
