# brief.tcl: every block's spec table and the corner table held against the
# client's brief, against the frozen limits and against what the benches
# actually ran at. A limit never changes.
#  - tests/fixtures/brief/statement-of-work.md is the brief (a copy; when the
#    shared original sits beside the clone it must be the same text);
#  - brief: each binding figure of the brief's amplifier requirement is a binding
#    row of blocks/obuf/spec.tcl with the brief's figure in its client column and
#    the brief's sense (at least = min; no more than, within, no worse than = max);
#  - client: a row with a client figure holds exactly that figure;
#  - freeze: every row of every block holds exactly the limit it was first
#    committed with (spec/frozen.tcl), whichever direction it would move;
#  - reason: a limit that is not the client's figure (or has none) carries a
#    reason in the row's opts;
#  - note: the milestone-one note (blocks/obuf/milestone-1.md) only confirms,
#    sets or tightens, at the frozen limits;
#  - stretch: the stretch rows the brief names exist;
#  - spec/corners.tcl: every section exists in the kit's cornerMOShv/RES/CAP
#    libraries; tt is the typical sections at 27 C and 3.3 V; every skewed MOS
#    corner (ss, ff, sf, fs) is there at both ends of the temperature range and
#    of the supply; ss is paired with the high-resistance and high-capacitance
#    sections, ff with the low ones, sf and fs with the typical ones; every
#    supply is within 3.3 V +-10 %;
#  - the THD bench ran at the brief's 1 kHz and 2.5 Vpp in every view and corner
#    run (read from its own result lines; temperature, supply and sections are
#    held per bench by scripts/check.tcl).
# Cases in tests/cases/brief/*.case change one field of one spec row and say
# whether one kind of check (brief, client, reason, freeze, note, stretch) must
# then fail.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/kitcorner.tcl
source spec/corners.tcl
source scripts/results.tcl
source scripts/tables.tcl
source scripts/kit.tcl
set why [kit_nokit]; if {$why ne ""} { puts $why; exit 2 }
set models [kit_models_dir]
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

# the milestone-one note's table: row -> {before limit decision}
proc note_rows {file} {
    set d [dict create]
    if {![file exists $file]} { return $d }
    foreach line [split [slurp $file] \n] {
        set cols [lmap c [split [string trim $line |] |] {string trim $c}]
        if {[llength $cols] != 10 || [lindex $cols 0] in {row ---}} continue
        dict set d [lindex $cols 0] [list [lindex $cols 3] [lindex [lindex $cols 4] 0] [lindex $cols 9]]
    }
    return $d
}
set note_file blocks/obuf/milestone-1.md
set note [note_rows $note_file]
# every row of every block at the limit it was first committed with: <cell>.<row> -> {limit unit}
source spec/frozen.tcl
set frozen [dict create {*}[concat {*}[lmap {n l u i} $frozen {list $n [list $l $u]}]]]
# the stretch rows the brief names (requirements 2 and 3): <cell>.<row>
set brief_stretch {obuf.vos_sigma obuf.gm_spread obuf.psrr obuf.cmrr obuf.noise obuf.area bias.mc_sigma}
# A limit never changes. Problems as {kind text}:
#   brief:  obuf's six binding figures of the brief, their senses and classes
#   client: a row with a client figure holds exactly that figure
#   freeze: every row holds exactly the limit (and unit) spec/frozen.tcl gives
#           it, in either direction; every frozen row is still a row
#   reason: a limit that is not the client's figure (or has none) says why
#   note:   the milestone-one note only confirms, sets or tightens, at the
#           frozen limits
#   stretch: the stretch rows the brief names exist as stretch rows
proc hold_spec {block rows} {
    global brief figures sense count_words note note_file frozen brief_stretch
    set out {}
    if {$block eq "obuf"} {
        if {![regexp -nocase {(\w+) binding rows:([^\n]*)} $brief -> nword text]} {
            return [list [list brief "the brief's binding rows sentence was not found"]]
        }
        set nbrief [dict get $count_words [string tolower $nword]]
        if {$nbrief != [dict size $figures]} { lappend out [list brief "the brief names $nbrief binding rows, this test knows [dict size $figures]"] }
        dict for {id re} $figures {
            if {![regexp $re $text -> words fig]} { lappend out [list brief "$id: not found in the brief as '$re'"]; continue }
            set row [lsearch -inline -index 0 $rows $id]
            if {$row eq ""} { lappend out [list brief "$id: the brief's $fig has no row in the spec"]; continue }
            lassign $row - class source cmp limit client unit
            if {$class ne "binding"} { lappend out [list brief "$id: a binding figure of the brief is a $class row"] }
            if {![string is double -strict $client] || $client != $fig} { lappend out [list brief "$id: client column '$client', the brief says $fig"] }
            if {$cmp ne [dict get $sense $words]} { lappend out [list brief "$id: sense $cmp, the brief says '$words' ([dict get $sense $words])"] }
        }
        if {![dict size $note]} { lappend out [list note "no milestone-one note table in $note_file"] }
        dict for {id v} $note {
            lassign $v before nlimit decision
            if {![dict exists $frozen obuf.$id] || $nlimit != [lindex [dict get $frozen obuf.$id] 0]} {
                lappend out [list note "$id: the note's limit $nlimit is not the frozen one"]
            }
            if {![regexp {^(confirm|set|tighten)} $decision]} { lappend out [list note "$id: the note says '$decision': a note may only confirm, set or tighten"] }
        }
    }
    foreach s $brief_stretch {
        lassign [split $s .] b id
        if {$b ne $block} continue
        set row [lsearch -inline -index 0 $rows $id]
        if {$row eq "" || [lindex $row 1] ne "stretch"} { lappend out [list stretch "$s: a stretch row the brief names is [expr {$row eq {} ? {missing} : {not a stretch row}}]"] }
    }
    foreach row $rows {
        lassign $row id class source cmp limit client unit cond opts
        if {$client ne "-" && (![string is double -strict $client] || $limit != $client)} {
            lappend out [list client "$id: limit $limit, the client's figure is $client: a client row holds it exactly"]
        }
        set reason [expr {[dict exists $opts reason] ? [string trim [dict get $opts reason]] : ""}]
        if {($client eq "-" || $limit != $client) && $reason eq ""} {
            lappend out [list reason "$id: limit $limit $unit is not the client's figure ($client) and gives no reason"]
        }
        if {![dict exists $frozen $block.$id]} {
            lappend out [list freeze "$block.$id: not in spec/frozen.tcl (a new row enters it at the limit it is first committed with)"]
            continue
        }
        lassign [dict get $frozen $block.$id] flimit funit
        if {$flimit != $limit || $funit ne $unit} {
            lappend out [list freeze "$block.$id: limit $limit $unit, first committed (spec/frozen.tcl) at $flimit $funit"]
        }
    }
    dict for {k -} $frozen {
        lassign [split $k .] b id
        if {$b eq $block && [lsearch -index 0 $rows $id] < 0} { lappend out [list freeze "$k: in spec/frozen.tcl but no longer a row"] }
    }
    return $out
}

