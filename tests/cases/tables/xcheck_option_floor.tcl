# expect: pair gain_floor: floor 'ol.gain_db' is not from the primary's bench (loop)
# a pair that stands for a figure at its floor names a figure of its primary's
# own deck (the same bench at another stimulus), not another bench's
set xviews {sch}
set pairs {
    {gain loop.gain_db ol.gain_db abs 0.5 "toy: a factor 2 is 6 dB"}
    {gain_floor loop.gain_db ol.gain_db abs 0.5 "toy" {floor {ol.gain_db 1e-4}}}
}
