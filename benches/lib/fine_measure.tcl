# Arbiter thresholds of tdc_fine at the corner and seed of the run, for the fine_tdc and loop
# benches. Needs spice.tcl sourced first.

namespace eval fine {
    variable period 20e-9
    variable edge 100e-12
    variable start 2e-9
    # TAP8 0.2 ns before REFF is the latest REFF (tap 7 plus half a stage through the selector);
    # 0.8 ns after REFF is the earliest (tap 0).
    variable tap_latest -0.2e-9
    variable tap_earliest 0.8e-9
    variable cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2}
}

# Kit inverters for the drivers, taken from the PDK's standard-cell netlist.
proc fine::cells {} {
    variable cells
    set path [file join [spice::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [spice::slurp $path]
    set out {}
    foreach cell $cells {
        if {![regexp "\n(\\.subckt $cell .*?\n\\.ends)" $text -> body]} { error "no $cell in $path" }
        lappend out $body
    }
    return [join $out \n]
}

# Mismatch is on in a signoff sample's header already; a nominal header gets a copy with the seed.
proc fine::seed_option {seed} {
    set text [spice::slurp [spice::need SIGNOFF_HEADER]]
    if {[regexp -line {^\.param MC_MM_SWITCH=1\s*$} $text]} { return {} }
    if {$seed eq ""} { error "mismatch is off in the header and no seed was given" }
    return [list -seed $seed]
}

proc fine::pwl {times high} {
    variable edge
    set vdd [spice::vdd]
    set points [list 0 0]
    foreach t $times {
        lappend points [format %.6e $t] 0 [format %.6e [expr {$t + $edge}]] $vdd
        lappend points [format %.6e [expr {$t + $high}]] $vdd [format %.6e [expr {$t + $high + $edge}]] 0
    }
    return "pwl([join $points { }])"
}

# A source through 100 ohm and two kit inverters, as a real edge into a block pin.
proc fine::driver {name source pin} {
    return [join [list \
        "V$name s$name 0 $source" \
        "R$name s$name r$name 100" \
        "X${name}1 r$name 0 0 vdd vdd m$name sky130_fd_sc_hd__inv_2" \
        "X${name}2 m$name 0 0 vdd vdd $pin sky130_fd_sc_hd__inv_2"] \n]
}

# Slope code bits, each stepping at the code's conversion (codes: one per conversion).
proc fine::code_source {bit codes} {
    variable period
    variable start
    set vdd [spice::vdd]
    set level [expr {(([lindex $codes 0] >> $bit) & 1) * $vdd}]
    set points [list 0 $level]
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set next [expr {(([lindex $codes $k] >> $bit) & 1) * $vdd}]
        set t [expr {$start + $k * $period - 6e-9}]
        lappend points [format %.6e $t] $level [format %.6e [expr {$t + 0.1e-9}]] $next
        set level $next
    }
    return "pwl([join $points { }])"
}

# Deck body: conversion k has REFF at start + k*period, DIVF offset by dt_k (s), TAP8 by lead_k.
proc fine::body {dts codes leads file} {
    variable period
    variable start
    set vdd [spice::vdd]
    set count [llength $dts]
    set refs {}
    set divs {}
    set taps {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $period}]
        lappend refs $t
        lappend divs [expr {$t + [lindex $dts $k]}]
        lappend taps [expr {$t + [lindex $leads $k]}]
    }
    set tf {}
    set won {}
    for {set i 0} {$i < 16} {incr i} {
        lappend tf TF$i
        lappend won v(Xfine.won$i)
    }
    set lines [list [fine::cells] "Vdd vdd 0 $vdd"]
    lappend lines [fine::driver ref [fine::pwl $refs [expr {$period / 2}]] REFF]
    # DIV falls 2 ns before REF, as with the divider's duty near 40 %
    lappend lines [fine::driver div [fine::pwl $divs [expr {$period / 2 - 2e-9}]] DIVF]
    lappend lines [fine::driver tap [fine::pwl $taps [expr {$period / 2}]] TAP8]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "Vcode$bit scode$bit 0 [fine::code_source $bit $codes]"
        lappend lines "Rcode$bit scode$bit rcode$bit 1k"
        lappend lines "Xcode${bit}1 rcode$bit 0 0 vdd vdd mcode$bit sky130_fd_sc_hd__inv_1"
        lappend lines "Xcode${bit}2 mcode$bit 0 0 vdd vdd SLOPE$bit sky130_fd_sc_hd__inv_1"
    }
    lappend lines "Xfine REFF DIVF TAP8 SLOPE0 SLOPE1 SLOPE2 [join $tf { }] vdd 0 tdc_fine"
    # TF into the logic: one kit inverter input each
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "Xload$i TF$i 0 0 vdd vdd load$i sky130_fd_sc_hd__inv_1"
    }
    set stop [expr {$start + $count * $period}]
    lappend lines ".option method=trap reltol=1e-3 trtol=1 klu" ".control" \
        "tran 100p [format %.6e $stop] 0 1n" \
        "wrdata $file v(REFF) v(DIVF) v(Xfine.clkr) v(Xfine.rampref) v(Xfine.rampdiv) [join $tf { }] [join $won { }]" \
        ".endc"
    return [join $lines \n]
}

