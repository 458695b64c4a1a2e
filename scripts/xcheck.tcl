# xcheck.tcl: every reported figure against its second, independent measurement.
# Parses and compares only; the benches measured both.
#
#   tclsh xcheck.tcl -pairs blocks/X/xcheck.tcl -run runs/X [-corners "tt ss ff"]
#                    [-views "sch"] [-kitmodels DIR] [-verdicts FILE] [-cells FILE] [-report FILE]
#
# The pairs file sets `xviews` (views both methods run on) and `pairs`, rows of
#   {id primary secondary abs|rel tolerance "why this tolerance" ?opts?}
# abs: |secondary - primary| <= tolerance; rel: <= tolerance x |primary|.
# opts is a dict; `corners` names the corners a pair is compared at (default:
# all; the Monte Carlo pairs run at tt only).
# Every pair is compared in every view and corner asked for (layout pairs once);
# a missing or failed side, or a bench at the wrong corner, is a disagreement.
# Exit 0 when every pair agrees everywhere, 1 otherwise, 2 on bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here .. spec corners.tcl]
source [file join $here kitcorner.tcl]
source [file join $here results.tcl]

array set opt [list -corners "" -views "" -verdicts "" -cells "" -report "" -kitmodels [kit_models_dir]]
foreach {k v} $argv { set opt($k) $v }
# an earlier report goes first: a run that stops leaves none behind
foreach k {-report -verdicts} { if {$opt($k) ne ""} { file delete $opt($k) } }
foreach k {-pairs -run} { if {![info exists opt($k)]} { puts stderr "xcheck: missing $k"; exit 2 } }
source [file join $here tables.tcl]
source [file join $here header.tcl]
pairs_use $opt(-pairs)
set cell [file tail [file normalize $opt(-run)]]
set want_views   [expr {$opt(-views)   eq "" ? $xviews : $opt(-views)}]
set want_corners [expr {$opt(-corners) eq "" ? [dict keys $corners] : $opt(-corners)}]
foreach c $want_corners {
    if {![dict exists $corners $c]} { puts "xcheck ERROR: unknown corner '$c' (the corners: [dict keys $corners])"; exit 2 }
}
foreach v $want_views {
    if {$v ni $xviews} { puts "xcheck ERROR: unknown view '$v' (the views of the pairs: $xviews)"; exit 2 }
}
foreach f {cornerMOShv.lib cornerRES.lib cornerCAP.lib} {
    if {$opt(-kitmodels) eq "" || ![file isfile [file join $opt(-kitmodels) $f]]} {
        puts "nokit: no $f in '$opt(-kitmodels)' to hold the runs' corners against"; exit 2
    }
}

set cols {}
set bad {}
set absent {}
foreach v $want_views {
    foreach c $want_corners {
        set d [read_kv [file join $opt(-run) sim $v $c results.txt]]
        lassign [hold_corner $d $opt(-kitmodels) [dict get $corners $c] $v/$c] d why
        lappend bad {*}$why
        lassign [hold_made $d $c $v/$c] d why
        lappend bad {*}$why
        if {$v ne "sch"} { lassign [hold_ext $d [dict get $corners $c ext] $v/$c] d why; lappend bad {*}$why }
        if {![file exists [file join $opt(-run) sim $v $c results.txt]]} { lappend absent $v/$c }
        set res($v/$c) $d
        lappend cols $v/$c
    }
}

