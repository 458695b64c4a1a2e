# layout_check.tcl: Magic batch script (magic -dnull -noconsole -rcfile RC
# layout_check.tcl), run in a folder holding copies of a cell's .mag files.
# Reads the drawn geometry of a mirror bank, not the generator's parameters:
#
#   env CELL     the cell (e.g. bias_ring1)
#   env PATTERN  the intended finger order and the arrays (a block's pattern.tcl:
#                bank_pattern, bank_arrays {KEY {model .. rail .. gate .. drains {LETTER net ..}}})
#   env RINGS    guard rings expected round each array (1 or 2)
#   env OUT      the report (default lcheck.txt); env FINGERS: the finger list
#                (default fingers.txt), one line a finger for the gradient bench
#
# 1. Fingers: Magic extracts the cell (hierarchical, as for LVS). Every instance
#    of a MOS device cell whose gate is on an array's gate net, or whose every
#    terminal is on the array's rail (a dummy), is a finger; the fingers on the
#    row of the gate-net ones, sorted by x, give the order found. A finger's
#    device is the net its drain reaches (the terminal that is not on the rail):
#    the array's drains dict maps it to a letter, every terminal on the rail is
#    X. Compared with the intended order position by position, dummies included.
# 2. Rings: the cell is flattened and its tie diffusion (P+: hvpsubdiff and its
#    contacts, N+: hvnsubdiff and its contacts) read back as rectangles. Each
#    connected piece that surrounds an array's gates is a ring. A ring is closed
#    when a flood of the space it leaves inside its box, started at the gates,
#    cannot reach the box's border (a cut, or a piece of the other implant,
#    lets it out: the flooded cells within a ring width of the border are the
#    gap, reported with its place; a bridge of one grid step still closes it,
#    its width is DRC's business); its taps
#    (contacts to Metal1) are counted per side and no stretch of a side may go
#    tap_max without one; its Metal1 must be the rail of its polarity (P+ VSS,
#    N+ VDD, by Magic's node name at a tap). The polarity of the well (P+ round
#    NMOS, N+ round PMOS) must be the innermost ring.
# Writes the report (pattern found vs intended, each ring closed yes/no with
# the gap, taps per side, the rail), "lcheck_problems N", and exits 1 when N > 0.
# Extraction cannot see a missing or open ring: that is why this check exists.

# a tie ring is a low-resistance path to its rail only with taps close together:
# no stretch of a side longer than this without a contact (our rule; the kit's
# latch-up rules LU.d/LU.d1 allow 6 um from a contact, far looser)
set tap_max 1.5

set cell $env(CELL)
source $env(PATTERN)
set nrings [expr {[info exists env(RINGS)] ? $env(RINGS) : 1}]
set out [expr {[info exists env(OUT)] ? $env(OUT) : "lcheck.txt"}]
set fout [expr {[info exists env(FINGERS)] ? $env(FINGERS) : "fingers.txt"}]
set report {}
set problems {}
proc say {line} { lappend ::report $line }
proc problem {line} { lappend ::problems $line; lappend ::report "problem: $line" }
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }

