# runbench.tcl: run a block's ngspice benches over corners, one folder and one
# thread per run, as many runs at once as there are cores.
#
#   tclsh runbench.tcl -block DIR -cell NAME -view sch|c|rc -netlist FILE \
#         -corners "tt ss ff" -benches "op loop ..." -out DIR [-jobs N] \
#         [-also "mc ..." -also_corners "tt"] [-bench_netlist {BENCH FILE ...}]
# -also: benches run only at -also_corners (the Monte Carlo benches at tt), in
# the same queue, merged into the same results files.
# -plan {corner {bench ...} ...}: benches of its own at each corner, in the same
# queue (the R+C views: scripts/pexcorners.tcl writes the plan).
# -replace 1: the view's earlier results go first (an extracted view: its
# netlist was extracted anew, so every earlier result of it is stale).
# -bench_netlist: a bench that runs on a netlist of its own (bias's gradient
# bench: the view's netlist with a threshold offset on every bank finger).
# %EXT% in a netlist's name stands for the corner's interconnect corner
# (spec/corners.tcl's ext): "" for nom, else "_<ext>" (obuf_c%EXT%.spice is
# obuf_c_hrhc.spice at ss_125_3v0): each extracted view runs at every corner
# on the wiring of that corner, and its made record names that netlist.
#
# Every name is checked before anything is touched: an unknown corner or bench
# stops the run, listing the valid ones, with every earlier result in place.
# One run at a time per -out folder (jobs::lock): a second one stops at once.
#
# Each run folder gets the bench deck, the kit's .spiceinit (the kit wants it
# beside the deck), corner.inc / corner_mm.inc (library sections, temperature,
# supply) and dut.inc (the netlist of the view). A bench writes plain
# "name value" lines into results.txt; this script adds what the run was made
# from ("made": corner, files, CRCs; results.tcl) and "status ok" or
# "status failed <why>" after reading the log. A run whose operating point did
# not converge, or that wrote no number for a figure the block's spec or
# cross-checks read from it, is a failed run, never a number. One line per
# finished run says so: "[37/78] ss_125_3v0 loop ok 2.1 s".
#
# The merged results file of a view and corner (what the checker reads) holds
# every bench run there, this run's and earlier ones': a partial run
# (-benches op) replaces only what it re-ran.

set here [file dirname [file normalize [info script]]]
source [file join $here .. spec corners.tcl]
source [file join $here jobs.tcl]
source [file join $here kit.tcl]
source [file join $here tables.tcl]

array set opt {-jobs 0 -view sch -also "" -also_corners "" -bench_netlist "" -plan "" -replace 0}
foreach {k v} $argv {
    if {$k ni {-block -cell -view -netlist -corners -benches -out -jobs -also -also_corners -bench_netlist -plan -replace}} {
        puts "runbench: unknown option $k"; exit 2
    }
    set opt($k) $v
}
foreach k {-block -cell -netlist -corners -benches -out} {
    if {![info exists opt($k)]} { puts "runbench: missing $k"; exit 2 }
}
set why [kit_nokit]
if {$why ne ""} { puts $why; exit 2 }
set kit [kit_root]
set ::env(PDK) ihp-sg13g2
set netlist [file normalize $opt(-netlist)]
# the netlist of a name at a corner (%EXT%: the corner's interconnect corner)
proc at_corner {name corner} {
    set e [dict get $::corners $corner ext]
    return [string map [list %EXT% [expr {$e eq "nom" ? "" : "_$e"}]] $name]
}
set jobs $opt(-jobs)
if {![string is integer -strict $jobs]} { puts "runbench: -jobs '$jobs' is not a number"; exit 2 }
if {$jobs <= 0} {
    if {[catch {set jobs [string trim [exec nproc]]}]} { set jobs 2 }
}

