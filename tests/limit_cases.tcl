# limit_cases.tcl: every gate of every block's tables bites exactly at its limit.
#  1. scripts/limit_cases.tcl, run now, writes the same cases as are committed in
#     tests/cases/limits/<block>/ (a new or changed row cannot go untested);
#  2. each committed case is built into a result tree in runs/tests/limits/ and
#     handed to its gate (scripts/check.tcl or scripts/xcheck.tcl), whose exit
#     code, verdict and worst value must be the case's.
# Needs the kit: every bench's corner lines are held against its corner libraries.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/kitcorner.tcl
source scripts/results.tcl
source scripts/tables.tcl
source spec/corners.tcl
set tclsh [info nameofexecutable]
source scripts/kit.tcl
set why [kit_nokit]; if {$why ne ""} { puts $why; exit 2 }
set models [kit_models_dir]
set work [file join $root runs tests limits]
file delete -force $work
file mkdir $work

proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
proc spit {fn text} { file mkdir [file dirname $fn]; set f [open $fn w]; puts -nonewline $f $text; close $f }

# one result tree from a case: every source at its fill value, then the sets
proc build {case dir block} {
    global corners models stepfile
    set spec [spec_load blocks/$block/spec.tcl]
    set px [pairs_load blocks/$block/xcheck.tcl]
    set rows [dict get $spec rows]
    set spec_views [dict get $spec views]
    set pairs [dict get $px pairs]
    set xviews [dict get $px xviews]
    set gate ""; set fillv {}; set sets {}; set drops {}
    foreach line [split [slurp $case] \n] {
        switch -- [lindex $line 0] {
            gate { set gate [lindex $line 1] }
            set  { lappend sets [lrange $line 1 3] }
            drop { lappend drops [lrange $line 1 2] }
        }
    }
    # fill: spec rows at their limits, pair sides at 100
    set fill [dict create]
    if {$gate eq "spec"} {
        set views $spec_views
        foreach r $rows { if {[lindex $r 2] ne "-"} { dict set fill [lindex $r 2] [lindex $r 4] } }
    } else {
        set views $xviews
        foreach p $pairs {
            dict set fill [lindex $p 1] 100; dict set fill [lindex $p 2] 100
            # the figure a pair stands for at its floor: at 0, on it
            set o [lindex $p 6]
            if {[dict exists $o floor]} { dict set fill [lindex [dict get $o floor] 0] 0 }
        }
    }
    set layout [dict create]
    foreach v $views {
        foreach c [dict keys $corners] {
            set vals $fill
            foreach s $sets {
                lassign $s src cell val
                if {$cell eq "*" || $cell eq "$v/$c"} { dict set vals $src $val }
            }
            set lines {}
            set benches {}
            dict for {src val} $vals {
                set step [lindex [split $src .] 0]
                if {[step_file $step] ne ""} { dict set layout $src $val; continue }
                if {[list $step $v/$c] in $drops} continue
                lappend lines "$src $val"
                if {$step ni $benches} { lappend benches $step }
            }
            set meta [kit_expected_meta $models [dict get $corners $c]]
            foreach b $benches {
                dict for {k x} $meta { lappend lines "$b.$k $x" }
                # made from the block's own netlist and deck, as they are now
                lappend lines "$b.made [made_line $c [made_files blocks/$block/bench/$b.spice blocks/$block/netlist/$block.spice]]"
                # an extracted view ran on the corner's wiring
                if {$v ne "sch"} { lappend lines "$b.wiring [dict get $corners $c ext]" }
                lappend lines "$b.status ok"
            }
            spit [file join $dir sim $v $c results.txt] "[join $lines \n]\n"
        }
    }
    foreach s $sets {
        lassign $s src cell val
        if {$cell in {* layout} && [dict exists $layout $src]} { dict set layout $src $val }
    }
    dict for {src val} $layout {
        lassign [split $src .] step key
        set fn [file join $dir [step_file $step]]
        set old [expr {[file exists $fn] ? [slurp $fn] : ""}]
        spit $fn "$old$key $val\n"
        # made from the block's own netlist, as it is now (the check follows the record)
        made_write $fn [list blocks/$block/netlist/$block.spice]
    }
    spit [file join $dir notmet.txt] "# empty list\n"
    return $gate
}

