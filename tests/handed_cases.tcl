# handed_cases.tcl: the cases handed over with the issues, each run the way its
# README says and counted passed only when the check it names gives the
# verdict it asks for.
#
# The cases are others' inputs: tests/fixtures/cases/<case>/, copied unchanged
# from ../shared/cases/ (when that folder is there, the two must be equal: a
# case handed over later and not copied fails here, as does a copy that
# drifted). Each case runs on a copy of the repository in
# runs/tests/cases/<case>/ (the tracked and untracked files of the work tree,
# and the run folders of the blocks it needs from this tree's runs/, so the
# flow that already ran is not run again); a case's patch is applied to that
# copy only. A case with no recipe here fails.
#
#   tclsh tests/handed_cases.tcl [case ...]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::env(PDK) ihp-sg13g2
set tclsh [info nameofexecutable]
source [file join $root scripts steps.tcl]
set fixtures [file join $root tests fixtures cases]
set shared [file normalize [file join $root .. shared cases]]
set work [file join $root runs tests cases]
file mkdir $work

proc slurp {fn} { set f [open $fn rb]; set t [read $f]; close $f; return $t }
proc spit {fn text} { set f [open $fn w]; puts -nonewline $f $text; close $f }
# run a command; {exit-code output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    return [list [expr {$rc ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99) : 0}] $out]
}
# every file of a case folder, relative to it
proc case_files {dir} {
    set out {}
    foreach f [glob -nocomplain -directory $dir -tails *] {
        if {[file isdirectory $dir/$f]} {
            foreach g [case_files $dir/$f] { lappend out $f/$g }
        } else { lappend out $f }
    }
    return [lsort $out]
}

# A copy of the repository (the work tree's tracked and untracked files) in
# DST, with this tree's run folders NAMES (e.g. runs/kit runs/ota2) where they
# exist: their records (FILE.made) name files by their path in the
# repository, so they hold in the copy while its files are the same.
proc repo_copy {dst names} {
    global root
    file delete -force $dst
    file mkdir $dst
    lassign [run git -C $root ls-files --cached --others --exclude-standard] rc files
    if {$rc} { return -code error "cannot list the repository's files: $files" }
    foreach f [split $files \n] {
        if {$f eq "" || ![file isfile $root/$f]} continue
        file mkdir [file dirname $dst/$f]
        file copy $root/$f $dst/$f
        # its time too: make in the copy then sees the run folders as this tree's make does
        file mtime $dst/$f [file mtime $root/$f]
    }
    foreach n $names {
        if {[file isdirectory $root/$n]} {
            file mkdir [file dirname $dst/$n]
            lassign [run cp -a $root/$n $dst/$n] rc out
            if {$rc} { return -code error "cannot copy $n: $out" }
        }
    }
}
# make in a folder of the copy; {exit-code output}, the output also in LOG
proc make_in {dst log dir args} {
    set r [run make -C $dst/$dir {*}$args]
    set f [open $log a]; puts $f "### make -C $dir $args (exit [lindex $r 0])\n[lindex $r 1]"; close $f
    return $r
}
# apply a case's patch (a deliberate test bug) to the copy
# (patch, not git apply: the copy sits inside this repository's work tree,
# where git apply would resolve the paths against this repository instead)
proc patch_in {dst patch} {
    lassign [run patch -p1 --forward --batch -d $dst -i $patch] rc out
    if {$rc} { return -code error "the patch [file tail $patch] does not apply: $out" }
}
# what a verdict must hold: each text in OUT, else the missing one
proc holds {out texts} {
    foreach t $texts { if {[string first $t $out] < 0} { return "no '$t' in the output" } }
    return ""
}

# ---- the recipes: each returns "" (the case gives the verdict it asks for) or why not ----

