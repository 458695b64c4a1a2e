#!/usr/bin/env tclsh
# drc_report.tcl RUNDIR OUT [RULES]
# Reads every KLayout DRC report (*.lyrdb, XML) under RUNDIR and writes OUT:
#   drc_errors N
#   rule_categories N                     (the rules the deck ran: categories declared)
#   rule <name> <count> first <where>     (one line per rule hit)
# N counts each <item> times its <multiplicity>. Exit 1 when N > 0; 2 when no
# report is found or one is not a whole report database (cut short, not XML),
# and when the deck that ran is not the kit's full deck: every rule of RULES
# ("rule <name>" lines: the full deck's categories, scripts/drc_rules.tcl;
# default: $DRC_RULES, which mk/layout.mk exports as the list it writes under
# its run folders, else runs/kit/drc_rules.txt of this repository)
# must be declared in the reports (a deck run with part of it skipped, say
# --no_feol or --table, declares fewer). On exit 2 no OUT is written.
# run_drc.py exits 1 on violations and on its own failures alike, so its exit
# code alone does not tell which.
lassign $argv dir out rulesfile
if {$dir eq "" || $out eq ""} { puts stderr "usage: drc_report.tcl RUNDIR OUT [RULES]"; exit 2 }
if {$rulesfile eq "" && [info exists ::env(DRC_RULES)]} { set rulesfile $::env(DRC_RULES) }
if {$rulesfile eq ""} { set rulesfile [file join [file dirname [file normalize [info script]]] .. runs kit drc_rules.txt] }
file delete $out
# the full deck's rule list: a garbled or empty list is no list
if {![file isfile $rulesfile]} { puts stderr "drc_report: no rule list $rulesfile (the kit's full deck: scripts/drc_rules.tcl)"; exit 2 }
set full {}
set f [open $rulesfile]
foreach l [split [read $f] \n] {
    set l [string trim $l]
    if {$l eq "" || [string index $l 0] eq "#"} continue
    if {![regexp {^rule (\S+)$} $l -> r]} { close $f; puts stderr "drc_report: $rulesfile: line '$l' is not 'rule <name>'"; exit 2 }
    lappend full $r
}
close $f
if {![llength $full]} { puts stderr "drc_report: $rulesfile lists no rule"; exit 2 }
set files [glob -nocomplain -directory $dir *.lyrdb]
if {[llength $files] == 0} { puts stderr "drc_report: no .lyrdb in $dir"; exit 2 }
array set cnt {}; array set where {}
set total 0
set declared [dict create]
foreach fn $files {
    set f [open $fn r]; set x [read $f]; close $f
    # a report cut short or not a report at all is an error, never a clean run
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>} $x] ||
        ![regexp {<items\s*/>|<items>.*</items>\s*</report-database>\s*$} $x]} {
        puts stderr "drc_report: $fn is not a whole KLayout report database"
        exit 2
    }
    foreach {- n} [regexp -all -inline {<category>\s*<name>'?([^<']+)'?</name>} $x] { dict set declared $n 1 }
    foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $x] {
        if {![regexp {<category>'?([^<']*)'?</category>} $body -> rule]} continue
        set m 1
        regexp {<multiplicity>(\d+)</multiplicity>} $body -> m
        incr cnt($rule) $m
        incr total $m
        if {![info exists where($rule)] && [regexp {<value>[^:]*: *\(([-0-9.]+,[-0-9.]+)} $body -> xy]} {
            set where($rule) "([regexp -inline {[^;]*} $xy])"
        }
    }
}
# every rule of the full deck ran
set lost [lmap r $full {expr {[dict exists $declared $r] ? [continue] : $r}}]
if {[llength $lost]} {
    puts stderr "drc_report: the deck that ran is not the kit's full deck: [llength $lost] of its [llength $full] rules did not run (no category in the reports), e.g. [join [lrange $lost 0 4] {, }]"
    exit 2
}
set o [open $out w]
puts $o "drc_errors $total"
puts $o "rule_categories [dict size $declared]"
foreach r [lsort -dictionary [array names cnt]] {
    set w [expr {[info exists where($r)] ? $where($r) : "?"}]
    puts $o "rule $r $cnt($r) first $w"
}
close $o
set f [open $out r]; puts -nonewline [read $f]; close $f
exit [expr {$total > 0}]
