# check.tcl: hold a block's measured results against its spec table.
# Parses and compares only; the benches and sign-off steps did the measuring.
#
#   tclsh check.tcl -spec blocks/X/spec.tcl -run runs/X -notmet spec/not-yet-met.txt
#                   [-report runs/X/report.md] [-verdicts FILE] [-views "sch c rc"] [-corners "tt ss ff"]
#                   [-kitmodels DIR] [-allcorners "..."] [-generated DIR]
# -allcorners: the corners that make a run complete (default: every corner of
# spec/corners.tcl; the checker's own tests hold a toy run to three).
# -generated: a folder whose files count as generated beside runs/ (each must
# carry its record, FILE.made; the checker's own tests name a case's run).
#
# A row is {id class source cmp limit client unit cond ?opts?}; opts is a dict:
#   views   the views the row is held at (default: the spec's `views`)
#   corners the corners it is held at (default: every corner of spec/corners.tcl)
#   reason  why the limit is what it is (tests/brief.tcl asks for it)
# Every view and corner a row is held at (within -views/-corners) must hold a
# measured value: a hole (a bench that did not run there) is a miss, never a
# silent pass.
#
# Reads runs/X/sim/<view>/<corner>/results.txt ("bench.name value" lines and
# "bench.status ok|failed ..."), runs/X/drc/drc.txt, runs/X/lvs/lvs.txt and
# runs/X/layout/area.txt. Prints the table (row, limit, client, value per
# view and corner, worst, margin, verdict) and the not-yet-met list of binding
# and stretch rows, then compares that list with the committed one:
#   - a row (binding or stretch) that misses and is not listed fails the check;
#   - a listed row that is now met fails the check, but only when every view and
#     corner of the spec was measured (a typical-only run cannot prove a row met);
#   - a bench that ran at another corner than spec/corners.tcl names (its meta
#     lines from spec/meta.ctl: temperature, supply, the kit sections it loaded,
#     compared with the kit's corner libraries in -kitmodels) fails the check and
#     its figures count as misses.
# Exit 0 when the lists agree, 1 otherwise, 2 on bad input (a list row that is
# not a row of the spec, or no kit to read the corner libraries from).

set here [file dirname [file normalize [info script]]]
source [file join $here .. spec corners.tcl]
source [file join $here kitcorner.tcl]
source [file join $here results.tcl]
array set opt [list -report "" -verdicts "" -views "" -corners "" -allcorners "" -kitmodels [kit_models_dir] -generated ""]
foreach {k v} $argv { set opt($k) $v }
if {$opt(-generated) ne ""} { lappend made_gen_roots [file normalize $opt(-generated)] }
# the report and verdicts of an earlier run go first: a check that stops
# (bad input, a crash) leaves none behind to be read as this run's
foreach k {-report -verdicts} { if {$opt($k) ne ""} { file delete $opt($k) } }
foreach k {-spec -run -notmet} {
    if {![info exists opt($k)]} { puts stderr "check: missing $k"; exit 2 }
}
source [file join $here tables.tcl]
source [file join $here header.tcl]
spec_use $opt(-spec)
set block $cell
set allcorners [expr {$opt(-allcorners) eq "" ? [dict keys $corners] : $opt(-allcorners)}]
set want_views   [expr {$opt(-views)   eq "" ? $views      : $opt(-views)}]
set want_corners [expr {$opt(-corners) eq "" ? $allcorners : $opt(-corners)}]
# names asked for on the command line, before anything is read
foreach c $want_corners {
    if {$c ni $allcorners} { puts "check ERROR: unknown corner '$c' (the corners: $allcorners)"; exit 2 }
}
foreach v $want_views {
    if {$v ni $views} { puts "check ERROR: unknown view '$v' (the views of $block: $views)"; exit 2 }
}