proc specrows {file} {
    return [dict get [spec_load $file] rows]
}
set nrows 0
foreach specfile [lsort [glob blocks/*/spec.tcl]] {
    set b [file tail [file dirname $specfile]]
    set blockrows($b) [specrows $specfile]
    incr nrows [llength $blockrows($b)]
    foreach p [hold_spec $b $blockrows($b)] { lappend problems "[lindex $p 0]: [lindex $p 1]" }
}
set rows $blockrows(obuf)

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
# each skewed MOS corner at both ends of temperature and supply, paired as the
# table's comment says
set pairing {
    tt {res res_typ cap cap_typ}
    ss {res res_wcs cap cap_wcs}
    ff {res res_bcs cap cap_bcs}
    sf {res res_typ cap cap_typ}
    fs {res res_typ cap cap_typ}
}
set tmin [tcl::mathfunc::min {*}$temps]; set tmax [tcl::mathfunc::max {*}$temps]
set vmin [tcl::mathfunc::min {*}$vdds];  set vmax [tcl::mathfunc::max {*}$vdds]
if {$tmin > -40 || $tmax < 125} { lappend problems "corners span $tmin..$tmax C, not -40..125 C" }
if {abs($vmin - 3.0) > 1e-9 || abs($vmax - 3.6) > 1e-9} { lappend problems "corners span $vmin..$vmax V, not 3.0..3.6 V" }
dict for {name c} $corners {
    set m [string range [dict get $c mos] 4 end]
    if {![dict exists $pairing $m]} { lappend problems "corner $name: MOS section [dict get $c mos] is not one of tt ss ff sf fs"; continue }
    dict for {k s} [dict get $pairing $m] {
        if {[dict get $c $k] ne $s} { lappend problems "corner $name: $k [dict get $c $k] with mos_$m, want $s" }
    }
}
# the interconnect corner of each (spec/corners.tcl's comment): slow with high
# R and C, fast with low, sf/fs hot with high and cold with nominal
dict for {name c} $corners {
    set m [string range [dict get $c mos] 4 end]
    set want [dict get {tt nom ss hrhc ff lrlc sf hrhc fs hrhc} $m]
    if {$m in {sf fs} && [dict get $c temp] < 0} { set want nom }
    if {![dict exists $c ext] || [dict get $c ext] ne $want} {
        lappend problems "corner $name: interconnect [expr {[dict exists $c ext] ? [dict get $c ext] : {none}}] with mos_$m at [dict get $c temp] C, want $want"
    }
}
foreach m {ss ff sf fs} {
    foreach t [list $tmin $tmax] {
        foreach v [list $vmin $vmax] {
            set found 0
            dict for {name c} $corners {
                if {[dict get $c mos] eq "mos_$m" && [dict get $c temp] == $t && [dict get $c vdd] == $v} { set found 1 }
            }
            if {!$found} { lappend problems "no corner mos_$m at $t C and $v V" }
        }
    }
}
if {![dict exists $corners tt]} {
    lappend problems "corner tt missing"
} elseif {[dict get $corners tt mos] ne "mos_tt" || [dict get $corners tt temp] != 27 || [dict get $corners tt vdd] != 3.3} {
    lappend problems "corner tt is not mos_tt at 27 C, 3.3 V"
}

# the THD stimulus the bench actually ran at
set thdrow [lsearch -inline -index 0 $rows thd]
if {![string match "*1 kHz*" [lindex $thdrow 7]] || ![string match "*2.5 Vpp*" [lindex $thdrow 7]]} {
    lappend problems "thd: the row's conditions do not say 1 kHz and 2.5 Vpp"
}
set runs [glob -nocomplain runs/obuf/sim/*/*/results.txt]
if {![llength $runs]} { lappend problems "no obuf bench results in runs/obuf/sim: run the benches first" }
set nthd 0
foreach fn $runs {
    set d [read_kv $fn]
    set where [file join {*}[lrange [file split $fn] end-2 end-1]]
    # a view and corner where the THD bench did not run (the stability benches
    # alone, post-layout) makes no THD claim; where the THD rows are held and it
    # did not run, scripts/check.tcl reports the hole
    if {![dict exists $d thd.status]} continue
    incr nthd
    foreach {key want tol} {thd.fin_hz 1000 0.005 thd.vpp_in 2.5 0.01} {
        set x [expr {[dict exists $d $key] ? [lindex [dict get $d $key] 0] : ""}]
        if {![string is double -strict $x] || abs($x - $want) > $tol * $want} {
            lappend problems "$where: $key is '$x', the brief says $want"
        }
    }
}
if {$nthd == 0} { lappend problems "no run of the THD bench in runs/obuf/sim" }

# cases: one field of one row of a block (obuf unless the case says
# "block <name>") changed; one kind of the spec check above must then say so
# (fail) or stay quiet (pass)
set ncase 0
set note0 $note
foreach case [lsort [glob -nocomplain tests/cases/brief/*.case]] {
    set cb obuf
    foreach l [split [slurp $case] \n] { if {[lindex $l 0] eq "block"} { set cb [lindex $l 1] } }
    set r $blockrows($cb)
    set want ""; set kind ""
    foreach l [split [slurp $case] \n] {
        switch -- [lindex $l 0] {
            row {
                lassign $l - id field value
                set i [lsearch -index 0 $r $id]
                if {$field eq "reason"} {
                    set opts [lindex $r $i 8]
                    dict set opts reason $value
                    lset r $i [lreplace [lindex $r $i] 8 8 $opts]
                } else {
                    set k [lsearch {id class source cmp limit client unit cond} $field]
                    lset r $i $k $value
                }
            }
            expect { lassign [lrange $l 1 2] want kind }
            note {
                # a field of the milestone note's row: limit or decision
                lassign $l - id field value
                set nv [dict get $note $id]
                lset nv [expr {$field eq "limit" ? 1 : 2}] $value
                dict set note $id $nv
            }
        }
    }
    set found [lsearch -all -inline -index 0 [hold_spec $cb $r] $kind]
    set note $note0
    set got [expr {[llength $found] ? "fail" : "pass"}]
    incr ncase
    if {$got ne $want} { lappend problems "case [file tail $case]: the $kind check says $got, the case wants $want" }
}

foreach p $problems { puts "brief FAIL: $p" }
puts "brief: [dict size $figures] binding figures, $nrows rows of [array size blockrows] blocks, [dict size $corners] corners, [llength $runs] runs, $ncase cases: [expr {[llength $problems] ? {FAIL} : {PASS}}]"
exit [expr {[llength $problems] ? 1 : 0}]
