#!/usr/bin/env tclsh
# drc_report.tcl RUNDIR OUT
# Reads every KLayout DRC report (*.lyrdb, XML) under RUNDIR and writes OUT:
#   drc_errors N
#   rule <name> <count> first <where>     (one line per rule hit)
# N counts each <item> times its <multiplicity>. Exit 1 when N > 0; 2 when no
# report is found or one is not a whole report database (cut short, not XML).
# run_drc.py exits 1 on violations and on its own failures alike, so its exit
# code alone does not tell which.
lassign $argv dir out
set files [glob -nocomplain -directory $dir *.lyrdb]
if {[llength $files] == 0} { puts stderr "drc_report: no .lyrdb in $dir"; exit 2 }
array set cnt {}; array set where {}
set total 0
foreach fn $files {
    set f [open $fn r]; set x [read $f]; close $f
    # a report cut short or not a report at all is an error, never a clean run
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>} $x] ||
        ![regexp {<items\s*/>|<items>.*</items>\s*</report-database>\s*$} $x]} {
        puts stderr "drc_report: $fn is not a whole KLayout report database"
        exit 2
    }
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
set o [open $out w]
puts $o "drc_errors $total"
foreach r [lsort -dictionary [array names cnt]] {
    set w [expr {[info exists where($r)] ? $where($r) : "?"}]
    puts $o "rule $r $cnt($r) first $w"
}
close $o
set f [open $out r]; puts -nonewline [read $f]; close $f
exit [expr {$total > 0}]
