set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib dco_measure.tcl]
source [file join $here lib fine_measure.tcl]
source [file join $here lib model_measure.tcl]

# ngspice places (places.tcl): the DCO, ring and reference buffer decks are small; the coarse
# line and the fine stage session are lines (model_coarse 0.93 GB, model_fine 0.89 GB at tt)
places::bench small

# THE MODEL BENCH
# Each block in its own small deck at this corner, with the kit's mismatch at the loop bench's
# seed, then the phase-domain model: bandwidth and phase margin with the loop's latency, and
# random jitter by source. Random jitter here is an estimate from simulated sensitivities and
# device noise (the ring's ISF from charge kicks, .noise at its bias points, the TDC's measured
# thresholds, the reference buffer's output noise over its edge slope), not from a noisy
# transient. At most two ngspice processes at once (ADPLL_JOBS).
set seed 11
set divide 20
set fref 50e6
set latency 1.5
# kicks a ring node, and each kick's charge: about 1.5 % of a ring node's swing charge
set kicks 20
set charge 2e-15
# time steps a period in the ISF runs: shifts of a kick read to about 0.02 ps
set isf_steps 160
set first_code 1
set sweep_count 20
set target [expr {1.0 / ($divide * $fref)}]
set vdd [spice::vdd]
set dir [spice::dir]
set started [clock milliseconds]
if {![info exists ::env(ADPLL_JOBS)]} { set spice::jobs 2 }
if {$spice::jobs < 2} { error "the model bench runs two decks side by side: ADPLL_JOBS must be 2 or more" }

proc python {args} {
    if {[catch {exec python3 -m adpll.modelbench {*}$args 2>@1} text]} { error "modelbench [lindex $args 0]: $text" }
    return $text
}
proc elapsed {} { return [format %.2f [expr {([clock milliseconds] - $::started) / 60000.0}]] }
proc note {text} { puts "note: \[[elapsed] min\] $text"; flush stdout }

# COARSE LINE, in the background
set coarse_deck [model::coarse_deck model_coarse $seed]
places::weigh $coarse_deck line
spice::start $coarse_deck

# OSCILLATOR: the band word nearest N * fref at mid code, SPEED high first, then low
set spice::jobs 1
set word ""
foreach words {{32 47 63} {0 15 31}} {
    set points [lmap w $words {list $w 128}]
    set periods [dco::periods $points -seed $seed -name model_bands[lindex $words 0]]
    set text [python band --words [join $words ,] --periods [join $periods ,] --target $target]
    if {[spice::value $text inside]} {
        set word [expr {int([spice::value $text word])}]
        break
    }
}
if {$word eq ""} { error "no band word at either SPEED reaches N * fref = [expr {1e-9 / $target}] GHz at mid code" }
# the code at N * fref in that band, the period step of a fine LSB there, and the band step
set codes {64 128 192}
foreach attempt {1 2} {
    set next [expr {$word % 32 == 31 ? $word - 1 : $word + 1}]
    set points [concat [lmap c $codes {list $word $c}] [list [list $next 128]]]
    set periods [dco::periods $points -seed $seed -name model_gain$attempt]
    set band_period [lindex $periods end]
    if {$next < $word} { set band_period [expr {2 * [lindex $periods 1] - $band_period}] }
    set gain [python gain --codes [join $codes ,] --periods [join [lrange $periods 0 2] ,] \
        --band-period $band_period --target $target --out [file join $dir gain.json]]
    set code [spice::value $gain code]
    if {$code >= 8 && $code <= 247} { break }
    if {$attempt == 2} { error "N * fref needs fine code [format %.1f $code] in band word $word, too near the band's ends" }
    set word [expr {$code < 8 ? $word - 1 : $word + 1}]
}
set whole [expr {int(round($code))}]
# the step of one LSB where the sigma-delta dithers: the whole codes either side of the lock
# code, on the time grid that the tangent's periods give them (so that the grids' errors cancel)
set low_code [expr {int(floor($code))}]
set estimates [dict create]
foreach c [list $low_code [expr {$low_code + 1}]] {
    dict set estimates [list $word $c] [expr {[spice::value $gain t0] + [spice::value $gain kt] * $c}]
}
set lsb_points [dco::measure [dict keys $estimates] -seed $seed -name model_lsb -estimates $estimates]
set lsb_step [expr {[lindex $lsb_points 1 0] - [lindex $lsb_points 0 0]}]
# the ring's supply power at the lock code, for its figure of merit
set dco_power [expr {$vdd * [lindex $lsb_points 0 1]}]
note "oscillator: codes $low_code and [expr {$low_code + 1}] differ by [format %.3f [expr {$lsb_step * 1e12}]] ps of period\
    (the tangent at N * fref gives [format %.3f [expr {[spice::value $gain kt] * 1e12}]] ps)"
