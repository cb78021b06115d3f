# RUN-WIDE NGSPICE PLACES
# Every ngspice that spice.tcl starts, batch deck or session, first takes a place from one pool
# shared by every bench process on the machine, and gives it back when that process ends: the
# decks of a whole run (signoff run -j N) stay under the pool's memory, and no more ngspice
# processes run than it has places. The pool is a count, never a result: each entry is a state,
# a number, two process ids, a start time, a weight in GB, a priority and the deck's file name.
#
#   ADPLL_PLACES        the pool's folder (default /tmp/adpll_places.USER)
#   ADPLL_PLACES_GB     memory of all places together, GB (default 18: the machine's 23 GB less
#                       the benches' own Tcl, Python and Icarus processes)
#   ADPLL_PLACES_COUNT  places (default nproc, with OMP_NUM_THREADS unset: at most one ngspice
#                       process a core of the machine)
#   ADPLL_PLACES_POLL   milliseconds between a waiting bench's looks at the pool (default 200)
#
# A deck's weight is a GB figure or a kind of the table below; a bench sets its own default
# (places::bench), one deck's (places::weigh, for spice::start), or passes -weight and
# -priority to spice::run, spice::launch or spice::session.
#
# The pool file, folder/pool, is read and written only under folder/pool.lock, which is taken
# by an exclusive create and holds its holder's process id and start time. A lock whose holder
# has ended (or, unreadable, is over 10 s old) is stale and broken, under folder/pool.break so
# that two breakers can't remove a fresh lock. An entry whose process has ended (no /proc/PID,
# a zombie, or a new process under the old id) is dropped by whoever next reads the pool, so a
# killed run leaks no places. A garbled pool file stops the bench that reads it.
#
# Order: waiting requests are served by priority, first come first served within a priority,
# and no request passes one ranked before it that still waits, even when that one does not fit
# yet and it would: small decks come and go all run long, and letting them pass could keep a
# 3 GB loop deck (the run's longest path, which asks with priority 1) waiting for ever. The
# room that a bigger request waits for stays empty until enough others end; that is the price.
# A bench's open sessions stay until it closes them, so a request that would not fit beside them
# fails at once rather than wait for ever.

namespace eval places {
    variable folder [file join /tmp adpll_places.$::tcl_platform(user)]
    if {[info exists ::env(ADPLL_PLACES)]} { set folder $::env(ADPLL_PLACES) }
    variable memory 18
    if {[info exists ::env(ADPLL_PLACES_GB)]} { set memory $::env(ADPLL_PLACES_GB) }
    if {![string is double -strict $memory] || !($memory > 0)} { error "ADPLL_PLACES_GB must be a number of GB above 0, not '$memory'" }
    # nproc follows OMP_NUM_THREADS, which signoff sets to a bench's own share of the cores
    variable count
    if {[info exists ::env(ADPLL_PLACES_COUNT)]} {
        set count $::env(ADPLL_PLACES_COUNT)
    } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]} {
        error "nproc gave no core count for the ngspice places: $count"
    }
    if {![string is integer -strict $count] || $count < 1} { error "ADPLL_PLACES_COUNT must be a whole number of 1 or more, not '$count'" }
    variable poll 200
    if {[info exists ::env(ADPLL_PLACES_POLL)]} { set poll $::env(ADPLL_PLACES_POLL) }
    if {![string is integer -strict $poll] || $poll < 1} { error "ADPLL_PLACES_POLL must be a whole number of milliseconds, not '$poll'" }
    # a lock held longer by a live process is a fault: the pool is held for a read and a write.
    # A machine short of memory stalled a holder past 30 s in a sign-off run, so the limit is
    # ten minutes.
    variable lock_limit 600000
    variable stale 10000

    # GB a deck holds, by kind: the peak resident size (VmHWM) of ngspice with one thread on this
    # machine at tt, in signoff sim runs of the loop, model, fine_tdc, count, div, ref_buf and
    # out_buf benches, rounded up for the longer transients of slow and fast and of other samples.
    variable kinds {
        core  3.0
        tdc   2.0
        line  1.2
        block 1.0
        small 0.4
    }
    # core:  clock_core and tdc_core, the loop bench's oscillator session and start run: 2.70 to
    #        2.95 GB in ngspice's default mode (2.4 GB in hs mode)
    # tdc:   tdc_core in the loop bench's calibration sessions: 1.81 GB in the default mode (1.75
    #        in hs mode); the settling run, which saves only what it writes, 1.89 GB over five
    #        cycles
    # line:  the coarse line (tdc_coarse) or the fine stage through the selector (tdc_fine and the
    #        tap buffers): model_coarse and fine_tc 0.93 GB, the model_fine session 0.89 GB,
    #        fine_stage sessions 0.84 to 0.85 GB in their first 1.5 minutes
    # block: the divider (nine runs in one deck) 0.70 GB, the counter 0.38 and 0.51 GB, four DCOs
    #        in the DCO range deck 0.58 GB
    # small: one DCO, the ring, or a buffer: the model bench's DCO decks 0.23 to 0.29 GB, its ISF
    #        and noise sessions 0.24 and 0.19 GB, the reference buffer's decks 0.03 GB, the output
    #        gate's 0.10 GB

    # an unweighed deck counts as the largest, so that it never overfills the memory
    variable weight core
    variable priority 0
    variable decks
    array set decks {}
    # this process's requests, by the pool's number: state waiting, held or failed, the reason
    # of a failure, the callback, and the GB of a session (0 for a batch deck)
    variable state
    variable why
    variable done
    variable kept
    array set state {}
    variable timer ""
}

