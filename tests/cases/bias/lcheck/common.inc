# common.inc: procs for the layout check's limit cases (sourced by each case,
# inside Magic, on a copy of bias_ring1). The place: the NMOS bank's P+ ring,
# bottom side, below the diode finger NA1, read from the drawn geometry.
proc ring_bottom {} {
    select cell NA1
    lassign [box values] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    box [expr {$xc - 0.01}] [expr {$y1 - 3.0}] [expr {$xc + 0.01}] [expr {$y1 - 0.01}]
    select clear
    select area hvpsubdiff,hvpsubdiffcont
    lassign [select bbox] a b c d
    # xc, the side's outer and inner edge
    return [list $xc $b $d]
}
# the tap (0.16 um contact) nearest x on the side from yo to yi: its centre
proc tap_near {x yo yi} {
    foreach {l r} {-0.4 0 0 0.4 0.4 0.8 -0.8 -0.4} {
        box [expr {$x + $l}] $yo [expr {$x + $r}] $yi
        select clear
        select area hvpsubdiffcont
        lassign [select bbox] a b c d
        if {$c - $a > 0.004} break
    }
    box [expr {$a - 0.2}] $yo [expr {$c + 0.2}] $yi
    select clear
    select area hvpsubdiffcont
    lassign [select bbox] a b c d
    if {abs($c - $a - 0.16) > 0.006} { error "no single tap near $x" }
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}
proc tap_erase {x y} {
    box [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    erase hvpsubdiffcont
    paint hvpsubdiff
    paint metal1
}
proc tap_paint {x y} {
    box [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    paint hvpsubdiffcont
}
# move the tap near xc so that it sits GAP um left of its right neighbour
proc tap_gap {gap} {
    lassign [ring_bottom] xc yo yi
    lassign [tap_near $xc $yo $yi] xt yt
    lassign [tap_near [expr {$xt + 1.0}] $yo $yi] xn yn
    tap_erase $xt $yt
    tap_paint [expr {$xn - $gap}] $yt
}
