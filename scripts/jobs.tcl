# jobs.tcl: run ngspice decks, each in its own folder, as many at once as asked
# (one thread each), and hold a run folder for one run at a time. Sourced by
# runbench.tcl and tstep.tcl.
#
#   jobs::run ITEMS N ?DONE?
# ITEMS: {dir deck ?extra ...?} each (deck without .spice; its log is
# dir/deck.log); DONE: a command prefix called with the item, ngspice's exit
# code and the run's wall time in seconds as each run ends. Returns when every
# run has ended.
#
#   jobs::lock DIR WHAT
# Takes DIR/.lock for this process (WHAT says who, for the message), or stops
# at once (exit 2) naming the process that holds it: a second run on the same
# folder never starts, so it can neither corrupt the first nor wait on it. A
# lock whose process is gone (killed) is taken over. Released at exit.
namespace eval jobs {
    variable queue {}
    variable running 0
    variable max 1
    variable done ""
    variable locks {}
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
        set ::jobs::t0($chan) [clock milliseconds]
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
    set secs [expr {([clock milliseconds] - $::jobs::t0($chan)) / 1000.0}]
    unset ::jobs::out($chan) ::jobs::t0($chan)
    incr running -1
    if {$done ne ""} { {*}$done $item $rc $secs }
    launch
}

proc jobs::lock {dir what} {
    variable locks
    file mkdir $dir
    set lock [file join $dir .lock]
    for {set try 0} {$try < 2} {incr try} {
        # O_EXCL: of two processes that try at once, one creates the file
        if {![catch {open $lock {WRONLY CREAT EXCL}} f]} {
            puts $f "[pid] $what"
            close $f
            lappend locks $lock
            return
        }
        set holder ""
        catch { set h [open $lock]; set holder [string trim [read $h]]; close $h }
        set p [lindex $holder 0]
        if {[string is integer -strict $p] && [file exists /proc/$p]} {
            puts "busy: $dir is in use by process $p ([lrange $holder 1 end]); wait for it to end, then run again"
            exit 2
        }
        # the holder is gone (killed before it could release): take the lock over
        file delete $lock
    }
    puts "busy: $dir: could not take its lock ($lock)"
    exit 2
}
proc jobs::unlock {} {
    variable locks
    foreach l $locks { file delete $l }
    set locks {}
}
# every way out of the script releases the locks it took
rename exit jobs::_exit
proc exit {{code 0}} { jobs::unlock; jobs::_exit $code }
