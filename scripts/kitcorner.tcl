# kitcorner.tcl: what a bench must report when it ran at a corner (sourced).
# Reads the kit's corner libraries (parsing only) for the parameters that
# spec/meta.inc makes every bench read back, so the checker can hold each run
# against spec/corners.tcl: the library sections actually loaded, temperature
# and supply.
#
#   kit_models_dir                      -> $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
#   kit_expected_meta MODELS CORNERDICT -> dict meta_mos {n p} meta_res r meta_cap c meta_temp t meta_vdd v
#   kit_meta_mismatch GOT WANT          -> "" or the first difference, as text

# the parameters each library section sets to a value of its own (meta.inc reads them)
set kit_fingerprint {
    mos {cornerMOShv.lib {sg13g2_hv_nmos_dphibo sg13g2_hv_pmos_dphibo} 1}
    res {cornerRES.lib   {rsh_rppd} 1}
    cap {cornerCAP.lib   {cap_carea} 1e15}
}

proc kit_models_dir {} {
    # PDK_ROOT unset or empty means /opt/pdk, as everywhere else (kit.tcl)
    set r [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $r ihp-sg13g2 libs.tech ngspice models]
}

# .param values of one .LIB section (plain numbers or products of numbers)
proc kit_section_params {file section} {
    # cached: a run holds every view and corner against the same few sections
    if {[info exists ::kit_section_cache([list $file $section])]} { return $::kit_section_cache([list $file $section]) }
    set f [open $file]; set text [read $f]; close $f
    set in 0
    set d [dict create]
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $l -> name]} { set in [string equal -nocase $name $section]; continue }
        if {[regexp -nocase {^\.endl} $l]} { set in 0; continue }
        if {$in && [regexp -nocase {^\.param\s+(\w+)\s*=\s*([-+0-9.eE*/]+)\s*$} $l -> k v]} {
            dict set d $k [expr $v]
        }
    }
    if {[dict size $d] == 0} { error "kitcorner: no section $section in $file" }
    set ::kit_section_cache([list $file $section]) $d
    return $d
}

proc kit_expected_meta {models c} {
    set want [dict create meta_temp [dict get $c temp] meta_vdd [dict get $c vdd]]
    foreach {kind spec} $::kit_fingerprint {
        lassign $spec file params scale
        set p [kit_section_params [file join $models $file] [dict get $c $kind]]
        set vals {}
        foreach k $params { lappend vals [expr {[dict get $p $k] * $scale}] }
        dict set want meta_$kind $vals
    }
    return $want
}

# Temperature to 0.05 K, supply to 1 mV, library fingerprints to 1e-4 relative.
proc kit_meta_mismatch {got want} {
    set tol {meta_temp 0.05 meta_vdd 1e-3}
    dict for {k w} $want {
        if {![dict exists $got $k]} { return "no $k line" }
        set g [dict get $got $k]
        if {[llength $g] != [llength $w]} { return "$k is {$g}, want {$w}" }
        foreach gi $g wi $w {
            if {![string is double -strict $gi]} { return "$k is {$g}, want {$w}" }
            set t [expr {[dict exists $tol $k] ? [dict get $tol $k] : 1e-4 * abs($wi)}]
            if {abs($gi - $wi) > $t} { return "$k is {$g}, want {$w}" }
        }
    }
    return ""
}
