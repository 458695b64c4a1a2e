# jobs.tcl: run ngspice decks, each in its own folder, as many at once as asked
# (one thread each). Sourced by runbench.tcl and tstep.tcl.
#
#   jobs::run ITEMS N ?DONE?
# ITEMS: {dir deck ?extra ...?} each (deck without .spice; its log is
# dir/deck.log); DONE: a command prefix called with the item and ngspice's
# exit code as each run ends. Returns when every run has ended.
namespace eval jobs {
    variable queue {}
    variable running 0
    variable max 1
    variable done ""
}
proc jobs::run {items n {callback ""}} {
    variable queue
    variable running
    variable max
    variable done
    set queue $items
    set running 0
    set max [expr {max(1, $n)}]
    set done $callback
    launch
    if {[llength $items]} { vwait ::jobs::finished }
}
proc jobs::launch {} {
    variable queue
    variable running
    variable max
    while {$running < $max && [llength $queue]} {
        set item [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $item dir deck
        # The shell keeps the pipe open until ngspice has exited and then says
        # so: EOF on the pipe means "this run is done". (With `exec ngspice > log`
        # the pipe closed at once, and a blocking close then waited on the
        # oldest run while the other slots sat idle.)
        set chan [open "|sh -c {cd $dir && ngspice -b $deck.spice > $deck.log 2>&1; echo exit \$?}" r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list jobs::drain $chan $item]
        incr running
    }
    if {$running == 0 && ![llength $queue]} { set ::jobs::finished 1 }
}
proc jobs::drain {chan item} {
    variable running
    variable done
    append ::jobs::out($chan) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    catch {close $chan}
    set rc 1
    regexp {exit (\d+)} $::jobs::out($chan) -> rc
    unset ::jobs::out($chan)
    incr running -1
    if {$done ne ""} { {*}$done $item $rc }
    launch
}
