# gradient.tcl: the netlist of the gradient benches (bench/grad.spice,
# bench/gradlin.spice): a view's netlist of bias with a threshold offset on
# every finger of the mirror bank, proportional to the finger's position
# along its row.
#
#   tclsh gradient.tcl -netlist VIEW.spice -out FILE [-fingers fingers.txt] [-pattern pattern.tcl]
#
# Positions: -fingers is the layout check's finger list (scripts/layout_check.tcl:
# instance, device found by its drain net, x as drawn); without it the intended
# order of pattern.tcl at the nominal pitch (pre-layout). The finger instance
# X<name> of the netlist (the hand-written one, or Magic's hierarchical C
# extraction, where each finger is a call of its device cell) gets its gate
# through a source
#     V<name> <gate>_<name> <gate> dc {s*grad*1e-3*(x - xc)} ac {s*gac*1e-3*(x - xc)}
# s = -1 for NMOS (a higher threshold: less gate drive), +1 for PMOS; xc: the
# middle of the row; grad, gac in mV per um (.param, 0 here; the benches set
# them). A linear threshold gradient along the row: a common centroid cancels
# it in every ratio to first order, a finger out of place does not. The source
# is a bench element (an ideal offset that stands for the process gradient);
# the netlist signed off is the view itself, without it.
set here [file dirname [file normalize [info script]]]
array set opt [list -fingers "" -pattern [file join $here layout pattern.tcl]]
foreach {k v} $argv { set opt($k) $v }
foreach k {-netlist -out} { if {![info exists opt($k)]} { puts stderr "gradient: missing $k"; exit 2 } }
source $opt(-pattern)
# the pitch of the layout's rows (layout/bias.tcl: finger width l + 0.68 plus
# 0.52): the positions of the intended order before there is a layout
set pitch_pre 5.2

proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }

# fingers: name -> {array x}
set fx [dict create]
if {$opt(-fingers) ne ""} {
    foreach l [split [slurp $opt(-fingers)] \n] {
        if {[lindex $l 0] ne "finger"} continue
        lassign $l - key pos inst d x
        dict set fx $inst [list $key $x]
    }
} else {
    dict for {key spec} $bank_arrays {
        set n [dict create]
        set i 0
        foreach d $bank_pattern {
            dict incr n $d
            dict set fx $key$d[dict get $n $d] [list $key [expr {$i * $pitch_pre}]]
            incr i
        }
    }
}
# row centres
set lo [dict create]; set hi [dict create]
dict for {inst v} $fx {
    lassign $v key x
    if {![dict exists $lo $key] || $x < [dict get $lo $key]} { dict set lo $key $x }
    if {![dict exists $hi $key] || $x > [dict get $hi $key]} { dict set hi $key $x }
}

set text [slurp $opt(-netlist)]
regsub -all {\n\+} $text { } text
# subcircuit ports (the C view's device cells) and the gate port of each: the
# second node of the kit MOS inside it (d g s b)
set ports [dict create]; set gport [dict create]; set cur ""
foreach l [split $text \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[string tolower [lindex $w 0]] eq ".subckt"} { set cur [lindex $w 1]; dict set ports $cur [lrange $w 2 end]; continue }
    if {[string tolower [lindex $w 0]] eq ".ends"} { set cur ""; continue }
    if {$cur ne "" && [lsearch -regexp $w {^sg13_hv_[np]mos$}] >= 0 && [string match -nocase x* [lindex $w 0]]} {
        dict set gport $cur [lindex $w 2]
    }
}
set out {}
set done 0
foreach l [split $text \n] {
    set w [regexp -all -inline {\S+} $l]
    set name [string range [lindex $w 0] 1 end]
    if {![string match -nocase x* [lindex $w 0]] || ![dict exists $fx $name]} { lappend out $l; continue }
    lassign [dict get $fx $name] key x
    set model [dict get $bank_arrays $key model]
    set s [expr {[string match *nmos $model] ? -1 : 1}]
    set dx [format %.4f [expr {$x - ([dict get $lo $key] + [dict get $hi $key]) / 2.0}]]
    # the gate's position on the line: a kit MOS call (d g s b model ...) or a
    # call of a device cell (its gate port)
    set k [lsearch -regexp $w {^sg13_hv_[np]mos$}]
    if {$k >= 0} {
        set gi 2
    } else {
        set def [lindex $w end]
        if {![dict exists $gport $def]} { puts stderr "gradient: no gate port for $name ($def)"; exit 1 }
        set gi [expr {1 + [lsearch -exact [dict get $ports $def] [dict get $gport $def]]}]
    }
    set g [lindex $w $gi]
    lset w $gi ${g}_$name
    lappend out [join $w " "]
    lappend out "V$name ${g}_$name $g dc {$s*grad*1e-3*($dx)} ac {$s*gac*1e-3*($dx)}"
    incr done
}
if {$done != [dict size $fx]} { puts stderr "gradient: $done of [dict size $fx] fingers found in $opt(-netlist)"; exit 1 }
set f [open $opt(-out) w]
puts $f "* gradient view written by blocks/bias/gradient.tcl from [file tail $opt(-netlist)][expr {$opt(-fingers) ne {} ? " and [file tail $opt(-fingers)]" : { and pattern.tcl}}]; do not edit"
puts $f ".param grad=0 gac=0"
puts $f [join $out \n]
close $f
puts "gradient: $opt(-out) ($done fingers)"
