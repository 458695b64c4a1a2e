# mag_pex.tcl: Magic batch script, run in a folder holding copies of the
# cell's .mag files. env(CELL) = cell, env(PEX) = c | rc | lvs.
#   c   : C-only extraction -> CELL_c.spice (hierarchical, device cells as
#         subckts; with env(MERGE) = 1 flat, the fingers merged)
#   rc  : R+C on a flattened copy renamed back to CELL -> CELL_rc.spice
#         (hierarchical extresist left a finger floating: flatten first)
#   lvs : no parasitics -> CELL_lvs.spice (for netgen)
# env(PEX_CORNER) = hrhc | lrhc | hrlc | lrlc (c and rc; unset or empty: the
# nominal style): the kit's interconnect corner, extract style ngspice(<corner>)
# (high/low wire and via R, high/low wire C). Magic keeps the old style without
# an error on a name it does not know, so the style in force is checked.
# ext2spice writes the top as ".subckt CELL" with the ports in label index order.
set cell $env(CELL)
set mode $env(PEX)
load $cell

# the nominal style is the tech file's first, in force at load: not reloaded
# (a reload of ngspice() moves lumped C between the subnodes of an R+C net;
# per-net totals unchanged)
set corner [expr {[info exists env(PEX_CORNER)] ? $env(PEX_CORNER) : ""}]
proc pex_style {corner} {
    if {$corner eq ""} return
    extract style ngspice($corner)
    if {[extract list style] ne "ngspice($corner)"} {
        puts stderr "mag_pex: extract style ngspice($corner) not taken (styles: [extract listall style])"
        exit 1
    }
}

# Magic issue 557: ext2spice lvs turns hierarchy on. Measured here (8.3.629):
# the hierarchical writer drops the substrate capacitance of every net of a
# subcell whose subtree holds no device (a wire-only cell; its coupling
# capacitance stays), and "ext2spice hierarchy off" would flatten the netlist
# that bias's gradient view reads by instance. On obuf, ota2 and both bias
# layouts every subcell holds a device and the per-net totals of the two
# settings agree to 0.001 fF; a wire-only subcell stops the C view here instead.
# ext_walk CELL MEMO: {1 if CELL's subtree holds a device, the device-less cells
# below it}, read from the .ext files extract all wrote here
proc ext_walk {cell memov} {
    upvar $memov memo
    if {[dict exists $memo $cell]} { return [dict get $memo $cell] }
    set f [open $cell.ext]; set dev 0; set uses {}
    foreach l [split [read $f] \n] {
        if {![regexp {^(\S+)\s+(\S+)} $l -> k a]} continue
        if {$k in {device fet}} { set dev 1 }
        if {$k eq "use"} { lappend uses $a }
    }
    close $f
    set bad {}
    foreach u [lsort -unique $uses] {
        lassign [ext_walk $u memo] d b
        if {$d} { set dev 1 } else { lappend bad $u }
        lappend bad {*}$b
    }
    dict set memo $cell [list $dev [lsort -unique $bad]]
    return [dict get $memo $cell]
}

switch -- $mode {
    c {
        # env(MERGE) = 1: flat, and the fingers of one device merged into one
        # instance with m (ext2spice merge). A block whose benches need no
        # finger apart asks for it: obuf's 241 finger instances simulated 4x
        # slower than the 63 merged ones (loop at tt: GBW, PM, gain margin within
        # 0.1 % / 0.2 deg / 0.1 dB of the hierarchical view). bias keeps its
        # fingers apart: its gradient view offsets each finger.
        set merge [expr {[info exists env(MERGE)] && $env(MERGE)}]
        if {$merge} {
            flatten ${cell}_flat
            load ${cell}_flat
            cellname delete $cell
            cellname rename ${cell}_flat $cell
        }
        pex_style $corner
        extract all
        if {!$merge} {
            set memo {}
            lassign [ext_walk $cell memo] - bad
            if {[llength $bad]} {
                puts stderr "mag_pex: subcells with no device (Magic issue 557: their nets' substrate C would be dropped): $bad"
                exit 1
            }
        }
        ext2spice lvs
        ext2spice cthresh 0
        if {$merge} { ext2spice merge aggressive }
        ext2spice -o ${cell}_c.spice
    }
    rc {
        flatten ${cell}_flat
        load ${cell}_flat
        cellname delete $cell
        cellname rename ${cell}_flat $cell
        pex_style $corner
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o ${cell}_rc.spice
    }
    lvs {
        extract all
        ext2spice lvs
        ext2spice -o ${cell}_lvs.spice
    }
    default { puts stderr "mag_pex: unknown PEX=$mode"; exit 1 }
}
quit -noprompt
