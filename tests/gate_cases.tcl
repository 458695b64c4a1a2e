# gate_cases.tcl: the sign-off gates that read tool output, on committed cases
# just inside and just past their limits. No kit needed: the cases are files.
#   lint: tests/cases/lint/in_*.spice must fail (a forbidden element inside the
#         block), bench_*.spice must pass (the same element in a bench);
#   drc:  tests/cases/drc/*.xml through scripts/drc_report.tcl with a rule
#         list standing for the kit's full deck (expect.txt);
#   lvs:  tests/cases/lvs/<case>/ through scripts/lvs_report.tcl (expect.txt);
#   pex:  tests/cases/pex/*.spice through scripts/pex_check.tcl (expect.txt);
#   ci:   tests/cases/ci/*.txt (records of a full sweep) through scripts/ci_corners.tcl,
#         and tests/cases/ci/record/ (run folders) through scripts/signoff.tcl -record
#         (in a git repository of its own too: the record's head names the commit);
#   lvs_damage: tests/cases/lvs_damage/ (the LVS step's damages on a toy netlist);
#   signoff: tests/cases/signoff/expect.txt (a block's sign-off steps against the
#         flow's order: scripts/steps.tcl signoff_problems, as <block>.targets runs it).
# Generated-suffix files (.lyrdb, .log, extracted .cir) are not committed, so
# each case is copied under those names into runs/tests/gates/ first.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set tclsh [info nameofexecutable]
set work [file join $root runs tests gates]
file delete -force $work
file mkdir $work
set bad 0
set n 0

proc run {args} {
    set rc [catch {exec {*}$args} out]
    return [list [expr {$rc ? [lindex $::errorCode 2] : 0}] $out]
}
proc verdict {name got want {detail ""}} {
    global bad n
    incr n
    if {$got ne $want} {
        puts "BAD  $name: exit $got, want $want $detail"
        incr bad
    }
}
proc expects {file} {
    set d [dict create]
    set f [open $file]
    foreach l [split [read $f] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        dict set d [lindex $l 0] [lrange $l 1 end]
    }
    close $f
    return $d
}

