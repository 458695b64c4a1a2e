# pex_check.tcl: is a post-layout view an extraction of the layout?
#
#   tclsh pex_check.tcl CELL VIEW=FILE ...      (c views: VIEW c..., R+C: rc...)
#   source pex_check.tcl; pex_view_why FILE CELL KIND  -> "" or why not
#
# A post-layout figure taken from the hand-written netlist says nothing about
# the layout, and the benches cannot tell: the view must carry what only the
# layout has. Each view must hold
#   - the top cell, .subckt CELL;
#   - wiring capacitance: capacitors with a value (not a device) summing to
#     more than 0, on every pin's net (a pin is drawn metal: it has area to the
#     substrate; in an R+C view a net's pieces are NET.<n>);
#   - its MOS devices with their drawn diffusion (ad, as, pd, ps: the
#     extractor measures them; a hand-written netlist gives none);
#   - for an R+C view (KIND rc), wire resistors (resistors with a value).
# Prints one line a view ("pex_check: c ok: ..." or "pex_check: c is not an
# extraction: ..."). Exit 0 when every view is one, 1 when one is not, 2 on
# bad input (a missing file).

# a SPICE value with its scale suffix, in farads or ohms; "" when not a number
proc pex_value {s} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?} $s -> n sfx]} { return "" }
    set m [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$n * [dict get $m [string tolower $sfx]]}]
}
# "" when FILE is an extraction of CELL (KIND c or rc), else why not
proc pex_view_why {file cell kind} {
    if {![file isfile $file]} { return "no file $file" }
    set f [open $file]; set text [read $f]; close $f
    # continuation lines joined
    set lines {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]"; continue }
        lappend lines $l
    }
    set pins {}; set intop 0; set ctot 0.0; set ncap 0; set nres 0; set nmos 0; set bare {}
    set capnet [dict create]
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set intop [expr {[lindex $w 1] eq $cell}]; if {$intop} { set pins [lrange $w 2 end] }; continue }
        if {$k eq ".ends"} { set intop 0; continue }
        switch -glob -- $k {
            c* {
                # a parasitic capacitor: C name n1 n2 value (a device has a model)
                if {[llength $w] >= 4 && [set v [pex_value [lindex $w 3]]] ne "" && [string first = [lindex $w 3]] < 0} {
                    incr ncap
                    set ctot [expr {$ctot + $v}]
                    if {$intop && $v > 0} {
                        foreach n [lrange $w 1 2] { dict set capnet [lindex [split $n .] 0] 1 }
                    }
                }
            }
            r* {
                if {[llength $w] >= 4 && [pex_value [lindex $w 3]] ne "" && [string first = [lindex $w 3]] < 0} { incr nres }
            }
            x* {
                set kv [lsearch -all -inline $w *=*]
                set model [lindex $w [expr {[llength $w] - [llength $kv] - 1}]]
                if {[string match sg13_*mos $model]} {
                    incr nmos
                    foreach p {ad as pd ps} {
                        if {[lsearch -glob $kv "$p=*"] < 0} { lappend bare [lindex $w 0]; break }
                    }
                }
            }
        }
    }
    set why {}
    if {![llength $pins]} { return "no .subckt $cell in it" }
    if {$ncap == 0 || $ctot <= 0} {
        lappend why "no wiring capacitance ($ncap capacitors, [format %.4g [expr {$ctot * 1e15}]] fF)"
    } else {
        set nocap [lmap p $pins {expr {[dict exists $capnet $p] ? [continue] : $p}}]
        if {[llength $nocap]} { lappend why "no capacitance on the pin nets [join $nocap {, }] (drawn metal has area to the substrate)" }
    }
    if {$nmos == 0} { lappend why "no MOS device" }
    if {[llength $bare]} {
        lappend why "[llength $bare] of $nmos MOS devices without their drawn diffusion (ad, as, pd, ps), e.g. [lindex $bare 0]: the hand-written netlist's devices"
    }
    if {$kind eq "rc" && $nres == 0} { lappend why "no wire resistors in an R+C view" }
    if {[llength $why]} { return [join $why "; "] }
    set ::pex_summary "$ncap capacitors, [format %.1f [expr {$ctot * 1e15}]] fF, every pin's net with capacitance, $nmos MOS devices with drawn diffusion[expr {$kind eq {rc} ? ", $nres wire resistors" : {}}]"
    return ""
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: pex_check.tcl CELL VIEW=FILE ..."; exit 2 }
    set cell [lindex $argv 0]
    set fail 0
    foreach vf [lrange $argv 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $vf -> view fn]} { puts stderr "pex_check: '$vf' is not VIEW=FILE"; exit 2 }
        if {![file isfile $fn]} { puts "pex_check: $view: no file $fn"; exit 2 }
        set kind [expr {[string match rc* $view] ? "rc" : "c"}]
        set why [pex_view_why $fn $cell $kind]
        if {$why eq ""} {
            puts "pex_check: $view ok: $::pex_summary"
        } else {
            puts "pex_check: $view ($fn) is not an extraction: $why"
            set fail 1
        }
    }
    exit $fail
}
