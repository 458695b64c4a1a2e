# a toy spec with an extracted view, for the checker's post-layout cases
# (wiring of each corner, the post-layout view run where its twin is worst)
set cell toy
set views {sch c}
set rows {
    {gain     binding loop.gain_db min 60 60 dB "toy" {views sch}}
    {gain_pex binding loop.gain_db min 60 60 dB "toy, extracted" {views c corners ran}}
}