# columns: {label view corner} of every results file there is; layout rows use
# the single column "layout". A run is complete when nothing narrowed it.
set cols {}
foreach v $want_views {
    foreach c $want_corners {
        set file [file join $opt(-run) sim $v $c results.txt]
        if {[file exists $file]} {
            lappend cols [list "$v/$c" $v $c]
            set res($v,$c) [read_kv $file]
        }
    }
}
set complete [expr {$want_views eq $views && $want_corners eq $allcorners}]
# the views and corners a row is held at, within what was asked
proc row_cells {row} {
    global views allcorners want_views want_corners
    set opts [lindex $row 8]
    set rv [expr {[dict exists $opts views] ? [dict get $opts views] : $views}]
    set rc [expr {[dict exists $opts corners] ? [dict get $opts corners] : $allcorners}]
    # corners ran: every corner where the row's bench ran in the view (the
    # post-layout rows; the R+C view runs each bench where its rows bite)
    set ran [expr {$rc eq "ran"}]
    set bench [lindex [split [lindex $row 2] .] 0]
    foreach c [expr {$ran ? {} : $rc}] {
        if {$c ni $allcorners} { puts "check ERROR: row [lindex $row 0] names corner $c, not in the corner table"; exit 2 }
    }
    set out {}
    foreach v $want_views {
        if {$v ni $rv} continue
        foreach c $want_corners {
            if {$ran ? [info exists ::res($v,$c)] && [dict exists $::res($v,$c) $bench.status] : $c in $rc} { lappend out [list $v $c] }
        }
    }
    return $out
}

# Each bench's meta lines against the corner it was filed under. A bench at the
# wrong corner has its status replaced, so its figures become misses.
set corner_bad {}
if {[llength $cols]} {
    foreach f {cornerMOShv.lib cornerRES.lib cornerCAP.lib} {
        if {$opt(-kitmodels) eq "" || ![file isfile [file join $opt(-kitmodels) $f]]} {
            puts "nokit: no $f in '$opt(-kitmodels)' to hold the runs' corners against"; exit 2
        }
    }
}
foreach col $cols {
    lassign $col label v c
    lassign [hold_corner $res($v,$c) $opt(-kitmodels) [dict get $corners $c] $label] res($v,$c) why
    lappend corner_bad {*}$why
    # and what each result was made from: a netlist or bench changed since is stale
    lassign [hold_made $res($v,$c) $c $label] res($v,$c) why
    lappend corner_bad {*}$why
    # an extracted view on the corner's wiring (spec/corners.tcl's ext)
    if {$v ne "sch"} {
        lassign [hold_ext $res($v,$c) [dict get $corners $c ext] $label] res($v,$c) why
        lappend corner_bad {*}$why
    }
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
    set at ""
    set holes {}
    if {$source eq "-"} {
        set verdict "not measured"
    } else {
        lassign [split $source .] step key
        if {[step_file $step] ne ""} {
            set sf [file join $opt(-run) [step_file $step]]
            set d [read_kv $sf]
            # a layout step's report made from other files than the tree's
            # (an older netlist, a layout drawn for one) is stale, a miss
            set why [record_stale $sf]
            if {$why ne "" && [dict exists $d $key]} {
                set cells [list [list layout STALE]]
                if {[lsearch -exact $corner_bad "$step ([step_file $step]): $why"] < 0} { lappend corner_bad "$step ([step_file $step]): $why" }
            } elseif {[dict exists $d $key]} {
                set value [lindex [dict get $d $key] 0]
                set cells [list [list layout [expr {[string is double -strict $value] ? $value : "FAILED"}]]]
            } else {
                set cells [list [list layout "-"]]
            }
        } else {
            foreach vc [row_cells $row] {
                lassign $vc v c
                set x [expr {[info exists res($v,$c)] ? [result_value $res($v,$c) $source] : "-"}]
                lappend cells [list $v/$c $x]
            }
        }
        set measured 0
        foreach c $cells {
            set x [lindex $c 1]
            if {$x eq "-"} { lappend holes [lindex $c 0]; continue }
            incr measured
            if {$x in {FAILED CORNER STALE WIRING}} { set verdict miss; set worst $x; set at [lindex $c 0]; continue }
            if {$worst ni {FAILED CORNER STALE WIRING} && ($worst eq "" ||
                ($cmp eq "min" && $x < $worst) || ($cmp eq "max" && $x > $worst))} { set worst $x; set at [lindex $c 0] }
            if {![passes $cmp $x $limit]} { set verdict miss }
        }
        if {$measured == 0} {
            set verdict "not measured"
        } elseif {[llength $holes]} {
            # a view or corner the row is held at has no value: not a pass
            set verdict "holes"
        }
    }
    set margin ""
    if {[string is double -strict $worst]} {
        set margin [expr {$cmp eq "min" ? $worst - $limit : $limit - $worst}]
    }
    set where [expr {[llength $cells] == 1 && [lindex $cells 0 0] eq "layout" ? "layout" : "[llength $cells] cells"}]
    if {[llength $holes]} { append where ", no value at [join [lrange $holes 0 2] {, }][expr {[llength $holes] > 3 ? { ...} : {}}]" }
    lappend table [list $id $class $cmp $limit $client $unit $cells $worst $margin $verdict $cond $at $where]
    if {$verdict ne "met"} {
        if {$class eq "binding"} { lappend misses "$block.$id" } else { lappend stretch_miss "$block.$id" }
    }
}

