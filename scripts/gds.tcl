# gds.tcl: a GDSII stream reader in plain Tcl (sourced by gds_bbox.tcl,
# metal_width.tcl and gds_rings.tcl; no Magic, no KLayout, so it is an
# independent reading).
#
#   gds::read FILE      -> fills, per cell name:
#     gds::shapes(cell)  {layer datatype x1 y1 x2 y2 rect} per BOUNDARY, PATH, BOX:
#                        its bounding box (a PATH grown by half its width), rect 1
#                        when the shape is an axis-aligned rectangle
#     gds::texts(cell)   {string layer texttype x y}
#     gds::refs(cell)    dicts of SREF/AREF: sname xy [cols rows] mag angle mirror
#   gds::dbu             database unit in metres
#   gds::flatten TOP LAYERS -> TOP's shapes of LAYERS ("layer/datatype") with
#                        those of every cell it places, in TOP's coordinates
# Errors (unreadable file) are raised as Tcl errors.
namespace eval gds {
    variable dbu 1e-9
    variable shapes; variable texts; variable refs
}

# GDS 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc gds::real8 {bytes} {
    binary scan $bytes Wu all
    set b0 [expr {$all >> 56}]
    set sign [expr {$b0 & 0x80 ? -1 : 1}]
    set exp [expr {($b0 & 0x7f) - 64}]
    set mant [expr {($all & 0x00ffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $mant * pow(16, $exp)}]
}

proc gds::read {file} {
    variable dbu; variable shapes; variable texts; variable refs
    set f [open $file rb]; set data [::read $f]; close $f
    set pos 0; set n [string length $data]; set cur ""; set el ""
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucucu len rtype dtype
        if {$len < 4} break
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]]
        incr pos $len
        switch -- $rtype {
            3  { set dbu [real8 [string range $body 8 15]] }
            6  { set cur [string trimright $body "\0"]; set shapes($cur) {}; set refs($cur) {}; set texts($cur) {} }
            8 - 9 - 45 { set el [dict create kind shape width 0 layer 0 dt 0] }
            10 { set el [dict create kind sref mag 1.0 angle 0.0 mirror 0] }
            11 { set el [dict create kind aref mag 1.0 angle 0.0 mirror 0] }
            12 { set el [dict create kind text layer 0 dt 0] }
            13 { binary scan $body S l; dict set el layer $l }
            14 - 22 - 46 { binary scan $body S d; dict set el dt $d }
            15 { binary scan $body I w; dict set el width [expr {abs($w)}] }
            18 { dict set el sname [string trimright $body "\0"] }
            19 { binary scan $body SS c r; dict set el cols $c; dict set el rows $r }
            25 { dict set el string [string trimright $body "\0"] }
            26 { binary scan $body Su fl; dict set el mirror [expr {($fl & 0x8000) != 0}] }
            27 { dict set el mag [real8 $body] }
            28 { dict set el angle [real8 $body] }
            16 { binary scan $body I* xy; dict set el xy $xy }
            17 {
                switch -- [dict get $el kind] {
                    shape {
                        set xs {}; set ys {}
                        foreach {x y} [dict get $el xy] { lappend xs $x; lappend ys $y }
                        # integer coordinates stay integers (an odd path width gives halves)
                        set w [dict get $el width]
                        set h [expr {$w % 2 ? $w / 2.0 : $w / 2}]
                        set rect [expr {$h == 0 && [llength [lsort -unique $xs]] <= 2 && [llength [lsort -unique $ys]] <= 2}]
                        lappend shapes($cur) [list [dict get $el layer] [dict get $el dt] \
                            [expr {[tcl::mathfunc::min {*}$xs] - $h}] [expr {[tcl::mathfunc::min {*}$ys] - $h}] \
                            [expr {[tcl::mathfunc::max {*}$xs] + $h}] [expr {[tcl::mathfunc::max {*}$ys] + $h}] $rect]
                    }
                    text { lappend texts($cur) [list [dict get $el string] [dict get $el layer] [dict get $el dt] {*}[lrange [dict get $el xy] 0 1]] }
                    sref - aref { lappend refs($cur) $el }
                }
                set el ""
            }
        }
    }
}

# gds::flatten TOP LAYERS -> the shapes of TOP and of every cell it places, in
# TOP's coordinates, as {layer datatype x1 y1 x2 y2 rect}; LAYERS: the
# "layer/datatype" names kept. Placements: mirror about x, then a rotation by a
# multiple of 90 degrees, then the move; an AREF places every element. Another
# rotation or a magnification is an error (nothing here draws one).
proc gds::flatten {top layers} {
    variable shapes
    if {![info exists shapes($top)]} { error "no cell $top in the stream" }
    array set memo {}
    return [flatten_cell $top $layers memo]
}
proc gds::flatten_cell {cell layers memoName} {
    variable shapes; variable refs
    upvar 1 $memoName memo
    if {[info exists memo($cell)]} { return $memo($cell) }
    if {![info exists shapes($cell)]} { error "cell $cell placed but not in the stream" }
    set out [lmap s $shapes($cell) { expr {"[lindex $s 0]/[lindex $s 1]" in $layers ? $s : [continue]} }]
    foreach r $refs($cell) {
        set sub [flatten_cell [dict get $r sname] $layers memo]
        set a [expr {round([dict get $r angle]) % 360}]
        if {abs([dict get $r angle] - round([dict get $r angle])) > 1e-9 || $a % 90 || abs([dict get $r mag] - 1.0) > 1e-9} {
            error "placement of [dict get $r sname] in $cell: rotation [dict get $r angle], magnification [dict get $r mag] not supported"
        }
        set xy [dict get $r xy]
        if {[dict get $r kind] eq "sref"} {
            set origins [list [lrange $xy 0 1]]
        } else {
            lassign $xy x0 y0 xc yc xr yr
            set nc [dict get $r cols]; set nr [dict get $r rows]
            set origins {}
            for {set i 0} {$i < $nc} {incr i} {
                for {set j 0} {$j < $nr} {incr j} {
                    lappend origins [list [expr {$x0 + $i * ($xc - $x0) / $nc + $j * ($xr - $x0) / $nr}] \
                                          [expr {$y0 + $i * ($yc - $y0) / $nc + $j * ($yr - $y0) / $nr}]]
                }
            }
        }
        foreach o $origins {
            lassign $o ox oy
            foreach s $sub {
                lassign $s l dt x1 y1 x2 y2 rect
                set pts {}
                foreach {x y} [list $x1 $y1 $x2 $y2] {
                    if {[dict get $r mirror]} { set y [expr {-$y}] }
                    switch $a {
                        0   { lappend pts $x $y }
                        90  { lappend pts [expr {-$y}] $x }
                        180 { lappend pts [expr {-$x}] [expr {-$y}] }
                        270 { lappend pts $y [expr {-$x}] }
                    }
                }
                lassign $pts p1 q1 p2 q2
                lappend out [list $l $dt [expr {min($p1, $p2) + $ox}] [expr {min($q1, $q2) + $oy}] \
                                         [expr {max($p1, $p2) + $ox}] [expr {max($q1, $q2) + $oy}] $rect]
            }
        }
    }
    set memo($cell) $out
    return $out
}
