# expect: row iq: limit '1OO' is not a number
# a good toy table: every other case here is this one with one fault
set cell toy
set views {sch c}
set rows {
    {gain  binding loop.gain_db min 60  60  dB "toy" {views sch reason "toy"}}
    {gbw   stretch loop.gbw_mhz min 5   -   MHz "toy" {corners {tt ss_125_3v0}}}
    {iq    binding op.iq_ua     max 1OO 100 uA "toy"}
    {area  stretch layout.area_um2 max 5000 - um2 "toy"}
    {later stretch -            max 1   -   mV "toy: no bench yet"}
}