set bad 0
set ncase 0
set todo {}
# the total, for the progress lines ("[k/n] block case ok": tests/run.tcl shows every 50th)
set ntotal [llength [glob -nocomplain tests/cases/limits/*/*.case]]
foreach specfile [lsort [glob blocks/*/spec.tcl]] {
    set block [file tail [file dirname $specfile]]
    set committed [file join tests cases limits $block]
    # 1. the committed cases are what the script writes now
    set gen [file join $work gen $block]
    set xc [expr {[file exists blocks/$block/xcheck.tcl] ? "-xcheck blocks/$block/xcheck.tcl" : ""}]
    exec $tclsh scripts/limit_cases.tcl -spec $specfile {*}$xc -out $gen
    set want [lsort [lmap f [glob -nocomplain -directory $gen *.case] {file tail $f}]]
    set have [lsort [lmap f [glob -nocomplain -directory $committed *.case] {file tail $f}]]
    if {$want ne $have} {
        puts "BAD  $block: committed cases differ from the generator's (regenerate: tclsh scripts/limit_cases.tcl -spec $specfile $xc -out $committed)"
        incr bad
    } else {
        foreach c $want {
            if {[slurp $gen/$c] ne [slurp $committed/$c]} { puts "BAD  $block/$c differs from the generator's"; incr bad }
        }
    }
    # 2. each committed case through its gate: the trees built here, the gates
    # run below, as many at once as there are cores (each gate one process)
    foreach case [lsort [glob -nocomplain -directory $committed *.case]] {
        set name [file rootname [file tail $case]]
        set dir [file join $work $block $name]
        set gate [build $case $dir $block]
        set vf [file join $dir verdicts.txt]
        if {$gate eq "spec"} {
            set cmd [list $tclsh scripts/check.tcl -spec $specfile -run $dir -notmet $dir/notmet.txt \
                         -verdicts $vf -kitmodels $models]
        } else {
            set cmd [list $tclsh scripts/xcheck.tcl -pairs blocks/$block/xcheck.tcl -run $dir \
                         -verdicts $vf -kitmodels $models]
        }
        lappend todo [list $block $name $case $gate $vf $cmd]
    }
}

# the gates, N at once; each one's exit code when it ends
proc gate_start {} {
    global queue running slots
    while {$running < $slots && [llength $queue]} {
        set item [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set ch [open "|[list {*}[lindex $item 5] 2>@1]" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list gate_read $ch [lindex $item 4]]
        incr running
    }
    if {!$running && ![llength $queue]} { set ::gates_done 1 }
}
proc gate_read {ch key} {
    global running exitof
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    set exitof($key) [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 1) : 0}]
    incr running -1
    gate_start
}
set slots [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0 ? $::env(JOBS) : 0}]
if {!$slots && [catch {set slots [string trim [exec nproc]]}]} { set slots 2 }
set queue $todo
set running 0
if {[llength $queue]} { gate_start; vwait ::gates_done }

foreach item $todo {
    lassign $item block name case gate vf
    set got_exit $exitof($vf)
    set got [dict create]
    if {[file exists $vf]} {
        foreach l [split [slurp $vf] \n] {
            if {$l eq ""} continue
            set id [lindex [split [lindex $l 0] .] end]
            dict set got $id [lrange $l 1 end]
        }
    }
    set why {}
    foreach l [split [slurp $case] \n] {
        if {[lindex $l 0] ne "expect"} continue
        lassign $l - what a b
        switch -- $what {
            exit    { if {$got_exit != $a} { lappend why "exit $got_exit, want $a" } }
            verdict { set g [expr {[dict exists $got $a] ? [lindex [dict get $got $a] 0] : "none"}]
                      if {$g ne $b} { lappend why "$a verdict $g, want $b" } }
            worst   { set g [expr {[dict exists $got $a] ? [lindex [dict get $got $a] 1] : ""}]
                      if {![string is double -strict $g] || abs($g - $b) > 1e-9 * max(1.0, abs($b))} {
                          lappend why "$a worst '$g', want $b" } }
        }
    }
    incr ncase
    if {[llength $why]} {
        puts "\[$ncase/$ntotal\] BAD  $block/$name ($gate): [join $why {; }]"
        incr bad
    } else {
        puts "\[$ncase/$ntotal\] $block/$name ok"
    }
    flush stdout
}
puts "limit cases: $ncase run, $bad bad"
exit [expr {$bad ? 1 : 0}]
