# The loop bench: presets from this corner's block measurements (mismatch on at one named
# seed), the settling run with a fitted oscillator and divider, and ten reference cycles on
# transistors alone, started in lock with CLK_EN high into 1 pF.

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib loop_decks.tcl]
source [file join $here lib dco_measure.tcl]
source [file join $here lib fine_measure.tcl]

# The fine stage works only through mismatch, so every deck here draws the kit's mismatch at
# this seed, and every preset comes from a deck with the same devices in the same order.
set seed 11
set divide 20
set alpha 0.15
set step_tc 3.0
set settling_cycles 76
set transistor_cycles 10
set sweep_cycles 28
set wide_cycles 16
set first_edge 2e-9
set fref $loop::fref
set vdd [spice::vdd]
set dir [spice::dir]
set started [clock milliseconds]

# The settling and ten-cycle runs take over an hour of CPU a corner, so this cut runs them at
# the typical corner alone; at slow and fast the bench stops here, and the rows that need
# them stand in the pending list.
if {[spice::corner] ne "tt"} {
    puts stderr "the closed-loop runs are held to the typical corner in this cut; [spice::corner] is not run"
    exit 1
}

proc python {args} {
    if {[catch {exec python3 -m adpll.loopbench {*}$args 2>@1} text]} { error "loopbench $args: $text" }
    return $text
}

proc note {text} { puts "note: $text" }

proc elapsed {} {
    return [format %.1f [expr {([clock milliseconds] - $::started) / 60000.0}]]
}

# One DIV offset a REF cycle as a phase PWL (DCO cycles; a later DIV is a lower phase). The
# phase moves at REF + 15 ns, while DIV is low.
proc sweep_pwl {dts} {
    global first_edge fref divide
    set points [list 0 [expr {-[lindex $dts 0] * $divide * $fref}]]
    for {set k 1} {$k < [llength $dts]} {incr k} {
        set at [expr {$first_edge + ($k - 1) / $fref + 15e-9}]
        lappend points $at [lindex $points end]
        lappend points [expr {$at + 100e-12}] [expr {-[lindex $dts $k] * $divide * $fref}]
    }
    return [join $points " "]
}

# The logic for one run, its log named after the run.
proc logic_build {name words} {
    set wrapper [file join [spice::dir] $name.sv]
    set vvp [file join [spice::dir] $name.vvp]
    loop::wrapper $wrapper [file join [spice::dir] $name.logic] $words
    loop::compile $wrapper $vvp
    return $vvp
}