# every name before anything is touched
set benchdir [file join $opt(-block) bench]
set known [lsort [lmap d [glob -nocomplain -directory $benchdir *.spice] {file rootname [file tail $d]}]]
set bad {}
if {[catch {dict size $opt(-plan)}]} { puts "runbench: -plan is not {corner {bench ...} ...}"; exit 2 }
foreach c [concat $opt(-corners) $opt(-also_corners) [dict keys $opt(-plan)]] {
    if {![dict exists $corners $c]} { lappend bad "unknown corner '$c' (the corners: [join [dict keys $corners] { }])" }
}
foreach b [concat $opt(-benches) $opt(-also) {*}[dict values $opt(-plan)]] {
    if {$b ni $known} { lappend bad "unknown bench '$b' (the benches of $opt(-cell): [join $known { }])" }
}
# every netlist a run will read, at its corner
foreach c [lsort -unique [concat $opt(-corners) $opt(-also_corners) [dict keys $opt(-plan)]]] {
    if {![dict exists $corners $c]} continue
    foreach nl [concat [list $netlist] [dict values $opt(-bench_netlist)]] {
        if {![file exists [at_corner $nl $c]]} { lappend bad "no netlist [at_corner $nl $c] (at $c)" }
    }
}
# a post-layout view runs only on an extraction (scripts/pex_check.tcl): a
# copy of the schematic would give the schematic's figures as post-layout ones
if {$opt(-view) ne "sch"} {
    source [file join $here pex_check.tcl]
    set kind [expr {[string match rc* $opt(-view)] ? "rc" : "c"}]
    foreach c [lsort -unique [concat $opt(-corners) $opt(-also_corners) [dict keys $opt(-plan)]]] {
        if {![dict exists $corners $c]} continue
        foreach nl [lsort -unique [concat [list $netlist] [dict values $opt(-bench_netlist)]]] {
            set f [at_corner [file normalize $nl] $c]
            if {![file exists $f] || [info exists checked($f)]} continue
            set checked($f) 1
            set why [pex_view_why $f $opt(-cell) $kind]
            if {$why ne ""} { lappend bad "view $opt(-view): $f is not an extraction: $why" }
        }
    }
}
if {[llength $bad]} {
    foreach b [lsort -unique $bad] { puts "runbench: $b" }
    puts "runbench: nothing run, nothing deleted"
    exit 2
}
# the figures the block's tables read from each bench (a bad table stops here)
set figures [bench_figures $opt(-block)]

jobs::lock $opt(-out) "runbench $opt(-cell) view $opt(-view)"
if {$opt(-replace)} { file delete -force [file join $opt(-out) $opt(-view)] }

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
dict for {corner bs} $opt(-plan) { dict lappend percorner $corner {*}$bs }
set queue {}
dict for {corner benches} $percorner {
    set c [dict get $corners $corner]
    foreach bench [lsort -unique $benches] {
        set deck [file join $benchdir $bench.spice]
        set dir [file normalize [file join $opt(-out) $opt(-view) $corner $bench]]
        file delete -force $dir
        file mkdir $dir
        file copy [file join $kit libs.tech ngspice .spiceinit] $dir
        file copy $deck $dir
        # control-language pieces a bench includes (obuf's margins.ctl)
        foreach ctl [glob -nocomplain -directory $benchdir *.ctl] { file copy $ctl $dir }
        # sensors and control lines that report the corner the deck ran at
        file copy [file join $here .. spec meta.inc] [file join $here .. spec meta.ctl] $dir
        set common ".temp [dict get $c temp]\n.param vdd=[dict get $c vdd]\n"
        write_file $dir/corner.inc ".lib cornerMOShv.lib [dict get $c mos]\n.lib cornerRES.lib [dict get $c res]\n.lib cornerCAP.lib [dict get $c cap]\n$common"
        write_file $dir/corner_mm.inc ".lib cornerMOShv.lib [dict get $c mos]_mismatch\n.lib cornerRES.lib [dict get $c res]_mismatch\n.lib cornerCAP.lib [dict get $c cap]_mismatch\n$common"
        # extracted C-only views can leave a resistor body node floating
        set nl [at_corner [expr {[dict exists $opt(-bench_netlist) $bench] ? [file normalize [dict get $opt(-bench_netlist) $bench]] : $netlist}] $corner]
        write_file $dir/dut.inc ".option rshunt=1e12\n.include $nl\n"
        # what the run is made from, as it starts
        # an extracted view (%EXT% in the netlist's name) records the wiring it ran on
        set raw [expr {[dict exists $opt(-bench_netlist) $bench] ? [dict get $opt(-bench_netlist) $bench] : $opt(-netlist)}]
        set wiring [expr {[string first %EXT% $raw] >= 0 ? [dict get $c ext] : ""}]
        lappend queue [list $dir $bench $corner [made_line $corner [made_files [file normalize $deck] $nl]] $wiring]
    }
}
# the runs in bench order (lsort is stable: corners keep theirs): the -also
# benches (the Monte Carlo: one long run each) first, then -benches as given (a
# block names its slow ones first), so the long runs start early and do not
# finish alone while the other slots sit idle
set order [concat $opt(-also) $opt(-benches)]
foreach b [concat {*}[dict values $opt(-plan)]] { if {$b ni $order} { lappend order $b } }
set queue [lsort -command {apply {{a b} {
    expr {[lsearch $::order [lindex $a 1]] - [lsearch $::order [lindex $b 1]]}
}}} $queue]