# This bench's default weight (a GB figure or a kind) and priority.
proc places::bench {weight {priority 0}} {
    places::gb $weight
    places::check_priority $priority
    set places::weight $weight
    set places::priority $priority
}

# One deck's weight and priority, for a deck started with no options (spice::start).
proc places::weigh {deck weight {priority 0}} {
    variable decks
    places::gb $weight
    places::check_priority $priority
    set decks([file normalize $deck]) [list $weight $priority]
}

proc places::gb {weight} {
    variable kinds
    if {[dict exists $kinds $weight]} { return [dict get $kinds $weight] }
    if {![string is double -strict $weight] || !($weight > 0)} {
        error "a deck's weight is GB above 0 or one of [join [dict keys $kinds] {, }], not '$weight'"
    }
    return [expr {double($weight)}]
}

proc places::check_priority {priority} {
    if {![string is integer -strict $priority]} { error "a place's priority is a whole number, not '$priority'" }
}

# Take a place for DECK with OPTIONS (-weight, -priority). Returns the request's id. If the
# place is held at once, CALLBACK is never run; else it runs from the event loop once the place
# is held (with "") or can't be (with the reason). A request that could never fit fails here.
proc places::take {deck options callback {session 0}} {
    variable decks
    variable state
    variable why
    variable done
    variable kept
    variable memory
    variable count
    set key [file normalize $deck]
    lassign [expr {[info exists decks($key)] ? $decks($key) : [list $places::weight $places::priority]}] weight priority
    if {[llength $options] % 2} { error "the place options '$options' are not option and value pairs" }
    foreach {option value} $options {
        switch -- $option {
            -weight { set weight $value }
            -priority { set priority $value }
            default { error "unknown option $option: a place takes -weight and -priority" }
        }
    }
    set gb [places::gb $weight]
    places::check_priority $priority
    if {$gb > $memory} {
        error "[file tail $deck] asks for a place of $gb GB, more than all places hold ($memory GB, ADPLL_PLACES_GB): it could never start"
    }
    # the sessions this bench holds stay until it closes them, so beside them a request must fit
    set sessions 0.0
    set open 0
    foreach id [array names state] {
        if {$state($id) eq "held" && $kept($id) > 0} { set sessions [expr {$sessions + $kept($id)}]; incr open }
    }
    if {$open > 0 && ($sessions + $gb > $memory || $open + 1 > $count)} {
        error "[file tail $deck] asks for $gb GB beside this bench's $open open sessions of $sessions GB, more than the places' $memory GB or $count processes: it would wait for ever"
    }
    set label [regsub -all {[^A-Za-z0-9_.+-]} [file tail $deck] _]
    set me [places::me]
    places::locked {
        set pool [places::settle [places::read]]
        set id [dict get $pool next]
        dict set pool next [expr {$id + 1}]
        dict lappend pool entries [list wait $id [pid] [pid] $me $gb $priority $label]
        set pool [places::settle $pool]
        places::write $pool
    }
    set kept($id) [expr {$session ? $gb : 0}]
    set done($id) $callback
    set why($id) ""
    set state($id) [expr {[places::status $pool $id] eq "held" ? "held" : "waiting"}]
    if {$state($id) eq "waiting"} { places::schedule }
    return $id
}

