#!/usr/bin/env tclsh
# kit_magic.tcl KITMAGIC OUTDIR
# Makes a run-time copy of the kit's libs.tech/magic with one cifout patch.
# Why: the kit's GDS rule for EXTBlock (111/0) around rppd/rhigh,
#   "bloat-all pres,xres,nres (*poly)/a", writes no shapes with magic 8.3.629
# (bloat-all yields nothing here). The KLayout LVS deck finds a poly resistor
# only under EXTBlock (polyres_mk = PolyRes AND EXTBlock), so the resistor
# silently vanished from LVS. The patch takes the resistor body, extends it
# over the generator's poly heads (0.43 um past the body, contact included) and
# grows it 0.18 um as before: EXTBlock encloses all the resistor's GatPoly by
# 0.18 um (DRC rule Rppd.d). The kit is never touched; the copy lives in runs/.
lassign $argv src out
if {$src eq "" || $out eq ""} { puts stderr "usage: kit_magic.tcl KITMAGIC OUTDIR"; exit 2 }
foreach f {ihp-sg13g2.magicrc ihp-sg13g2.tech ihp-sg13g2-cifout.tech} {
    if {![file isfile [file join $src $f]]} { puts "nokit: $src: missing $f"; exit 2 }
}
file delete -force $out
file mkdir [file dirname $out]
file copy $src $out

set cif [file join $out ihp-sg13g2-cifout.tech]
set f [open $cif r]; set lines [split [read $f] \n]; close $f
set old {bloat-all pres,xres,nres (*poly)/a}
set new {bloat-or pres,xres,nres * 0 *poly 430}
set inblk 0; set hits 0; set res {}
foreach l $lines {
    # patch only the EXTBLOCK output layer (gdsii style), not the drc style templayers
    if {[regexp {^\s*layer\s+EXTBLOCK\M} $l]} { set inblk 1 }
    if {$inblk && [string trim $l] eq $old} {
        # magic tech files take no trailing comments: note on its own line
        lappend res "\t# patched by scripts/kit_magic.tcl: was $old"
        set l "\t$new"
        incr hits; set inblk 0
    }
    lappend res $l
}
if {$hits != 1} { puts stderr "kit_magic: EXTBLOCK rule found $hits times, expected 1 (kit changed?)"; exit 1 }
set f [open $cif w]; puts -nonewline $f [join $res \n]; close $f
# the copy keeps the kit's old mtimes; stamp the rc file so make sees it as new
file mtime [file join $out ihp-sg13g2.magicrc] [clock seconds]
puts "kit_magic: $out (EXTBLOCK rule patched)"
