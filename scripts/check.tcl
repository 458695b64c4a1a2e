# check.tcl: hold a block's measured results against its spec table.
# Parses and compares only; the benches and sign-off steps did the measuring.
#
#   tclsh check.tcl -spec blocks/X/spec.tcl -run runs/X -notmet spec/not-yet-met.txt
#                   [-report runs/X/report.md] [-verdicts FILE] [-views "sch c rc"] [-corners "tt ss ff"]
#                   [-kitmodels DIR]
#
# Reads runs/X/sim/<view>/<corner>/results.txt ("bench.name value" lines and
# "bench.status ok|failed ..."), runs/X/drc/drc.txt, runs/X/lvs/lvs.txt and
# runs/X/layout/area.txt. Prints the table (row, limit, client, value per
# view and corner, worst, margin, verdict) and the not-yet-met list of binding
# rows, then compares that list with the committed one:
#   - a binding row that misses and is not listed fails the check;
#   - a listed row that is now met fails the check, but only when every view and
#     corner of the spec was measured (a typical-only run cannot prove a row met);
#   - a bench that ran at another corner than spec/corners.tcl names (its meta
#     lines from spec/meta.ctl: temperature, supply, the kit sections it loaded,
#     compared with the kit's corner libraries in -kitmodels) fails the check and
#     its figures count as misses.
# Exit 0 when the lists agree, 1 otherwise, 2 on bad input (a list row that is
# not a binding row of the spec, or no kit to read the corner libraries from).

set here [file dirname [file normalize [info script]]]
source [file join $here .. spec corners.tcl]
source [file join $here kitcorner.tcl]
source [file join $here results.tcl]
array set opt [list -report "" -verdicts "" -views "" -corners "" -kitmodels [kit_models_dir]]
foreach {k v} $argv { set opt($k) $v }
foreach k {-spec -run -notmet} {
    if {![info exists opt($k)]} { puts stderr "check: missing $k"; exit 2 }
}
source $opt(-spec)
set block $cell
set allcorners [dict keys $corners]
set want_views   [expr {$opt(-views)   eq "" ? $views      : $opt(-views)}]
set want_corners [expr {$opt(-corners) eq "" ? $allcorners : $opt(-corners)}]

# columns: {label view corner}; layout rows use the single column "layout".
set cols {}
set complete 1
foreach v $want_views {
    foreach c $want_corners {
        set file [file join $opt(-run) sim $v $c results.txt]
        if {[file exists $file]} {
            lappend cols [list "$v/$c" $v $c]
            set res($v,$c) [read_kv $file]
        } else {
            set complete 0
        }
    }
}
if {$want_views ne $views || $want_corners ne $allcorners} { set complete 0 }

# Each bench's meta lines against the corner it was filed under. A bench at the
# wrong corner has its status replaced, so its figures become misses.
set corner_bad {}
if {[llength $cols]} {
    if {$opt(-kitmodels) eq "" || ![file isdirectory $opt(-kitmodels)]} {
        puts "nokit: no kit corner libraries at '$opt(-kitmodels)' to hold the runs' corners against"
        exit 2
    }
}
foreach col $cols {
    lassign $col label v c
    lassign [hold_corner $res($v,$c) $opt(-kitmodels) [dict get $corners $c] $label] res($v,$c) why
    lappend corner_bad {*}$why
}

proc fmt {x} {
    if {![string is double -strict $x]} { return $x }
    if {$x == 0} { return 0 }
    set a [expr {abs($x)}]
    if {$a >= 1000} { return [format %.0f $x] }
    if {$a >= 10}   { return [format %.1f $x] }
    return [format %.3g $x]
}
proc passes {cmp value limit} {
    if {$cmp eq "min"} { return [expr {$value >= $limit}] }
    return [expr {$value <= $limit}]
}

