# tables.tcl: a block's spec table (spec.tcl) and cross-check pairs
# (xcheck.tcl), checked as they load. Sourced by every script that reads them;
# a bad table stops the script with a named error and exit 2, never a pass and
# never a traceback.
#
#   spec_load FILE       -> dict of the variables the spec sets (cell views rows ...)
#   pairs_load FILE      -> dict of the variables the pairs file sets (xviews pairs)
#   spec_use FILE        -> spec_load, its variables set in the global scope
#   pairs_use FILE       -> pairs_load, likewise
#   bench_figures BLOCKDIR -> dict bench -> the results the block's tables read from it
#   bench_echoes DECK    -> the result names a bench deck (and the .ctl it sources) writes
#
#   tclsh tables.tcl FILE ...   check spec (spec*.tcl) and pair (xcheck*.tcl)
#                               files alone: exit 0, or 2 naming every bad row
#
# A spec row: {id class source cmp limit client unit cond ?opts?}
#   class binding|stretch; cmp min|max; limit a number; client a number or -;
#   unit one of `table_units`; source - or <bench>.<result> (a bench in the
#   table's bench/ folder that echoes <result>) or [<layout>:]<step>.<result>
#   for a layout step (results.tcl's stepfile); opts a dict of views, corners,
#   reason.
# A pair: {id primary secondary abs|rel tolerance why ?opts?}, tolerance > 0,
#   the sources as above, opts a dict of corners, views (of xviews) and floor
#   {SOURCE BOUND} (a figure of the primary's bench that the pair stands for).
set tables_here [file dirname [file normalize [info script]]]
source [file join $tables_here .. spec corners.tcl]
source [file join $tables_here results.tcl]

set table_units {% %/V MHz V dB deg errors mV match nV/rtHz ppm/K problems uA um2 us ns pF kOhm}
set table_spec_keys {views corners reason worstof}
set table_pair_keys {corners views floor}

