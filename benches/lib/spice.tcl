namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable jobs 2
    if {[info exists ::env(ADPLL_JOBS)]} { set jobs $::env(ADPLL_JOBS) }
    # measurement code: python3 -m adpll.NAME
    set ::env(PYTHONPATH) [file join $root model]
    # every ngspice started here first takes a place of the run-wide pool (places.tcl): a deck
    # or session's weight and priority are the options -weight and -priority of spice::run,
    # spice::launch and spice::session, else places::weigh's for that deck, else places::bench's
    variable place
    array set place {}
    # every ngspice runs under GNU time, whose last line in the deck's log gives its wall and
    # CPU seconds and peak memory for the run-cost table (python3 -m adpll.runcost)
    variable timer [list /usr/bin/time -f "rusage: wall %e s, user %U s, system %S s, peak %M kB"]
    uplevel #0 [list source [file join [file dirname [info script]] places.tcl]]
}

# The command line for open: ngspice under the timer, stderr with stdout.
proc spice::pipeline {args} {
    variable timer
    return [concat [list |[lindex $timer 0]] [lrange $timer 1 end] $args [list 2>@1]]
}

proc spice::need {name} {
    if {![info exists ::env($name)]} { error "$name is not set: run this bench through signoff" }
    return $::env($name)
}

proc spice::dir {} { return [spice::need SIGNOFF_DIR] }
proc spice::vdd {} { return [spice::need SIGNOFF_VDD] }
proc spice::corner {} { return [spice::need SIGNOFF_CORNER] }

proc spice::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The corner's header. With a seed, a copy with the kit's mismatch switched on and that seed,
# written beside the run; the nominal header is returned as it is.
proc spice::header {{seed ""}} {
    set header [spice::need SIGNOFF_HEADER]
    if {$seed eq ""} { return $header }
    set text [spice::slurp $header]
    set count [regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $text {.param MC_MM_SWITCH=1} text]
    if {$count != 1} { error "the header has $count mismatch switches, expected exactly one" }
    if {![regsub -line {^\.option seed=\d+} $text ".option seed=$seed" text]} {
        error "the header has no .option seed line"
    }
    # Written once a run: a deck already running reads this file, and rewriting it under that
    # ngspice broke its netlist ("too few nodes") when decks started side by side.
    set path [file join [spice::dir] header_mm$seed.spice]
    if {[file exists $path] && [spice::slurp $path] eq $text} { return $path }
    spice::spit $path.part $text
    file rename -force $path.part $path
    return $path
}

# Write NAME.sp in the run folder: title, models, cells, the levels above, then BODY.
proc spice::deck {name body args} {
    variable root
    set seed ""
    set includes {}
    foreach {key value} $args {
        switch -- $key {
            -seed { set seed $value }
            -include { set includes $value }
            default { error "spice::deck: unknown option $key" }
        }
    }
    set lines [list "* $name" ".include [spice::header $seed]" ".include [spice::need SIGNOFF_NETLIST]"]
    foreach path $includes { lappend lines ".include [file join $root $path]" }
    lappend lines $body ".end"
    set path [file join [spice::dir] $name.sp]
    spice::spit $path [join $lines \n]\n
    return $path
}

# Run every deck, at most $jobs at once (and each in a run-wide place: OPTIONS -weight and
# -priority, as spice::launch). Returns a dict deck -> log text. Any ngspice error, non-zero
# exit or missing log stops the bench.
proc spice::run {decks args} {
    variable jobs
    variable pending
    variable running 0
    set pending $decks
    set logs [dict create]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            spice::launch $deck {incr spice::running -1} {*}$args
            incr running
        }
        vwait spice::running
    }
    foreach deck $decks { dict set logs $deck [spice::log $deck] }
    return $logs
}

# Start ngspice on a deck; DONE runs once it has exited. Its output is read from the pipe and
# written to the log at exit: with -o the pipe reads EOF at once and the close then blocks the
# event loop until ngspice ends, which ran parallel decks one after another.
# ngspice starts in the deck's folder, where a .spiceinit holds it to one thread.
# It starts once it holds a run-wide place (OPTIONS -weight GB-or-kind, -priority N): at once
# when one is free, else from the event loop when places.tcl gives it (-placed, with "" or the
# reason there is none). A deck that then can't have a place or can't start fails as a deck
# that ngspice failed on: its log says why, DONE runs, and spice::log stops the bench.
proc spice::launch {deck done args} {
    variable output
    variable failed
    variable place
    if {[lindex $args 0] eq "-placed"} {
        set later 1
        set message [lindex $args 1]
    } else {
        set later 0
        set message ""
        set place($deck) [places::take $deck $args [list spice::launch $deck $done -placed]]
        if {![places::held $place($deck)]} { return }
    }
    if {$message eq ""} {
        set output($deck) ""
        set folder [file dirname $deck]
        if {![file exists [file join $folder .spiceinit]]} { spice::spit [file join $folder .spiceinit] "set num_threads=1\n" }
        set here [pwd]
        cd $folder
        set refused [catch {open [spice::pipeline ngspice -b $deck] r} pipe]
        cd $here
        if {!$refused} {
            places::started $place($deck) [pid $pipe]
            fconfigure $pipe -blocking 0 -translation binary
            fileevent $pipe readable [list spice::exited $pipe $deck $done]
            return
        }
        places::release $place($deck)
        unset place($deck) output($deck)
        set message "ngspice did not start on $deck: $pipe"
    }
    if {!$later} { error $message }
    set failed($deck) $message
    spice::spit [file rootname $deck].log $message\n
    uplevel #0 $done
}

