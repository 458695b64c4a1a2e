# gds.tcl: a GDSII stream reader in plain Tcl (sourced by gds_bbox.tcl and
# metal_width.tcl; no Magic, no KLayout, so it is an independent reading).
#
#   gds::read FILE      -> fills, per cell name:
#     gds::shapes(cell)  {layer datatype x1 y1 x2 y2 rect} per BOUNDARY, PATH, BOX:
#                        its bounding box (a PATH grown by half its width), rect 1
#                        when the shape is an axis-aligned rectangle
#     gds::texts(cell)   {string layer texttype x y}
#     gds::refs(cell)    dicts of SREF/AREF: sname xy [cols rows] mag angle mirror
#   gds::dbu             database unit in metres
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
