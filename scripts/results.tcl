# results.tcl: where a block's measured results live and how they are read
# (sourced by check.tcl, xcheck.tcl and the tests that build result trees).
#
#   runs/<cell>/sim/<view>/<corner>/results.txt   "bench.name value ..." lines
#   runs/<cell>/<file of a step>                  "name value" lines (layout steps)

# sources "<step>.<name>" whose step is one of these are read from the file
# beside it, not from the benches: one value per layout (lcheck: a block's
# layout check, scripts/layout_check.tcl; gdsring: its rings and taps read from
# the GDS stream, scripts/gds_rings.tcl)
set stepfile {drc drc/drc.txt magdrc drc/magdrc.txt lvs lvs/lvs.txt layout layout/area.txt gds layout/gds_area.txt lcheck lcheck/lcheck.txt gdsring lcheck/gdsring.txt}

# The file of a layout step, relative to the run folder, or "" when the step is
# a bench. A block with more than one layout of its netlist (bias: bias_ring1
# and bias_ring2) names the layout: "<layout>:<step>" reads the step's file in
# runs/<block>/<layout>/ (e.g. ring1:drc.drc_errors -> ring1/drc/drc.txt).
proc step_file {step} {
    set sub ""
    regexp {^(\w+):(\w+)$} $step -> sub step
    if {![dict exists $::stepfile $step]} { return "" }
    return [expr {$sub eq "" ? "" : "$sub/"}][dict get $::stepfile $step]
}

proc read_kv {file} {
    set d [dict create]
    if {![file exists $file]} { return $d }
    set f [open $file]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set d [lindex $line 0] [lrange $line 1 end]
    }
    close $f
    return $d
}

# Each bench's meta lines (spec/meta.ctl) in one results dict against the
# corner it was filed under. Returns {newdict complaints}: a bench that ran at
# another corner gets status "failed wrong corner", so its figures are misses.
proc hold_corner {d models corner label} {
    set want [kit_expected_meta $models $corner]
    set bad {}
    foreach key [dict keys $d *.status] {
        set status [dict get $d $key]
        if {![regexp {^(\w+)\.status$} $key -> bench] || [lindex $status 0] ne "ok"} continue
        set got [dict create]
        foreach k [dict keys $want] {
            if {[dict exists $d $bench.$k]} { dict set got $k [dict get $d $bench.$k] }
        }
        set why [kit_meta_mismatch $got $want]
        if {$why ne ""} {
            lappend bad "$label/$bench ran at another corner: $why"
            dict set d $bench.status "failed wrong corner"
        }
    }
    return [list $d $bad]
}

# a value of a source in one results dict: a number, FAILED, CORNER, STALE, WIRING or "-"
proc result_value {d source} {
    set step [lindex [split $source .] 0]
    set status [expr {[dict exists $d $step.status] ? [dict get $d $step.status] : "absent"}]
    if {$status eq "failed wrong corner"} { return CORNER }
    if {$status eq "failed stale"} { return STALE }
    if {$status eq "failed wrong wiring"} { return WIRING }
    if {$status eq "absent"} { return - }
    if {[lindex $status 0] ne "ok"} { return FAILED }
    if {![dict exists $d $source] || ![string is double -strict [lindex [dict get $d $source] 0]]} { return FAILED }
    return [lindex [dict get $d $source] 0]
}

# ---- what a result was made from ----
# Each bench run records the files it was made from (the netlist of the view,
# the deck, the control files it sources, the meta pieces), each with its CRC,
# and the corner: "<bench>.made <corner> <file> <crc> <file> <crc> ...". Paths
# are relative to the repository when inside it. A result whose files have
# changed since is stale: the checker refuses it as a miss that says so.
set results_top [file normalize [file join [file dirname [info script]] ..]]
proc made_rel {path} {
    set p [file normalize $path]
    set top $::results_top/
    return [expr {[string first $top $p] == 0 ? [string range $p [string length $top] end] : $p}]
}
# (cached: a check holds thousands of records against the same few files)
proc made_crc {path} {
    set p [file normalize $path]
    if {![info exists ::made_cache($p)]} {
        set f [open $p rb]; set data [read $f]; close $f
        set ::made_cache($p) [zlib crc32 $data]
    }
    return $::made_cache($p)
}
# the files a deck's run is made from: netlist, deck, the .ctl files beside it
# that it names, and spec/meta.inc, spec/meta.ctl when it includes them
proc made_files {deck netlist} {
    if {[info exists ::made_files_cache([list $deck $netlist])]} { return $::made_files_cache([list $deck $netlist]) }
    set f [open $deck]; set text [read $f]; close $f
    set files [list $netlist $deck]
    foreach ctl [lsort [glob -nocomplain -directory [file dirname $deck] *.ctl]] {
        if {[string first [file tail $ctl] $text] >= 0} { lappend files $ctl }
    }
    foreach m {meta.inc meta.ctl} {
        if {[string first $m $text] >= 0} { lappend files [file join $::results_top spec $m] }
    }
    return [set ::made_files_cache([list $deck $netlist]) $files]
}
proc made_line {corner files} {
    if {![info exists ::made_line_cache($files)]} {
        set l {}
        foreach f $files { lappend l [made_rel $f] [made_crc $f] }
        set ::made_line_cache($files) $l
    }
    return [list $corner {*}$::made_line_cache($files)]
}
# "" when the record holds (its corner, each file with its CRC, the bench's deck
# among them, and the records of the generated files it names), else why not
proc made_stale {bench made corner} {
    if {$made eq ""} { return "no record of what it was made from" }
    set files [lrange $made 1 end]
    if {[lindex $made 0] ne $corner} { return "made at corner [lindex $made 0], filed under $corner" }
    if {[llength $files] < 2 || [llength $files] % 2} { return "record of what it was made from is malformed" }
    set deck 0
    foreach {path crc} $files { if {[file tail $path] eq "$bench.spice"} { set deck 1 } }
    set why [made_chain $files "the run"]
    if {$why ne ""} { return $why }
    if {!$deck} { return "record of what it was made from names no $bench.spice" }
    return ""
}

