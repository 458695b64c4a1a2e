#!/usr/bin/env tclsh
# lvs_report.tcl RUNDIR CELL CDL OUT [NETGEN_REPORT]
# Judges a KLayout LVS run (run_lvs.py exits 0 even on a mismatch) and writes OUT:
#   lvs_match 1|0          the deck's log says "Congratulations! Netlists match"
#   lvs_warnings N         warning lines in the deck's logs (property/parameter ones included)
#   devices_layout N       element lines in the extracted layout netlist
#   devices_schematic N    element lines in the CDL
#   lvs_param_mismatch N   device pairs that the comparison matched by their nets
#                          but flagged (status W in the lvsdb cross-reference:
#                          a W or L that differs); a clean match has 0
#   netgen_match 1|0       only when a netgen report is given (second opinion)
#   lvs_pass 1|0
# Pass needs: match, no warnings, equal non-zero device counts (the deck can
# report a match on an empty layout). Exit 1 on fail, 2 when files are missing.
lassign $argv dir cell cdl out ngrep
proc slurp {fn} { set f [open $fn r]; set t [read $f]; close $f; return $t }
set log [file join $dir $cell.log]
set ext [file join $dir ${cell}_extracted.cir]
foreach fn [list $log $ext $cdl] {
    if {![file exists $fn]} { puts stderr "lvs_report: missing $fn"; exit 2 }
}
set logs [slurp $log]
foreach fn [glob -nocomplain -directory $dir *.log] { if {$fn ne $log} { append logs \n [slurp $fn] } }

set match [expr {[string match {*Congratulations! Netlists match*} $logs] &&
                 ![string match -nocase {*netlists don't match*} $logs]}]
# warning lines; the run summary's "| Warnings | 0 |" row is not one
set warn 0
foreach l [split $logs \n] {
    if {[regexp -nocase {\mwarn(ing)?s?\M} $l] && ![regexp {\|\s*Warnings\s*\|\s*0\s*\|} $l]} {
        incr warn
        if {$warn <= 5} { puts "lvs_report: warning: [string trim $l]" }
    }
}
# element lines (not X subckt calls, not continuations or dot-cards)
proc ndev {text} {
    set n 0
    foreach l [split $text \n] { if {[regexp -nocase {^\s*[mrcdq]\S*\s} $l]} { incr n } }
    return $n
}
set nl [ndev [slurp $ext]]
set ns [ndev [slurp $cdl]]

# the cross-reference (Z section) of the lvsdb: "D(layout schematic status)"
set np 0
set db [glob -nocomplain -directory $dir *.lvsdb]
if {[llength $db] == 1} {
    set inz 0
    foreach l [split [slurp [lindex $db 0]] \n] {
        if {[string match "Z(*" $l]} { set inz 1 }
        if {$inz && [regexp {^\s*D\(\d+ \d+ W\)} $l]} { incr np }
    }
}
set ok [expr {$match && $warn == 0 && $nl > 0 && $nl == $ns && $np == 0}]
set lines [list "lvs_match $match" "lvs_warnings $warn" "devices_layout $nl" "devices_schematic $ns" "lvs_param_mismatch $np"]
if {$ngrep ne ""} {
    set ng 0
    if {[file exists $ngrep]} {
        set t [slurp $ngrep]
        set ng [expr {[string match {*Circuits match uniquely*} $t] && ![string match {*Property errors*} $t]}]
    }
    lappend lines "netgen_match $ng"
}
lappend lines "lvs_pass $ok"
set o [open $out w]; puts $o [join $lines \n]; close $o
puts [join $lines \n]
exit [expr {!$ok}]