# ---- print ----
# a summary (worst value and where) and, for each view, every row by corner
set out {}
lappend out "## $block: spec table"
lappend out ""
lappend out "| row | class | limit | client | held at | worst | at | margin | verdict |"
lappend out "|---|---|---|---|---|---|---|---|---|"
foreach t $table {
    lassign $t id class cmp limit client unit cells worst margin verdict cond at where
    lappend out "| $id | $class | [expr {$cmp eq {min} ? {>=} : {<=}}] $limit $unit | $client | $where | [fmt $worst] | $at | [fmt $margin] | $verdict |"
}
foreach v $want_views {
    set vcorners {}
    foreach col $cols { if {[lindex $col 1] eq $v} { lappend vcorners [lindex $col 2] } }
    if {![llength $vcorners]} continue
    lappend out ""
    lappend out "View $v, by corner:"
    lappend out ""
    lappend out "| row | [join $vcorners { | }] |"
    lappend out "|---|[string repeat ---| [llength $vcorners]]"
    foreach t $table {
        set byl [dict create]
        foreach c [lindex $t 6] { dict set byl [lindex $c 0] [fmt [lindex $c 1]] }
        set line "| [lindex $t 0] |"
        set any 0
        foreach c $vcorners {
            if {[dict exists $byl $v/$c]} { incr any; append line " [dict get $byl $v/$c] |" } else { append line " |" }
        }
        if {$any} { lappend out $line }
    }
}
lappend out ""
lappend out "Conditions:"
foreach t $table { lappend out "- [lindex $t 0]: [lindex $t 10]" }
lappend out ""
lappend out "Coverage: views {$want_views}, corners {$want_corners}, [expr {$complete ? {complete} : {partial}}]."
lappend out "Stretch rows not met (gate no sign-off, stand in the list): [expr {[llength $stretch_miss] ? [join $stretch_miss {, }] : {none}}]"

