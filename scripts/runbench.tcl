# runbench.tcl: run a block's ngspice benches over corners, one folder and one
# thread per run, as many runs at once as there are cores.
#
#   tclsh runbench.tcl -block DIR -cell NAME -view sch|c|rc -netlist FILE \
#         -corners "tt ss ff" -benches "op loop ..." -out DIR [-jobs N] \
#         [-also "mc ..." -also_corners "tt"] [-bench_netlist {BENCH FILE ...}]
# -also: benches run only at -also_corners (the Monte Carlo benches at tt), in
# the same queue, merged into the same results files.
# -bench_netlist: a bench that runs on a netlist of its own (bias's gradient
# bench: the view's netlist with a threshold offset on every bank finger).
#
# Each run folder gets the bench deck, the kit's .spiceinit (the kit wants it
# beside the deck), corner.inc / corner_mm.inc (library sections, temperature,
# supply) and dut.inc (the netlist of the view). A bench writes plain
# "name value" lines into results.txt; this script adds "status ok" or
# "status failed <why>" after reading the log. A run whose operating point did
# not converge is a failed run, never a number.

set here [file dirname [file normalize [info script]]]
source [file join $here .. spec corners.tcl]
source [file join $here jobs.tcl]

array set opt {-jobs 0 -view sch -also "" -also_corners "" -bench_netlist ""}
foreach {k v} $argv { set opt($k) $v }
foreach k {-block -cell -netlist -corners -benches -out} {
    if {![info exists opt($k)]} { puts stderr "runbench: missing $k"; exit 2 }
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
if {![file isdirectory $kit]} { puts "nokit: $kit not found"; exit 2 }
set ::env(PDK) ihp-sg13g2
set netlist [file normalize $opt(-netlist)]
if {![file exists $netlist]} { puts stderr "runbench: no netlist $netlist"; exit 2 }
set jobs $opt(-jobs)
if {$jobs <= 0} {
    if {[catch {set jobs [string trim [exec nproc]]}]} { set jobs 2 }
}

# Text in a log that means the run must not be trusted.
set badpatterns {
    {Transient op}          {op fell back to transient}
    {gmin stepping failed}  {gmin stepping failed}
    {source stepping failed} {source stepping failed}
    {Timestep too small}    {timestep too small}
    {iteration limit reached} {iteration limit}
    {no such vector}        {missing vector}
    {failed}                {a measurement failed}
    {Error}                 {ngspice error}
}

proc write_file {name text} { set f [open $name w]; puts -nonewline $f $text; close $f }
proc read_file {name} { set f [open $name]; set t [read $f]; close $f; return $t }

# the benches of each corner: -benches at -corners, -also at -also_corners
set percorner [dict create]
foreach corner $opt(-corners) { dict lappend percorner $corner {*}$opt(-benches) }
foreach corner $opt(-also_corners) { dict lappend percorner $corner {*}$opt(-also) }
set queue {}
dict for {corner benches} $percorner {
    if {![dict exists $corners $corner]} { puts stderr "runbench: unknown corner $corner"; exit 2 }
    set c [dict get $corners $corner]
    foreach bench $benches {
        set deck [file join $opt(-block) bench $bench.spice]
        if {![file exists $deck]} { puts stderr "runbench: no bench $deck"; exit 2 }
        set dir [file normalize [file join $opt(-out) $opt(-view) $corner $bench]]
        file delete -force $dir
        file mkdir $dir
        file copy [file join $kit libs.tech ngspice .spiceinit] $dir
        file copy $deck $dir
        # control-language pieces a bench includes (obuf's margins.ctl)
        foreach ctl [glob -nocomplain -directory [file join $opt(-block) bench] *.ctl] { file copy $ctl $dir }
        # sensors and control lines that report the corner the deck ran at
        file copy [file join $here .. spec meta.inc] [file join $here .. spec meta.ctl] $dir
        set common ".temp [dict get $c temp]\n.param vdd=[dict get $c vdd]\n"
        write_file $dir/corner.inc ".lib cornerMOShv.lib [dict get $c mos]\n.lib cornerRES.lib [dict get $c res]\n.lib cornerCAP.lib [dict get $c cap]\n$common"
        write_file $dir/corner_mm.inc ".lib cornerMOShv.lib [dict get $c mos]_mismatch\n.lib cornerRES.lib [dict get $c res]_mismatch\n.lib cornerCAP.lib [dict get $c cap]_mismatch\n$common"
        # extracted C-only views can leave a resistor body node floating
        set nl [expr {[dict exists $opt(-bench_netlist) $bench] ? [file normalize [dict get $opt(-bench_netlist) $bench]] : $netlist}]
        write_file $dir/dut.inc ".option rshunt=1e12\n.include $nl\n"
        lappend queue [list $dir $bench $corner]
    }
}
# the runs in bench order (lsort is stable: corners keep theirs): the -also
# benches (the Monte Carlo: one long run each) first, then -benches as given (a
# block names its slow ones first), so the long runs start early and do not
# finish alone while the other slots sit idle
set order [concat $opt(-also) $opt(-benches)]
set queue [lsort -command {apply {{a b} {
    expr {[lsearch $::order [lindex $a 1]] - [lsearch $::order [lindex $b 1]]}
}}} $queue]

set failed 0
proc finish {item rc} {
    global failed badpatterns
    lassign $item dir bench corner
    set log [read_file $dir/$bench.log]
    set why ""
    foreach {pat text} $badpatterns {
        if {[string first $pat $log] >= 0} { set why $text; break }
    }
    # ngspice's own verdict counts too: a run that exits non-zero failed
    if {$why eq "" && $rc != 0} { set why "ngspice exit $rc" }
    set res ""
    if {[file exists $dir/results.txt]} { set res [read_file $dir/results.txt] }
    if {$why eq "" && [string trim $res] eq ""} { set why "no result lines" }
    set f [open $dir/results.txt a]
    if {$why eq ""} {
        puts $f "status ok"
    } else {
        puts $f "status failed $why"
        incr failed
        puts "runbench: FAILED $corner/$bench: $why (see $dir/$bench.log)"
    }
    close $f
}

set n [llength $queue]
puts "runbench: $opt(-cell) view $opt(-view): $n runs ($opt(-corners) x $opt(-benches)[expr {[llength $opt(-also_corners)] ? "; $opt(-also_corners) x $opt(-also)" : ""}]), $jobs at once"
jobs::run $queue $jobs finish

# One merged results file per view and corner: what the checker reads.
dict for {corner benches} $percorner {
    set out [open [file join $opt(-out) $opt(-view) $corner results.txt] w]
    foreach bench $benches {
        foreach line [split [read_file [file join $opt(-out) $opt(-view) $corner $bench results.txt]] \n] {
            if {[string trim $line] ne ""} { puts $out "$bench.$line" }
        }
    }
    close $out
}
puts "runbench: $opt(-cell) view $opt(-view): [expr {$n - $failed}] ok, $failed failed"
# failed runs are also misses in the checker; the exit code stops make early
exit [expr {$failed ? 1 : 0}]
