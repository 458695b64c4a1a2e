# pexcorners.tcl: where an R+C view runs each bench, chosen from the pre-layout
# run: at tt, at the corner where each binding row held post-layout (a row <id>
# with a row <id>_pex) is worst before layout, and at the block's speed
# extremes (the spec's `speedcorners`). A bench runs at tt, the speed extremes
# and the worst corners of the rows that read it: the R+C view is ~8x slower
# than the schematic, so a bench does not run where no row it feeds is worst.
# When the design changes, the corners follow.
#
#   tclsh pexcorners.tcl -spec blocks/X/spec.tcl -run runs/X -benches "ring thd ..."
#                        [-corners "..."] [-why 1]
#                        [-pairs blocks/X/xcheck.tcl [-view V] [-added 1] [-pairs_at "tt ..."]]
# Prints the plan for runbench.tcl's -plan, "corner {bench ...} ...", in
# spec/corners.tcl's order, within -corners (default: all); with -why, first a
# line per corner saying why. A pre-layout run of part of the corners (make
# signoff: tt) gives the worst among those (the checker's test of the worst
# corners holds complete runs only); none at all is an error (exit 2).
# -pairs: the second methods go where their primaries go. For every pair of
# the file compared in view V (its `views`; without -view: in any view but
# sch), its second bench runs at each corner its primary bench runs at; and
# since xcheck.tcl compares a pair in an extracted view wherever its second
# bench ran, a bench added so also brings the primary bench of every other
# pair it is the second of (comp's sweep where optran runs for iref), until
# nothing more is added. -added 1 prints only the benches the pairs added (a
# view that runs -benches at every corner already: the C views). -pairs_at:
# the second methods go only to these corners (obuf's R+C view: tt, where one
# R+C run of each second method costs what eight schematic ones do).
set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
array set opt {-why 0 -corners "" -pairs "" -view "" -added 0 -pairs_at ""}
foreach {k v} $argv { set opt($k) $v }
foreach k {-spec -run -benches} { if {![info exists opt($k)]} { puts "pexcorners: missing $k"; exit 2 } }
set spec [spec_load $opt(-spec)]
set rows [dict get $spec rows]
set speed [expr {[dict exists $spec speedcorners] ? [dict get $spec speedcorners] : {}}]
set within [expr {$opt(-corners) eq "" ? [dict keys $corners] : $opt(-corners)}]

set ran [lmap c [dict keys $corners] {expr {[file exists [file join $opt(-run) sim sch $c results.txt]] ? $c : [continue]}}]
if {![llength $ran]} { puts "pexcorners: no pre-layout results in [file join $opt(-run) sim sch]: run the benches first"; exit 2 }
# the pre-layout value of a source at every corner the row is held at
proc sch_values {source held} {
    global opt
    set out {}
    foreach c $held {
        set f [file join $opt(-run) sim sch $c results.txt]
        if {![file exists $f]} continue
        set x [result_value [read_kv $f] $source]
        if {[string is double -strict $x]} { lappend out $c $x }
    }
    return $out
}
set why [dict create]      ;# corner -> reasons
set plan [dict create]     ;# corner -> benches
proc want {c bench reason} {
    global why plan
    dict lappend why $c $reason
    if {![dict exists $plan $c] || $bench ni [dict get $plan $c]} { dict lappend plan $c $bench }
}
foreach b $opt(-benches) {
    want tt $b "typical"
    foreach c $speed { want $c $b "speed extreme" }
}
foreach r $rows {
    lassign $r id class source cmp limit client unit cond opts
    set held [expr {[dict exists $opts corners] ? [dict get $opts corners] : [dict keys $corners]}]
    if {$class ne "binding" || $source eq "-" || [step_file [lindex [split $source .] 0]] ne ""} continue
    if {[lsearch -index 0 $rows ${id}_pex] < 0} continue
    set bench [lindex [split $source .] 0]
    if {$bench ni $opt(-benches)} continue
    set wc ""; set wv ""
    foreach {c x} [sch_values $source $held] {
        if {$wv eq "" || ($cmp eq "min" ? $x < $wv : $x > $wv)} { set wc $c; set wv $x }
    }
    if {$wc ne ""} { want $wc $bench "$id worst before layout ($wv)" }
    # a row at the simulator's floor runs where the row it names is worst too
    if {[dict exists $opts worstof]} {
        set o [lsearch -inline -index 0 $rows [dict get $opts worstof]]
        lassign $o oid - osrc ocmp - - - - oopts
        set oheld [expr {[dict exists $oopts corners] ? [dict get $oopts corners] : [dict keys $corners]}]
        set wc ""; set wv ""
        foreach {c x} [sch_values $osrc $oheld] {
            if {$wv eq "" || ($ocmp eq "min" ? $x < $wv : $x > $wv)} { set wc $c; set wv $x }
        }
        if {$wc ne ""} { want $wc $bench "$id where $oid is worst before layout" }
    }
}
# the pairs' second methods where their primaries run, and the primaries of
# the pairs whose second method runs there, until nothing more is added
if {$opt(-pairs) ne ""} {
    set links {}
    foreach p [dict get [pairs_load $opt(-pairs)] pairs] {
        lassign $p id prim sec kind tol - popts
        set pb [lindex [split $prim .] 0]; set sb [lindex [split $sec .] 0]
        if {[step_file $pb] ne ""} continue
        set pv [expr {[dict exists $popts views] ? [dict get $popts views] : {sch}}]
        if {$opt(-view) ne "" ? $opt(-view) ni $pv : ![llength [lsearch -all -inline -not -exact $pv sch]]} continue
        lappend links [list $id $pb $sb]
    }
    dict for {c bs} $plan {
        if {$opt(-pairs_at) ne "" && $c ni $opt(-pairs_at)} continue
        set more 1
        while {$more} {
            set more 0
            foreach l $links {
                lassign $l id pb sb
                set bs [dict get $plan $c]
                if {$pb in $bs && $sb ni $bs} { want $c $sb "$sb: second method of $id ($pb runs here)"; set more 1 }
                if {$sb in $bs && $pb ni $bs} { want $c $pb "$pb: primary of $id ($sb runs here)"; set more 1 }
            }
        }
    }
}
set out {}
foreach c [dict keys $corners] {
    if {![dict exists $plan $c] || $c ni $within} continue
    set bs [dict get $plan $c]
    if {$opt(-added)} { set bs [lmap b $bs { expr {$b in $opt(-benches) ? [continue] : $b} }] }
    if {[llength $bs]} { lappend out $c $bs }
}
if {$opt(-why)} {
    puts "pexcorners: the worst of the pre-layout run's [llength $ran] corners"
    foreach {c bs} $out { puts "$c: $bs: [join [lsort -unique [dict get $why $c]] {; }]" }
}
puts $out