proc fmt {x} {
    if {![string is double -strict $x]} { return $x }
    return [format %.4g $x]
}
# a summary (the worst disagreement as a fraction of the tolerance, and where)
# and a detail table of both values by view and corner
set summary {}
set detail {}
set verdicts {}
set cellv {}
set ncmp 0
foreach p $pairs {
    lassign $p id prim sec kind tol why
    set step [lindex [split $prim .] 0]
    if {[step_file $step] ne ""} {
        set sources {}
        foreach s [list $prim $sec] {
            lassign [split $s .] st key
            set d [read_kv [file join $opt(-run) [step_file $st]]]
            set x [expr {[dict exists $d $key] ? [lindex [dict get $d $key] 0] : "-"}]
            lappend sources [expr {[string is double -strict $x] ? $x : "FAILED"}]
        }
        set cells [list [list layout {*}$sources]]
    } else {
        set opts [lindex $p 6]
        set pc [expr {[dict exists $opts corners] ? [dict get $opts corners] : [dict keys $corners]}]
        foreach c $pc {
            if {![dict exists $corners $c]} { puts "xcheck ERROR: pair $id names corner $c, not in the corner table"; exit 2 }
        }
        set cells {}
        foreach col $cols {
            if {[lindex [split $col /] 1] ni $pc} continue
            lappend cells [list $col [result_value $res($col) $prim] [result_value $res($col) $sec]]
        }
    }
    set verdict [expr {[llength $cells] ? "agree" : "not asked"}]
    set worst ""; set wat ""
    set shown [dict create]
    foreach c $cells {
        lassign $c label a b
        incr ncmp
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            set verdict disagree
            set worst $a/$b; set wat $label
            dict set shown $label "$a / $b !"
            lappend cellv "$id $label disagree"
            continue
        }
        set lim [expr {$kind eq "rel" ? $tol * abs($a) : $tol}]
        set r [expr {$lim > 0 ? abs($b - $a) / $lim : (abs($b - $a) > 0 ? 1e9 : 0)}]
        set ok [expr {$r <= 1.0}]
        if {!$ok} { set verdict disagree }
        if {[string is double -strict $worst] && $r > $worst || $worst eq ""} { set worst $r; set wat $label }
        dict set shown $label "[fmt $a] / [fmt $b][expr {$ok ? {} : { !}}]"
        lappend cellv "$id $label [expr {$ok ? {agree} : {disagree}}]"
    }
    if {$verdict eq "disagree"} { lappend bad "$id: $prim and $sec disagree beyond $kind $tol" }
    if {[string is double -strict $worst]} { set worst [format %.2f $worst] }
    lappend summary "| $id | $prim | $sec | $kind $tol | [llength $cells] | $worst | $wat | $verdict |"
    lappend detail [list $id $shown]
    lappend verdicts "$id [string map {{ } _} $verdict]"
}
set out {}
lappend out "## $cell: cross-checks (each figure by a second method)"
lappend out ""
lappend out "Worst: the largest |second - primary| over the cells, as a fraction of the tolerance (1.00 is the limit)."
lappend out ""
lappend out "| figure | primary | second method | tolerance | cells | worst | at | verdict |"
lappend out "|---|---|---|---|---|---|---|---|"
lappend out {*}$summary
lappend out ""
lappend out "Both values (primary / second) by view and corner:"
lappend out ""
lappend out "| figure | [join [concat $cols layout] { | }] |"
lappend out "|---|[string repeat ---| [expr {[llength $cols] + 1}]]"
foreach d $detail {
    lassign $d id shown
    set line "| $id |"
    foreach l [concat $cols layout] { append line " [expr {[dict exists $shown $l] ? [dict get $shown $l] : {}}] |" }
    lappend out $line
}
lappend out ""
lappend out "Tolerances and why:"
foreach p $pairs { lappend out "- [lindex $p 0] ([lindex $p 3] [lindex $p 4]): [lindex $p 5]" }
lappend out ""
lappend out "xcheck: [llength $pairs] pairs, $ncmp comparisons, views {$want_views}, corners {$want_corners}"
foreach b $bad { lappend out "xcheck FAIL: $b" }
if {![llength $bad]} { lappend out "xcheck PASS: every figure agrees with its second method" }
puts [join $out \n]
if {$opt(-verdicts) ne ""} { set f [open $opt(-verdicts) w]; puts $f [join $verdicts \n]; close $f }
# -cells: one "<pair> <view/corner> agree|disagree" line a comparison (the mutation test)
if {$opt(-cells) ne ""} { set f [open $opt(-cells) w]; puts $f [join $cellv \n]; close $f }
if {$opt(-report) ne ""} {
    if {$want_corners ne [dict keys $corners] || $want_views ne $xviews} { set absent [linsert $absent 0 "views and corners beyond {$want_views} x {$want_corners} (narrowed)"] }
    set head [report_header "$cell: cross-checks" $want_views $want_corners $absent]
    set f [open $opt(-report) w]; puts $f [join [concat $head $out] \n]; close $f
}
exit [expr {[llength $bad] ? 1 : 0}]
