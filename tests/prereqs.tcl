# prereqs.tcl: every target of every block, run alone from no run folder, makes
# what it reads or names it as a prerequisite (issue 43: bias's layout step
# recorded a netlist that only an unrelated earlier step had made).
#
# Each target of a block's `make help` (housekeeping and the aggregates aside)
# is dry-run (make -n) with RUNS an empty folder of this test's own; make prints
# the commands of the target and of every prerequisite it would make, in the
# order it would run them (bias's recursive lines carry "+", so its per-cell
# makes are dry-run too). In that text, a command that reads a generated file
# must come at or after the command that makes it:
#   the layout (a .gds or .mag in a layout folder)  made by mag_build.tcl
#   Magic's run-time tech (-rcfile ...magicrc)      made by kit_magic.tcl
#   the kit deck's rule list (drc_report.tcl)       made by drc_rules.tcl
#   an input recorded by made.tcl under RUNS        named on an earlier line
#                                                   (the file, or its folder as a word)
# A target whose dry run fails (no rule for a file it needs) is a problem too.
# The steps that read an earlier step's results by the sign-off's order (hand
# the typical sim, check every result) are held by the block tests, which run
# the sign-off's steps in its order from no run folder (tests/run.tcl).
# The rules are tried first on tests/cases/prereqs/ (dry runs just right, one
# command early, the maker missing): expect.txt gives each case's verdict.
#
#   tclsh tests/prereqs.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set empty [file join $root runs tests prereqs_runs]
set bad 0

# the problems of a dry run's text, RUNS standing for the run folders
proc dry_problems {text runs} {
    set lines [split $text \n]
    set rules [list \
        [list "the layout" "[string map {. \\.} $runs]/\\S*layout/\[^ /\]+\\.(gds|mag)\\M" {mag_build\.tcl}] \
        [list "Magic's run-time tech" {-rcfile \S*magicrc} {kit_magic\.tcl}] \
        [list "the kit deck's rule list" {drc_report\.tcl} {drc_rules\.tcl}]]
    set why {}
    foreach r $rules {
        lassign $r what reads makes
        set ir [lsearch -regexp $lines $reads]
        if {$ir < 0} continue
        set im [lsearch -regexp $lines $makes]
        if {$im < 0} {
            lappend why "reads $what (line [expr {$ir + 1}]) and nothing makes it"
        } elseif {$im > $ir} {
            lappend why "reads $what (line [expr {$ir + 1}]) before it is made (line [expr {$im + 1}])"
        }
    }
    # the inputs made.tcl records: each under RUNS named on an earlier line
    set i 0
    foreach l $lines {
        if {[regexp {made\.tcl\s+(\S+)((?:\s+[^\s;|&]+)*)} $l -> out ins]} {
            foreach in $ins {
                if {[string first $runs/ $in] != 0 || [string first \$ $in] >= 0} continue
                # the file itself, or its folder as a word (a command run in
                # it, cd DIR && ..., writes the file by its name alone)
                set dir [string map {. \\. + \\+} [file dirname $in]]
                set before [lrange $lines 0 [expr {$i - 1}]]
                if {[lsearch -glob $before *$in*] < 0 && [lsearch -regexp $before "(^|\\s)$dir/?(\$|\[\\s;&|)\])"] < 0} {
                    lappend why "records $in as an input of $out (line [expr {$i + 1}]), and no earlier command names it"
                }
            }
        }
        incr i
    }
    return $why
}

# the cases: each a dry run's text written with RUNS standing for the run folders
set f [open tests/cases/prereqs/expect.txt]
set ncase 0
foreach l [split [read $f] \n] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    lassign $l c want
    incr ncase
    set fn tests/cases/prereqs/$c.txt
    if {![file exists $fn]} { puts "BAD  case $c: no $fn"; incr bad; continue }
    set g [open $fn]; set text [string map [list RUNS /r] [read $g]]; close $g
    set why [dry_problems $text /r]
    set got [expr {[llength $why] ? [join $why "; "] : "pass"}]
    if {($want eq "pass") != ($got eq "pass") || ($want ne "pass" && [string first $want $got] < 0)} {
        puts "BAD  case $c: want '$want', got '$got'"; incr bad
    }
}
close $f
if {$ncase < 2} { puts "BAD  tests/cases/prereqs/expect.txt holds $ncase cases"; incr bad }

# every block's targets
set skip {help clean faults signoff}
set ntarget 0
foreach mk [lsort [glob blocks/*/Makefile]] {
    set b [file tail [file dirname $mk]]
    if {[catch {exec make -s --no-print-directory -C blocks/$b help} help]} { puts "BAD  $b: make help: $help"; incr bad; continue }
    set targets {}
    foreach line [split $help \n] { if {[regexp {^\s+([a-z][a-z0-9_-]*)\s} $line -> t]} { lappend targets $t } }
    if {![llength $targets]} { puts "BAD  $b: make help lists no target"; incr bad; continue }
    foreach t $targets {
        if {$t in $skip} continue
        incr ntarget
        file delete -force $empty
        if {[catch {exec make -n --no-print-directory -C blocks/$b $t RUNS=$empty 2>@1} out]} {
            puts "BAD  $b $t: its dry run from no run folder fails: [lindex [split [string trim $out] \n] end]"; incr bad; continue
        }
        foreach w [dry_problems $out $empty] { puts "BAD  $b $t: $w"; incr bad }
        if {[file exists $empty]} { puts "BAD  $b $t: its dry run wrote into the run folder"; incr bad }
    }
}
file delete -force $empty
puts "prereqs: $ncase cases, $ntarget targets dry-run from no run folder, $bad problems"
exit [expr {$bad ? 1 : 0}]