proc spice::exited {pipe deck done} {
    variable failed
    variable output
    variable place
    append output($deck) [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} { set failed($deck) $message }
    places::release $place($deck)
    unset place($deck)
    spice::spit [file rootname $deck].log $output($deck)
    unset output($deck)
    uplevel #0 $done
}

# The checked log text of a deck that has run.
proc spice::log {deck} {
    set log [file rootname $deck].log
    if {![file exists $log]} { error "ngspice left no log for $deck" }
    set text [spice::slurp $log]
    spice::check $text $log
    return $text
}

proc spice::check {text log} {
    variable failed
    set deck [file rootname $log].sp
    if {[info exists failed($deck)]} {
        error "ngspice failed on $deck: $failed($deck) (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|no such command|could not find a valid modelname} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
        if {[regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!|^\s*(\w+)\s*=\s*failed} $line]} {
            error "a measure failed: [string trim $line] (see $log)"
        }
    }
}

# Every 'name = number' line of a log, as a dict of lists (one value a line, in order).
proc spice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            if {[string is double -strict $value]} { dict lappend found [string tolower $name] $value }
        }
    }
    return $found
}

# One named value of a log; it must be there exactly once.
proc spice::value {text name} {
    set found [spice::values $text]
    set key [string tolower $name]
    if {![dict exists $found $key]} { error "no value $name in the log" }
    set list [dict get $found $key]
    if {[llength $list] != 1} { error "$name printed [llength $list] times" }
    return [lindex $list 0]
}

# Print a figure as signoff reads it.
proc spice::figure {name value} {
    if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
    puts [format "%s = %.6g" $name $value]
}

# One deck in the background, beside spice::run; spice::finish waits for it and checks its log.
proc spice::start {deck} {
    variable background
    set background($deck) 1
    spice::launch $deck [list set spice::background($deck) 0]
}

proc spice::finish {deck} {
    variable background
    if {![info exists background($deck)]} { error "spice::finish: $deck was not started" }
    while {$background($deck)} { vwait spice::background($deck) }
    return [spice::log $deck]
}

# SESSIONS
# One ngspice process that loads a deck once and then runs what the bench sends, analysis after
# analysis: the netlist is expanded once (about 20 s for the fine stage's 800 devices, 100 s for
# the TDC's 1900, growing faster than the device count), and the kit's mismatch is drawn once,
# so every analysis of a session sees the same devices. Between analyses the bench alters
# sources (alter @vname[pwl] = [ ... ]). Everything the process prints goes to NAME.log.
# A session holds a run-wide place (OPTIONS -weight, -priority, as spice::launch) from here to
# spice::close_session; the wait for it runs the event loop, so decks and sessions already
# started go on meanwhile. If the process dies, its place is dropped by the pool (places.tcl).
proc spice::session {deck args} {
    variable session
    if {[info exists session($deck,pipe)]} { error "a session on $deck is open already" }
    set place [places::take $deck $args {} 1]
    places::wait $place
    return [spice::session_placed $deck $place]
}

# A session that opens once its place is held, without waiting for it here: SCRIPT runs at
# global level when it has opened, with the session's deck appended, or with "" and the reason
# appended where it can't (its place could never be had, or ngspice did not start). Returns at
# once; meanwhile the bench goes on, and its decks and sessions already started with it.
proc spice::session_later {deck script args} {
    variable session
    if {[info exists session($deck,pipe)]} { error "a session on $deck is open already" }
    variable later
    set place [places::take $deck $args [list spice::session_granted $deck $script] 1]
    set later($deck) $place
    if {[places::held $place]} { spice::session_granted $deck $script "" }
}

proc spice::session_granted {deck script message} {
    variable later
    set place $later($deck)
    unset later($deck)
    if {$message ne ""} {
        places::forget $place
        uplevel #0 [list {*}$script "" $message]
        return
    }
    if {[catch {spice::session_placed $deck $place} opened]} {
        uplevel #0 [list {*}$script "" $opened]
        return
    }
    uplevel #0 [list {*}$script $opened ""]
}

