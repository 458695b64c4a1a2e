# list.tcl: the one not-yet-met list (spec/not-yet-met.txt) against the brief
# (spec/brief.tcl) and the repository. The misses themselves are held by each
# block's check (scripts/check.tcl); this test holds the rest:
#  - every item of the brief is built (each of its checks exists: the spec
#    row, the make target, the file) or stands in the list as not built;
#  - an item listed as not built does not exist yet (built: take it off);
#  - every entry names a row of a block's spec or an item of the brief; an
#    entry for a block that does not exist yet must be a brief item;
#  - a row marked out of reach carries its best figure, the analysis and three
#    recorded attempts;
#  - the list holds its four groups, and each entry stands in its own: a
#    binding row's miss under binding misses, a stretch row's under stretch
#    misses, a brief item under not built, an out-of-reach row under out of
#    reach;
#  - the release gate (scripts/release.tcl) refuses the list as it is while it
#    holds anything but out-of-reach rows, and its cases in tests/cases/release/
#    give the verdicts they name;
#  - items that do not apply are printed with their reason.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/notmet.tcl
source scripts/tables.tcl
source spec/brief.tcl
set tclsh [info nameofexecutable]
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
set problems {}

# the blocks, their spec rows and make targets
set blocks [lmap mk [lsort [glob blocks/*/Makefile]] {file tail [file dirname $mk]}]
foreach b $blocks {
    set brows [dict get [spec_load blocks/$b/spec.tcl] rows]
    set rows($b) [lmap r $brows {lindex $r 0}]
    foreach r $brows { set class($b.[lindex $r 0]) [lindex $r 1] }
    set targets($b) {}
    foreach line [split [exec make -s --no-print-directory -C blocks/$b help] \n] {
        if {[regexp {^\s+([a-z][a-z0-9_-]*)\s} $line -> t]} { lappend targets($b) $t }
    }
}
proc check_exists {c} {
    global rows targets
    lassign $c kind what
    switch -- $kind {
        row  { lassign [split $what .] b r; return [expr {[info exists rows($b)] && $r in $rows($b)}] }
        test { lassign [split $what .] b t; return [expr {[info exists targets($b)] && $t in $targets($b)}] }
        file { return [file exists $what] }
        na   { return 1 }
    }
    error "spec/brief.tcl: unknown check '$kind'"
}

# the list's problems, for the committed list or a case derived from it
proc hold_list {entries {groups ""}} {
    global brief_items blocks rows class notmet_groups
    set problems {}
    if {$groups ne ""} {
        foreach g $notmet_groups {
            if {$g ni $groups} { lappend problems "the list has no group '$g' (a header '# == $g ==')" }
        }
    }
    set listed [lmap e $entries {lindex $e 0}]
    set items [dict create]
    set ::na {}
    set ::built 0
    foreach it $brief_items {
        lassign $it id req what checks
        dict set items $id $it
        if {[lsearch -index 0 $checks na] >= 0} { lappend ::na "$id: $what: [lindex [lsearch -inline -index 0 $checks na] 1]"; continue }
        set missing {}
        foreach c $checks { if {![check_exists $c]} { lappend missing [join $c " "] } }
        if {[llength $missing] && $id ni $listed} {
            lappend problems "$id (requirement $req, $what) is not built ([join $missing {, }] missing) and does not stand in the list"
        }
        if {![llength $missing]} {
            incr ::built
            if {$id in $listed} { lappend problems "$id is listed as not built, but every check of it exists: take it off the list" }
        }
    }
    foreach e $entries {
        lassign $e name text kind group
        lassign [split $name .] b r
        if {[dict exists $items $name]} {
            set want "not built"
        } elseif {$kind eq "out-of-reach"} {
            set want "out of reach"
        } elseif {[info exists class($name)]} {
            set want "$class($name) misses"
        } else {
            set want $group
        }
        if {$group ne $want} { lappend problems "$name stands under '$group', not under '$want'" }
        if {[dict exists $items $name]} continue
        if {$b in $blocks} {
            if {$r ni $rows($b)} { lappend problems "$name in the list is no row of blocks/$b/spec.tcl" }
        } else {
            lappend problems "$name in the list names no block, no row and no item of spec/brief.tcl"
        }
        if {$kind eq "out-of-reach"} {
            set lack [notmet_oor_ok $text]
            if {$lack ne ""} { lappend problems "$name is marked out of reach without $lack" }
        }
    }
    return $problems
}
set entries [notmet_read spec/not-yet-met.txt]
set groups [lsort -unique [lmap h [notmet_headers spec/not-yet-met.txt] {lindex $h 0}]]
set problems [hold_list $entries $groups]
# cases: the committed list changed by a line dropped or added; the list check
# must then fail with the text the case names
set nlcase 0
foreach c [lsort [glob -nocomplain tests/cases/list/*.case]] {
    set e $entries; set want ""; set gs $groups
    foreach l [split [slurp $c] \n] {
        switch -- [lindex $l 0] {
            drop { set e [lsearch -all -inline -not -index 0 $e [lindex $l 1]] }
            dropgroup { set gs [lsearch -all -inline -not -exact $gs [lrange $l 1 end]] }
            add  {
                # "add <group>: <entry>" puts the entry under that group
                regexp {^add\s+([^:]+):\s*(.*)$} $l -> g line
                set f [file join $::root runs tests list.txt]; file mkdir [file dirname $f]
                set h [open $f w]; puts $h "# == $g =="; puts $h $line; close $h
                lappend e {*}[notmet_read $f]
            }
            expect { set want [string range $l 7 end] }
        }
    }
    set got [hold_list $e $gs]
    incr nlcase
    if {[lsearch -glob $got "*$want*"] < 0} { lappend problems "list case [file tail $c]: no problem '$want' (got: [join $got {; }])" }
}

# the release gate: the list as it is, and the committed cases
set rc [catch {exec $tclsh scripts/release.tcl -notmet spec/not-yet-met.txt} out]
set nonoor [llength [lsearch -all -index 2 -not $entries out-of-reach]]
if {$nonoor && !$rc} { lappend problems "release.tcl allows a release while the list holds $nonoor row(s) that are not out of reach" }
if {!$nonoor && $rc} { lappend problems "release.tcl refuses a list of out-of-reach rows only" }
set ncase 0
foreach c [lsort [glob -nocomplain tests/cases/release/*.txt]] {
    set want [expr {[string match *refused* [file tail $c]] ? 1 : 0}]
    set rc [catch {exec $tclsh scripts/release.tcl -notmet $c} out]
    incr ncase
    if {$rc != $want} { lappend problems "release case [file tail $c]: exit $rc, want $want ($out)" }
}

# counts (built, not applicable) of the committed list, after the cases
hold_list $entries $groups
foreach n $na { puts "not applicable: $n" }
foreach p $problems { puts "list FAIL: $p" }
puts "list: [llength $brief_items] items of the brief ($built built, [llength $na] not applicable), [llength $entries] entries in the list, release [expr {$nonoor ? {refused} : {allowed}}], $ncase release cases, $nlcase list cases: [expr {[llength $problems] ? {FAIL} : {PASS}}]"
exit [expr {[llength $problems] ? 1 : 0}]
