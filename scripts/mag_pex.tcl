# mag_pex.tcl: Magic batch script, run in a folder holding copies of the
# cell's .mag files. env(CELL) = cell, env(PEX) = c | rc | lvs.
#   c   : C-only extraction -> CELL_c.spice (hierarchical, device cells as
#         subckts; with env(MERGE) = 1 flat, the fingers merged)
#   rc  : R+C on a flattened copy renamed back to CELL -> CELL_rc.spice
#         (hierarchical extresist left a finger floating: flatten first)
#   lvs : no parasitics -> CELL_lvs.spice (for netgen)
# ext2spice writes the top as ".subckt CELL" with the ports in label index order.
set cell $env(CELL)
set mode $env(PEX)
load $cell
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
        extract all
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