proc places::held {id} { return [expr {$places::state($id) eq "held"}] }

# Wait for a place, running the event loop meanwhile; a place that can't be had is an error.
proc places::wait {id} {
    variable state
    while {$state($id) eq "waiting"} { vwait places::state($id) }
    if {$state($id) eq "failed"} {
        set message $places::why($id)
        places::forget $id
        error $message
    }
}

# The place is now held by process PID (the ngspice that took it).
proc places::started {id pid} {
    set start [places::start_of $pid]
    places::locked {
        set pool [places::read]
        set entries {}
        foreach entry [dict get $pool entries] {
            if {[lindex $entry 1] == $id} { lset entry 3 $pid; lset entry 4 $start }
            lappend entries $entry
        }
        dict set pool entries $entries
        places::write [places::settle $pool]
    }
}

# Give a place back (or drop a request still waiting). An id given back already is left alone.
proc places::release {id} {
    variable state
    if {![info exists state($id)]} { return }
    places::forget $id
    places::locked {
        set pool [places::read]
        dict set pool entries [lsearch -all -inline -not -index 1 [dict get $pool entries] $id]
        places::write [places::settle $pool]
    }
}

proc places::forget {id} {
    foreach name {state why done kept} { unset -nocomplain places::${name}($id) }
}

# The pool as the tests and a person read it: one line an entry.
proc places::show {} {
    places::locked { set pool [places::settle [places::read]]; places::write $pool }
    return [join [dict get $pool entries] \n]
}

# POLLING, from the event loop
proc places::schedule {} {
    variable timer
    variable poll
    if {$timer eq ""} { set timer [after [expr {$poll + int(rand() * $poll / 4)}] places::look] }
}

proc places::waiting {} {
    variable state
    set ids {}
    foreach id [array names state] { if {$state($id) eq "waiting"} { lappend ids $id } }
    return [lsort -integer $ids]
}

proc places::look {} {
    variable timer ""
    variable state
    variable why
    variable done
    set waiting [places::waiting]
    if {[llength $waiting] == 0} { return }
    set failed [catch {
        places::locked {
            set pool [places::settle [places::read]]
            places::write $pool
        }
    } message]
    set told {}
    foreach id $waiting {
        if {$failed} {
            set why($id) "no ngspice place: $message"
        } else {
            switch -- [places::status $pool $id] {
                held { set state($id) held; lappend told $id; continue }
                wait { continue }
                default { set why($id) "no ngspice place: the pool [places::path] lost request $id of this bench (process [pid])" }
            }
        }
        set state($id) failed
        lappend told $id
    }
    if {[llength [places::waiting]]} { places::schedule }
    foreach id $told {
        set callback $done($id)
        set message $why($id)
        if {$state($id) eq "failed" && $callback ne ""} { places::forget $id }
        if {$callback ne ""} { uplevel #0 [linsert $callback end $message] }
    }
}

# THE POOL FILE
# Line 1: "adpll-places 1 NEXT", NEXT the next request's number. Then one line an entry:
# "STATE ID OWNER PID START GB PRIORITY DECK", STATE wait or held, OWNER the bench's process,
# PID the process whose life holds the entry (the bench until its ngspice starts), START that
# process's start time in clock ticks since boot (so that a reused id is not taken for it).
proc places::path {} { return [file join $places::folder pool] }

proc places::read {} {
    set path [places::path]
    if {![file exists $path]} { return [dict create next 0 entries {}] }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^adpll-places 1 (\d+)$} [lindex $lines 0] -> next]} {
        error "the ngspice places' pool $path is garbled: its first line is '[lindex $lines 0]', not 'adpll-places 1 NEXT'"
    }
    set entries {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line " "]
        lassign $fields what id owner pid start gb priority label
        if {[llength $fields] != 8 || $what ni {wait held}
            || ![string is integer -strict $id] || $id < 0 || $id >= $next || $id in $seen
            || ![string is integer -strict $owner] || ![string is integer -strict $pid] || ![string is integer -strict $start]
            || ![string is double -strict $gb] || !($gb > 0) || ![string is integer -strict $priority] || $label eq ""} {
            error "the ngspice places' pool $path is garbled at line $number: '$line'"
        }
        lappend seen $id
        lappend entries $fields
    }
    return [dict create next $next entries $entries]
}

