source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib fine_measure.tcl]

set seed [spice::need SIGNOFF_SEED]
if {$seed eq ""} {
    set seed 1
    puts "note: nominal run, the kit's mismatch switched on with seed 1"
}
set vdd [spice::vdd]

# COARSE STEP OF THE SAME CORNER AND SAMPLE
# Mid trim (8 of 16) on every stage; Tc is the mean stage delay from TAP0 to TAP8.
set trims {}
for {set i 0} {$i < 32} {incr i} {
    if {$i % 4 == 3} { lappend trims trim_high } else { lappend trims trim_low }
}
set taps {}
set samples {}
for {set i 0} {$i <= 8} {incr i} {
    lappend taps TAP$i
    lappend samples TC$i
}
set body [join [list \
    [fine::cells] \
    "Vdd vdd 0 $vdd" \
    [fine::driver start "pulse(0 $vdd 2n 100p 100p 10n 20n)" START] \
    "Rdiv DIV 0 1k" \
    "Rtrim_high trim_high vdd 1k" \
    "Rtrim_low trim_low 0 1k" \
    "Xcoarse START DIV [join $trims { }] [join $taps { }] [join $samples { }] vdd 0 tdc_coarse" \
    "Xtap_load TAP8 0 0 vdd vdd tap_load sky130_fd_sc_hd__inv_2" \
    ".option method=trap reltol=1e-3" \
    ".control" \
    "tran 50p 44n" \
    "meas tran tap_first when v(TAP0)=[expr {$vdd / 2}] rise=2" \
    "meas tran tap_last when v(TAP8)=[expr {$vdd / 2}] rise=2" \
    "let tc_ps = (tap_last - tap_first) / 8 * 1e12" \
    "print tc_ps" \
    ".endc"] \n]
set logs [spice::run [list [spice::deck fine_tc $body {*}[fine::seed_option $seed]]]]
set tc [spice::value [lindex [dict values $logs] 0] tc_ps]
if {!($tc > 0)} { error "coarse step $tc ps is not positive" }

# RAMP TIME AT EVERY SLOPE CODE
# Also checks TF against the arbiters with the earliest REFF.
set ramps [fine::ramps $seed]

# FIRST SWEEP AT THE MIDDLE CODE
set first 3
set conversions 24
set sweeps [fine::sweeps $seed [list [list fine_sweep$first $first [expr {-1.6 * $tc}] [expr {1.6 * $tc}] $conversions]]]
set measured [dict create $first [dict get $sweeps fine_sweep$first]]

# CALIBRATION CHOICE
# Thresholds scale with the ramp time at the arbiters' trip point, so the first sweep and the
# ramps predict every code's span; the chosen code is then swept on its own.
for {set pass 0} {$pass < 2} {incr pass} {
    set code [fine::choose $tc [fine::predicted $measured $ramps]]
    if {[dict exists $measured $code]} { break }
    set nearest [fine::nearest [dict keys $measured] $code]
    set values [dict get $measured $nearest]
    set scale [expr {[dict get $ramps $code] / [dict get $ramps $nearest]}]
    set low 1e9
    set high -1e9
    for {set i 0} {$i < 16} {incr i} {
        set threshold [expr {[fine::first $values threshold_ps_$i] * $scale}]
        set low [expr {min($low, $threshold)}]
        set high [expr {max($high, $threshold)}]
    }
    set margin [expr {0.25 * ($high - $low) + 0.15 * $tc}]
    set sweeps [fine::sweeps $seed [list [list fine_sweep$code $code [expr {$low - $margin}] [expr {$high + $margin}] $conversions]]]
    dict set measured $code [dict get $sweeps fine_sweep$code]
}
set spans {}
dict for {key values} $measured { lappend spans "$key=[fine::first $values span_ps]" }
set code [fine::choose $tc $spans]
set values [dict get $measured $code]

# FIGURES
set span [fine::first $values span_ps]
set low 1e9
set high -1e9
for {set i 0} {$i < 16} {incr i} {
    set threshold [fine::first $values threshold_ps_$i]
    set low [expr {min($low, $threshold)}]
    set high [expr {max($high, $threshold)}]
}
set margin [fine::first $values clkr_margin_ns]
dict for {key other} $measured { set margin [expr {min($margin, [fine::first $other clkr_margin_ns])}] }

puts "note: Tc from tdc_coarse at mid trim; REFF, DIVF and TAP8 from sources through kit inverters"
puts "note: thresholds swept at codes [lsort -integer [dict keys $measured]]; ramp times at codes 0 to 7"
spice::figure tc_ps $tc
spice::figure slope_code $code
spice::figure span_ps $span
spice::figure step_mean_ps [fine::first $values step_mean_ps]
spice::figure span_coarse [expr {$span / $tc}]
spice::figure centre_ps [fine::first $values centre_ps]
spice::figure cover_low_tc [expr {$low / $tc}]
spice::figure cover_high_tc [expr {$high / $tc}]
spice::figure clkr_margin_ns $margin
spice::figure clkr_after_reff_ns [fine::first $values clkr_after_reff_ns]