proc fine::measure {command file count} {
    set vdd [spice::vdd]
    if {[catch {exec python3 -m adpll.fine $command $file --vdd $vdd --conversions $count 2>@1} text]} {
        error "fine $command on $file: $text"
    }
    return [spice::values $text]
}

proc fine::first {values name} {
    if {![dict exists $values $name]} { error "no $name in the measurement" }
    return [lindex [dict get $values $name] 0]
}

# Sweeps at several codes in parallel. specs: list of {name code low_ps high_ps count}.
# Returns dict name -> values (threshold_ps_i, span_ps, step_mean_ps, centre_ps, clkr_margin_ns).
proc fine::sweeps {seed specs} {
    variable tap_latest
    set decks {}
    foreach spec $specs {
        lassign $spec name code low high count
        if {$count < 8 || !($high > $low)} { error "sweep $name: bad range or count" }
        set dts {}
        set codes {}
        set leads {}
        for {set k 0} {$k < $count} {incr k} {
            lappend dts [expr {($low + ($high - $low) * $k / ($count - 1.0)) * 1e-12}]
            lappend codes $code
            lappend leads $tap_latest
        }
        set file [file join [spice::dir] $name.dat]
        file delete $file
        lappend decks [spice::deck $name [fine::body $dts $codes $leads $file] {*}[fine::seed_option $seed]]
    }
    spice::run $decks
    set result [dict create]
    foreach spec $specs {
        lassign $spec name code low high count
        dict set result $name [fine::measure sweep [file join [spice::dir] $name.dat] $count]
    }
    return $result
}

# Thresholds (ps, arbiter order) of one code; a threshold outside the range fails. Without a
# range, it spans 1.2 ramp times plus 30 ps either side, from one ramp run kept for the seed.
proc fine::thresholds {seed code {low ""} {high ""} {count 32}} {
    variable ramp_cache
    if {$low eq "" || $high eq ""} {
        if {![info exists ramp_cache($seed)]} { set ramp_cache($seed) [fine::ramps $seed] }
        set half [expr {1.2 * [dict get $ramp_cache($seed) $code] + 30.0}]
        set low [expr {-$half}]
        set high $half
    }
    set values [dict get [fine::sweeps $seed [list [list fine_code$code $code $low $high $count]]] fine_code$code]
    set found {}
    for {set i 0} {$i < 16} {incr i} { lappend found [fine::first $values threshold_ps_$i] }
    return $found
}

# Ramp time (30 to 50 % of VDD, ps) at every code, with REFF and DIVF together and the
# earliest REFF against TAP8. Returns dict code -> ps, and clkr_ns -> CLKR after REFF.
proc fine::ramps {seed} {
    variable tap_earliest
    set codes {0 1 2 3 4 5 6 7}
    set dts {}
    set leads {}
    foreach code $codes {
        lappend dts 0.0
        lappend leads $tap_earliest
    }
    set file [file join [spice::dir] fine_ramps.dat]
    file delete $file
    spice::run [list [spice::deck fine_ramps [fine::body $dts $codes $leads $file] {*}[fine::seed_option $seed]]]
    set values [fine::measure ramps $file 8]
    set result [dict create]
    set clock {}
    foreach code $codes {
        dict set result $code [fine::first $values ramp_ps_$code]
        lappend clock [fine::first $values clkr_after_reff_ns_$code]
    }
    dict set result clkr_ns $clock
    return $result
}

# CALIBRATION CHOICE
# Thresholds scale with the ramp time at the arbiters' trip point, so a measured sweep and the
# ramps predict every code's span. measured: dict code -> sweep values; ramps: from fine::ramps.
proc fine::nearest {codes code} {
    set best [lindex $codes 0]
    foreach key $codes {
        if {abs($key - $code) < abs($best - $code)} { set best $key }
    }
    return $best
}
proc fine::predicted {measured ramps} {
    set spans {}
    for {set code 0} {$code < 8} {incr code} {
        set from [fine::nearest [dict keys $measured] $code]
        set span [fine::first [dict get $measured $from] span_ps]
        lappend spans "$code=[expr {$span * [dict get $ramps $code] / [dict get $ramps $from]}]"
    }
    return $spans
}
proc fine::choose {tc spans} {
    if {[catch {exec python3 -m adpll.fine choose --tc $tc {*}$spans 2>@1} text]} {
        error "slope code choice: $text"
    }
    return [spice::value $text slope_code]
}