proc places::write {pool} {
    set path [places::path]
    set lines [list "adpll-places 1 [dict get $pool next]"]
    foreach entry [dict get $pool entries] { lappend lines [join $entry " "] }
    set part $path.[pid]
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $path
}

proc places::status {pool id} {
    set entry [lsearch -inline -index 1 [dict get $pool entries] $id]
    if {$entry eq ""} { return "" }
    return [lindex $entry 0]
}

# Drop the entries of ended processes, then hold waiting requests in order while they fit.
proc places::settle {pool} {
    variable memory
    variable count
    set alive {}
    foreach entry [dict get $pool entries] {
        if {[places::alive [lindex $entry 3] [lindex $entry 4]]} { lappend alive $entry }
    }
    set used 0.0
    set running 0
    foreach entry $alive {
        if {[lindex $entry 0] eq "held"} { set used [expr {$used + [lindex $entry 5]}]; incr running }
    }
    set queue [lsort -integer -decreasing -index 6 [lsort -integer -index 1 [lsearch -all -inline -index 0 $alive wait]]]
    set given {}
    foreach entry $queue {
        set gb [lindex $entry 5]
        # 1e-9: GB figures are decimal fractions
        if {$running >= $count || $used + $gb > $memory + 1e-9} { break }
        set used [expr {$used + $gb}]
        incr running
        lappend given [lindex $entry 1]
    }
    set entries {}
    foreach entry $alive {
        if {[lindex $entry 1] in $given} { lset entry 0 held }
        lappend entries $entry
    }
    dict set pool entries $entries
    return $pool
}

# PROCESSES
# A process's start time (field 22 of /proc/PID/stat), or "" when it is not there.
proc places::stat {pid} {
    if {[catch {open /proc/$pid/stat r} handle]} { return "" }
    set failed [catch {::read $handle} text]
    close $handle
    if {$failed} { return "" }
    # the command name, in parentheses, may hold spaces: fields count from after its end
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]] " "]
    return [list [lindex $fields 0] [lindex $fields 19]]
}

proc places::start_of {pid} {
    set stat [places::stat $pid]
    if {$stat eq ""} { return 0 }
    return [lindex $stat 1]
}

proc places::alive {pid start} {
    set stat [places::stat $pid]
    if {$stat eq ""} { return 0 }
    lassign $stat what since
    return [expr {$what ni {Z X x} && $since eq $start}]
}

proc places::me {} {
    variable me
    if {![info exists me]} { set me [places::start_of [pid]] }
    return $me
}

# THE LOCK
proc places::locked {script} {
    variable folder
    file mkdir $folder
    set lock [file join $folder pool.lock]
    set began [clock milliseconds]
    while {1} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} { break }
        if {[lindex $::errorCode 1] ne "EEXIST"} { error "can't take the ngspice places' lock $lock: $handle" }
        places::break_stale $lock
        if {[clock milliseconds] - $began > $places::lock_limit} {
            error "the ngspice places' lock $lock has been held for over [expr {$places::lock_limit / 1000}] s by '[places::holder $lock]'"
        }
        after [expr {1 + int(rand() * 5)}]
    }
    puts -nonewline $handle "[pid] [places::me]"
    close $handle
    set failed [catch {uplevel 1 $script} result options]
    file delete $lock
    return -options $options $result
}

proc places::holder {lock} {
    if {[catch {open $lock r} handle]} { return "" }
    set text [::read $handle]
    close $handle
    return $text
}

proc places::break_stale {lock} {
    set text [places::holder $lock]
    if {[regexp {^(\d+) (\d+)$} $text -> pid start]} {
        if {[places::alive $pid $start]} { return }
    } elseif {[catch {file mtime $lock} mtime] || [clock seconds] - $mtime < $places::stale / 1000} {
        # gone, or created a moment ago and not yet written
        return
    }
    # pool.break: one breaker at a time (one that was killed while breaking is stale by age)
    set breaker [file rootname $lock].break
    if {[catch {open $breaker {WRONLY CREAT EXCL}} handle]} {
        if {![catch {file mtime $breaker} mtime] && [clock seconds] - $mtime > $places::stale / 1000} { file delete $breaker }
        return
    }
    close $handle
    # still the same stale lock, and not one that another process took after it was broken
    if {[places::holder $lock] eq $text} { file delete $lock }
    file delete $breaker
}
