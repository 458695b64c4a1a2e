# header.tcl: the head of every report (report.md, xcheck.md, tstep.md,
# prepost.md): when, from which commit, with which tools and kit, over which
# views and corners, and whether the run was partial.
#
#   report_header TITLE VIEWS CORNERS MISSING -> markdown lines
# MISSING: what the report should have held and did not (empty: complete).

proc header_tool {cmd pattern} {
    if {[catch {exec sh -c "$cmd 2>&1"} out]} { set out $::errorInfo }
    if {[regexp $pattern $out -> v]} { return $v }
    return "not found"
}
set header_top [file normalize [file join [file dirname [info script]] ..]]
proc header_commit {} {
    set top $::header_top
    if {[catch {exec git -C $top rev-parse --short HEAD} c]} { return "no git" }
    # tracked files changed since the commit: the report is not that commit's
    if {![catch {exec git -C $top status --porcelain --untracked-files=no} s] && [string trim $s] ne ""} {
        append c " (with uncommitted changes)"
    }
    return $c
}
proc header_kit {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $root ihp-sg13g2]
    set rel "?"
    catch {
        set f [open [file join $kit CHANGELOG.md]]
        foreach line [split [read $f] \n] { if {[regexp {^## \[(.*)$} $line -> rel]} break }
        close $f
    }
    return "$kit (CHANGELOG: \[$rel)"
}
proc report_header {title views corners missing} {
    set out [list "# $title" ""]
    lappend out "- date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S %Z}]"
    lappend out "- commit: [header_commit]"
    lappend out "- tools: ngspice [header_tool {ngspice -v} {ngspice-(\d+)}], Magic [header_tool {magic --version} {^(\S+)}], KLayout [header_tool {klayout -v} {KLayout (\S+)}], Netgen [header_tool {netgen -batch quit} {Netgen (\S+)}], Tcl [info patchlevel]"
    lappend out "- kit: [header_kit]"
    lappend out "- views: $views"
    lappend out "- corners: $corners"
    if {[llength $missing]} {
        set shown [lrange $missing 0 11]
        lappend out "- partial: missing [join $shown {, }][expr {[llength $missing] > 12 ? " and [expr {[llength $missing] - 12}] more" : ""}]"
    } else {
        lappend out "- complete: every view and corner asked for ran"
    }
    lappend out ""
    return $out
}
