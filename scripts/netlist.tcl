# netlist.tcl: the sizes of a hand-written netlist's devices (sourced by the
# blocks' hand analyses).
#   spice_si VALUE      -> a number from a SPICE value with its SI suffix (2u, 1.5p, 3meg)
#   netlist_sizes FILE  -> dict: instance name without its X -> dict of its key=value
#                          parameters (w, l, ng, m ...) as numbers
proc spice_si {x} {
    set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $x -> num sfx]} {
        if {$sfx eq ""} { return $num }
        return [expr {$num * [dict get $mult [string tolower $sfx]]}]
    }
    error "not a number: $x"
}
proc netlist_sizes {file} {
    set f [open $file]; set text [read $f]; close $f
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set p [dict create]
        foreach tok $rest { if {[regexp {^(\w+)=(\S+)$} $tok -> k v]} { dict set p $k [spice_si $v] } }
        dict set sizes $name $p
    }
    return $sizes
}