# ---- generated files: each carries its own record, and records chain ----
# Every file the flow generates (anything under runs/) that a result was made
# from, or that a check reads, has a record beside it, <file>.made: one line
# "made <file> <crc> ...", the files it was made from with their CRCs
# (scripts/made.tcl writes it). A record holds when each file it names still
# has its CRC and, where that file is generated too, its own record holds in
# turn. So an LVS report made for an older netlist, a DRC report of a layout
# drawn for one and a bench run on an extraction of that layout are all stale
# when the netlist changes, though the report and the extraction did not.
proc made_full {path} {
    return [expr {[file pathtype $path] eq "relative" ? [file join $::results_top $path] : $path}]
}
if {![info exists made_gen_roots]} { set made_gen_roots [list $results_top/runs] }
proc made_generated {path} {
    set p [file normalize [made_full $path]]/
    foreach r $::made_gen_roots { if {[string first $r/ $p] == 0} { return 1 } }
    return 0
}
# the record of a file: its {file crc ...} list, or an error naming what is wrong
proc made_record {path} {
    set rec [made_full $path].made
    set rel [made_rel [made_full $path]]
    if {![file exists $rec]} { return -code error "no record of what $rel was made from" }
    set f [open $rec]; set t [string trim [read $f]]; close $f
    if {[lindex $t 0] ne "made" || [llength $t] < 3 || [llength $t] % 2 != 1} {
        return -code error "the record of what $rel was made from is malformed"
    }
    return [lrange $t 1 end]
}
# "" when every {file crc} pair holds, down the chain of records; else why not.
# `what` names the product whose record this is (for the message).
proc made_chain {files what {depth 0}} {
    if {$depth > 12} { return "stale: the records of what $what was made from go round in a loop" }
    foreach {path crc} $files {
        # (cached: thousands of records name the same few files)
        if {![info exists ::made_seen($path)]} {
            set full [made_full $path]
            set ::made_seen($path) [expr {[file exists $full] ? [made_crc $full] : "gone"}]
        }
        if {$::made_seen($path) eq "gone"} { return "stale: $path, which $what was made from, is gone" }
        if {$::made_seen($path) != $crc} { return "stale: $path changed since $what was made from it" }
        # a generated file must itself still be what its own inputs make
        if {[file exists [made_full $path].made] || [made_generated $path]} {
            if {![info exists ::made_ok($path)]} {
                if {[catch {made_record $path} rec]} {
                    set ::made_ok($path) "stale: $rec"
                } else {
                    set ::made_ok($path) [made_chain $rec [made_rel [made_full $path]] [expr {$depth + 1}]]
                }
            }
            if {$::made_ok($path) ne ""} { return $::made_ok($path) }
        }
    }
    return ""
}
# A file a check reads (a layout step's report): "" when its record holds, down
# the chain; else why not (no record at all is stale too)
proc record_stale {file} {
    set file [file normalize $file]
    if {![file exists $file]} { return "" }
    if {[catch {made_record $file} rec]} { return "stale: $rec" }
    return [made_chain $rec [made_rel $file]]
}
# Write FILE.made: the files FILE was made from, with their CRCs, now
proc made_write {file inputs} {
    set l {}
    foreach i $inputs {
        if {![file isfile $i]} { return -code error "no [made_rel $i] to record as an input of [made_rel $file]" }
        lappend l [made_rel $i] [zlib crc32 [set f [open $i rb]; set d [read $f]; close $f; set d]]
    }
    set f [open $file.made w]; puts $f "made $l"; close $f
}
# Each bench's record in one results dict. Returns {newdict complaints}: a stale
# bench gets status "failed stale", so its figures are misses.
proc hold_made {d corner label} {
    set bad {}
    foreach key [dict keys $d *.status] {
        if {![regexp {^(\w+)\.status$} $key -> bench] || [lindex [dict get $d $key] 0] ne "ok"} continue
        set made [expr {[dict exists $d $bench.made] ? [dict get $d $bench.made] : ""}]
        set why [made_stale $bench $made $corner]
        if {$why ne ""} {
            lappend bad "$label/$bench: $why"
            dict set d $bench.status "failed stale"
        }
    }
    return [list $d $bad]
}

# An extracted view's results against the corner's interconnect corner
# (spec/corners.tcl's ext): runbench writes "<bench>.wiring <ext>" for a run on
# an extracted netlist (the style it substituted for %EXT% in its name). Returns
# {newdict complaints}: a run on another corner's wiring, or with no record of
# its wiring, gets status "failed wrong wiring", so its figures are misses.
proc hold_ext {d want label} {
    set bad {}
    foreach key [dict keys $d *.status] {
        if {![regexp {^(\w+)\.status$} $key -> bench] || [lindex [dict get $d $key] 0] ne "ok"} continue
        set got [expr {[dict exists $d $bench.wiring] ? [lindex [dict get $d $bench.wiring] 0] : "no record of"}]
        if {$got ne $want} {
            lappend bad "$label/$bench ran on $got wiring, the corner's is $want"
            dict set d $bench.status "failed wrong wiring"
        }
    }
    return [list $d $bad]
}
