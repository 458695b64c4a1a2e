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
# all; the Monte Carlo pairs run at tt only), `views` the views (default: sch;
# xviews lists every view asked for): in an extracted view a pair is compared
# wherever its second method ran (at least once). `floor {SOURCE BOUND}`: the
# pair stands for a row's figure SOURCE that sits at the simulator's floor,
# which no second method can reproduce: the pair compares the same deck at a
# stimulus where the figure is measurable, and at every cell it compares,
# SOURCE must be a number within +-BOUND (else the cell disagrees: the figure
# is measurable there and needs a second method of its own).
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
            set sf [file join $opt(-run) [step_file $st]]
            set d [read_kv $sf]
            set x [expr {[dict exists $d $key] ? [lindex [dict get $d $key] 0] : "-"}]
            # a report made from other files than the tree's is stale
            set why [record_stale $sf]
            if {$why ne "" && $x ne "-"} {
                set x STALE
                if {"$st ([step_file $st]): $why" ni $bad} { lappend bad "$st ([step_file $st]): $why" }
            }
            lappend sources [expr {[string is double -strict $x] || $x eq "STALE" ? $x : "FAILED"}]
        }
        set cells [list [list layout {*}$sources]]
    } else {
        set opts [lindex $p 6]
        # views: the views the pair is compared in (default sch). In the
        # schematic view at every corner of `corners`; in an extracted view
        # wherever its second method ran there (an extracted view runs a second
        # method where its primary bites), and at least once
        set pv [expr {[dict exists $opts views] ? [dict get $opts views] : {sch}}]
        set pc [expr {[dict exists $opts corners] ? [dict get $opts corners] : [dict keys $corners]}]
        set sb [lindex [split $sec .] 0]
        set cells {}
        foreach v $pv {
            if {$v ni $want_views} continue
            set some 0
            foreach c $want_corners {
                set col $v/$c
                if {$v eq "sch" ? $c ni $pc : ![dict exists $res($col) $sb.status]} continue
                incr some
                set fl [expr {[dict exists $opts floor] ? [result_value $res($col) [lindex [dict get $opts floor] 0]] : ""}]
                lappend cells [list $col [result_value $res($col) $prim] [result_value $res($col) $sec] $fl]
            }
            if {!$some} { lappend cells [list $v/- - -] }
        }
    }
    set verdict [expr {[llength $cells] ? "agree" : "not asked"}]
    set worst ""; set wat ""
    set shown [dict create]
    set fbound [expr {[llength $p] > 6 && [dict exists [lindex $p 6] floor] ? [lindex [dict get [lindex $p 6] floor] 1] : ""}]
    set floorbad {}
    foreach c $cells {
        lassign $c label a b fl
        incr ncmp
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            set verdict disagree
            set worst $a/$b; set wat $label
            dict set shown $label "$a / $b !"
            lappend cellv "$id $label disagree"
            continue
        }
        # the row's figure the pair stands for must be at its floor here
        if {$fbound ne "" && (![string is double -strict $fl] || abs($fl) > $fbound)} {
            set verdict disagree
            set worst "floor $fl"; set wat $label
            dict set shown $label "[fmt $a] / [fmt $b] (floor figure [fmt $fl]) !"
            lappend cellv "$id $label disagree"
            lappend floorbad "$label: [lindex [dict get [lindex $p 6] floor] 0] $fl"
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
    if {[llength $floorbad]} { lappend bad "$id: the figure it stands for is off its floor (beyond $fbound), measurable: it needs a second method of its own: [join [lrange $floorbad 0 3] {, }]" }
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
foreach p $pairs {
    set fl [expr {[llength $p] > 6 && [dict exists [lindex $p 6] floor] ? ", stands for [lindex [dict get [lindex $p 6] floor] 0] at its floor (within +-[lindex [dict get [lindex $p 6] floor] 1])" : ""}]
    lappend out "- [lindex $p 0] ([lindex $p 3] [lindex $p 4]$fl): [lindex $p 5]"
}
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
