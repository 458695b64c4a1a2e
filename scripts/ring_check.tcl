# ring_check.tcl: Magic batch script (magic -dnull -noconsole -rcfile RC
# ring_check.tcl), run in a folder holding copies of a cell's .mag files.
# Every MOS device group of the cell in a guard ring of its own polarity, read
# from the drawn geometry (scripts/rings.tcl, the same rules as the mirror
# bank's layout check): closed, with taps along every side, on its rail.
# Extraction cannot see a missing or open ring, nor the kit's DRC deck a ring
# without taps (its latch-up rules stop at 6 um from any tap): only a check of
# the drawn rings can.
#
#   env CELL   the cell
#   env GROUP  a regular expression on the instance names of the MOS device
#              cells whose first capture names the group (obuf: ^([A-Z0-9]+)_X,
#              the block of a unit such as NO_XMNO_0_1); default: each
#              instance its own group
#   env OUT    the report (default ringcheck.txt)
# Writes, per group, its devices and rings ("problem: block NO: ..." lines for
# what is wrong) and "lcheck_problems N"; exits 1 when N > 0, 2 when it cannot
# read the cell (no MOS device found is one such).
set cell $env(CELL)
set grpre [expr {[info exists env(GROUP)] && $env(GROUP) ne "" ? $env(GROUP) : {^(.*)$}}]
set out [expr {[info exists env(OUT)] && $env(OUT) ne "" ? $env(OUT) : "ringcheck.txt"}]
set tap_max 1.5
set report {}
set problems {}
proc say {line} { lappend ::report $line }
proc problem {line} { lappend ::problems $line; lappend ::report "problem: $line" }
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
proc fail {msg} { puts stderr "ring_check: $msg"; exit 2 }
if {![file exists $cell.mag]} { fail "no $cell.mag here" }

# ---- the MOS device instances and their boxes, from the cell's .mag ----
set mag [slurp $cell.mag]
if {![regexp -line {^magscale (\d+) (\d+)} $mag -> ms1 ms2]} { set ms1 1; set ms2 1 }
set mu [expr {0.01 * $ms1 / double($ms2)}]
set groups [dict create]
set ndev 0
foreach {- def inst t box} [regexp -all -inline -line {^use (\S+)\s+(\S+)\n(?:timestamp \S+\n)?transform ([-\d ]+)\nbox ([-\d ]+)$} $mag] {
    if {![regexp {^sg13_hv_([np])mos_} $def -> np]} continue
    if {![regexp $grpre $inst -> grp]} { problem "device $inst: its name does not say its group ($grpre)"; continue }
    lassign $t a b c d e f
    lassign $box x1 y1 x2 y2
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        lappend xs [expr {($a * $x + $b * $y + $c) * $mu}]
        lappend ys [expr {($d * $x + $e * $y + $f) * $mu}]
    }
    dict lappend groups $grp [list $inst $np [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                  [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    incr ndev
}
if {!$ndev} { fail "no MOS device cell placed in $cell" }

# ---- the drawn geometry, flattened ----
load $cell
flatten rc_flat
load rc_flat
save rc_flat
source [file join [file dirname [file normalize [info script]]] rings.tcl]
rings_read rc_flat.mag

# ---- each group: its gates (the transistor tiles inside its devices' boxes) ----
dict for {grp devs} [lsort -stride 2 -index 0 $groups] {
    set types [lsort -unique [lmap d $devs {lindex $d 1}]]
    if {[llength $types] > 1} { problem "block $grp: NMOS and PMOS in one group"; continue }
    set model [expr {$types eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set gt [expr {$types eq "n" ? "hvnmos" : "hvpmos"}]
    set g {}
    foreach r [rects_of $gt] {
        lassign $r a b c d
        set cx [expr {($a + $c) / 2}]; set cy [expr {($b + $d) / 2}]
        foreach dv $devs {
            lassign $dv - - x1 y1 x2 y2
            if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} { lappend g $r; break }
        }
    }
    say "block $grp: [llength $devs] [string toupper $types]MOS units ([join [lrange [lmap d $devs {lindex $d 0}] 0 2] {, }][expr {[llength $devs] > 3 ? ", ..." : ""}])"
    if {![llength $g]} { problem "block $grp: no gates found in its devices"; continue }
    rings_check "block $grp" $grp $model $g 0
}
rings_write $out "guard rings of every device group of $cell (scripts/ring_check.tcl)" ringcheck:
exit [expr {[llength $problems] ? 1 : 0}]
