# a two-row spec for the checker's own tests
set cell toy
set views {sch}
set rows {
    {gain  binding loop.gain_db min 60 60 dB "toy"}
    {noise stretch noise.en_nv max 100 - nV/rtHz "toy"}
    {iq    binding op.iq_ua     max 100 100 uA "toy"}
}