# the result names a deck writes: `echo "name ...` lines, in the deck and in the
# .ctl files of its folder that it names (obuf's margins.ctl)
proc bench_echoes {deck} {
    # (cached: a table names the same few benches many times)
    if {[info exists ::bench_echo_cache($deck)]} { return $::bench_echo_cache($deck) }
    set f [open $deck]; set text [read $f]; close $f
    foreach ctl [glob -nocomplain -directory [file dirname $deck] *.ctl] {
        if {[string first [file tail $ctl] $text] >= 0} {
            set f [open $ctl]; append text \n [read $f]; close $f
        }
    }
    set ::bench_echo_cache($deck) [lsort -unique [lmap {- n} [regexp -all -inline {echo\s+"(\w+)\s} $text] {set n}]]
}

# a source's problem, or "": benchdir is the table's bench/ folder
proc table_source_bad {source benchdir} {
    if {$source eq "-"} { return "" }
    if {![regexp {^(?:\w+:)?(\w+)\.(\w+)$} $source -> step name]} {
        return "source '$source' is not <bench>.<result>"
    }
    if {[step_file [lindex [split $source .] 0]] ne ""} { return "" }
    if {[regexp {:} $source]} { return "source '$source': '[lindex [split $source .] 0]' is not a layout step ([join [dict keys $::stepfile] {, }])" }
    set deck [file join $benchdir $step.spice]
    if {![file exists $deck]} { return "source '$source': no bench $step (no file bench/$step.spice)" }
    if {$name ni [bench_echoes $deck]} { return "source '$source': bench $step echoes no '$name'" }
    return ""
}
proc table_number {x} { string is double -strict $x }

# the variables a table file sets, sourced in a child interpreter so that it
# can leave nothing else behind; a file that does not load is named
proc table_source {file what} {
    if {![file exists $file]} { table_fail $file "" "no $what file" }
    set i [interp create]
    set rc [catch {$i eval [list source $file]} msg]
    if {$rc} { interp delete $i; table_fail $file "" "does not load: [lindex [split $msg \n] 0]" }
    set d [dict create]
    foreach v [$i eval {info globals}] {
        if {$v in {env tcl_platform tcl_interactive auto_path argv argv0 argc errorInfo errorCode tcl_version tcl_patchLevel tcl_library auto_index tcl_pkgPath}} continue
        if {[$i eval [list array exists $v]]} continue
        dict set d $v [$i eval [list set $v]]
    }
    interp delete $i
    return $d
}
proc table_fail {file id why} {
    puts "table ERROR: [file tail [file dirname $file]] ([file tail $file]): $why"
    exit 2
}
# every problem at once: one line each, then exit 2
proc table_report {file block bad} {
    if {![llength $bad]} return
    foreach b $bad { puts "table ERROR: $block ([file tail $file]): $b" }
    exit 2
}

proc spec_load {file} {
    set file [file normalize $file]
    set d [table_source $file spec]
    set bad {}
    foreach v {cell views rows} { if {![dict exists $d $v]} { lappend bad "sets no `$v`" } }
    set block [expr {[dict exists $d cell] ? [dict get $d cell] : [file tail [file dirname $file]]}]
    table_report $file $block $bad
    set views [dict get $d views]
    set benchdir [file join [file dirname $file] bench]
    # lists of corners the spec names beside its rows (pexcorners, gmcorners)
    dict for {k v} $d {
        if {[string match *corners $k]} {
            foreach c $v { if {![dict exists $::corners $c]} { lappend bad "`$k` names corner '$c', not in spec/corners.tcl ([join [dict keys $::corners] { }])" } }
        }
    }
    set seen {}
    set n 0
    foreach row [dict get $d rows] {
        incr n
        set id [lindex $row 0]
        set at "row [expr {$id ne {} ? $id : "#$n"}]"
        if {[llength $row] ni {8 9}} {
            lappend bad "$at has [llength $row] columns, want 8 or 9 (id class source cmp limit client unit cond ?opts?)"
            continue
        }
        lassign $row id class source cmp limit client unit cond opts
        if {![regexp {^\w+$} $id]} { lappend bad "$at: id '$id' is not a word" }
        if {$id in $seen} { lappend bad "$at: a second row of that id" }
        lappend seen $id
        if {$class ni {binding stretch}} { lappend bad "$at: class '$class' is neither binding nor stretch" }
        if {$cmp ni {min max}} { lappend bad "$at: cmp '$cmp' is neither min nor max" }
        if {![table_number $limit]} { lappend bad "$at: limit '$limit' is not a number" }
        if {![table_number $client] && $client ne "-"} { lappend bad "$at: client '$client' is neither a number nor -" }
        if {$unit ni $::table_units} { lappend bad "$at: unit '$unit' is not one of: $::table_units" }
        if {[string trim $cond] eq ""} { lappend bad "$at: no conditions" }
        set why [table_source_bad $source $benchdir]
        if {$why ne ""} { lappend bad "$at: $why" }
        if {[catch {dict size $opts}]} { lappend bad "$at: options '$opts' are not a dict (key value ...)"; continue }
        dict for {k v} $opts {
            if {$k ni $::table_spec_keys} { lappend bad "$at: option '$k' is not one of: $::table_spec_keys"; continue }
            if {$k eq "views"} { foreach x $v { if {$x ni $views} { lappend bad "$at: view '$x' is not one of the spec's views ($views)" } } }
            if {$k eq "worstof" && [lsearch -index 0 [dict get $d rows] $v] < 0} { lappend bad "$at: worstof names no row '$v'" }
            # corners ran: every corner the view ran at (post-layout rows)
            if {$k eq "corners" && $v ne "ran"} { foreach x $v { if {![dict exists $::corners $x]} { lappend bad "$at: corner '$x' is not in spec/corners.tcl ([join [dict keys $::corners] { }])" } } }
        }
    }
    table_report $file $block $bad
    return $d
}

proc pairs_load {file} {
    set file [file normalize $file]
    set d [table_source $file pairs]
    set bad {}
    foreach v {xviews pairs} { if {![dict exists $d $v]} { lappend bad "sets no `$v`" } }
    set block [file tail [file dirname $file]]
    table_report $file $block $bad
    set benchdir [file join [file dirname $file] bench]
    set seen {}
    set n 0
    foreach p [dict get $d pairs] {
        incr n
        set id [lindex $p 0]
        set at "pair [expr {$id ne {} ? $id : "#$n"}]"
        if {[llength $p] ni {6 7}} {
            lappend bad "$at has [llength $p] columns, want 6 or 7 (id primary secondary abs|rel tolerance why ?opts?)"
            continue
        }
        lassign $p id prim sec kind tol why opts
        if {![regexp {^\w+$} $id]} { lappend bad "$at: id '$id' is not a word" }
        if {$id in $seen} { lappend bad "$at: a second pair of that id" }
        lappend seen $id
        foreach s [list $prim $sec] {
            if {$s eq "-"} { lappend bad "$at: a side is '-': a pair compares two measured figures"; continue }
            set w [table_source_bad $s $benchdir]
            if {$w ne ""} { lappend bad "$at: $w" }
        }
        if {$kind ni {abs rel}} { lappend bad "$at: kind '$kind' is neither abs nor rel" }
        if {![table_number $tol] || $tol <= 0} { lappend bad "$at: tolerance '$tol' is not a number above 0" }
        if {[string trim $why] eq ""} { lappend bad "$at: no reason for the tolerance" }
        if {[catch {dict size $opts}]} { lappend bad "$at: options '$opts' are not a dict (key value ...)"; continue }
        dict for {k v} $opts {
            if {$k ni $::table_pair_keys} { lappend bad "$at: option '$k' is not one of: $::table_pair_keys"; continue }
            if {$k eq "views"} { foreach x $v { if {$x ni [dict get $d xviews]} { lappend bad "$at: view '$x' is not one of xviews ([dict get $d xviews])" } }; continue }
            # floor {SOURCE BOUND}: the row's figure the pair stands for (at the
            # simulator's floor), from the primary's own deck, and its bound
            if {$k eq "floor"} {
                lassign $v fs fb
                if {[llength $v] != 2} { lappend bad "$at: floor '$v' is not {SOURCE BOUND}"; continue }
                set w [table_source_bad $fs $benchdir]
                if {$w ne ""} { lappend bad "$at: floor: $w"; continue }
                if {[step_file [lindex [split $fs .] 0]] ne "" || [lindex [split $fs .] 0] ne [lindex [split $prim .] 0]} {
                    lappend bad "$at: floor '$fs' is not from the primary's bench ([lindex [split $prim .] 0]): a pair stands for its own deck's figure at another stimulus"
                }
                if {![table_number $fb] || $fb <= 0} { lappend bad "$at: floor bound '$fb' is not a number above 0" }
                continue
            }
            foreach x $v { if {![dict exists $::corners $x]} { lappend bad "$at: corner '$x' is not in spec/corners.tcl ([join [dict keys $::corners] { }])" } }
        }
    }
    table_report $file $block $bad
    return $d
}

proc spec_use {file}  { dict for {k v} [spec_load $file]  { uplevel #0 [list set $k $v] } }
proc pairs_use {file} { dict for {k v} [pairs_load $file] { uplevel #0 [list set $k $v] } }

# bench -> the result names the block's spec rows and pairs read from it (the
# figures a run of that bench must write)
proc bench_figures {blockdir} {
    set out [dict create]
    set srcs {}
    set spec [file join $blockdir spec.tcl]
    set xc [file join $blockdir xcheck.tcl]
    if {[file exists $spec]} { foreach r [dict get [spec_load $spec] rows] { lappend srcs [lindex $r 2] } }
    if {[file exists $xc]} {
        foreach p [dict get [pairs_load $xc] pairs] {
            lappend srcs [lindex $p 1] [lindex $p 2]
            set o [lindex $p 6]
            if {[dict exists $o floor]} { lappend srcs [lindex [dict get $o floor] 0] }
        }
    }
    foreach s $srcs {
        if {$s eq "-" || [step_file [lindex [split $s .] 0]] ne ""} continue
        lassign [split $s .] b n
        if {![dict exists $out $b] || $n ni [dict get $out $b]} { dict lappend out $b $n }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} { puts stderr "usage: tclsh tables.tcl spec.tcl|xcheck.tcl ..."; exit 2 }
    foreach f $argv {
        if {[string match xcheck* [file tail $f]]} { pairs_load $f } else { spec_load $f }
        puts "table ok: $f"
    }
}
