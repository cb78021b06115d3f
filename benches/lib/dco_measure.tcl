if {![namespace exists ::spice]} {
    source [file join [file dirname [info script]] spice.tcl]
}

namespace eval dco {
    # rising OUT edges skipped at the start, and whole periods measured after them
    variable skip 2
    variable least 8
    # time steps a period in the measured run
    variable steps 50
    # the probe runs to this many rising edges with time steps of at most probe_step (s); its
    # last period sizes the measured run's time step
    variable probe_edges 2
    variable probe_step 100e-12
    # the longest any run may take (s): the slowest code at the slow corner runs about 4 ns a
    # period, so a run that reaches this without its count of edges has a ring that stopped
    variable ceiling 400e-9
}

# The code pins in the subcircuit's order.
proc dco::pins {} {
    set pins {EN SPEED}
    for {set bit 0} {$bit < 5} {incr bit} { lappend pins BAND$bit }
    for {set unit 0} {$unit < 15} {incr unit} { lappend pins FT$unit }
    for {set bit 0} {$bit < 4} {incr bit} { lappend pins FB$bit }
    return $pins
}

# Levels (1 or 0) of the code pins SPEED BAND0..4 FT0..14 FB0..3 for one point. The band word
# runs 0..63 with SPEED as its top bit: word = 32 * SPEED + BAND.
proc dco::levels {band code} {
    if {![string is integer -strict $band] || $band < 0 || $band > 63} { error "band word $band is not 0..63" }
    if {![string is integer -strict $code] || $code < 0 || $code > 255} { error "fine code $code is not 0..255" }
    set levels [list [expr {($band >> 5) & 1}]]
    for {set bit 0} {$bit < 5} {incr bit} { lappend levels [expr {($band >> $bit) & 1}] }
    set units [expr {$code / 16}]
    for {set unit 0} {$unit < 15} {incr unit} { lappend levels [expr {$unit < $units}] }
    for {set bit 0} {$bit < 4} {incr bit} { lappend levels [expr {(($code % 16) >> $bit) & 1}] }
    return $levels
}

# Deck body. A kit inverter drives EN, SPEED and BAND0..4 from a source through 1 kohm, as the
# logic's output buffers will (so each of those sources is the inverse of its pin): the band
# switch and SPEED device gates see the ring through their overlap. FT and FB load only the
# dco's own line drivers, so a source through 1 kohm sets each of them (a kit inverter on each
# of those 19 pins would double the run time for the same figures). OUT drives 30 fF, the divider, counter and output buffer clock inputs:
# 3 fF of wire and one inverter of kit devices as wide as 3 sc_hd inv_4 (27 fF by the Liberty
# pin figure of 9.0 fF each), in one finger to keep the device count down.
proc dco::buffered {pin} {
    return [regexp {^(EN|SPEED|BAND\d)$} $pin]
}

