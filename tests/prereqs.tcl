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
# command early, the maker missing): expect.txt gives each case's verdict; then
# on this tree; then on copies with a planted fault each (faults/*.patch: the
# layout step without its netlist, obuf's width without its layout), which the
# same sweep must report.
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
set ncase 0
if {[catch {open tests/cases/prereqs/expect.txt} f]} {
    puts "BAD  the cases cannot be read: $f"; incr bad
} else {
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
}
if {$ncase < 2} { puts "BAD  tests/cases/prereqs/expect.txt holds $ncase cases"; incr bad }

# every target of every block of the tree TOP, each dry-run from the empty
# folder RUNS: a list of "<block> <target>: <problem>", and how many targets
proc tree_problems {top runs} {
    set skip {help clean faults signoff}
    set out {}
    set n 0
    foreach mk [lsort [glob -nocomplain $top/blocks/*/Makefile]] {
        set b [file tail [file dirname $mk]]
        if {[catch {exec make -s --no-print-directory -C $top/blocks/$b help} help]} { lappend out "$b: make help: $help"; continue }
        set targets {}
        foreach line [split $help \n] { if {[regexp {^\s+([a-z][a-z0-9_-]*)\s} $line -> t]} { lappend targets $t } }
        if {![llength $targets]} { lappend out "$b: make help lists no target"; continue }
        foreach t $targets {
            if {$t in $skip} continue
            incr n
            file delete -force $runs
            if {[catch {exec make -n --no-print-directory -C $top/blocks/$b $t RUNS=$runs 2>@1} dry]} {
                lappend out "$b $t: its dry run from no run folder fails: [lindex [split [string trim $dry] \n] end]"; continue
            }
            foreach w [dry_problems $dry $runs] { lappend out "$b $t: $w" }
            if {[file exists $runs]} { lappend out "$b $t: its dry run wrote into the run folder" }
        }
    }
    file delete -force $runs
    if {!$n} { lappend out "no block target in $top/blocks" }
    return [list $out $n]
}

# this tree
lassign [tree_problems $root $empty] probs ntarget
foreach w $probs { puts "BAD  $w" }
incr bad [llength $probs]

# the planted faults (tests/cases/prereqs/faults/<name>.patch, each a
# deliberate test bug): applied to a copy of the blocks, the make files, the
# scripts and the corner table in runs/tests/prereqs_faults/<name>/; the same
# sweep must report the problem its "# expect:" line gives, on that target
set nfault 0
foreach pf [lsort [glob -nocomplain tests/cases/prereqs/faults/*.patch]] {
    set name [file rootname [file tail $pf]]
    incr nfault
    set g [open $pf]; set text [read $g]; close $g
    if {![string match "# Deliberate test bug*" $text]} { puts "BAD  fault $name: its first line does not say it is a deliberate test bug"; incr bad; continue }
    if {![regexp -line {^# expect: (.+)$} $text -> want]} { puts "BAD  fault $name: no '# expect:' line"; incr bad; continue }
    set dst [file join $root runs tests prereqs_faults $name]
    file delete -force $dst
    file mkdir $dst
    foreach d {blocks mk scripts spec} { file copy $root/$d $dst/$d }
    if {[catch {exec patch -p1 --forward --batch -d $dst -i [file normalize $pf] 2>@1} err]} {
        puts "BAD  fault $name: the patch does not apply: $err"; incr bad; continue
    }
    set got [lindex [tree_problems $dst $dst/runs] 0]
    if {[lsearch -glob $got "*$want*"] < 0} {
        puts "BAD  fault $name: not caught: no '$want' among [llength $got] problems[expr {[llength $got] ? ": [join $got {; }]" : ""}]"; incr bad
    } else {
        puts "fault $name: caught ($want)"
        file delete -force $dst
    }
}
if {$nfault < 2} { puts "BAD  tests/cases/prereqs/faults holds $nfault planted faults"; incr bad }

puts "prereqs: $ncase cases, $ntarget targets dry-run from no run folder, $nfault planted faults, $bad problems"
exit [expr {$bad ? 1 : 0}]