# lint
foreach fn [lsort [glob tests/cases/lint/*.spice]] {
    set name [file rootname [file tail $fn]]
    set want [string match in_* $name]
    lassign [run $tclsh scripts/lint_netlist.tcl $fn blk] got out
    verdict lint/$name [expr {$got ? 1 : 0}] $want "\n    $out"
}

# drc
dict for {name e} [expects tests/cases/drc/expect.txt] {
    lassign $e want count rules notfull
    set dir [file join $work drc $name]
    file mkdir $dir
    if {[file exists tests/cases/drc/$name.xml]} { file copy tests/cases/drc/$name.xml $dir/$name.lyrdb }
    if {[file exists tests/cases/drc/$name.2.xml]} { file copy tests/cases/drc/$name.2.xml $dir/$name.2.lyrdb }
    lassign [run $tclsh scripts/drc_report.tcl $dir $dir/drc.txt tests/cases/drc/$rules] got out
    verdict drc/$name $got $want "\n    $out"
    if {$notfull eq "notfull" && [string first "not the kit's full deck" $out] < 0} {
        puts "BAD  drc/$name: the report does not say the deck was not the kit's full deck\n    $out"
        incr bad
    }
    if {$count ne "-"} {
        set f [open $dir/drc.txt]; set t [read $f]; close $f
        if {![regexp -line {^drc_errors (\d+)$} $t -> c] || $c != $count} {
            puts "BAD  drc/$name: drc_errors [expr {[info exists c] ? $c : {none}}], want $count"
            incr bad
        }
    }
}

# the rule list from the environment (DRC_RULES, which mk/layout.mk exports as
# the list under its RUNS) when none is given: the same verdicts as given
foreach {name rules want text} {
    one          rules.txt  1 {drc_errors 1}
    deck_no_feol rules3.txt 2 {not the kit's full deck}
    one          absent.txt 2 {no rule list}
} {
    set dir [file join $work drc_env $name.[file rootname $rules]]
    file mkdir $dir
    file copy -force tests/cases/drc/$name.xml $dir/$name.lyrdb
    lassign [run env DRC_RULES=tests/cases/drc/$rules $tclsh scripts/drc_report.tcl $dir $dir/drc.txt] got out
    if {$got == 1 && [file exists $dir/drc.txt]} { set g [open $dir/drc.txt]; append out \n[read $g]; close $g }
    verdict "drc_env/$name ($rules)" $got $want "\n    $out"
    if {[string first $text $out] < 0} { puts "BAD  drc_env/$name ($rules): no '$text' in\n    $out"; incr bad }
}

# lvs
dict for {name e} [expects tests/cases/lvs/expect.txt] {
    set want [lindex $e 0]
    set src tests/cases/lvs/$name
    set dir [file join $work lvs $name]
    file mkdir $dir
    foreach {from to} {klayout.log.txt toy.log extracted.cir.txt toy_extracted.cir schematic.cdl toy.cdl xref.lvsdb.txt toy.lvsdb} {
        if {[file exists $src/$from]} { file copy $src/$from $dir/$to }
    }
    # with Netgen's report: the layout's port order beside it (Magic's extraction)
    set ng {}
    if {[file exists $src/netgen.out.txt]} {
        file mkdir $dir/netgen
        file copy $src/netgen.out.txt $dir/netgen/netgen.out
        if {[file exists $src/toy_lvs.spice]} { file copy $src/toy_lvs.spice $dir/netgen/toy_lvs.spice }
        set ng [list $dir/netgen/netgen.out]
    }
    lassign [run $tclsh scripts/lvs_report.tcl $dir toy $dir/toy.cdl $dir/lvs.txt {*}$ng] got out
    verdict lvs/$name $got $want "\n    $out"
}
# pex: is a post-layout view an extraction (scripts/pex_check.tcl)
set f [open tests/cases/pex/expect.txt]
foreach l [split [read $f] \n] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    lassign $l file kind want text
    set view [expr {$kind eq "rc" ? "rc" : "c"}]
    lassign [run $tclsh scripts/pex_check.tcl toy $view=tests/cases/pex/$file] got out
    verdict "pex/$file ($kind)" $got $want "\n    $out"
    if {[string first $text $out] < 0} { puts "BAD  pex/$file ($kind): no '$text' in\n    $out"; incr bad }
}
close $f
# ci: the corners make test runs a block at, from the full sweep's record (scripts/ci_corners.tcl)
set f [open tests/cases/ci/expect.txt]
foreach l [split [read $f] \n] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    lassign $l rec want text
    lassign [run $tclsh scripts/ci_corners.tcl toy -record tests/cases/ci/$rec -spec tests/cases/check/spec.tcl] got out
    verdict "ci/$rec" $got $want "\n    $out"
    if {[string first $text $out] < 0} { puts "BAD  ci/$rec: no '$text' in\n    $out"; incr bad }
}
close $f
# the full sweep's record: written only from complete checks whose every step passed
set f [open tests/cases/ci/record/expect.txt]
foreach l [split [read $f] \n] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    lassign $l c want text
    set out_rec [file join $work record $c.txt]
    file mkdir [file dirname $out_rec]
    file delete $out_rec
    lassign [run $tclsh scripts/signoff.tcl -record toy -out $out_rec -runs tests/cases/ci/record/$c] got out
    verdict "record/$c" $got $want "\n    $out"
    if {[string first $text $out] < 0} { puts "BAD  record/$c: no '$text' in\n    $out"; incr bad }
    if {$want == 0} {
        # the record written is one ci_corners.tcl takes
        lassign [run $tclsh scripts/ci_corners.tcl toy -record $out_rec -spec tests/cases/check/spec.tcl] got2 out2
        if {$got2 != 0 || $out2 ne "tt ss_125_3v0 ff_m40_3v6 ff_125_3v0 fs_125_3v6"} { puts "BAD  record/$c: ci_corners on it: exit $got2, '$out2'"; incr bad }
    } elseif {[file exists $out_rec]} { puts "BAD  record/$c: a record was written"; incr bad }
}
close $f

# the record's head names the commit, and says "with uncommitted changes" only
# when a tracked file other than the record itself differs from it: in a git
# repository of its own holding the record's scripts and a committed record
set g [file join $work record_git]
file mkdir $g/scripts $g/spec
foreach sc [glob scripts/*.tcl] { file copy $sc $g/scripts/ }
set h [open $g/spec/signoff.txt w]; puts $h "# an earlier record"; close $h
set h [open $g/spec/other.txt w]; puts $h "tracked"; close $h
lassign [run sh -c "cd $g && git init -q && git add -A && git -c user.name=t -c user.email=t@t commit -q -m t && git rev-parse --short HEAD"] got sha
if {$got} { puts "BAD  record/git: cannot make the repository: $sha"; incr bad } else {
    foreach {c change want} [list clean {} "commit $sha, " other_changed other.txt "commit $sha (with uncommitted changes), "] {
        if {$change ne ""} { set h [open $g/spec/$change a]; puts $h "changed"; close $h }
        lassign [run $tclsh $g/scripts/signoff.tcl -record toy -out $g/spec/signoff.txt -runs [file join $root tests cases ci record full]] got out
        set h [open $g/spec/signoff.txt]; set head [lindex [split [read $h] \n] 1]; close $h
        verdict "record/git_$c" $got 0 "\n    $out"
        if {[string first $want $head] < 0} { puts "BAD  record/git_$c: the head says '$head', want '$want'"; incr bad }
    }
}

# lvs_damage: the LVS step's own damages land, or fail naming why (scripts/lvs_damage.tcl)
set f [open tests/cases/lvs_damage/expect.txt]
set k 0
foreach l [split [read $f] \n] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    lassign $l want exp text
    set dmg [lrange $l 3 end]
    set d [file join $work lvs_damage [incr k]]
    file mkdir $d
    lassign [run $tclsh scripts/lvs_damage.tcl tests/cases/lvs_damage/toy.spice toy $d/toy.spice $d/expect.txt {*}$dmg] got out
    verdict "lvs_damage/$dmg" $got $want "\n    $out"
    if {$got == 0} {
        set g [open $d/toy.spice]; set t [read $g]; close $g
        set g [open $d/expect.txt]; set e [string trim [read $g]]; close $g
        if {[string first $text $t] < 0 || $e ne $exp || ![string match "\\* Deliberate test bug*" $t]} {
            puts "BAD  lvs_damage/$dmg: copy lacks '$text', or expects '$e' not '$exp', or its first line is not the test-bug line"; incr bad
        }
    } elseif {[string first $text $out] < 0} { puts "BAD  lvs_damage/$dmg: no '$text' in\n    $out"; incr bad }
}
close $f
# signoff: a block's sign-off steps against the flow's order (steps.tcl signoff_problems)
source scripts/steps.tcl
set ncase 0
if {[catch {open tests/cases/signoff/expect.txt} f]} { puts "BAD  signoff: the cases cannot be read: $f"; incr bad; set f "" }
foreach l [expr {$f eq "" ? {} : [split [read $f] \n]}] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    switch -- [lindex $l 0] {
        order - not_signoff - not_tests { set sg([lindex $l 0]) [lindex $l 1] }
        case {
            lassign $l - c want have so
            incr ncase
            if {[catch {signoff_problems $sg(order) $sg(not_signoff) $sg(not_tests) $have $so} why]} {
                verdict "signoff/$c" error $want "\n    $why"; continue
            }
            if {$want eq "pass"} {
                verdict "signoff/$c" [expr {[llength $why] ? "problems" : "pass"}] pass "\n    [join $why {; }]"
            } else {
                verdict "signoff/$c" [expr {[string first $want [join $why \n]] >= 0 ? "found" : "not found"}] found "('$want' in: [join $why {; }])"
            }
        }
        default { puts "BAD  signoff: unparsed line '$l'"; incr bad }
    }
}
if {$f ne ""} { close $f }
if {$ncase < 2} { puts "BAD  signoff: $ncase cases in tests/cases/signoff/expect.txt"; incr bad }
puts "gate cases: $n run (lint, drc, lvs, pex, ci, lvs_damage, signoff), $bad bad"
exit [expr {$bad ? 1 : 0}]
