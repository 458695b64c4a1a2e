# the toy pair of the tstep gate's cases: its tolerance is what a halved step may move the figure
set xviews {sch}
set pairs {
    {fig toy.fig_mv other.fig_mv abs 1.0 "toy"}
}
