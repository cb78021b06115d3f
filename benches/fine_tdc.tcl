source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib fine_measure.tcl]

# ngspice places (places.tcl): the coarse step deck and the stage session are both a line
places::bench line

set seed [spice::need SIGNOFF_SEED]
if {$seed eq ""} {
    set seed 1
    puts "note: nominal run, the kit's mismatch switched on with seed 1"
}

# COARSE STEP OF THE SAME CORNER AND SAMPLE, TAPS LOADED AS BUILT
set tc_deck [fine::tc_deck fine_tc $seed]
set log [dict get [spice::run [list $tc_deck]] $tc_deck]
set tc [expr {[spice::value $log tc_ps] * 1e-12}]
set tap8 [spice::value $log tap8_ns]
if {!($tc > 0)} { error "coarse step $tc s is not positive" }

# CALIBRATION THROUGH THE SELECTOR
# The first run: a full conversion (CLKR and the flops clocked) at +8 trim units, a short one at
# slope code 7 and -8 units (the ramp's slope over the codes, and the trim's other sign), then
# DIV stepped at code 3 and zero trim over 1.5 Tc either side of bin 5's middle at a coarse
# step (a threshold outside is found by widening). Only the lowest and highest thresholds set the rows and the trim, so each
# later run adds conversions at one code where those two are not yet bracketed to 0.15 Tc
# (fine.py): code 3 first, then the code that its span and the ramps predict nearest 1.5 Tc,
# starting from code 3's brackets scaled by the ramps, and the measured span nearest 1.5 Tc
# wins. A bounded count of runs a code.
set first 3
set coarse 8
set runs_max 4
set runs {}
# Every run is an analysis in one ngspice session on the stage deck, which is written with the
# first run's sources: the netlist is expanded and the kit's mismatch drawn once a sample.
set stage ""
proc stage_run {plan} {
    global seed tc runs stage
    if {$stage eq ""} { set stage [spice::session [fine::stage_deck fine_stage $seed $tc $plan]] }
    lassign [fine::stage_run $stage fine_stage[expr {[llength $runs] / 2}] $tc $plan] planfile wave
    lappend runs $wave $planfile
}
proc survey {args} {
    global runs tc
    set pairs {}
    foreach {wave planfile} $runs { lappend pairs --run $wave $planfile }
    if {[catch {exec python3 -m adpll.fine survey {*}$pairs --vdd [spice::vdd] --tc [expr {$tc * 1e12}] {*}$args 2>@1} text]} {
        error "fine survey: $text"
    }
    return [spice::values $text]
}
proc resolve {code args} {
    global runs_max
    for {set k 0} {$k < $runs_max} {incr k} {
        set state [survey --code $code {*}$args]
        if {[fine::first $state next_count] == 0} { return $state }
        set plan {}
        foreach dt [dict get $state next_ps] { lappend plan [list sweep $code 0 [expr {$dt * 1e-12}]] }
        stage_run $plan
    }
    set state [survey --code $code {*}$args]
    if {[fine::first $state next_count] != 0} { error "slope code $code not resolved after $runs_max runs" }
    return $state
}

set plan [list [list full $first 8 0.0] [list ramp 7 24 0.0]]
for {set k 0} {$k < $coarse} {incr k} {
    lappend plan [list sweep $first 0 [expr {(-1.5 + 3.0 * $k / ($coarse - 1.0)) * $tc}]]
}
stage_run $plan
set state [resolve $first --source $first]
set code [expr {int([fine::first $state slope_choice])}]
set spans [list "$first=[fine::first $state span_ps]"]
set swept [list $first]
if {$code != $first} {
    set state [resolve $code --source $first]
    lappend spans "$code=[fine::first $state span_ps]"
    lappend swept $code
    set code [fine::choose [expr {$tc * 1e12}] $spans]
    # The span does not follow the ramp ratio closely from code to code: when the one chosen
    # lies outside 1.3 to 1.7 Tc, its neighbour towards 1.5 Tc is resolved too (once).
    foreach entry $spans {
        lassign [split $entry =] key value
        if {$key == $code} { set span_tc [expr {$value * 1e-12 / $tc}] }
    }
    set next [expr {$span_tc < 1.3 ? $code + 1 : $code - 1}]
    if {($span_tc < 1.3 || $span_tc > 1.7) && $next >= 0 && $next <= 7 && [lsearch $swept $next] < 0} {
        set state [resolve $next --source $code]
        lappend spans "$next=[fine::first $state span_ps]"
        lappend swept $next
        set code [fine::choose [expr {$tc * 1e12}] $spans]
    }
}
spice::ask $stage "rusage all"
spice::close_session $stage
set pairs {}
foreach {wave planfile} $runs { lappend pairs --run $wave $planfile }
if {[catch {exec python3 -m adpll.fine stage {*}$pairs --vdd [spice::vdd] --tc [expr {$tc * 1e12}] --code $code 2>@1} text]} {
    error "fine stage: $text"
}
set values [spice::values $text]

# FIGURES
puts "note: Tc from tdc_coarse at mid trim, TAP0..7 loaded by the selector's inputs and TAP8 by the CLKR replica"
puts "note: tap_sel and tdc_fine as in tdc_core; TAP4, TAP8 and DIV through the line's tap buffer"
puts "note: [expr {[llength $runs] / 2}] stage runs; slope codes [lsort -integer $swept] swept, lowest and highest thresholds resolved to [format %.3g [fine::first $values resolution_tc]] Tc at code $code, the others to the spacing of the conversions around them"
puts "note: the centring trim is calibrated on the hits that the swept thresholds give at each trim (moved by its unit, measured in the same run), and cover and centre are given after it"
spice::figure tc_ps [expr {$tc * 1e12}]
spice::figure slope_code $code
spice::figure stage_runs [expr {[llength $runs] / 2}]
foreach name {span_ps step_mean_ps span_coarse resolution_tc conversions centre_ps cover_low_tc cover_high_tc clkr_margin_ns clkr_after_reff_ns
    ctrim_code ctrim_trim balance_raw trim_unit_pos_ps trim_unit_neg_ps trim_reach_tc trim_step_tc cover_low_raw_tc cover_high_raw_tc
    clkr_skew_ps} {
    spice::figure $name [fine::first $values $name]
}
spice::figure clkr_after_ref_ns [expr {$tap8 + [fine::first $values clkr_after_tap_ns] - 1.0 * $tc * 1e9}]
