source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib fine_measure.tcl]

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

# ONE RUN A SLOPE CODE
# A full conversion (CLKR and the flops clocked) at +8 trim units, two short ones that give
# the ramp at slope codes 7 and 0 and the trim at -8 units, then DIV stepped each conversion
# over bins 4 to 6 at zero trim (1.9 Tc either side of bin 5's middle).
proc plan {code tc} {
    set plan [list [list full $code 8 0.0] [list ramp 7 24 0.0] [list ramp 0 0 0.0]]
    set count 24
    for {set k 0} {$k < $count} {incr k} {
        lappend plan [list sweep $code 0 [expr {(-1.9 + 3.8 * $k / ($count - 1.0)) * $tc}]]
    }
    return $plan
}
proc stage {name code} {
    global seed tc
    lassign [fine::stage_deck $name $seed $tc [plan $code $tc]] deck planfile wave
    spice::run [list $deck]
    set vdd [spice::vdd]
    if {[catch {exec python3 -m adpll.fine stage $wave --plan $planfile --vdd $vdd --tc [expr {$tc * 1e12}] 2>@1} text]} {
        error "fine stage on $wave: $text"
    }
    return [spice::values $text]
}
# The swept code's span and the ramps predict the code nearest 1.5 Tc; when that is another
# code, it is swept too, and calibration takes the measured span nearest 1.5 Tc.
set code 3
set measured [dict create $code [stage fine_stage$code $code]]
set choice [expr {int([fine::first [dict get $measured $code] slope_choice])}]
if {$choice != $code} {
    dict set measured $choice [stage fine_stage$choice $choice]
    set spans {}
    dict for {key values} $measured { lappend spans "$key=[fine::first $values span_ps]" }
    set code [fine::choose [expr {$tc * 1e12}] $spans]
}
set swept [lsort -integer [dict keys $measured]]
set values [dict get $measured $code]

# FIGURES
puts "note: Tc from tdc_coarse at mid trim, TAP0..7 loaded by the selector's inputs and TAP8 by the CLKR replica"
puts "note: tap_sel and tdc_fine as in tdc_core; TAP4, TAP8 and DIV through the line's tap buffer"
puts "note: swept at slope codes $swept and zero trim; the centring trim is calibrated on the hits that the swept thresholds give at each trim (moved by its unit, measured in the same run), and cover and centre are given after it"
spice::figure tc_ps [expr {$tc * 1e12}]
spice::figure slope_code $code
foreach name {span_ps step_mean_ps span_coarse centre_ps cover_low_tc cover_high_tc clkr_margin_ns clkr_after_reff_ns
    ctrim_code ctrim_trim balance_raw trim_unit_pos_ps trim_unit_neg_ps trim_reach_tc trim_step_tc cover_low_raw_tc cover_high_raw_tc
    clkr_skew_ps} {
    spice::figure $name [fine::first $values $name]
}
spice::figure clkr_after_ref_ns [expr {$tap8 + [fine::first $values clkr_after_tap_ns] - 1.0 * $tc * 1e9}]