set table {}
set misses {}
set stretch_miss {}
foreach row $rows {
    lassign $row id class source cmp limit client unit cond
    set cells {}
    set verdict met
    set worst ""
    if {$source eq "-"} {
        set verdict "not measured"
    } else {
        lassign [split $source .] step key
        if {[dict exists $stepfile $step]} {
            set d [read_kv [file join $opt(-run) [dict get $stepfile $step]]]
            if {[dict exists $d $key]} {
                set value [lindex [dict get $d $key] 0]
                set cells [list [list layout [expr {[string is double -strict $value] ? $value : "FAILED"}]]]
            } else {
                set cells [list [list layout "-"]]
            }
        } else {
            foreach col $cols {
                lassign $col label v c
                lappend cells [list $label [result_value $res($v,$c) $source]]
            }
        }
        set measured 0
        foreach c $cells {
            set x [lindex $c 1]
            if {$x eq "-"} continue
            incr measured
            if {$x in {FAILED CORNER}} { set verdict miss; set worst $x; continue }
            if {$worst ni {FAILED CORNER} && ($worst eq "" ||
                ($cmp eq "min" && $x < $worst) || ($cmp eq "max" && $x > $worst))} { set worst $x }
            if {![passes $cmp $x $limit]} { set verdict miss }
        }
        if {$measured == 0} { set verdict "not measured" }
    }
    set margin ""
    if {[string is double -strict $worst]} {
        set margin [expr {$cmp eq "min" ? $worst - $limit : $limit - $worst}]
    }
    lappend table [list $id $class $cmp $limit $client $unit $cells $worst $margin $verdict $cond]
    if {$verdict ne "met"} {
        if {$class eq "binding"} { lappend misses "$block.$id" } else { lappend stretch_miss "$block.$id" }
    }
}

# ---- print ----
set labels {}
foreach col $cols { lappend labels [lindex $col 0] }
set out {}
lappend out "## $block: spec table"
lappend out ""
lappend out "| row | class | limit | client | [join $labels { | }] | layout | worst | margin | verdict |"
lappend out "|[string repeat ---| [expr {8 + [llength $labels]}]]"
foreach t $table {
    lassign $t id class cmp limit client unit cells worst margin verdict
    set byl [dict create]
    foreach c $cells { dict set byl [lindex $c 0] [fmt [lindex $c 1]] }
    set line "| $id | $class | [expr {$cmp eq {min} ? {>=} : {<=}}] $limit $unit | $client |"
    foreach l [concat $labels layout] {
        append line " [expr {[dict exists $byl $l] ? [dict get $byl $l] : {}}] |"
    }
    append line " [fmt $worst] | [fmt $margin] | $verdict |"
    lappend out $line
}
lappend out ""
lappend out "Conditions:"
foreach t $table { lappend out "- [lindex $t 0]: [lindex $t 10]" }
lappend out ""
lappend out "Coverage: views {$want_views}, corners {$want_corners}, [expr {$complete ? {complete} : {partial}}]."
lappend out "Stretch rows not met (gate nothing): [expr {[llength $stretch_miss] ? [join $stretch_miss {, }] : {none}}]"

# ---- the committed not-yet-met list ----
# Only binding rows of this spec may stand in it; anything else is an error.
set listed {}
set f [open $opt(-notmet)]
foreach line [split [read $f] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set name [lindex $line 0]
    if {![string match "$block.*" $name]} continue
    set id [string range $name [string length $block.] end]
    set row [lsearch -inline -index 0 $rows $id]
    if {$row eq ""} {
        puts "check ERROR: $name in [file tail $opt(-notmet)] is not a row of the spec"; exit 2
    }
    if {[lindex $row 1] ne "binding"} {
        puts "check ERROR: $name in [file tail $opt(-notmet)] is a [lindex $row 1] row; only binding rows may stand in the list"
        exit 2
    }
    lappend listed $name
}
close $f
lappend out ""
lappend out "Not-yet-met (binding rows missed or not measured): [expr {[llength $misses] ? [join $misses {, }] : {none}}]"
lappend out "Not-yet-met list committed in [file tail $opt(-notmet)]: [expr {[llength $listed] ? [join $listed {, }] : {none}}]"
set bad $corner_bad
foreach m $misses {
    if {$m ni $listed} { lappend bad "new miss not in the list: $m" }
}
foreach l $listed {
    if {$l ni $misses} {
        if {$complete} {
            lappend bad "listed row now met (take it off the list): $l"
        } else {
            lappend out "note: $l is met on this partial run; only a complete run can take it off the list"
        }
    }
}
if {[llength $bad]} {
    foreach b $bad { lappend out "check FAIL: $b" }
} else {
    lappend out "check PASS: the measured misses agree with the not-yet-met list"
}
puts [join $out \n]
if {$opt(-verdicts) ne ""} {
    # one "<cell>.<row> <verdict> <worst>" line a row, for tests that ask about one row
    set f [open $opt(-verdicts) w]
    foreach t $table { puts $f "$block.[lindex $t 0] [string map {{ } _} [lindex $t 9]] [lindex $t 7]" }
    close $f
}
if {$opt(-report) ne ""} {
    file mkdir [file dirname $opt(-report)]
    set f [open $opt(-report) w]; puts $f [join $out \n]; close $f
}
exit [expr {[llength $bad] ? 1 : 0}]
