# made.tcl FILE INPUT ...: write FILE.made, the record of the files FILE was
# made from with their CRCs (scripts/results.tcl: made_write). Every generated
# file a check reads, or that a result was made from, carries one; the checks
# follow the records down to the committed sources (results.tcl: made_chain).
# FILE may be written after its record (a step that may stop on a verdict,
# such as DRC's report with violations, writes the record first). Exit 2 when
# an input is missing, or none is named: a record of nothing is no record.
source [file join [file dirname [file normalize [info script]]] results.tcl]
if {[llength $argv] < 2} { puts stderr "usage: made.tcl FILE INPUT ..."; exit 2 }
set file [lindex $argv 0]
if {[catch {made_write $file [lrange $argv 1 end]} err]} { puts stderr "made: $err"; exit 2 }
