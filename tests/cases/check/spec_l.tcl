# a toy spec with an extracted view and a layout row, for the checker's cases
# on what results were made from (the records of generated files, and their chain)
set cell toy
set views {sch c}
set rows {
    {gain     binding loop.gain_db min 60 60 dB "toy" {views sch}}
    {gain_pex binding loop.gain_db min 60 60 dB "toy, extracted" {views c corners ran}}
    {lvs      binding lvs.lvs_pass min 1 - match "toy: a layout step's report"}
}