# an LVS match, a DRC count and extracted-view figures made for another
# netlist: the check and the cross-check must fail, naming them stale
proc case_c-stale-lvs {case dst log} {
    repo_copy $dst {runs/kit runs/ota2}
    # at the corners make test runs ota2 at (scripts/ci_corners.tcl)
    lassign [run $::tclsh $dst/scripts/ci_corners.tcl ota2] rc cc
    if {$rc} { return "no CI corners for ota2: $cc" }
    set cc "CORNERS=$cc"
    # the whole ota2 flow on the committed netlist (run here unless this
    # tree's run folder already holds it), and it must pass before the damage
    set ok 1
    foreach t {check xcheck} { if {[lindex [make_in $dst $log blocks/ota2 $t $cc] 0]} { set ok 0 } }
    if {!$ok} {
        foreach t {sim layout drc lvs postsim} { make_in $dst $log blocks/ota2 $t $cc }
        foreach t {check xcheck} {
            lassign [make_in $dst $log blocks/ota2 $t $cc] rc out
            if {$rc} { return "before the damage, ota2 $t fails in the copy (see $log)" }
        }
    }
    file copy -force $case/ota2_xrz_23u.spice $dst/blocks/ota2/netlist/ota2.spice
    lassign [make_in $dst $log blocks/ota2 sim $cc] rc out
    if {$rc} { return "ota2 sim failed on the case's netlist (see $log)" }
    lassign [make_in $dst $log blocks/ota2 check $cc] rc out
    if {$rc == 0} { return "the check passed" }
    set why [holds $out {{check FAIL: lvs (lvs/lvs.txt): stale} {check FAIL: drc (drc/drc.txt): stale}}]
    if {$why eq "" && ![regexp {check FAIL: c/\S+: stale} $out]} { set why "no extracted C view result named stale" }
    if {$why eq "" && ![regexp {check FAIL: rc/\S+: stale} $out]} { set why "no extracted R+C view result named stale" }
    if {$why ne ""} { return "the check failed, but $why" }
    lassign [make_in $dst $log blocks/ota2 xcheck $cc] rc out
    if {$rc == 0} { return "the cross-check passed" }
    set why [holds $out {{xcheck FAIL: lvs (lvs/lvs.txt): stale} {xcheck FAIL: drc (drc/drc.txt): stale}}]
    if {$why ne ""} { return "the cross-check failed, but $why" }
    return ""
}

# damaged netlists (ports swapped, a W and an L just past the setup's
# tolerance): the LVS step itself must fail each
proc case_c-lvs-ports {case dst log} {
    repo_copy $dst {runs/kit}
    set f [open $case/expected.txt]; set lines [split [string trim [read $f]] \n]; close $f
    set bad {}
    foreach l $lines {
        lassign $l file step want
        if {$step ne "lvs" || $want ne "fail"} { return "expected.txt line '$l' is not '<file> lvs fail'" }
        file copy -force $case/$file $dst/blocks/ota2/netlist/ota2.spice
        lassign [make_in $dst $log blocks/ota2 layout] rc out
        if {$rc} { return "ota2 layout failed on $file (see $log)" }
        lassign [make_in $dst $log blocks/ota2 lvs] rc out
        set rep [expr {[file exists $dst/runs/ota2/lvs/lvs.txt] ? [slurp $dst/runs/ota2/lvs/lvs.txt] : ""}]
        if {$rc == 0} { lappend bad "$file: the LVS step passed" ; continue }
        if {![regexp -line {^lvs_pass 0$} $rep]} { lappend bad "$file: the LVS step failed without its verdict (lvs_pass 0) in lvs.txt" }
    }
    return [join $bad "; "]
}

# every extracted view overwritten with the hand-written netlist: the
# extraction or the post-layout step must fail, saying the view is not an extraction
proc case_c-pex-mock {case dst log} {
    repo_copy $dst {runs/kit runs/ota2}
    patch_in $dst $case/pex_is_schematic.patch
    lassign [make_in $dst $log blocks/ota2 layout] rc out
    if {$rc} { return "ota2 layout failed in the copy (see $log)" }
    foreach t {pex postsim} {
        lassign [make_in $dst $log blocks/ota2 $t] rc out
        if {$rc} {
            if {[string first "not an extraction" $out] < 0} { return "ota2 $t failed, but not saying the view is not an extraction (see $log)" }
            return ""
        }
    }
    return "ota2 pex and postsim both passed on views that are the schematic"
}

# the sign-off DRC with part of the kit's deck skipped: the DRC step must fail,
# saying the deck that ran is not the full deck
proc case_c-drc-deck {case dst log} {
    repo_copy $dst {runs/kit}
    patch_in $dst $case/drc_no_feol.patch
    lassign [make_in $dst $log blocks/ota2 layout] rc out
    if {$rc} { return "ota2 layout failed in the copy (see $log)" }
    lassign [make_in $dst $log blocks/ota2 drc] rc out
    if {$rc == 0} { return "ota2 drc passed" }
    if {[string first "not the kit's full deck" $out] < 0} { return "ota2 drc failed, but not saying the deck was not the full deck (see $log)" }
    return ""
}

