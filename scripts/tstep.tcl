# tstep.tcl: a transient bench must resolve what it measures. For each
# transient bench of a block (a bench deck with a `tran` line) this
#   1. holds the maximum step of the benches named by -f20 to a twentieth of
#      the period of the fastest dynamics that can ring: the highest frequency
#      where the loop gain is above -20 dB (the result -f20src, e.g.
#      loop.f20_mhz, of every view and corner run);
#   2. reruns the bench with every `tran` line's maximum step halved, at tt and
#      at the corner where each of its figures is worst, and fails when a figure
#      moves by more than its cross-check tolerance (the pair in xcheck.tcl that
#      has it on either side; a spec row's figure with no pair is an error).
# The reruns are copies of the run folders in runs/<cell>/tstep/<view>/<corner>/<bench>.
#
#   tclsh tstep.tcl -block DIR -cell NAME -run runs/NAME [-view sch] [-jobs N]
#                   [-f20 "ring step"] [-f20src loop.f20_mhz] [-report FILE] [-rerun DIR]
# -rerun DIR: compare with halved runs already in DIR/<corner>/<bench> (no ngspice;
# the gate's test cases in tests/cases/tstep/)
# Exit 0 when every figure holds, 1 when one moves or a rerun fails, 2 on bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here .. spec corners.tcl]
source [file join $here results.tcl]
source [file join $here jobs.tcl]
array set opt {-view sch -jobs 0 -f20 "" -f20src loop.f20_mhz -report "" -rerun ""}
foreach {k v} $argv { set opt($k) $v }
foreach k {-block -cell -run} { if {![info exists opt($k)]} { puts stderr "tstep: missing $k"; exit 2 } }
# an earlier report goes first: a run that stops leaves none behind
if {$opt(-report) ne ""} { file delete $opt(-report) }
source [file join $here kit.tcl]
set why [kit_nokit]
if {$why ne ""} { puts $why; exit 2 }
set ::env(PDK) ihp-sg13g2
set jobs $opt(-jobs)
if {$jobs <= 0} { if {[catch {set jobs [string trim [exec nproc]]}]} { set jobs 2 } }
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
proc spit {fn t} { set f [open $fn w]; puts -nonewline $f $t; close $f }

# SPICE numbers with their scale suffix
proc spnum {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $s -> n u]} { error "tstep: not a number: $s" }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$n * ([string length $u] ? [dict get $scale [string tolower $u]] : 1)}]
}
# the maximum step of a tran line (given, or ngspice's default: the smaller of
# tstep and (tstop - tstart) / 50) and the line with it halved
proc tran_max {line} {
    set w [regexp -all -inline {\S+} $line]
    set args [lsearch -all -inline -not -nocase [lrange $w 1 end] uic]
    lassign $args tstep tstop tstart tmax
    if {$tstart eq ""} { set tstart 0 }
    set m [expr {$tmax ne "" ? [spnum $tmax] : min([spnum $tstep], ([spnum $tstop] - [spnum $tstart]) / 50.0)}]
    return $m
}
proc tran_halved {line} {
    regexp {^(\s*)} $line -> indent
    set w [regexp -all -inline {\S+} $line]
    set uic [expr {[lsearch -nocase $w uic] >= 0}]
    set args [lsearch -all -inline -not -nocase [lrange $w 1 end] uic]
    lassign $args tstep tstop tstart
    if {$tstart eq ""} { set tstart 0 }
    set half [format %.6g [expr {[tran_max $line] / 2.0}]]
    return "${indent}tran $tstep $tstop $tstart $half[expr {$uic ? { uic} : {}}]"
}

# the block's tables: spec rows (cmp by source) and cross-check pairs
source [file join $here tables.tcl]
set rows [dict get [spec_load [file join $opt(-block) spec.tcl]] rows]
set pairs [dict get [pairs_load [file join $opt(-block) xcheck.tcl]] pairs]

# transient benches: decks with a tran line, and their maximum steps
set tbenches [dict create]
foreach deck [lsort [glob -nocomplain -directory [file join $opt(-block) bench] *.spice]] {
    set b [file rootname [file tail $deck]]
    set maxes {}
    foreach line [split [slurp $deck] \n] {
        if {[regexp -nocase {^\s*tran\s} $line]} { lappend maxes [tran_max $line] }
    }
    if {[llength $maxes]} { dict set tbenches $b $maxes }
}
set simdir [file join $opt(-run) sim $opt(-view)]
set ran [lsort [lmap d [glob -nocomplain -type d -directory $simdir *] {file tail $d}]]
if {![llength $ran]} { puts "tstep: no runs in $simdir: run the benches first"; exit 2 }
set res [dict create]
foreach c $ran { dict set res $c [read_kv [file join $simdir $c results.txt]] }