set failed 0
set ndone 0
set tag [expr {$opt(-view) eq "sch" ? "" : "$opt(-view)/"}]
proc finish {item rc secs} {
    global failed badpatterns figures ndone n tag
    lassign $item dir bench corner made wiring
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
    # every figure the tables read from this bench, as a number
    if {$why eq "" && [dict exists $figures $bench]} {
        set d [read_kv $dir/results.txt]
        set lost {}
        foreach name [dict get $figures $bench] {
            if {![dict exists $d $name] || ![string is double -strict [lindex [dict get $d $name] 0]]} { lappend lost $name }
        }
        if {[llength $lost]} { set why "no number for [join $lost {, }] (read by the spec or a cross-check)" }
    }
    set f [open $dir/results.txt a]
    puts $f "made $made"
    if {$wiring ne ""} { puts $f "wiring $wiring" }
    incr ndone
    if {$why eq ""} {
        puts $f "status ok"
        puts "\[$ndone/$n\] $tag$corner $bench ok [format %.1f $secs] s"
        flush stdout
    } else {
        puts $f "status failed $why"
        incr failed
        puts "\[$ndone/$n\] $tag$corner $bench FAILED: $why (see $dir/$bench.log)"
        flush stdout
    }
    close $f
}

set n [llength $queue]
puts "runbench: $opt(-cell) view $opt(-view): $n runs ($opt(-corners) x $opt(-benches)[expr {[llength $opt(-also_corners)] ? "; $opt(-also_corners) x $opt(-also)" : ""}][expr {[dict size $opt(-plan)] ? "; plan $opt(-plan)" : ""}]), $jobs at once"
jobs::run $queue $jobs finish

# One merged results file per view and corner: what the checker reads. It
# holds every bench folder there (this run's and earlier runs'), so a partial
# run keeps the other benches' results; each carries its own made and status.
dict for {corner benches} $percorner {
    set cdir [file join $opt(-out) $opt(-view) $corner]
    set lines {}
    foreach bdir [lsort [glob -nocomplain -type d -directory $cdir *]] {
        set bench [file tail $bdir]
        if {![file exists $bdir/results.txt]} continue
        foreach line [split [read_file $bdir/results.txt] \n] {
            if {[string trim $line] ne ""} { lappend lines "$bench.$line" }
        }
    }
    write_file $cdir/results.txt.new "[join $lines \n]\n"
    file rename -force $cdir/results.txt.new $cdir/results.txt
}
puts "runbench: $opt(-cell) view $opt(-view): [expr {$n - $failed}] ok, $failed failed"
# failed runs are also misses in the checker; the exit code stops make early
exit [expr {$failed ? 1 : 0}]
