# pairs.tcl: every spec row of every block has a second method, in every view
# it is held at. For each row (binding or stretch, a source that is measured)
# and each view the row is held at, some pair of the block's xcheck.tcl must
# have the row's figure on one side and compare in that view (a layout step's
# row: any pair of that figure), or stand for it at the simulator's floor
# (the pair's `floor` option: xcheck.tcl then holds the figure at its floor
# wherever the pair compares). Kit-free: it reads the tables only.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/tables.tcl
set missing {}
set n 0
foreach specfile [lsort [glob blocks/*/spec.tcl]] {
    set b [file tail [file dirname $specfile]]
    set spec [spec_load $specfile]
    set px [pairs_load blocks/$b/xcheck.tcl]
    # source -> the views its pairs compare in ("layout" for a layout step)
    set seen [dict create]
    foreach p [dict get $px pairs] {
        lassign $p id prim sec kind tol why opts
        set pv [expr {[dict exists $opts views] ? [dict get $opts views] : {sch}}]
        set fs [expr {[dict exists $opts floor] ? [lindex [dict get $opts floor] 0] : {}}]
        foreach s [concat [list $prim $sec] $fs] {
            if {[step_file [lindex [split $s .] 0]] ne ""} { set pv {layout} }
            foreach v $pv { dict set seen $s $v 1 }
        }
    }
    foreach r [dict get $spec rows] {
        lassign $r id class source cmp limit client unit cond opts
        if {$source eq "-"} continue
        set views [expr {[step_file [lindex [split $source .] 0]] ne "" ? {layout} :
                         ([dict exists $opts views] ? [dict get $opts views] : [dict get $spec views])}]
        foreach v $views {
            incr n
            if {![dict exists $seen $source $v]} { lappend missing "$b.$id ($source) in view $v" }
        }
    }
}
foreach m $missing { puts "no pair: $m" }
puts "pairs: $n row-views, [llength $missing] without a second method: [expr {[llength $missing] ? {FAIL} : {PASS}}]"
exit [expr {[llength $missing] ? 1 : 0}]