set out {}
set bad {}
lappend out "## $opt(-cell): time steps of the transient benches"
lappend out ""

# 1. the f20 rule, at every view and corner run
if {[llength $opt(-f20)]} {
    set f20 0; set at ""
    foreach d [glob -nocomplain -directory [file join $opt(-run) sim] */*/results.txt] {
        set x [result_value [read_kv $d] $opt(-f20src)]
        if {[string is double -strict $x] && $x > $f20} { set f20 $x; set at [file join {*}[lrange [file split $d] end-2 end-1]] }
    }
    if {$f20 <= 0} { lappend bad "no $opt(-f20src) in any run: the f20 rule cannot be held" }
    foreach b $opt(-f20) {
        if {![dict exists $tbenches $b]} { lappend bad "-f20 names $b, which has no tran line"; continue }
        set lim [expr {1.0 / (20 * $f20 * 1e6)}]
        foreach m [dict get $tbenches $b] {
            set ok [expr {$m <= $lim * (1 + 1e-9)}]
            lappend out "- $b: maximum step [format %.3g [expr {$m*1e9}]] ns against 1/(20 f20) = [format %.3g [expr {$lim*1e9}]] ns (f20 [format %.4g $f20] MHz at $at): [expr {$ok ? {holds} : {TOO COARSE}}]"
            if {!$ok} { lappend bad "$b: maximum step [format %.3g [expr {$m*1e9}]] ns is coarser than 1/(20 f20) = [format %.3g [expr {$lim*1e9}]] ns" }
        }
    }
    lappend out ""
}

# 2. figures of the transient benches, their tolerance and the corners to rerun
set figs [dict create]     ;# source -> {kind tol pair}
foreach p $pairs {
    lassign $p id prim sec kind tol
    foreach s [list $prim $sec] {
        if {[dict exists $tbenches [lindex [split $s .] 0]] && ![dict exists $figs $s]} { dict set figs $s [list $kind $tol $id $prim] }
    }
}
# a row's figure that sits at the simulator's floor: its pair's floor bound
# (xcheck.tcl's floor option) is what a halved step may move it
foreach p $pairs {
    set po [lindex $p 6]
    if {[llength $p] < 7 || ![dict exists $po floor]} continue
    lassign [dict get $po floor] fs fb
    if {[dict exists $tbenches [lindex [split $fs .] 0]] && ![dict exists $figs $fs]} { dict set figs $fs [list abs $fb [lindex $p 0] $fs] }
}
foreach r $rows {
    set s [lindex $r 2]
    if {[dict exists $tbenches [lindex [split $s .] 0]] && ![dict exists $figs $s]} {
        lappend bad "row [lindex $r 0] reads $s from a transient bench, and no cross-check pair gives its tolerance"
    }
}
# worst corner of a figure: by the sense of the spec row that reads it (or that
# reads its pair's primary); else its largest magnitude
proc worst_corner {src prim} {
    global rows res
    set key $src; set cmp ""
    set r [lsearch -inline -index 2 $rows $src]
    if {$r eq ""} { set r [lsearch -inline -index 2 $rows $prim]; if {$r ne ""} { set key $prim } }
    if {$r ne ""} { set cmp [lindex $r 3] }
    set wc ""; set wv ""
    dict for {c d} $res {
        set x [result_value $d $key]
        if {![string is double -strict $x]} continue
        set better [expr {$wv eq "" || ($cmp eq "min" ? $x < $wv : ($cmp eq "max" ? $x > $wv : abs($x) > abs($wv)))}]
        if {$better} { set wc $c; set wv $x }
    }
    return $wc
}
set todo [dict create]   ;# bench -> corners
dict for {s v} $figs {
    lassign $v kind tol id prim
    set b [lindex [split $s .] 0]
    set cs {}
    if {"tt" in $ran} { lappend cs tt }
    set wc [worst_corner $s $prim]
    if {$wc ne "" && $wc ni $cs} { lappend cs $wc }
    # a bench that ran at one corner only (Monte Carlo at tt) reruns there
    foreach c $cs {
        if {[dict exists $res $c] && [result_value [dict get $res $c] $s] ne "-"} {
            if {![dict exists $todo $b] || $c ni [dict get $todo $b]} { dict lappend todo $b $c }
        }
    }
}

# 3. the reruns, as many at once as -jobs
set queue {}
set dst [expr {$opt(-rerun) ne "" ? $opt(-rerun) : [file join $opt(-run) tstep $opt(-view)]}]
# one run at a time on the runs it reads (a sim writing them) and the folder it writes
if {$opt(-rerun) eq ""} {
    jobs::lock [file join $opt(-run) sim] "tstep $opt(-cell) (reads the runs)"
    jobs::lock $dst "tstep $opt(-cell)"
}
# -rerun: the halved runs are already there (the gate's own test cases)
if {$opt(-rerun) eq ""} { dict for {b cs} $todo {
    foreach c $cs {
        set from [file join $simdir $c $b]
        set to [file join $dst $c $b]
        file delete -force $to
        file mkdir [file dirname $to]
        file copy $from $to
        file delete -force $to/results.txt $to/$b.log
        set deck {}
        foreach line [split [slurp $to/$b.spice] \n] {
            lappend deck [expr {[regexp -nocase {^\s*tran\s} $line] ? [tran_halved $line] : $line}]
        }
        spit $to/$b.spice [join $deck \n]
        lappend queue [list $to $b $c]
    }
} }
# the long reruns first: a bench that ran at one corner only (the Monte Carlo,
# one run of many draws), then by time points (tstop / maximum step, summed)
proc cost {item} {
    global res tbenches
    lassign $item dir b c
    set ncorners 0
    dict for {cc d} $res { if {[dict exists $d $b.status]} { incr ncorners } }
    set pts 0
    foreach line [split [slurp $dir/$b.spice] \n] {
        if {[regexp -nocase {^\s*tran\s+\S+\s+(\S+)} $line -> tstop]} { set pts [expr {$pts + [spnum $tstop] / [tran_max $line]}] }
    }
    return [expr {($ncorners == 1 ? 1e9 : 0) + $pts}]
}
set queue [lsort -decreasing -command {apply {{a b} { expr {[cost $a] < [cost $b] ? -1 : [cost $a] > [cost $b]} }}} $queue]
set n [llength $queue]
puts "tstep: $opt(-cell): $n reruns with the maximum step halved ([join [lmap {b cs} $todo {string cat $b " (" [join $cs {, }] ")"}] {; }]), $jobs at once"
set ndone 0
proc progress {item rc secs} {
    incr ::ndone
    lassign $item dir b c
    puts "\[$::ndone/$::n\] $c $b halved [expr {$rc == 0 ? {ran} : "ngspice exit $rc"}] [format %.1f $secs] s"
}
jobs::run $queue $jobs progress

# 4. each figure, before and after
lappend out "| figure | corner | step as run | halved | moved | tolerance | verdict |"
lappend out "|---|---|---|---|---|---|---|"
dict for {s v} $figs {
    lassign $v kind tol id
    set b [lindex [split $s .] 0]
    if {![dict exists $todo $b]} continue
    foreach c [dict get $todo $b] {
        set x0 [result_value [dict get $res $c] $s]
        if {$x0 eq "-"} continue
        set dir [file join $dst $c $b]
        set log [expr {[file exists $dir/$b.log] ? [slurp $dir/$b.log] : ""}]
        set d [read_kv $dir/results.txt]
        set x1 "FAILED"
        if {[dict exists $d [lindex [split $s .] 1]] && ![regexp {Transient op|Timestep too small|Error|failed} $log]} {
            set x1 [lindex [dict get $d [lindex [split $s .] 1]] 0]
        }
        if {![string is double -strict $x0] || ![string is double -strict $x1]} {
            lappend out "| $s | $c | $x0 | $x1 | - | $kind $tol ($id) | FAIL |"
            lappend bad "$s at $c: as run '$x0', halved '$x1' (see $dir/$b.log)"
            continue
        }
        set dv [expr {abs($x1 - $x0)}]
        set lim [expr {$kind eq "rel" ? $tol * abs($x0) : $tol}]
        set ok [expr {$dv <= $lim}]
        lappend out "| $s | $c | [format %.4g $x0] | [format %.4g $x1] | [format %.3g $dv] | $kind $tol ($id) | [expr {$ok ? {holds} : {MOVES}}] |"
        if {!$ok} { lappend bad "$s at $c moves [format %.3g $dv] with the step halved ([format %.4g $x0] -> [format %.4g $x1]), more than its tolerance [format %.3g $lim] (pair $id)" }
    }
}
lappend out ""
foreach b $bad { lappend out "tstep FAIL: $b" }
if {![llength $bad]} { lappend out "tstep PASS: every transient figure holds with its maximum step halved[expr {[llength $opt(-f20)] ? { and the ringing benches resolve f20} : {}}]" }
puts [join $out \n]
if {$opt(-report) ne ""} {
    source [file join $here header.tcl]
    set rc_corners [lsort -unique [concat {*}[dict values $todo]]]
    set head [report_header "$opt(-cell): time steps" $opt(-view) "the runs of [llength $ran] corners; reruns at $rc_corners" {}]
    file mkdir [file dirname $opt(-report)]; spit $opt(-report) [join [concat $head $out] \n]\n
}
exit [expr {[llength $bad] ? 1 : 0}]