# The circuit: code drivers, the dco and its load, and the edge counter. EN rises at 125 ps,
# and with off given falls again at off (s).
proc dco::circuit {{off ""}} {
    set vdd [spice::vdd]
    set cells [file join [spice::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list ".include $cells" "Vsupply vdd 0 $vdd" "Vdco vdd_dco 0 $vdd"]

    # code drivers
    if {$off eq ""} {
        lappend lines "Ven_in en_in 0 pwl(0 $vdd 100p $vdd 150p 0)"
    } else {
        lappend lines [format "Ven_in en_in 0 pwl(0 %s 100p %s 150p 0 %.6g 0 %.6g %s)" $vdd $vdd $off [expr {$off + 50e-12}] $vdd]
    }
    foreach pin [lrange [dco::pins] 1 end] {
        set net [string tolower $pin]
        lappend lines "V${net}_in ${net}_in 0 [expr {[dco::buffered $pin] ? $vdd : 0}]"
    }
    foreach pin [dco::pins] {
        set net [string tolower $pin]
        if {[dco::buffered $pin]} {
            lappend lines "R${net} ${net}_in ${net}_r 1k" "X${net} ${net}_r 0 0 vdd vdd $pin sky130_fd_sc_hd__inv_1"
        } else {
            lappend lines "R${net} ${net}_in $pin 1k"
        }
    }

    # oscillator and its load
    lappend lines "Xdut [join [dco::pins]] OUT vdd_dco 0 dco"
    lappend lines "Cw_out OUT 0 3f"
    lappend lines "Xload_n load OUT 0 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18"
    lappend lines "Xload_p load OUT vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58"
    lappend lines "Cw_load load 0 1f"

    # edge counter: a copy of OUT charges 1 pF through 50 ohm (50 ps, so that coarse steps
    # don't ring), and the rising part of that current charges 1 pF by one volt for each full
    # rising swing of OUT
    lappend lines "Ecopy copy 0 OUT 0 1" "Rcopy copy copy_r 50" "Ccopy copy_r sense 1p" "Vsense sense 0 0"
    lappend lines "Bedges 0 edges i = max(i(Vsense), 0) * [expr {1.0 / $vdd}]"
    lappend lines "Cedges edges 0 1p" "Redges edges 0 1e15"
    lappend lines ".option method=trap reltol=1e-3"
    return $lines
}

# The code levels of one point as alter lines.
proc dco::alters {band code} {
    set vdd [spice::vdd]
    set lines {}
    foreach pin [lrange [dco::pins] 1 end] level [dco::levels $band $code] {
        set high [expr {$level != [dco::buffered $pin]}]
        lappend lines "alter v[string tolower $pin]_in dc=[expr {$high ? $vdd : 0}]"
    }
    return $lines
}

# Each point runs to a count of rising OUT edges (skip + least + 1), never to a set time, with
# time steps of a steps-th of a period measured before it in the same run: the last band's
# when this point can't be faster than the point before it (the same SPEED, and neither a
# lower band nor a lower fine code), else a probe's, which runs to probe_edges with coarse
# steps. A point given an estimate of its period (from this bench's own earlier runs) takes a
# steps-th of that: neighbouring codes then see the same grid in proportion to their periods,
# so that the edges' interpolation errors cancel in their difference. The edges are counted
# by the bench's own integrator of OUT's rising slope (one volt a full rising swing), which
# loads no node of the circuit.
proc dco::body {points prefix skip least {estimates {}}} {
    variable steps
    variable probe_edges
    variable probe_step
    variable ceiling
    set half [expr {[spice::vdd] / 2.0}]
    set lines [dco::circuit]
    # the run stops once this many full rising swings have passed: the last crossing it needs
    # (number skip + least + 1) lies half a swing before that
    set count [expr {$skip + $least + 1}]
    lappend lines ".control"
    set files {}
    set last ""
    foreach point $points {
        lassign $point word code
        lappend lines {*}[dco::alters $word $code]
        set file [file join [spice::dir] ${prefix}_[llength $files].dat]
        if {[dict exists $estimates $point]} {
            lappend lines [format "set run_step = %.6g" [expr {[dict get $estimates $point] / $steps}]]
        } elseif {![dco::slower $last $point]} {
            lappend lines "delete all" "stop when v(edges) > $probe_edges"
            lappend lines [format "tran 1p %.6g 0 %.4g" $ceiling $probe_step]
            lappend lines [format "meas tran probe_period trig v(OUT) val=%.6g rise=%d targ v(OUT) val=%.6g rise=%d" \
                $half [expr {$probe_edges - 1}] $half $probe_edges]
            lappend lines "let run_step = probe_period / $steps" "set run_step = \"\$&run_step\"" "destroy all"
        }
        lappend lines "delete all" "stop when v(edges) > $count"
        lappend lines [format "tran \$run_step %.6g 0 \$run_step" $ceiling]
        lappend lines "wrdata $file v(OUT) i(vdco)"
        # this run's period sets the next band's steps; the codes of one band share their steps,
        # so that a step's error cancels in the difference of neighbouring codes
        set next [lindex $points [expr {[llength $files] + 1}]]
        if {$next ne "" && [lindex $next 0] != $word && ![dict exists $estimates $next]} {
            lappend lines [format "meas tran run_span trig v(OUT) val=%.6g rise=%d targ v(OUT) val=%.6g rise=%d" \
                $half [expr {$skip + 1}] $half [expr {$skip + $least + 1}]]
            lappend lines "let run_step = run_span / [expr {$least * $steps}]" "set run_step = \"\$&run_step\""
        }
        lappend lines "destroy all"
        lappend files $file
        set last $point
    }
    lappend lines ".endc"
    return [list [join $lines \n] $files]
}

# Whether point {word F} can't run faster than the point before it (last, or "" for none):
# the period grows with BAND and with the fine code at a given SPEED.
proc dco::slower {last point} {
    if {$last eq ""} { return 0 }
    lassign $last word_last code_last
    lassign $point word code
    return [expr {$word / 32 == $word_last / 32 && $word >= $word_last && $code >= $code_last}]
}

# Period (s) and mean DCO supply current (A) at each code point {word F}, word = 32 * SPEED +
# BAND, F = 16*count(FT) + FB, as a list of pairs in the order of the points. Each ngspice
# process runs its points in a .control loop, so it loads the models once. Options: -seed N
# runs the kit's mismatch at that seed; -name sets the deck names; -edges {SKIP LEAST} skips
# SKIP rising edges and measures LEAST whole periods (default skip and least); -estimates is a
# dict of point -> period (s) measured earlier, which sets that point's time steps.
proc dco::measure {points args} {
    variable skip
    variable least
    set seed ""
    set name dco_tuning
    set edges [list $skip $least]
    set estimates {}
    foreach {key value} $args {
        switch -- $key {
            -seed { set seed $value }
            -name { set name $value }
            -edges { set edges $value }
            -estimates { set estimates $value }
            default { error "dco::measure: unknown option $key" }
        }
    }
    lassign $edges skip least
    if {![string is integer -strict $skip] || ![string is integer -strict $least] || $skip < 1 || $least < 2} {
        error "dco::measure: -edges wants whole SKIP >= 1 and LEAST >= 2, not $edges"
    }
    if {[llength $points] == 0} { error "dco::measure: no code points" }

    # one deck a job, points dealt out in turn
    set jobs [expr {min($spice::jobs, [llength $points])}]
    set decks {}
    for {set job 0} {$job < $jobs} {incr job} {
        set share {}
        for {set index $job} {$index < [llength $points]} {incr index $jobs} {
            lappend share [lindex $points $index]
        }
        lassign [dco::body $share ${name}_$job $skip $least $estimates] body files
        lappend decks [spice::deck ${name}_$job $body -seed $seed]
        set deckfiles($job) $files
    }
    spice::run $decks

    # periods from the waveforms
    set level [expr {[spice::vdd] / 2.0}]
    for {set job 0} {$job < $jobs} {incr job} {
        set text [exec python3 -m adpll.tuning measure $level $skip $least {*}$deckfiles($job) 2>@1]
        set results($job) {}
        for {set index 0} {$index < [llength $deckfiles($job)]} {incr index} {
            lappend results($job) [list [spice::value $text period_$index] [spice::value $text idd_$index]]
        }
        foreach file $deckfiles($job) { file delete $file }
    }
    set measured {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        set job [expr {$index % $jobs}]
        lappend measured [lindex $results($job) [expr {$index / $jobs}]]
    }
    return $measured
}

# SPEED's gating by EN at one code point {word F}: the ring runs for 10 periods (period, s),
# then EN falls and it runs on for 10 more. Returns OUT's crossings of VDD/2 (either way)
# before EN falls, those from 3 periods after it on, and the mean supply current (A) there.
proc dco::standby {point period} {
    set off [expr {150e-12 + 10 * $period}]
    set stop [expr {$off + 10 * $period}]
    set lines [dco::circuit $off]
    set file [file join [spice::dir] dco_standby.dat]
    lappend lines ".control" {*}[dco::alters {*}$point]
    lappend lines [format "tran %.4g %.6g 0 %.4g" [expr {$period / 50}] $stop [expr {$period / 50}]]
    lappend lines "wrdata $file v(OUT) i(vdco)" ".endc"
    spice::run [list [spice::deck dco_standby [join $lines \n]]]
    set text [exec python3 -m adpll.tuning standby [expr {[spice::vdd] / 2.0}] $off [expr {$off + 3 * $period}] $file 2>@1]
    file delete $file
    return [list [spice::value $text crossings_on] [spice::value $text crossings_off] [spice::value $text idd_off]]
}

# Periods (s) only, for fitting a behavioural oscillator.
proc dco::periods {points args} {
    set periods {}
    foreach pair [dco::measure $points {*}$args] { lappend periods [lindex $pair 0] }
    return $periods
}
