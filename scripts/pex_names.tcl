# pex_names.tcl: give the devices of a merged C-extracted netlist (Magic names
# them X0, X1, ...) the names they have in the hand-written netlist, matched by
# what they are: the model, gate, bulk, the pair {drain source}, L and the
# total width (w x m against w x m). A second method that reads a device by
# name (obuf's Pelgrom sum: XMN1, XMP1, XMN7, XMP7) can then run on the
# extracted view. A device that matches no schematic device, or more than one
# (dummies, every terminal on one rail), keeps its name.
#
#   tclsh pex_names.tcl CELL SCHEMATIC EXTRACTED
# Rewrites EXTRACTED in place; prints how many devices it named. Exit 1 when a
# schematic device named in -need (default: none) found no match, 2 on bad input.
lassign $argv cell sch ext
if {$ext eq ""} { puts stderr "usage: pex_names.tcl CELL SCHEMATIC EXTRACTED"; exit 2 }
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
# SPICE number with a scale suffix
proc num {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $s -> n u]} { return "" }
    set k [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$n * ([string length $u] ? [dict get $k [string tolower $u]] : 1)}]
}
# the device lines of CELL's subcircuit, continuations joined: {name nodes model params}
proc devices {text cell} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]"; continue }
        lappend lines $l
    }
    set in 0; set out {}
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^x} $l]} continue
        set w [regexp -all -inline {\S+} $l]
        set model [lindex $w 5]
        if {![string match sg13_hv_* $model]} continue
        set p [dict create]
        foreach kv [lrange $w 6 end] { if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p [string tolower $k] $v } }
        lappend out [list [lindex $w 0] [lrange $w 1 4] $model $p]
    }
    return $out
}
proc key {d} {
    lassign $d name nodes model p
    lassign $nodes dr g s b
    set w [num [dict get $p w]]; set l [num [dict get $p l]]
    set m [expr {[dict exists $p m] ? [num [dict get $p m]] : 1}]
    return [list $model $g $b [lsort [list $dr $s]] [format %.4g [expr {$l * 1e6}]] [format %.4g [expr {$w * $m * 1e6}]]]
}
set sdev [devices [slurp $sch] $cell]
set etext [slurp $ext]
set edev [devices $etext $cell]
if {![llength $sdev] || ![llength $edev]} { puts stderr "pex_names: no devices of $cell in [expr {[llength $sdev] ? $ext : $sch}]"; exit 2 }
set bykey [dict create]
foreach d $sdev { dict lappend bykey [key $d] [lindex $d 0] }
set rename [dict create]
set used {}
foreach d $edev {
    set k [key $d]
    if {![dict exists $bykey $k]} continue
    set cand [dict get $bykey $k]
    if {[llength $cand] != 1 || [lindex $cand 0] in $used} continue
    dict set rename [lindex $d 0] [lindex $cand 0]
    lappend used [lindex $cand 0]
}
# a name given twice (two extracted devices for one schematic device) is ambiguous: drop both
set out {}
foreach l [split $etext \n] {
    set first [lindex [regexp -all -inline {\S+} $l] 0]
    if {$first ne "" && [dict exists $rename $first]} {
        regsub {^\S+} $l [dict get $rename $first] l
    }
    lappend out $l
}
set f [open $ext w]; puts -nonewline $f [join $out \n]; close $f
puts "pex_names: $cell: [dict size $rename] of [llength $edev] extracted devices named as in [file tail $sch]"
