# signoff.tcl: a block's sign-off one step at a time, a line per finished step,
# and the closing table of the root's `make signoff`.
#
#   tclsh signoff.tcl -block NAME -steps "lint sim drc ..." -corners "tt"
#       runs `make -C blocks/NAME <step> CORNERS=...` for each step in order,
#       each with its log in runs/NAME/signoff/<step>.log; prints
#       "signoff NAME: <step> ok (12 s)" or the failure and its log's tail;
#       stops at the first failure (each step reads what the one before wrote),
#       the rest "not run"; writes runs/NAME/steps.txt. Exit 0 when every step
#       passed.
#   tclsh signoff.tcl -table "obuf ota2 bias"
#       the closing table from each block's steps.txt (steps.tcl).
#   tclsh signoff.tcl -record "obuf ota2 bias" -out spec/signoff.txt [-runs DIR]
#       the record of a full sweep (committed): each block's verdict lines
#       (runs/<block>/verdicts.txt: every row's worst value and where), under a
#       head naming the commit and the command; refused (exit 1) unless every
#       block's spec check covered every corner and view (its report.md says
#       complete) and every step of its sign-off passed. `make test` runs each
#       block at tt, the speed extremes and these worst corners (ci_corners.tcl).
#       -runs: where the blocks' run folders are (default runs/; the cases in
#       tests/cases/ci/record/ give their own).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here steps.tcl]
array set opt [list -corners "" -steps "" -block "" -table "" -record "" -out "" -runs [file join $root runs]]
foreach {k v} $argv { set opt($k) $v }

if {$opt(-record) ne ""} {
    if {$opt(-out) eq ""} { puts "signoff: -record needs -out"; exit 2 }
    set lines {}
    set bad {}
    foreach b $opt(-record) {
        set rep [file join $opt(-runs) $b report.md]
        set vf [file join $opt(-runs) $b verdicts.txt]
        set sf [file join $opt(-runs) $b steps.txt]
        if {![file exists $rep] || ![file exists $vf]} { lappend bad "$b: no spec check report"; continue }
        set f [open $rep]; set t [read $f]; close $f
        if {![regexp -line {^Coverage: .*, complete\.$} $t]} { lappend bad "$b: its spec check was partial" }
        if {[file exists $sf]} {
            set f [open $sf]; set st [read $f]; close $f
            foreach l [split [string trim $st] \n] { if {[lindex $l 1] ne "ok"} { lappend bad "$b: sign-off step [lindex $l 0] [lindex $l 1]" } }
        } else { lappend bad "$b: no sign-off steps" }
        set f [open $vf]; lappend lines {*}[split [string trim [read $f]] \n]; close $f
    }
    if {[llength $bad]} {
        puts "signoff: no record written ([join $bad {; }])"
        exit 1
    }
    source [file join $here header.tcl]
    # the commit before the record is opened: opening it empties a tracked
    # file, which would count as an uncommitted change of its own
    set commit [header_commit]
    set f [open $opt(-out) w]
    puts $f "# the record of the last full sweep: make signoff (every block's sign-off at every corner of"
    puts $f "# spec/corners.tcl, pre- and post-layout), commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
    puts $f "# coverage: every corner and view"
    puts $f "# Each row: <cell>.<row> <verdict> <worst> <class> <margin> <unit> <limit> <where it was worst>;"
    puts $f "# make test (CI) runs each block at tt, the speed extremes and these corners (scripts/ci_corners.tcl)."
    foreach l $lines { puts $f $l }
    close $f
    puts "signoff: record of the full sweep written: $opt(-out) ([llength $lines] rows); commit it"
    exit 0
}

if {$opt(-table) ne ""} {
    set steps [dict create]
    foreach b $opt(-table) {
        set sf [file join $root runs $b steps.txt]
        set l {}
        if {[file exists $sf]} {
            set f [open $sf]
            foreach line [split [string trim [read $f]] \n] { lappend l [lindex $line 0] [lindex $line 1] }
            close $f
        } else {
            set l {signoff "not run"}
        }
        dict set steps $b $l
    }
    puts "\nSign-off summary (each block's steps; margins from runs/<block>/verdicts.txt):"
    puts [join [summary_table $root $opt(-table) $steps] \n]
    exit 0
}

if {$opt(-block) eq "" || $opt(-steps) eq ""} { puts "signoff: give -block and -steps, or -table"; exit 2 }
set b $opt(-block)
set logs [file join $root runs $b signoff]
file mkdir $logs
set sf [file join $root runs $b steps.txt]
file delete $sf
set lines {}
set failed 0
foreach step $opt(-steps) {
    if {$failed} { lappend lines "$step not_run"; continue }
    set t0 [clock seconds]
    set cmd "make --no-print-directory -C [file join $root blocks $b] $step"
    if {$opt(-corners) ne ""} { append cmd " CORNERS='$opt(-corners)'" }
    lassign [step_run $cmd [file join $logs $step.log] "$b.$step"] rc out
    set secs [expr {[clock seconds] - $t0}]
    if {$rc == 0} {
        puts "signoff $b: $step ok ($secs s)"
        lappend lines "$step ok $secs"
    } else {
        set tail [join [lrange [split [string trim $out] \n] end-4 end] "\n    "]
        puts "signoff $b: $step FAILED ($secs s), see [file join $logs $step.log]:\n    $tail"
        lappend lines "$step FAIL $secs"
        set failed 1
    }
    flush stdout
}
set f [open $sf w]; puts $f [join $lines \n]; close $f
exit $failed
