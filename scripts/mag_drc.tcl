# mag_drc.tcl: Magic batch script (magic -dnull -noconsole -rcfile RC mag_drc.tcl),
# run in a folder holding copies of a cell's .mag files. Magic's own DRC with the
# kit's tech as a second DRC engine beside the sign-off (the kit's KLayout deck):
# loads env(CELL), sets the DRC style env(STYLE) (default drc(full); the kit's
# tech has drc(fast), drc(full), drc(routing)), checks the whole cell and writes
# env(OUT) (default magdrc.txt):
#   drc_errors N                    error boxes of all rules (drc listall why)
#   engine magic tech <tech> style <style> cell <cell>
#   error_tiles N                   Magic's own count (drc list count total):
#                                   error-plane tiles, all rules merged
#   check_seconds S                 drc check + drc catchup, wall time
#   rule <name> <count> first (x,y) <rule text>    one line per rule text
#   stricter <name> <count> first (x,y) <rule text>  a rule of env(STRICTER)
#                                   (spec/drc_magic.tcl: where Magic's deck is
#                                   stricter than the written rule, and why),
#                                   counted apart, not in drc_errors
#   stricter_boxes N
# <name> is the first word inside the text's last parentheses (the kit's rule
# name, e.g. M2.c1 from "(M2.c1 - M2.c)"). Every box, per rule, goes to
# env(BOXES) (default magdrc_boxes.txt): "<name> x1 y1 x2 y2" in um.
# Exit 0 with no error, 1 with errors, 2 when the check could not run.
namespace eval magdrc {
    variable cell  $env(CELL)
    variable style [expr {[info exists env(STYLE)] && $env(STYLE) ne "" ? $env(STYLE) : "drc(full)"}]
    variable out   [expr {[info exists env(OUT)] && $env(OUT) ne "" ? $env(OUT) : "magdrc.txt"}]
    variable boxes [expr {[info exists env(BOXES)] && $env(BOXES) ne "" ? $env(BOXES) : "magdrc_boxes.txt"}]
    # the rules recorded as stricter than the written rule (their names)
    variable stricter {}
    if {[info exists env(STRICTER)] && $env(STRICTER) ne ""} {
        source $env(STRICTER)
        set stricter [lmap r $magic_stricter {lindex $r 0}]
    }
}

proc magdrc::fail {msg} {
    puts stderr "mag_drc: $msg"
    exit 2
}

# the style must be one the tech defines; Magic keeps the old one silently otherwise
proc magdrc::use_style {want} {
    set have [drc listall style]
    if {[lsearch -exact $have $want] < 0} { fail "no DRC style $want in the tech (it has: $have)" }
    drc style $want
    if {[drc list style] ne $want} { fail "DRC style stays [drc list style], not $want" }
}

# load, check the whole cell, wait for the check to end; returns the seconds taken
proc magdrc::check {cell} {
    # Magic makes an empty cell of a name it cannot find: a clean report of nothing
    if {![file isfile $cell.mag]} { fail "no $cell.mag in [pwd]" }
    if {[catch {load $cell} err]} { fail "cannot load $cell: $err" }
    if {[cellname list self] ne $cell} { fail "$cell did not load" }
    select top cell
    drc on
    set us [lindex [time { drc check; drc catchup }] 0]
    return [expr {$us / 1e6}]
}

# the kit's rule name inside a rule text's last parentheses, else the text itself
proc magdrc::rule_name {text} {
    if {[regexp {\(([^()]*)\)\s*$} $text -> inner] && [string trim $inner] ne ""} {
        return [lindex [string trim $inner] 0]
    }
    return [string map {" " _} [string trim $text]]
}

# rule text -> list of boxes {x1 y1 x2 y2}, over the whole cell and its subcells
proc magdrc::errors {} {
    select top cell
    set res [dict create]
    foreach {text bl} [drc listall why] { dict lappend res $text {*}$bl }
    return $res
}

proc magdrc::write_report {errs secs tiles} {
    variable cell; variable style; variable out; variable boxes; variable stricter
    set total 0
    set apart 0
    set lines {}
    set bo [open $boxes w]
    dict for {text bl} $errs {
        set n [llength $bl]
        set name [rule_name $text]
        set kind [expr {$name in $stricter ? "stricter" : "rule"}]
        if {$kind eq "rule"} { incr total $n } else { incr apart $n }
        lassign [lindex $bl 0] x1 y1
        lappend lines [list $name [format "%s %s %d first (%s,%s) %s" $kind $name $n $x1 $y1 $text]]
        foreach b $bl { puts $bo "$name $b" }
    }
    close $bo
    set o [open $out w]
    puts $o "drc_errors $total"
    puts $o "engine magic tech [tech name] style $style cell $cell"
    puts $o "stricter_boxes $apart"
    puts $o "error_tiles $tiles"
    puts $o [format "check_seconds %.2f" $secs]
    foreach l [lsort -dictionary -index 0 $lines] { puts $o [lindex $l 1] }
    close $o
    return $total
}

proc magdrc::main {} {
    variable cell; variable style; variable out
    use_style $style
    set secs [check $cell]
    set errs [errors]
    set tiles [drc list count total]
    set total [write_report $errs $secs $tiles]
    puts [format "mag_drc: %s %s: %d error boxes, %d rules, %s tiles, check %.2f s -> %s" \
        $cell $style $total [dict size $errs] $tiles $secs $out]
    return $total
}

if {[catch {magdrc::main} total]} { magdrc::fail "$total" }
exit [expr {$total > 0}]
