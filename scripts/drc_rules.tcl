# drc_rules.tcl RUN_DRC DIR: the rule list of the kit's full DRC deck, as the
# sign-off runs it (its antenna rules and its extra rules in; density and fill
# out, the one exclusion the specification allows on an unfinished tile).
#
# The kit's deck declares a report category for every rule it runs, whatever
# the layout holds (a lone Metal1 box and obuf declare the same 893 here), and
# leaves out the categories of what it skips (--no_feol, --no_beol, --table,
# --disable_extra_rules, --no_offgrid, --no_angle, --precheck_drc ...). So the
# categories of a run on a reference layout are the full deck's rule list,
# and a sign-off report that lacks one of them comes from less than the full
# deck (scripts/drc_report.tcl holds every report to this list).
#
# Writes DIR/ref.gds (one Metal1 box, written here), runs the kit's
# run_drc.py on it with this script's own options (not the Makefile's: a
# change to the sign-off call must not change the list it is held to), checks
# that the deck's three parts ran (main, antenna, sg13g2_maximal) and writes
# DIR/../drc_rules.txt: "rule <name>" a line, with a head naming the deck.
# Exit 0, or 2 naming what failed.
lassign $argv rundrc dir
if {$rundrc eq "" || $dir eq ""} { puts stderr "usage: drc_rules.tcl RUN_DRC DIR"; exit 2 }
proc fail {msg} { puts stderr "drc_rules: $msg"; exit 2 }
if {![file isfile $rundrc]} { fail "no kit DRC runner $rundrc" }
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file delete -force $dir
file mkdir $dir

# ---- a GDS stream of one cell, drc_ref, holding one Metal1 (8/0) box ----
proc rec {type dtype {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $dtype $data]
}
set now [lrepeat 12 0]
set g ""
append g [rec 0x00 0x02 [binary format S 600]]
append g [rec 0x01 0x02 [binary format S12 $now]]
append g [rec 0x02 0x06 "REF\0"]
# UNITS: 1e-3 user unit per database unit, 1e-9 m per database unit (GDS real8)
append g [rec 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
append g [rec 0x05 0x02 [binary format S12 $now]]
append g [rec 0x06 0x06 "drc_ref\0"]
append g [rec 0x08 0x00]
append g [rec 0x0D 0x02 [binary format S 8]]
append g [rec 0x0E 0x02 [binary format S 0]]
append g [rec 0x10 0x03 [binary format I10 {0 0 2000 0 2000 200 0 200 0 0}]]
append g [rec 0x11 0x00]
append g [rec 0x07 0x00]
append g [rec 0x04 0x00]
set f [open $dir/ref.gds wb]; puts -nonewline $f $g; close $f

# ---- the kit's deck on it, full but density ----
set rc [catch {exec $py $rundrc --path=$dir/ref.gds --topcell=drc_ref --run_dir=$dir \
                   --no_density --antenna > $dir/run_drc.log 2>@1} err]
# run_drc.py exits 1 on violations and on its own failures alike: the logs decide
set log ""
foreach fn [glob -nocomplain -directory $dir *.log] { set f [open $fn]; append log [read $f]; close $f }
foreach part {main antenna sg13g2_maximal} {
    if {![regexp "Running IHP-SG13G2 $part checks" $log]} { fail "the kit's deck did not run its $part part (see $dir/run_drc.log)" }
}
set db [glob -nocomplain -directory $dir *_full.lyrdb]
if {[llength $db] != 1} { fail "no merged report database from the kit's deck in $dir (see $dir/run_drc.log)" }
set f [open [lindex $db 0]]; set x [read $f]; close $f
set rules [lsort -unique [lmap {- n} [regexp -all -inline {<category>\s*<name>'?([^<']+)'?</name>} $x] {set n}]]
if {[llength $rules] < 100} { fail "the kit's deck declared [llength $rules] rule categories on the reference layout: not a whole run" }
set out [file join [file dirname $dir] drc_rules.txt]
set f [open $out w]
puts $f "# the kit's full DRC deck ([file tail $rundrc] --no_density --antenna), its rule categories on a reference layout; written by scripts/drc_rules.tcl"
foreach r $rules { puts $f "rule $r" }
close $f
puts "drc_rules: [llength $rules] rule categories of the kit's full deck (density excluded): $out"
