# brief.tcl: the spec table and the corner table held against the client's brief
# and against what the benches actually ran at.
#  - tests/fixtures/brief/statement-of-work.md is the brief (a copy; when the
#    shared original sits beside the clone it must be the same text);
#  - each binding figure of the brief's amplifier requirement is a binding row of
#    blocks/obuf/spec.tcl with the brief's figure in its client column and the
#    brief's sense (at least = min; no more than, within, no worse than = max);
#  - every limit is within the one allowed revision of its client figure: a
#    factor of 2, 6 dB for dB rows, 10 degrees for phase margin;
#  - spec/corners.tcl: every section exists in the kit's cornerMOShv/RES/CAP
#    libraries, tt is the typical sections at 27 C and 3.3 V, the slow MOS corner
#    is paired with the high-resistance and high-capacitance sections, the
#    hottest temperature and the lowest supply, the fast corner the opposite,
#    and every supply is within 3.3 V +-10 %;
#  - the THD bench ran at the brief's 1 kHz and 2.5 Vpp in every view and corner
#    run (read from its own result lines; temperature, supply and sections are
#    held per bench by scripts/check.tcl).
# Cases in tests/cases/brief/*.case change one field of one spec row and say
# whether the test must then fail.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/kitcorner.tcl
source spec/corners.tcl
source scripts/results.tcl
set models [kit_models_dir]
if {![file isdirectory $models]} { puts "nokit: $models not found"; exit 2 }
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }

set brief [slurp tests/fixtures/brief/statement-of-work.md]
set shared [file join $root .. shared brief statement-of-work.md]
set problems {}
if {[file exists $shared]} {
    if {[slurp $shared] ne $brief} { lappend problems "tests/fixtures/brief differs from $shared: copy it again" }
} else {
    puts "note: $shared is not beside this clone; holding against the committed copy"
}

# the brief's binding figures: row id, phrase (with the sense words and the figure)
set figures {
    iq      {quiescent current (no more than) ([-0-9.]+) uA}
    dc_gain {DC gain (at least) ([-0-9.]+) dB}
    gbw     {GBW (at least) ([-0-9.]+) MHz}
    pm      {phase margin (at least) ([-0-9.]+) degrees}
    swing   {output (within) ([-0-9.]+) mV of each rail}
    thd     {THD (no worse than) ([-0-9.]+) dB at 1 kHz, 2.5 Vpp}
}
set sense {{at least} min {no more than} max within max {no worse than} max}
set count_words {one 1 two 2 three 3 four 4 five 5 six 6 seven 7 eight 8}

# the allowed revision of a limit from its client figure
proc revision_ok {unit limit client} {
    if {$unit eq "dB"}  { return [expr {abs($limit - $client) <= 6.0 + 1e-9}] }
    if {$unit eq "deg"} { return [expr {abs($limit - $client) <= 10.0 + 1e-9}] }
    if {$client == 0}   { return [expr {$limit == 0}] }
    set r [expr {double($limit) / $client}]
    return [expr {$r >= 0.5 - 1e-12 && $r <= 2.0 + 1e-12}]
}

proc hold_spec {rows} {
    global brief figures sense count_words
    set out {}
    if {![regexp -nocase {(\w+) binding rows:([^\n]*)} $brief -> nword text]} {
        return [list "the brief's binding rows sentence was not found"]
    }
    set nbrief [dict get $count_words [string tolower $nword]]
    if {$nbrief != [dict size $figures]} { lappend out "the brief names $nbrief binding rows, this test knows [dict size $figures]" }
    dict for {id re} $figures {
        if {![regexp $re $text -> words fig]} { lappend out "$id: not found in the brief as '$re'"; continue }
        set row [lsearch -inline -index 0 $rows $id]
        if {$row eq ""} { lappend out "$id: the brief's $fig has no row in the spec"; continue }
        lassign $row - class source cmp limit client unit
        if {$class ne "binding"} { lappend out "$id: a binding figure of the brief is a $class row" }
        if {![string is double -strict $client] || $client != $fig} { lappend out "$id: client column '$client', the brief says $fig" }
        if {$cmp ne [dict get $sense $words]} { lappend out "$id: sense $cmp, the brief says '$words' ([dict get $sense $words])" }
    }
    foreach row $rows {
        lassign $row id class source cmp limit client unit
        if {$client eq "-"} continue
        if {![revision_ok $unit $limit $client]} { lappend out "$id: limit $limit is more than one allowed revision from the client's $client $unit" }
    }
    return $out
}

