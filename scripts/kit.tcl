# kit.tcl: the one list of what the flow needs from the kit, and whether
# $PDK_ROOT/ihp-sg13g2 holds it. A kit that is there but incomplete is no kit:
# a step must say nokit and name the missing file, not fail later in a tool.
#
#   source scripts/kit.tcl: kit_root   -> $PDK_ROOT/ihp-sg13g2 (PDK_ROOT default /opt/pdk)
#                           kit_missing -> the missing paths of kit_needs (relative to
#                                          kit_root), or {ihp-sg13g2} when there is no folder
#                           kit_nokit   -> "" or the one nokit line a step prints before exit 2
#   tclsh scripts/kit.tcl:  one line, "kit: ..." and exit 0, or "nokit: ..." and exit 2
#
# The list: every kit file that mk/*.mk, scripts/*.tcl and the benches name, and
# what those load in turn by a fixed name: the libraries the corner sections
# include (not the *_stat ones: no bench loads a *_stat section), the OSDI files of
# .spiceinit, the tech parts and generator scripts the magicrc loads, the deck
# each KLayout runner runs (its rule_decks/ are the runner's own business).
set kit_needs {}
foreach {dir files} {
    libs.tech/ngspice {
        .spiceinit
    }
    libs.tech/ngspice/models {
        cornerMOShv.lib cornerRES.lib cornerCAP.lib
        sg13g2_moshv_mod.lib sg13g2_moshv_mod_mismatch.lib sg13g2_moshv_mismatch.lib
        sg13g2_moshv_parm.lib sg13g2_svaricaphv_mod.lib sg13g2_svaricaphv_mod_mismatch.lib
        resistors_mod.lib resistors_mod_mismatch.lib
        capacitors_mod.lib capacitors_mod_mismatch.lib
    }
    libs.tech/ngspice/osdi {
        psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi
    }
    libs.tech/magic {
        ihp-sg13g2.magicrc ihp-sg13g2.tech
        ihp-sg13g2-cifout.tech ihp-sg13g2-cifin.tech ihp-sg13g2-drc.tech ihp-sg13g2-extract.tech
        ihp-sg13g2.tcl ihp-sg13g2-util.tcl ihp-sg13g2-misc.tcl ihp-sg13g2-via.tcl
        ihp-sg13g2-fet.tcl ihp-sg13g2-cap.tcl ihp-sg13g2-res.tcl ihp-sg13g2-bjt.tcl
        ihp-sg13g2-dio.tcl ihp-sg13g2-fix.tcl ihp-sg13g2-var.tcl ihp-sg13g2-ind.tcl
        ihp-sg13g2-pad.tcl
    }
    libs.tech/klayout/tech/drc {
        run_drc.py ihp-sg13g2.drc
    }
    libs.tech/klayout/tech/lvs {
        run_lvs.py sg13g2.lvs
    }
    libs.tech/netgen {
        ihp-sg13g2_setup.tcl
    }
} {
    foreach f $files { lappend kit_needs $dir/$f }
}

proc kit_root {} {
    # an empty PDK_ROOT counts as unset, as in .ci/setup's ${PDK_ROOT:-/opt/pdk}
    set pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { set pdk_root $::env(PDK_ROOT) }
    return [file join $pdk_root ihp-sg13g2]
}

proc kit_missing {} {
    set root [kit_root]
    if {![file isdirectory $root]} { return [list ihp-sg13g2] }
    set missing {}
    foreach f $::kit_needs {
        if {![file isfile [file join $root $f]]} { lappend missing $f }
    }
    return $missing
}

# the one line every step prints for a missing kit, or "" when the kit is whole
proc kit_nokit {} {
    set missing [kit_missing]
    if {$missing eq "ihp-sg13g2"} { return "nokit: [kit_root] not found" }
    if {[llength $missing]} { return "nokit: [kit_root]: missing [join $missing {, }]" }
    return ""
}

# run as a script (not sourced): say which, in one line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set why [kit_nokit]
    if {$why ne ""} { puts $why; exit 2 }
    puts "kit: [kit_root] holds what the flow needs ([llength $kit_needs] files)"
    exit 0
}
