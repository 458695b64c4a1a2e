# the toy spec of the tstep gate's cases
set cell toy
set views {sch}
set rows {
    {fig binding toy.fig_mv max 10 - mV "toy"}
}