# Mid-code placeholder words for runs that hold the load (calibration).
set hold_words {WEIGHTS 64'h4040404040404040 LOOKUP 136'h0 KP 16'd1 KI 16'd1 BAND 5'd0 FINE 12'd2048
    INTEGRATOR 12'd2048 BIN 4'd5 CLK_EN 1'b0}

# OSCILLATOR FIT
# The band whose mid code is nearest N * fref, then a straight line through its fine curve.
set target [expr {1.0 / ($divide * $fref)}]
set points {}
for {set band 0} {$band < 32} {incr band} { lappend points [list $band 128] }
set periods [dco::periods $points -seed $seed -name loop_bands]
set band 0
set best 1
for {set b 0} {$b < 32} {incr b} {
    set miss [expr {abs([lindex $periods $b] - $target)}]
    if {$miss < $best} { set best $miss; set band $b }
}
set codes {0 64 128 192 255}
set points [lmap code $codes {list $band $code}]
set pairs [lmap code $codes period [dco::periods $points -seed $seed -name loop_fine] {string cat $code = $period}]
set fit [python fit {*}$pairs]
set t0 [spice::value $fit t0]
set kt [spice::value $fit kt]
note "oscillator fit at band $band: T = $t0 s + $kt s per fine code (seed $seed, its own deck)"

# CODE-DENSITY CALIBRATION IN THE LOOP'S OWN DECK
# DIV steps through the window with SEL held on bin 5, as in the code-density run, so stage
# delays, the middle of bin 5 and the fine look-up come from this netlist and draw.
# Offsets are counted from lock's first guess, DIV 4.5 stages of 80 ps after the reference.
set phi0 [expr {fmod($fref * ($first_edge + 100e-12 + 4.5 * 80e-12), 1.0)}]

# The deck of a run with SEL held on bin 5 and DIV stepped by dts (one offset a REF edge).
proc calibration {name trims slope dts} {
    global first_edge fref divide phi0 dir hold_words vdd
    set vvp [logic_build $name $hold_words]
    set stop [expr {$first_edge + ([llength $dts] + 0.6) / $fref}]
    set body [loop::tdc_body $vvp $trims $slope [list swept [sweep_pwl $dts]] hold $first_edge $divide $phi0 $stop]
    set wave [file join $dir $name.dat]
    set nodes [concat [lmap tap [loop::bits TAP 9] {string cat xtdc. $tap}] DIV div_ideal]
    append body "\n.control\nrun\nwrdata $wave [join [lmap node $nodes {string cat v( $node )}] { }]\n.endc"
    return [spice::deck $name ".include $loop::cells\n$body" -seed $::seed -include {analog/adpll_core.spice}]
}

proc measure_taps {name} {
    global dir vdd first_edge
    set out [file join $dir $name.taps.json]
    set text [python taps --wave [file join $dir $name.dat] --vdd $vdd --first-edge $first_edge --out $out]
    return [list $out $text]
}

proc offsets {low high count tc} {
    set dts {}
    for {set k 0} {$k < $count} {incr k} { lappend dts [expr {($low + ($high - $low) * $k / ($count - 1.0)) * $tc}] }
    return $dts
}

# Stage delays at both trim ends, two REF edges each, and the fine stage's ramps.
spice::run [list [calibration trim_low [lrepeat 8 0] 3 {0 0}] [calibration trim_high [lrepeat 8 15] 3 {0 0}]]
lassign [measure_taps trim_low] low_json low_text
lassign [measure_taps trim_high] high_json high_text
set text [python trims --low $low_json --high $high_json]
set trims [lmap stage {0 1 2 3 4 5 6 7} {expr {int([spice::value $text trim_$stage])}}]
set tc_rough [expr {0.5 * ([spice::value $low_text tc_ps] + [spice::value $high_text tc_ps]) * 1e-12}]
set base [expr {100e-12 + 4.5 * 80e-12}]
set rough [expr {0.5 * ([spice::value $low_text tap_middle_ps] + [spice::value $high_text tap_middle_ps]
    - [spice::value $low_text div_delay_ps] - [spice::value $high_text div_delay_ps]) * 1e-12 - $base}]
note "trims $trims from stage delays at trims 0 and 15; bin 5's middle near [format %.0f [expr {$rough * 1e12}]] ps from the first guess"
set ramps [fine::ramps $seed]

# The code-density sweep: a wide one at slope code 3 finds bin 5 and the span; the ramps then
# predict the code whose span is nearest 1.5 Tc, and a narrow sweep at that code, about the
# middle of bin 5, gives the look-up that the presets use.
proc fine_sweep {name code dts} {
    global trims dir
    spice::run [list [calibration $name $trims $code $dts]]
    lassign [measure_taps $name] taps_json
    set out [file join $dir $name.json]
    return [list $out [python calibrate --log [file join $dir $name.logic] --taps $taps_json --out $out {*}$dts]]
}
set dts [lmap dt [offsets -2.0 3.0 $wide_cycles $tc_rough] {expr {$dt + $rough}}]
lassign [fine_sweep fine_wide 3 $dts] wide_json wide_text
set tc [expr {[spice::value $wide_text tc_ps] * 1e-12}]
set span3 [expr {[spice::value $wide_text span_tc] * $tc * 1e12}]
set slope [fine::choose [expr {$tc * 1e12}] [fine::predicted [dict create 3 [dict create span_ps $span3]] $ramps]]
set scale [expr {[dict get $ramps $slope] / [dict get $ramps 3]}]
set middle_wide [expr {[spice::value $wide_text middle_ps] * 1e-12}]
set centre [expr {$middle_wide + 0.5 * ([spice::value $wide_text cover_low_tc] + [spice::value $wide_text cover_high_tc]) * $tc}]
set half [expr {(0.5 * $scale * $span3 * 1e-12) + 0.4 * $tc}]
set low [expr {min($centre - $half, $middle_wide - 0.8 * $tc)}]
set high [expr {max($centre + $half, $middle_wide + 0.8 * $tc)}]
set dts [lmap dt [offsets 0 1 $sweep_cycles 1] {expr {$low + ($high - $low) * $dt}}]
lassign [fine_sweep fine_slope$slope $slope $dts] cal_json cal_text
note "calibrated: Tc [format %.1f [expr {$tc * 1e12}]] ps, slope code $slope, fine span [format %.2f [spice::value $cal_text span_tc]] Tc, [elapsed] min"

# PRESETS
proc presets {args} {
    global cal_json t0 kt divide alpha band
    set words {}
    foreach line [split [python presets --calibration $cal_json --t0 $t0 --kt $kt --divide $divide --alpha $alpha --band $band {*}$args] \n] {
        if {[regexp {^word (\w+) (\S+)$} $line -> key value]} { dict set words $key $value }
        if {[regexp {^(fine_code|kp) = (\S+)$} $line -> key value]} { set ::preset($key) $value }
    }
    if {[dict size $words] != 9} { error "presets gave [dict size $words] words, expected 9" }
    return $words
}
set words [presets]
note "presets: band $band, fine code [format %.2f $preset(fine_code)], kp [format %.5f $preset(kp)] for alpha $alpha"

# SETTLING RUN
# The tracking state at N = 20 with DIV about 3 Tc late: phi0 puts DIV's first edge there.
set middle [expr {[spice::value $cal_text middle_ps] * 1e-12}]
set phi0 [expr {fmod($fref * ($first_edge + 100e-12 + 4.5 * 80e-12 + $middle + $step_tc * $tc), 1.0)}]
set vvp [logic_build settling $words]
set stop [expr {$first_edge + ($settling_cycles + 0.6) / $fref}]
set body [loop::tdc_body $vvp $trims $slope [list fitted $t0 $kt] pulse $first_edge $divide $phi0 $stop]
set wave_settling [file join $dir settling.dat]
append body "\n.control\nrun\nwrdata $wave_settling v(REF_CLK) v(phd) v(div_ideal)\n.endc"
# The ten-cycle runs below need only the presets, so they run beside the settling run.
set settling_deck [spice::deck settling ".include $loop::cells\n$body" -seed $seed -include {analog/adpll_core.spice}]
spice::start $settling_deck

# TEN CYCLES ON TRANSISTORS
# A short run places the first DIV edge and measures the loaded oscillator's period; the fine
# code is moved to N * Tref on that period, and the DCO's start is moved so that DIV comes
# about one Tc after lock at a REF edge. The loop must pull it back.
set late_tc 1.0
set core_edge 4e-9
set en_at 6e-9
set rstb_at 9e-9
proc core_run {name words en rstb stop} {
    global trims slope divide core_edge dir seed
    set vvp [logic_build $name $words]
    set body [loop::core_body $vvp $trims $slope $divide $core_edge $en $rstb $stop]
    set wave [file join $dir $name.dat]
    append body "\n.control\nrun\nwrdata $wave v(REF_CLK) v(DIV) v(xtdc.TAP0) v(CLK_OUT) i(vdd)\n.endc"
    spice::run [list [spice::deck $name ".include $loop::cells\n$body" -seed $seed -include {analog/adpll_core.spice}]]
    return $wave
}
set wave [core_run core_place $words $en_at $rstb_at [expr {$rstb_at + 50e-9}]]
set div_delay [expr {[spice::value $cal_text div_delay_ps] * 1e-12}]
set place [python place --wave $wave --vdd $vdd]
set period [expr {[spice::value $place div_period_ns] * 1e-9 / $divide}]
set fit_code $preset(fine_code)
set fine_code [expr {$fit_code - ($period - 1.0 / ($divide * $fref)) / $kt}]
set core_words [presets --fine-code $fine_code]
# the first DIV edge scales with the period from the DCO's start
set first [expr {$en_at + ([spice::value $place first_div_ns] * 1e-9 - $en_at) / ($period * $divide * $fref)}]
set wanted [expr {$core_edge + $base + $middle + $div_delay + $late_tc * $tc}]
set shift [expr {$wanted + ceil(($first - $wanted) * $fref) / $fref - $first}]
note "loaded oscillator period [format %.2f [expr {$period * 1e12}]] ps at fine code [format %.2f $fit_code]; ten-cycle run at [format %.2f $fine_code]"
set stop [expr {$first + $shift + ($transistor_cycles + 1.5) / $fref}]
set wave [core_run core $core_words [expr {$en_at + $shift}] [expr {$rstb_at + $shift}] $stop]
set core [python transistors --log [file join $dir core.logic] --wave $wave --vdd $vdd --tc $tc \
    --divide $divide --cycles $transistor_cycles]
note "ten-cycle run done, [elapsed] min"

spice::finish $settling_deck
set settled [python settling --log [file join $dir settling.logic] --wave $wave_settling --tc $tc --divide $divide \
    --alpha $alpha --vdd $vdd --first-edge $first_edge --lock-offset [expr {$base - 100e-12 + $middle}]]
note "settling run done, [elapsed] min"

# FIGURES
# settling run: fitted oscillator and divider; ten-cycle run: every block on transistors.
set values [spice::values $settled]
set core_values [spice::values $core]
set locked [expr {[lindex [dict get $values settled] 0] == 1 && [lindex [dict get $core_values count_ok] 0] == 1
    && [lindex [dict get $core_values sign_ok] 0] == 1}]
note "seed $seed; settling run figures: settled settle_cycles step_tc final_error_ps count_min count_max tdc_rms_tc tdc_worst_tc model_error_pct fine_span_tc"
note "ten-cycle run figures: count_ok sign_ok power_analog_mw first_error_tc last_error_tc clk_out_ghz"
spice::figure locked $locked
spice::figure seed $seed
spice::figure fine_span_tc [spice::value $cal_text span_tc]
spice::figure slope_code $slope
spice::figure tc_ps [expr {$tc * 1e12}]
foreach name {settled settle_cycles step_tc final_error_ps count_min count_max tdc_rms_tc tdc_worst_tc model_error_pct} {
    spice::figure $name [lindex [dict get $values $name] 0]
}
foreach name {count_ok sign_ok power_analog_mw first_error_tc last_error_tc clk_out_ghz} {
    spice::figure $name [lindex [dict get $core_values $name] 0]
}
spice::figure wall_minutes [elapsed]