note "oscillator: band word $word, N * fref at fine code [format %.2f $code]; ring frozen and kicked at code $whole"

# FINE STAGE through the selector, as built: one run at slope code 1 (its span, about 1.4 Tc at
# tt, is covered by fewer conversions than calibration's codes need) with DIV stepped from 1.5 Tc
# early to 0.5 Tc late of bin 5's middle (before the centring trim the thresholds lie from 1.3
# Tc early to 0.3 Tc late at fast and slow), and a ramp at slope code 7: the ramp time over the
# codes predicts each code's span, and scales the thresholds to the code that calibration
# would choose. In the background; a second run widens the sweep if a threshold lies outside it.
spice::finish $coarse_deck
set coarse_log [spice::log $coarse_deck]
set taps [lmap i {0 1 2 3 4 5 6 7 8} {spice::value $coarse_log tap_$i}]
set delays {}
for {set i 1} {$i <= 8} {incr i} { lappend delays [expr {[lindex $taps $i] - [lindex $taps [expr {$i - 1}]]}] }
set tc [expr {([lindex $taps 8] - [lindex $taps 0]) / 8.0}]
note "coarse line: Tc [format %.2f [expr {$tc * 1e12}]] ps, stage delays [join [lmap d $delays {format %.1f [expr {$d * 1e12}]}] { }] ps"
set sweep_low -1.5
set sweep_high 0.5
set sweep_step [expr {($sweep_high - $sweep_low) / ($sweep_count - 1.0)}]
set plan [list [list ramp 7 0 0.0]]
for {set k 0} {$k < $sweep_count} {incr k} {
    lappend plan [list sweep $first_code 0 [expr {($sweep_low + $sweep_step * $k) * $tc}]]
}
set stage [spice::session [fine::stage_deck model_fine $seed $tc $plan] -weight line]
proc stage_send {name plan} {
    global stage tc dir
    set state [fine::stage_plan $tc $plan]
    set wave [file join $dir $name.dat]
    set planfile [file join $dir $name.plan]
    spice::spit $planfile [join [dict get $state rows] \n]\n
    set lines {}
    dict for {key points} [dict get $state sources] { lappend lines "alter @v$key\[pwl\] = \[ [join $points { }] \]" }
    set tf [fine::each TF%s]
    set won [fine::each v(xfine.won%s)]
    lappend lines "tran 10p [fine::ns [dict get $state stop]] 0 200p" \
        "wrdata $wave v(TAP4) v(DIV) v(REFF) v(DIVF) v(xfine.rampref) v(xfine.rampdiv) v(xfine.clkr) v(xfine.clkrb) [join $tf { }] [join $won { }]" \
        "destroy all"
    file delete $wave
    spice::send $stage [join $lines \n]
    return [list $wave $planfile]
}
set stage_runs [stage_send model_fine0 $plan]

# THE RING'S ISF: a settled reference run, then one run with the kicks, node after node
set point [list $word $whole]
set isf_session [spice::session [model::isf_deck model_isf $seed $point]]
set reference [file join $dir isf_reference.dat]
model::isf_run $isf_session $reference [expr {14 * $target}] [expr {$target / $isf_steps}] {}
set kick_plan [file join $dir kicks.json]
set text [python kicks --wave $reference --vdd $vdd --count $kicks --charge $charge --out $kick_plan]
set period [spice::value $text period]
set stop [spice::value $text stop]
set kick_points [dict create]
set level_lists {}
foreach line [split $text \n] {
    if {[regexp {^kicks (\d) (.*)$} $line -> n points]} { dict set kick_points $n $points }
    if {[regexp {^level (.*)$} $line -> levels]} { lappend level_lists $levels }
}
if {[dict size $kick_points] != 3 || [llength $level_lists] != $kicks} {
    error "the kick plan gave [dict size $kick_points] nodes and [llength $level_lists] bias points"
}
set kicked [file join $dir isf_kicked.dat]
model::isf_run $isf_session $kicked $stop [expr {$period / $isf_steps}] $kick_points
spice::ask $isf_session "rusage all"
spice::close_session $isf_session
set isf_text [python isf --wave $kicked --vdd $vdd --plan $kick_plan --out [file join $dir isf.json]]
note "ISF: [expr {3 * $kicks}] kicks of [format %.1f [expr {$charge * 1e15}]] fC in one run at code $whole, period [format %.2f [expr {$period * 1e12}]] ps"
foreach file [list $reference $kicked] { file delete $file }

