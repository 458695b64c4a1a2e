# release.tcl: a release is cut only while the not-yet-met list holds nothing
# but rows shown out of reach (each with its best figure, the analysis and
# three recorded attempts). Refuses, naming every other entry.
#   tclsh release.tcl [-notmet spec/not-yet-met.txt]
# Exit 0: a release may be cut; 1: refused.
set here [file dirname [file normalize [info script]]]
source [file join $here notmet.tcl]
array set opt [list -notmet [file join $here .. spec not-yet-met.txt]]
foreach {k v} $argv { set opt($k) $v }
set block {}
set oor {}
foreach e [notmet_read $opt(-notmet)] {
    lassign $e name text kind
    if {$kind eq "out-of-reach"} {
        set lack [notmet_oor_ok $text]
        if {$lack eq ""} { lappend oor $name; continue }
        lappend block "$name: marked out of reach without $lack"
        continue
    }
    lappend block "$name: [string range $text 0 90]"
}
if {[llength $block]} {
    puts "release REFUSED: the not-yet-met list holds [llength $block] row(s) that are neither met nor shown out of reach:"
    foreach b $block { puts "  $b" }
    exit 1
}
puts "release: allowed; the list holds [expr {[llength $oor] ? "only rows shown out of reach: [join $oor {, }]" : {nothing}}]"
exit 0
