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
#     V<name> <gate>_<name> <gate> dc {s*1e-3*(grad*(x - xc) + gq*(x - xc)^2)}
#                                  ac {s*gac*1e-3*(x - xc)}
# s = -1 for NMOS (a higher threshold: less gate drive), +1 for PMOS; xc: the
# middle of the row; grad, gac in mV per um, gq in mV per um^2 (.param, 0 here;
# the benches set them). A linear threshold gradient along the row: a common
# centroid cancels it in every ratio to first order, a finger out of place does
# not. A quadratic one (a bow about the row's middle) it does not cancel: each
# device moves by its fingers' mean (x - xc)^2, written here as .param q2_<array><device>
# (um^2) for the hand sums of bench/gradlin.spice, with each device's count of
# fingers (.param nf_<array><device>). The leftmost finger of each device (the
# device the layout check found, by its drain) has a second source in series,
# VPR<array><device> (dc 0): gradlin moves it up and down to read that
# finger's gm/Id and curvature from its output pin's current alone. The source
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

# fingers: name -> {array x device} (the device: the layout check's, found by
# the drain net; before layout the pattern's letter)
set fx [dict create]
if {$opt(-fingers) ne ""} {
    foreach l [split [slurp $opt(-fingers)] \n] {
        if {[lindex $l 0] ne "finger"} continue
        lassign $l - key pos inst d x
        dict set fx $inst [list $key $x $d]
    }
} else {
    dict for {key spec} $bank_arrays {
        set n [dict create]
        set i 0
        foreach d $bank_pattern {
            dict incr n $d
            dict set fx $key$d[dict get $n $d] [list $key [expr {$i * $pitch_pre}] $d]
            incr i
        }
    }
}
# the probe finger of each device: its leftmost finger
set probe [dict create]
dict for {inst v} $fx {
    lassign $v key x d
    if {$d eq "X"} continue
    if {![dict exists $probe $key$d] || $x < [lindex [dict get $probe $key$d] 1]} { dict set probe $key$d [list $inst $x] }
}
set probes [dict create]
dict for {dev v} $probe { dict set probes [lindex $v 0] $dev }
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
set m2 [dict create]
foreach l [split $text \n] {
    set w [regexp -all -inline {\S+} $l]
    set name [string range [lindex $w 0] 1 end]
    if {![string match -nocase x* [lindex $w 0]] || ![dict exists $fx $name]} { lappend out $l; continue }
    lassign [dict get $fx $name] key x d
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
    if {[dict exists $probes $name]} {
        # the probe finger: VPR<device> between its gate and the gradient's source
        lset w $gi ${g}_${name}_pr
        lappend out [join $w " "]
        lappend out "VPR[dict get $probes $name] ${g}_${name}_pr ${g}_$name dc 0"
    } else {
        lset w $gi ${g}_$name
        lappend out [join $w " "]
    }
    lappend out "V$name ${g}_$name $g dc {$s*1e-3*(grad*($dx) + gq*($dx)*($dx))} ac {$s*gac*1e-3*($dx)}"
    incr done
    # the second moment of each device's positions (the hand sum of gradlin)
    if {$d ne "X"} { dict lappend m2 $key$d [expr {$dx * $dx}] }
}
if {$done != [dict size $fx]} { puts stderr "gradient: $done of [dict size $fx] fingers found in $opt(-netlist)"; exit 1 }
set f [open $opt(-out) w]
puts $f "* gradient view written by blocks/bias/gradient.tcl from [file tail $opt(-netlist)][expr {$opt(-fingers) ne {} ? " and [file tail $opt(-fingers)]" : { and pattern.tcl}}]; do not edit"
puts $f ".param grad=0 gac=0 gq=0"
# each device's mean (x - xc)^2 over its fingers, um^2: the quadratic profile
# gq (x - xc)^2 moves a device by -gm/Id gq q2 (gradlin's hand sum)
puts $f "* mean (x - xc)^2 of each device's fingers (um^2), for the hand sum of bench/gradlin.spice"
dict for {dev v} $m2 {
    set sum 0.0
    foreach q $v { set sum [expr {$sum + $q}] }
    puts $f [format ".param q2_%s=%.6g nf_%s=%d" $dev [expr {$sum / [llength $v]}] $dev [llength $v]]
}
puts $f [join $out \n]
close $f
puts "gradient: $opt(-out) ($done fingers)"