# obuf's output NMOS ring drawn without its taps: obuf's ring check must fail,
# naming the block
proc case_c-obuf-ring {case dst log} {
    repo_copy $dst {runs/kit}
    patch_in $dst $case/obuf_output_ring_no_taps.patch
    lassign [make_in $dst $log blocks/obuf layout] rc out
    # the layout step runs the ring check on what it drew
    if {$rc == 0} { return "obuf layout (with its ring check) passed" }
    if {![regexp {problem: [^\n]*\mNO\M} $out]} { return "obuf layout failed, but no problem line names the block NO (see $log)" }
    return ""
}

# a DRC fault verdict given an empty expected rule: an error (exit 2) naming it
proc case_c-fault-verdict-empty {case dst log} {
    set kind [string trim [slurp $case/kind]]
    lassign [run $::tclsh $::root/scripts/fault_verdict.tcl empty $kind $case/report.txt $case/expect.txt] rc out
    spit $log "$out\n"
    if {$rc != 2} { return "fault_verdict.tcl exit $rc, want 2: $out" }
    if {[string first "empty" $out] < 0} { return "exit 2, but the output does not name the empty expectation: $out" }
    return ""
}

# the sign-off on a copy that holds no run folder of bias (only the kit's run
# copies, runs/kit, which their own rules make): bias's layout step alone, then
# every step of its sign-off in the sign-off's order, at tt (the steps read the
# same files at every corner); each must pass
proc case_c-clean-signoff {case dst log} {
    repo_copy $dst {runs/kit}
    if {[file exists $dst/runs/bias]} { return "the copy holds runs/bias" }
    lassign [make_in $dst $log blocks/bias layout] rc out
    if {$rc} {
        set said [lsearch -all -inline -regexp [split $out \n] {^(made|layout|lcheck|gdsring):|\*\*\*}]
        return "bias layout failed on no run folder (see $log): [lindex $said 0]"
    }
    if {[regexp -line {^made: no .*$} $out m]} { return "bias layout passed, but said: $m" }
    file delete -force $dst/runs/bias
    if {[catch {signoff_steps $dst/blocks/bias} steps] || ![llength $steps]} { return "cannot read bias's sign-off steps: $steps" }
    lassign [make_in $dst $log blocks/bias signoff CORNERS=tt] rc out
    foreach t $steps {
        if {![regexp -line "^signoff bias: $t ok " $out]} {
            set m [lindex [regexp -inline -line "^signoff bias: $t .*$" $out] 0]
            return "bias's sign-off from no run folder: step $t [expr {$m eq "" ? "gave no line" : "said '$m'"}] (see $log)"
        }
    }
    if {$rc} { return "bias's sign-off: every step ok, but exit $rc (see $log)" }
    return ""
}

# ---- run ----
set bad 0
set n 0
set nsame 0
set cases [lsort [glob -nocomplain -type d -directory $fixtures -tails *]]
# the handed-over folder, when it is there, equals the copies
if {[file isdirectory $shared]} {
    set handed [lsort [glob -nocomplain -type d -directory $shared -tails c-*]]
    foreach c $handed {
        incr nsame
        if {$c ni $cases} { puts "BAD  $c: handed over in ../shared/cases but not copied into tests/fixtures/cases"; incr bad; continue }
        if {[case_files $shared/$c] ne [case_files $fixtures/$c]} { puts "BAD  $c: its files differ from ../shared/cases/$c"; incr bad; continue }
        foreach f [case_files $shared/$c] {
            if {[slurp $shared/$c/$f] ne [slurp $fixtures/$c/$f]} { puts "BAD  $c/$f differs from ../shared/cases/$c/$f"; incr bad }
        }
    }
}
if {![llength $cases]} { puts "handed cases: none in tests/fixtures/cases"; exit 1 }
foreach c $cases {
    if {[llength $argv] && $c ni $argv} continue
    incr n
    set dst [file join $work $c]
    set log [file join $work $c.log]
    file delete $log
    set t0 [clock seconds]
    if {[info procs case_$c] eq ""} {
        set why "no recipe in tests/handed_cases.tcl"
    } elseif {[catch {case_$c [file join $fixtures $c] $dst $log} why]} {
        set why "error: $why"
    }
    set secs [expr {[clock seconds] - $t0}]
    if {$why eq ""} {
        puts "ok   $c (${secs} s)"
        # a passing case's copy is not needed again
        file delete -force $dst
    } else {
        puts "BAD  $c (${secs} s): $why"
        incr bad
    }
}
puts "handed cases: $n run[expr {$nsame ? ", $nsame held equal to ../shared/cases" : ", no ../shared/cases to hold the copies to"}], $bad bad"
exit [expr {$bad ? 1 : 0}]
