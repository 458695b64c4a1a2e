# toy block of the bad-input tests (tests/input_cases.tcl)
set cell toyblk
set views {sch}
set rows {
    {x binding a.x_v    max 2 - V "toy" {reason "toy"}}
    {s stretch slow.s_v max 2 - V "toy" {reason "toy"}}
}
