# notmet.tcl: the one reader of the not-yet-met list (spec/not-yet-met.txt),
# for each block's check, the list test, the release gate and the CI log.
# Sourced.
# An entry is a line "<name> <text>": a spec row <cell>.<row> (a miss, binding
# or stretch), a brief item id of spec/brief.tcl (not built), or a row marked
# out of reach:
#   <cell>.<row> out-of-reach best <figure> | analysis <why> | attempt <what, figure> | attempt ... | attempt ...
# Group headers are comment lines "# == <group> ==" (printed by CI); a header
# may say more after its group's name: "not built (issues 15 to 18)".
#   notmet_read FILE -> list of {name text kind group}, kind: entry |
#     out-of-reach, group: the header the entry stands under ("" before any)
#   notmet_headers FILE -> list of {group header}, in the file's order
#   notmet_groups: the four groups, in their order
#   notmet_oor_ok TEXT -> "" when an out-of-reach record is whole, else what it lacks
set notmet_groups {{binding misses} {stretch misses} {not built} {out of reach}}
proc notmet_parse {file} {
    set entries {}; set headers {}
    set group ""
    set f [open $file]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {[regexp {^#\s*==\s*(.*?)\s*==} $line -> g]} {
            set group $g
            foreach n $::notmet_groups { if {[string match "$n*" $g]} { set group $n } }
            lappend headers [list $group $g]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set name [lindex [split $line] 0]
        set text [string trim [string range $line [string length $name] end]]
        lappend entries [list $name $text [expr {[string match "out-of-reach*" $text] ? "out-of-reach" : "entry"}] $group]
    }
    close $f
    return [list $entries $headers]
}
proc notmet_read {file} { lindex [notmet_parse $file] 0 }
proc notmet_headers {file} { lindex [notmet_parse $file] 1 }
proc notmet_oor_ok {text} {
    set parts [lmap p [split [string range $text [string length out-of-reach] end] |] {string trim $p}]
    set best 0; set analysis 0; set attempts 0
    foreach p $parts {
        if {[regexp {^best\s+\S} $p]} { set best 1 }
        if {[regexp {^analysis\s+\S} $p]} { set analysis 1 }
        if {[regexp {^attempt\s+\S.*[0-9]} $p]} { incr attempts }
    }
    set lack {}
    if {!$best} { lappend lack "its best figure" }
    if {!$analysis} { lappend lack "the analysis" }
    if {$attempts < 3} { lappend lack "three recorded attempts, each with its figure (has $attempts)" }
    return [join $lack ", "]
}
