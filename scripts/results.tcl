# results.tcl: where a block's measured results live and how they are read
# (sourced by check.tcl, xcheck.tcl and the tests that build result trees).
#
#   runs/<cell>/sim/<view>/<corner>/results.txt   "bench.name value ..." lines
#   runs/<cell>/<file of a step>                  "name value" lines (layout steps)

# sources "<step>.<name>" whose step is one of these are read from the file
# beside it, not from the benches: one value per layout (lcheck: a block's
# layout check, scripts/layout_check.tcl)
set stepfile {drc drc/drc.txt lvs lvs/lvs.txt layout layout/area.txt gds layout/gds_area.txt lcheck lcheck/lcheck.txt}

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
    dict for {key status} $d {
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

# a value of a source in one results dict: a number, FAILED, CORNER or "-"
proc result_value {d source} {
    set step [lindex [split $source .] 0]
    set status [expr {[dict exists $d $step.status] ? [dict get $d $step.status] : "absent"}]
    if {$status eq "failed wrong corner"} { return CORNER }
    if {$status eq "absent"} { return - }
    if {[lindex $status 0] ne "ok"} { return FAILED }
    if {![dict exists $d $source] || ![string is double -strict [lindex [dict get $d $source] 0]]} { return FAILED }
    return [lindex [dict get $d $source] 0]
}
