# toy pairs of the bad-input tests
set xviews {sch}
set pairs {
    {x a.x_v b.y_v rel 0.01 "toy: the same divider twice"}
}
