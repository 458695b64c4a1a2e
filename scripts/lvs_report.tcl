#!/usr/bin/env tclsh
# lvs_report.tcl RUNDIR CELL CDL OUT [NETGEN_REPORT]
# Judges a KLayout LVS run (run_lvs.py exits 0 even on a mismatch) and writes OUT:
#   lvs_match 1|0          the deck's log says "Congratulations! Netlists match"
#   lvs_compared 1|0       the deck reached its verdict: the log says the netlists
#                          match or do not (a crash or a cut-short log says neither)
#   lvs_warnings N         warning lines in the deck's logs (property/parameter ones included)
#   devices_layout N       element lines in the extracted layout netlist
#   devices_schematic N    devices in the CDL as the deck compares them (parallel
#                          fingers, series resistors combined; see ndev_combined)
#   devices_schematic_lines N  the CDL's element lines, when combination changed the count
#   lvs_param_mismatch N   device pairs that the comparison matched by their nets
#                          but flagged (status W in the lvsdb cross-reference:
#                          a W or L that differs); a clean match has 0
#   netgen_compared 1|0    only with a netgen report: Netgen reached its verdict
#   netgen_match 1|0       only with a netgen report: Netgen on Magic's extraction
#                          against the same netlist (the second LVS engine)
#   lvs_ports 1|0          only with a netgen report: the layout's port order
#                          (the index of each pin label, as Magic's extraction
#                          beside the report, CELL_lvs.spice, writes its
#                          .subckt line) is the schematic's .subckt order. Both
#                          engines match pins by name; the benches and any
#                          parent instantiate the cell by position, so two
#                          ports swapped in the .subckt line are another
#                          circuit at its pins
#   lvs_pass 1|0           the KLayout deck's verdict, and the port order
# Pass needs: match, no warnings, equal non-zero device counts (the deck can
# report a match on an empty layout), the ports in the layout's order;
# xcheck.tcl holds lvs_pass and netgen_match equal. Exit 1 when either engine
# fails or the port order differs, 2 when files are missing.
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
# The schematic's devices as the deck compares them: it combines parallel MOS
# (same nets, source and drain either way, same L: the fingers of one device
# drawn as devices of their own), series resistors of one model and width
# through a node nothing else touches (not a pin), and parallel R and C. The
# extracted layout netlist is written after that combination, so the schematic
# is counted the same way; a netlist without such devices counts its lines.
proc ndev_combined {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]"; continue }
        lappend lines $l
    }
    set pins {}
    set devs {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[regexp -nocase {^\.subckt$} [lindex $w 0]]} { lappend pins {*}[lrange $w 2 end]; continue }
        if {![regexp -nocase {^[mrcdq]} [lindex $w 0]]} continue
        set k [lsearch -regexp $w {=}]
        if {$k < 0} { set k [llength $w] }
        set model [lindex $w [expr {$k - 1}]]
        set nodes [lrange $w 1 [expr {$k - 2}]]
        set par [dict create]
        foreach t [lrange $w $k end] { if {[regexp {^(\w+)=(\S+)$} $t -> a b]} { dict set par [string tolower $a] $b } }
        lappend devs [list [string toupper [string index [lindex $w 0] 0]] $model $nodes $par]
    }
    # series resistors: merge pairs through an inner node until none is left
    set merged 1
    while {$merged} {
        set merged 0
        set use [dict create]
        foreach d $devs { foreach n [lindex $d 2] { dict incr use $n } }
        for {set i 0} {$i < [llength $devs] && !$merged} {incr i} {
            lassign [lindex $devs $i] ki mi ni pi
            if {$ki ne "R"} continue
            for {set j [expr {$i + 1}]} {$j < [llength $devs] && !$merged} {incr j} {
                lassign [lindex $devs $j] kj mj nj pj
                if {$kj ne "R" || $mj ne $mi || [lrange $ni 2 end] ne [lrange $nj 2 end]} continue
                if {[dict exists $pi w] && [dict exists $pj w] && [dict get $pi w] ne [dict get $pj w]} continue
                foreach a [lrange $ni 0 1] {
                    if {$a in [lrange $nj 0 1] && $a ni $pins && [dict get $use $a] == 2} {
                        set ends [concat [lsearch -all -inline -not -exact [lrange $ni 0 1] $a] \
                                         [lsearch -all -inline -not -exact [lrange $nj 0 1] $a]]
                        set devs [lreplace $devs $j $j]
                        lset devs $i [list R $mi [concat $ends [lrange $ni 2 end]] $pi]
                        set merged 1
                        break
                    }
                }
            }
        }
    }
    # parallel devices: one key per model and nets (and L for MOS)
    set keys [dict create]
    foreach d $devs {
        lassign $d k model nodes par
        switch -- $k {
            M { lassign $nodes dd g ss b
                set key [list M $model [lsort [list $dd $ss]] $g $b [expr {[dict exists $par l] ? [dict get $par l] : ""}]] }
            R - C { set key [list $k $model [lsort [lrange $nodes 0 1]] [lrange $nodes 2 end]] }
            default { set key [list $k [dict size $keys] $nodes] }
        }
        dict set keys $key 1
    }
    return [dict size $keys]
}
set nl [ndev [slurp $ext]]
set ns [ndev_combined [slurp $cdl]]
set nsl [ndev [slurp $cdl]]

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
# the port order: the schematic's .subckt CELL line against the layout's (Magic's
# extraction for Netgen, whose .subckt line lists the pins by label index)
proc subckt_pins {text cell} {
    set lines {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" "$l "]} { return [lrange [regexp -all -inline {\S+} $l] 2 end] }
    }
    return {}
}
set ports ""
if {$ngrep ne ""} {
    set lext [file join [file dirname $ngrep] ${cell}_lvs.spice]
    if {![file exists $lext]} { puts stderr "lvs_report: missing $lext (the layout's port order)"; exit 2 }
    set pl [subckt_pins [slurp $lext] $cell]
    set ps [subckt_pins [slurp $cdl] $cell]
    if {![llength $pl] || ![llength $ps]} { puts stderr "lvs_report: no .subckt $cell in [expr {[llength $pl] ? $cdl : $lext}]"; exit 2 }
    set ports [expr {$pl eq $ps}]
    if {!$ports} { puts "lvs_report: port order differs: layout {$pl}, schematic {$ps} (both engines match pins by name; a parent connects them by position)" }
    set ok [expr {$ok && $ports}]
}
set compared [expr {[string match {*Netlists match*} $logs] || [string match -nocase {*netlists don't match*} $logs]}]
set lines [list "lvs_match $match" "lvs_compared $compared" "lvs_warnings $warn" "devices_layout $nl" "devices_schematic $ns" "lvs_param_mismatch $np"]
# the schematic's element lines before combination (fingers drawn as devices of their own)
if {$nsl != $ns} { lappend lines "devices_schematic_lines $nsl" }
if {$ngrep ne ""} {
    set ng 0; set ngc 0
    if {[file exists $ngrep]} {
        set t [slurp $ngrep]
        set ng [expr {[string match {*Circuits match uniquely*} $t] && ![string match {*Property errors*} $t]}]
        set ngc [string match {*Final result:*} $t]
    }
    lappend lines "netgen_compared $ngc" "netgen_match $ng" "lvs_ports $ports"
}
lappend lines "lvs_pass $ok"
set o [open $out w]; puts $o [join $lines \n]; close $o
puts [join $lines \n]
exit [expr {!$ok || ($ngrep ne "" && !$ng)}]