# DEVICE NOISE with the ring frozen at the kicks' phases
set noise_session [spice::session [model::noise_deck model_noise $seed $point]]
set raws [model::noise_runs $noise_session model_noise $level_lists]
spice::ask $noise_session "rusage all"
spice::close_session $noise_session
set noise_text [python noise --plan $kick_plan --out [file join $dir noise.json] {*}$raws]
foreach file $raws { file delete $file }
note "noise: [llength $raws] .noise runs, [llength $level_lists] bias points of the cycle, each ring node's holder"

# REFERENCE BUFFER: the edge's slopes, then each stage frozen at its DC trip point
set edge_deck [model::ref_edge_deck model_ref_edge $seed]
set edge_log [dict get [spice::run [list $edge_deck]] $edge_deck]
set slopes [lmap k {0 1 2 3} {spice::value $edge_log slope_$k}]
set decks [lmap k {0 1 2 3} {model::ref_noise_deck model_ref_noise$k $k $seed}]
set logs [spice::run $decks]
set ref_noise [lmap deck $decks {spice::value [dict get $logs $deck] onoise_total}]
set ref_noise [lmap v $ref_noise {expr {$v * $v}}]

# the fine stage's runs: a threshold outside the sweep widens it by five steps on both sides
spice::reply $stage
set fine_args [list --vdd $vdd --tc [expr {$tc * 1e12}] --code $first_code --out [file join $dir fine.json]]
if {[catch {python fine {*}[concat {*}[lmap {w p} $stage_runs {list --run $w $p}]] {*}$fine_args} fine_text]} {
    if {![string match "*does not flip inside the sweep*" $fine_text]} { error $fine_text }
    note "fine stage: a threshold lies outside the sweep; five more conversions on each side"
    set more {}
    for {set k 1} {$k <= 5} {incr k} {
        lappend more [list sweep $first_code 0 [expr {($sweep_low - $sweep_step * $k) * $tc}]]
        lappend more [list sweep $first_code 0 [expr {($sweep_high + $sweep_step * $k) * $tc}]]
    }
    lappend stage_runs {*}[stage_send model_fine1 $more]
    spice::reply $stage
    set fine_text [python fine {*}[concat {*}[lmap {w p} $stage_runs {list --run $w $p}]] {*}$fine_args]
}
spice::ask $stage "rusage all"
spice::close_session $stage
foreach {wave planfile} $stage_runs { file delete $wave }
note "fine stage: [expr {[llength $stage_runs] / 2}] runs; thresholds from [format %.1f [spice::value $fine_text low_source_ps]] to\
    [format %.1f [spice::value $fine_text high_source_ps]] ps of bin 5's middle at slope code $first_code (span [format %.1f [spice::value $fine_text span_source_ps]] ps),\
    thresholds to [format %.1f [spice::value $fine_text resolution_ps]] ps; scaled by the ramps to slope code [spice::value $fine_text slope_code]"

# THE MODEL
set model_json [file join $dir model.json]
set text [python report --gain [file join $dir gain.json] --isf [file join $dir isf.json] --noise [file join $dir noise.json] \
    --fine [file join $dir fine.json] --delays [join $delays ,] --ref-noise=[join $ref_noise ,] --ref-slopes=[join $slopes ,] \
    --divide $divide --lsb-step=$lsb_step --dco-power $dco_power --latency $latency --out $model_json]
foreach line [split $noise_text \n] {
    if {[string match "device *" $line]} { note "ring noise, mean over the cycle: [string range $line 7 end]" }
}
note "random jitter is an estimate from simulated sensitivities and device noise (ISF from kicks, .noise at the cycle's bias points,\
    measured TDC thresholds, reference buffer noise over its slope), not from a noisy transient; the model is in model/adpll/phasenoise.py"
note "alpha from kp normalised by N, the counted period step (CNT over 256 cycles at codes 32 either side) and Tc; bw and pm at latency $latency"
note "reference path: the reference buffer's four stages only; the coarse line and the slope buffers are not in this term"
foreach name {alpha bw_mhz pm_deg rj_ps rj_dco_ps rj_dco_flicker_ps rj_dco_white_ps rj_sd_ps rj_tdc_ps rj_ref_ps kt_ps kt_counted_ps
    fine_lsb_mhz lsb_step_ps band_step_ps lock_code tc_ps fine_span_tc slope_code fine_resolution_ps tdc_sigma_ps ref_sigma_ps
    isf_rms_per_fc dco_free_1mhz_dbc dco_white_1mhz_dbc dco_power_mw dco_fom_db flicker_exponent} {
    spice::figure $name [spice::value $text $name]
}
spice::figure band_word $word
spice::figure seed $seed
set stat [spice::slurp /proc/self/stat]
set stat [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
set ticks [expr {[lindex $stat 13] + [lindex $stat 14]}]
spice::figure cpu_min [expr {$ticks / double([exec getconf CLK_TCK]) / 60.0}]
spice::figure wall_min [elapsed]