# ---- the committed not-yet-met list ----
# Every row of this spec that misses, binding or stretch, stands in it (a
# stretch miss gates no sign-off, but it is not met and blocks a release); a
# line may carry the figure and a note after the name. A name that is no row
# of the spec is an error.
source [file join [file dirname [info script]] notmet.tcl]
set listed {}
foreach e [notmet_read $opt(-notmet)] {
    set name [lindex $e 0]
    if {![string match "$block.*" $name]} continue
    set id [string range $name [string length $block.] end]
    set row [lsearch -inline -index 0 $rows $id]
    if {$row eq ""} {
        puts "check ERROR: $name in [file tail $opt(-notmet)] is not a row of the spec"; exit 2
    }
    lappend listed $name
}
lappend out ""
lappend out "Not-yet-met (binding rows missed or not measured): [expr {[llength $misses] ? [join $misses {, }] : {none}}]"
lappend out "Not-yet-met (stretch rows missed or not measured): [expr {[llength $stretch_miss] ? [join $stretch_miss {, }] : {none}}]"
lappend out "Not-yet-met list committed in [file tail $opt(-notmet)]: [expr {[llength $listed] ? [join $listed {, }] : {none}}]"
set bad $corner_bad
# Post-layout where it bites: on a complete run, every view of a binding row's
# post-layout twin (<id>_pex) ran at the corner where <id> is worst before layout
if {$complete} {
    foreach r $rows {
        lassign $r id class source cmp
        set twin [lsearch -inline -index 0 $rows ${id}_pex]
        if {$class ne "binding" || $twin eq "" || $source eq "-" || [step_file [lindex [split $source .] 0]] ne ""} continue
        set wc ""; set wv ""
        foreach vc [row_cells $r] {
            lassign $vc v c
            if {$v ne "sch" || ![info exists res($v,$c)]} continue
            set x [result_value $res($v,$c) $source]
            if {![string is double -strict $x]} continue
            if {$wv eq "" || ($cmp eq "min" ? $x < $wv : $x > $wv)} { set wc $c; set wv $x }
        }
        if {$wc eq ""} continue
        set need [list $wc "$id is worst before layout ([fmt $wv])"]
        # a row at the simulator's floor: also where the row it names is worst
        set ro [lindex $r 8]
        if {[dict exists $ro worstof]} {
            set o [lsearch -inline -index 0 $rows [dict get $ro worstof]]
            set owc ""; set owv ""
            foreach vc [row_cells $o] {
                lassign $vc v c
                if {$v ne "sch" || ![info exists res($v,$c)]} continue
                set x [result_value $res($v,$c) [lindex $o 2]]
                if {![string is double -strict $x]} continue
                if {$owv eq "" || ([lindex $o 3] eq "min" ? $x < $owv : $x > $owv)} { set owc $c; set owv $x }
            }
            if {$owc ne ""} { lappend need $owc "[lindex $o 0] is worst before layout" }
        }
        set tv [lindex $twin 8]
        foreach {wc what} $need {
            foreach v [expr {[dict exists $tv views] ? [dict get $tv views] : $views}] {
                if {![info exists res($v,$wc)] || [result_value $res($v,$wc) [lindex $twin 2]] eq "-"} {
                    lappend bad "${id}_pex: view $v did not run at $wc, where $what"
                }
            }
        }
    }
}
foreach m [concat $misses $stretch_miss] {
    if {$m ni $listed} { lappend bad "new miss not in the list: $m" }
}
foreach l $listed {
    if {$l ni $misses && $l ni $stretch_miss} {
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
    # then: class, margin (value past the limit in the passing sense), unit, where
    foreach t $table {
        lassign $t id class cmp limit client unit cells worst margin verdict cond at
        puts $f "$block.$id [string map {{ } _} $verdict] [expr {$worst eq {} ? {-} : $worst}] $class [expr {$margin eq {} ? {-} : $margin}] $unit $limit [expr {$at eq {} ? {-} : $at}]"
    }
    close $f
}
if {$opt(-report) ne ""} {
    # the head: what was asked, what was missing (cells a row is held at with no results)
    set need {}
    foreach row $rows { foreach vc [row_cells $row] { lassign $vc v c; if {![info exists res($v,$c)] && "$v/$c" ni $need} { lappend need "$v/$c" } } }
    if {!$complete} { set need [linsert $need 0 "views and corners beyond {$want_views} x {$want_corners} (narrowed)"] }
    set head [report_header "$block: spec check" $want_views $want_corners $need]
    file mkdir [file dirname $opt(-report)]
    set f [open $opt(-report) w]; puts $f [join [concat $head $out] \n]; close $f
}
exit [expr {[llength $bad] ? 1 : 0}]