# Open a session on DECK in the place PLACE, already held.
proc spice::session_placed {deck place} {
    variable session
    set folder [file dirname $deck]
    if {![file exists [file join $folder .spiceinit]]} { spice::spit [file join $folder .spiceinit] "set num_threads=1\n" }
    set here [pwd]
    cd $folder
    set failed [catch {open [spice::pipeline ngspice -i $deck] r+} pipe]
    cd $here
    if {$failed} {
        places::release $place
        error "ngspice did not start on $deck: $pipe"
    }
    places::started $place [pid $pipe]
    fconfigure $pipe -blocking 0 -translation binary -buffering line
    set session($deck,place) $place
    set session($deck,pipe) $pipe
    set session($deck,text) ""
    set session($deck,log) [open [file rootname $deck].log w]
    set session($deck,count) 0
    set session($deck,reply) ""
    set session($deck,waiting) ""
    set session($deck,eof) 0
    fileevent $pipe readable [list spice::heard $deck]
    # the first reply holds the load's output too; no wait here, so sessions load side by side
    puts $pipe "set noaskquit"
    flush $pipe
    return $deck
}

proc spice::heard {deck} {
    variable session
    set pipe $session($deck,pipe)
    set text [read $pipe]
    puts -nonewline $session($deck,log) $text
    flush $session($deck,log)
    append session($deck,text) $text
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set session($deck,eof) 1
        set session($deck,reply) eof
        return
    }
    set marker $session($deck,waiting)
    if {$marker ne "" && [regexp -line -indices "^$marker\\s*$" $session($deck,text) where]} {
        set session($deck,reply) [string range $session($deck,text) 0 [expr {[lindex $where 0] - 1}]]
        set session($deck,text) [string range $session($deck,text) [expr {[lindex $where 1] + 1}] end]
        set session($deck,waiting) ""
    }
}

# Send commands (one a line) to a session; spice::reply waits for what they printed.
proc spice::send {deck commands} {
    variable session
    if {$session($deck,eof)} { error "the ngspice session on $deck has ended" }
    if {$session($deck,waiting) ne ""} { error "spice::send: $deck still owes a reply" }
    set marker "@@reply[incr session($deck,count)]@@"
    set session($deck,waiting) $marker
    set session($deck,reply) ""
    puts $session($deck,pipe) [string trim $commands]
    puts $session($deck,pipe) "echo $marker"
    flush $session($deck,pipe)
}

# The checked text that the last commands printed. An ngspice error or an ended process stops
# the bench.
proc spice::reply {deck} {
    variable session
    while {$session($deck,waiting) ne "" && !$session($deck,eof)} { vwait spice::session($deck,reply) }
    if {$session($deck,waiting) ne ""} {
        error "the ngspice session on $deck ended before it answered (see [file rootname $deck].log)"
    }
    set text $session($deck,reply)
    spice::check $text [file rootname $deck].log
    return $text
}

proc spice::ask {deck commands} {
    spice::send $deck $commands
    return [spice::reply $deck]
}

# A session's transient in segments: the analysis the deck holds (its .tran) stops as the
# time passes each of TIMES in turn, AFTER (commands) runs at each stop, and JUDGE (a command
# prefix, the stop's index appended) is called from the event loop: 1 ends the run there, 0
# resumes it up to the next time; after the last time it runs to its end, AFTER runs once more
# and JUDGE is not called. DONE then runs at global level with "" appended, or with the reason
# where the session failed or JUDGE raised an error. Returns at once; the bench goes on
# meanwhile, and the session stays open for the bench to close.
proc spice::segments {deck times after judge done} {
    variable segments
    if {[llength $times] == 0} { error "spice::segments: no stop times for $deck" }
    set segments($deck) [dict create times $times after $after judge $judge done $done index 0]
    spice::send $deck "stop when time > [lindex $times 0]\nrun\n$after"
    after 500 [list spice::segment_heard $deck]
}

proc spice::segment_heard {deck} {
    variable session
    variable segments
    if {$session($deck,waiting) ne "" && !$session($deck,eof)} {
        after 500 [list spice::segment_heard $deck]
        return
    }
    set state $segments($deck)
    set index [dict get $state index]
    set times [dict get $state times]
    if {[catch {
        spice::reply $deck
        if {$index >= [llength $times]} {
            set finished 1
        } else {
            set finished [uplevel #0 [list {*}[dict get $state judge] $index]]
            if {$finished ni {0 1}} { error "the judge of $deck's segments gave '$finished', not 0 or 1" }
        }
        if {!$finished} {
            incr index
            dict set segments($deck) index $index
            set next [expr {$index < [llength $times] ? "\nstop when time > [lindex $times $index]" : ""}]
            spice::send $deck "delete all$next\nresume\n[dict get $state after]"
            after 500 [list spice::segment_heard $deck]
        }
    } message]} {
        unset segments($deck)
        uplevel #0 [list {*}[dict get $state done] $message]
        return
    }
    if {$finished} {
        unset segments($deck)
        uplevel #0 [list {*}[dict get $state done] ""]
    }
}

# End a session: quit, and the process must exit cleanly.
proc spice::close_session {deck} {
    variable session
    set pipe $session($deck,pipe)
    if {!$session($deck,eof)} {
        puts $pipe quit
        flush $pipe
        while {!$session($deck,eof)} { vwait spice::session($deck,reply) }
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    close $session($deck,log)
    places::release $session($deck,place)
    array unset session $deck,*
    if {$failed} { error "ngspice failed on $deck: $message (see [file rootname $deck].log)" }
}