load $cell
# ---- 1. fingers from Magic's extraction ----------------------------------------
extract all
ext2spice lvs
ext2spice -o lc_$cell.spice
# length unit of the .ext files (centimicrons per unit) and instance origins
set ext [slurp $cell.ext]
regexp -line {^scale \S+ \S+ (\S+)} $ext -> lscale
set um [expr {$lscale / 100.0}]
set inst [dict create]
foreach {- def id x y} [regexp -all -inline -line {^use (\S+) (\S+) 1 0 (-?\d+) 0 1 (-?\d+)} $ext] {
    dict set inst $id [list $def [expr {$x * $um}] [expr {$y * $um}]]
}
# the gate terminal of each device cell (its .ext device line: substrate, then
# the gate node, then the source/drain nodes)
proc gate_of {def} {
    if {![file exists $def.ext]} { return "" }
    set t [slurp $def.ext]
    if {![regexp -line {^device msubckt \S+ -?\d+ -?\d+ -?\d+ -?\d+ (?:\S+=\S+ )*"[^"]*" "([^"]+)"} $t -> g]} { return "" }
    if {[llength [regexp -all -line -inline {^device } $t]] != 1} { return "" }
    return $g
}
# ports of each subcircuit and the nets of each top-level call
set sp [slurp lc_$cell.spice]
regsub -all {\n\+} $sp { } sp
set ports [dict create]; set calls [dict create]; set intop 0
foreach l [split $sp \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[string tolower [lindex $w 0]] eq ".subckt"} {
        dict set ports [lindex $w 1] [lrange $w 2 end]
        set intop [expr {[lindex $w 1] eq $cell}]
        continue
    }
    if {$intop && [string match X* [lindex $w 0]]} {
        dict set calls [string range [lindex $w 0] 1 end] [list [lindex $w end] [lrange $w 1 end-1]]
    }
}
set fingerlines {}
set rowbox [dict create]
dict for {key spec} $bank_arrays {
    set model [dict get $spec model]; set rail [dict get $spec rail]; set gnet [dict get $spec gate]
    set letter [dict create]
    dict for {d net} [dict get $spec drains] { dict set letter $net $d }
    # candidate fingers: device cells of the array's model
    set cand {}
    dict for {id c} $calls {
        lassign $c def nets
        if {![string match ${model}_* $def] || ![dict exists $inst $id]} continue
        set g [gate_of $def]
        if {$g eq ""} continue
        set pn [dict get $ports $def]
        set gi [lsearch -exact $pn $g]
        if {$gi < 0} continue
        set gate [lindex $nets $gi]
        # source/drain: the device's two other terminals (not gate, not bulk)
        set t [slurp $def.ext]
        regexp -line {^device msubckt (.*)$} $t -> dline
        set sd {}
        foreach {- n} [regexp -all -inline {"([^"]+)" \d+ \S+} $dline] { if {$n ne $g} { lappend sd $n } }
        set sdnets [lmap n $sd { lindex $nets [lsearch -exact $pn $n] }]
        if {[llength $sdnets] != 2} continue
        set allrail [expr {$gate eq $rail && [lindex $sdnets 0] eq $rail && [lindex $sdnets 1] eq $rail}]
        if {$gate ne $gnet && !$allrail} continue
        lassign [dict get $inst $id] - x y
        lappend cand [list $id $x $y $gate $sdnets]
    }
    # the row: the y of the gate-net fingers
    set ys [lsort -unique [lmap c $cand { if {[lindex $c 3] ne $gnet} continue; format %.2f [lindex $c 2] }]]
    if {[llength $ys] != 1} {
        problem "array $key: gate-net fingers on [llength $ys] rows ([join $ys {, }]), expected one row"
        if {![llength $ys]} continue
    }
    set yrow [lindex $ys 0]
    set row [lsort -real -index 1 [lmap c $cand { if {abs([lindex $c 2] - $yrow) > 0.01} continue; set c }]]
    set found {}
    set i 0
    foreach c $row {
        lassign $c id x y gate sdnets
        set other [lsearch -all -inline -not -exact $sdnets $rail]
        if {[llength $other] == 0} {
            set d [expr {$gate eq $rail ? "X" : "?"}]; set dn $rail
        } elseif {[llength $other] == 1 && [dict exists $letter [lindex $other 0]]} {
            set dn [lindex $other 0]; set d [dict get $letter $dn]
        } else {
            set dn [join $other /]; set d "?"
        }
        lappend found $d
        lappend fingerlines [format "finger %s %d %s %s %.3f %.3f %s" $key $i $id $d $x $y $dn]
        incr i
    }
    say "array $key ($model, gate $gnet, rail $rail)"
    say "  intended: [join $bank_pattern { }]"
    say "  found:    [join $found { }]"
    if {$found eq $bank_pattern} {
        say "  pattern: ok ([llength $found] fingers)"
    } else {
        set diffs {}
        for {set k 0} {$k < max([llength $found], [llength $bank_pattern])} {incr k} {
            set a [lindex $bank_pattern $k]; set b [lindex $found $k]
            if {$a ne $b} { lappend diffs "position $k: [expr {$a eq {} ? {nothing} : $a}] intended, [expr {$b eq {} ? {nothing} : $b}] found ([lindex $row $k 0])" }
        }
        problem "array $key pattern differs: [join $diffs {; }]"
    }
    dict set rowbox $key [list [lmap c $row {lindex $c 1}] $yrow $model]
}

# ---- 2. rings from the flattened geometry --------------------------------------
flatten lc_flat
load lc_flat
save lc_flat
source [file join [file dirname [file normalize [info script]]] rings.tcl]
rings_read lc_flat.mag
dict for {key rb} $rowbox {
    lassign $rb xs yrow model
    # the array's gates: transistor tiles on the row between its first and last finger
    set gt [expr {[string match *nmos $model] ? "hvnmos" : "hvpmos"}]
    set g {}
    foreach r [rects_of $gt] {
        lassign $r a b c d
        set cx [expr {($a + $c) / 2}]; set cy [expr {($b + $d) / 2}]
        if {abs($cy - $yrow) < 0.5 && $cx > [lindex $xs 0] - 3 && $cx < [lindex $xs end] + 3} { lappend g $r }
    }
    if {![llength $g]} { problem "array $key: no gates found on its row"; continue }
    rings_check "array $key" $key $model $g $nrings
}
set f [open $fout w]
puts $f "# fingers of $cell as found: finger ARRAY POSITION INSTANCE DEVICE X_UM Y_UM DRAIN_NET"
foreach l $fingerlines { puts $f $l }
close $f
rings_write $out "layout check of $cell (scripts/layout_check.tcl)" lcheck:
exit [expr {[llength $problems] ? 1 : 0}]