proc specrows {file} {
    set i [interp create]
    $i eval [list source $file]
    set r [$i eval {set rows}]
    interp delete $i
    return $r
}
set rows [specrows blocks/obuf/spec.tcl]
lappend problems {*}[hold_spec $rows]

# corners
set lo [expr {3.3 * 0.9 - 1e-9}]; set hi [expr {3.3 * 1.1 + 1e-9}]
set temps {}; set vdds {}
dict for {name c} $corners {
    foreach {kind file} {mos cornerMOShv.lib res cornerRES.lib cap cornerCAP.lib} {
        if {[catch {kit_section_params [file join $models $file] [dict get $c $kind]} err]} { lappend problems "corner $name: $err" }
    }
    set v [dict get $c vdd]
    if {$v < $lo || $v > $hi} { lappend problems "corner $name: supply $v V outside 3.3 V +-10 %" }
    lappend temps [dict get $c temp]; lappend vdds $v
}
set want {
    tt {mos mos_tt res res_typ cap cap_typ}
    ss {mos mos_ss res res_wcs cap cap_wcs}
    ff {mos mos_ff res res_bcs cap cap_bcs}
}
dict for {name w} $want {
    if {![dict exists $corners $name]} { lappend problems "corner $name missing"; continue }
    dict for {k s} $w { if {[dict get $corners $name $k] ne $s} { lappend problems "corner $name: $k [dict get $corners $name $k], want $s" } }
}
if {[dict exists $corners tt]} {
    if {[dict get $corners tt temp] != 27 || [dict get $corners tt vdd] != 3.3} { lappend problems "corner tt is not 27 C, 3.3 V" }
}
foreach {name tsel vsel} {ss max min ff min max} {
    if {![dict exists $corners $name]} continue
    if {[dict get $corners $name temp] != [tcl::mathfunc::$tsel {*}$temps]} { lappend problems "corner $name is not at the $tsel temperature" }
    if {[dict get $corners $name vdd] != [tcl::mathfunc::$vsel {*}$vdds]} { lappend problems "corner $name is not at the $vsel supply" }
}

# the THD stimulus the bench actually ran at
set thdrow [lsearch -inline -index 0 $rows thd]
if {![string match "*1 kHz*" [lindex $thdrow 7]] || ![string match "*2.5 Vpp*" [lindex $thdrow 7]]} {
    lappend problems "thd: the row's conditions do not say 1 kHz and 2.5 Vpp"
}
set runs [glob -nocomplain runs/obuf/sim/*/*/results.txt]
if {![llength $runs]} { lappend problems "no obuf bench results in runs/obuf/sim: run the benches first" }
foreach fn $runs {
    set d [read_kv $fn]
    set where [file join {*}[lrange [file split $fn] end-2 end-1]]
    foreach {key want tol} {thd.fin_hz 1000 0.005 thd.vpp_in 2.5 0.01} {
        set x [expr {[dict exists $d $key] ? [lindex [dict get $d $key] 0] : ""}]
        if {![string is double -strict $x] || abs($x - $want) > $tol * $want} {
            lappend problems "$where: $key is '$x', the brief says $want"
        }
    }
}

# cases: one field of one row changed; the spec check above must then say so
set ncase 0
foreach case [lsort [glob -nocomplain tests/cases/brief/*.case]] {
    set r $rows
    set want ""
    foreach l [split [slurp $case] \n] {
        switch -- [lindex $l 0] {
            row {
                lassign $l - id field value
                set i [lsearch -index 0 $r $id]
                set k [lsearch {id class source cmp limit client unit cond} $field]
                lset r $i $k $value
            }
            expect { set want [lindex $l 1] }
        }
    }
    set got [expr {[llength [hold_spec $r]] ? "fail" : "pass"}]
    incr ncase
    if {$got ne $want} { lappend problems "case [file tail $case]: the spec check says $got, the case wants $want" }
}

foreach p $problems { puts "brief FAIL: $p" }
puts "brief: [dict size $figures] binding figures, [llength $rows] rows, [dict size $corners] corners, [llength $runs] runs, $ncase cases: [expr {[llength $problems] ? {FAIL} : {PASS}}]"
exit [expr {[llength $problems] ? 1 : 0}]
