# lint_netlist.tcl: a signed-off block holds only instances of the kit devices.
#   tclsh lint_netlist.tcl FILE [CELL]        (CELL defaults to FILE's root name)
# Lints the body of ".subckt CELL" and of every subcircuit of the same file it
# calls, recursively. Any element other than an X instance of a kit device or of
# such a subcircuit (V, I, E, G, F, H, B, S, W, R, C, L, ...: ideal, behavioural
# or switch parts) fails, and so does any dot-card but .param (a .model or an
# .include could bring one in). Lines outside the block (a bench's sources)
# are not the block's business and pass. Exit 1 on a finding or no instance.
set allowed {sg13_hv_nmos sg13_hv_pmos cap_cmim rppd}
lassign $argv file cell
if {$cell eq ""} { set cell [file rootname [file tail $file]] }
set f [open $file]; set text [read $f]; close $f
regsub -all {\n\+} $text { } text

# subcircuit bodies by name (lower case: SPICE names are case-blind)
set body [dict create]
set cur ""
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] in {* $}} continue
    set w0 [string tolower [lindex $line 0]]
    if {$w0 eq ".subckt"} { set cur [string tolower [lindex $line 1]]; dict set body $cur {}; continue }
    if {$w0 eq ".ends"} { set cur ""; continue }
    if {$cur ne ""} { dict lappend body $cur $line }
}
if {![dict exists $body [string tolower $cell]]} {
    puts "lint: [file tail $file]: no .subckt $cell"
    exit 1
}

set bad 0
set n 0
set todo [list [string tolower $cell]]
set seen {}
while {[llength $todo]} {
    set sc [lindex $todo 0]
    set todo [lrange $todo 1 end]
    if {$sc in $seen} continue
    lappend seen $sc
    foreach line [dict get $body $sc] {
        set kind [string toupper [string index $line 0]]
        if {$kind eq "."} {
            if {[string tolower [lindex $line 0]] ne ".param"} { puts "lint: $sc: dot-card not allowed in a block: $line"; incr bad }
            continue
        }
        if {$kind ne "X"} { puts "lint: $sc: not a kit device: $line"; incr bad; continue }
        set model ""
        foreach tok [lrange $line 1 end] {
            if {[string first = $tok] >= 0} break
            set model [string tolower $tok]
        }
        if {$model in $allowed} { incr n; continue }
        if {[dict exists $body $model]} { lappend todo $model; continue }
        puts "lint: $sc: unknown subcircuit $model: $line"
        incr bad
    }
}
puts "lint: [file tail $file] $cell: $n kit devices, $bad not allowed"
exit [expr {$bad || $n == 0 ? 1 : 0}]
