set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib loop_decks.tcl]
source [file join $here lib dco_measure.tcl]
source [file join $here lib fine_measure.tcl]
# The loop bench is the run's longest path: its decks take their run-wide places first. The
# fast corner's transistor runs are the longest of the three (its ten-cycle run 34 to 40
# CPU-minutes against 25 to 32), and in the sign-off run of f3d8077 its band search and fit
# came last to the places, so its fit waited for the tt corner's to end, 12 minutes in, and
# its loop bench ended at 75.7 minutes against 61.9 and 64.6: its decks ask before the others'.
set priority [expr {[spice::corner] eq "fast" ? 2 : 1}]
places::bench core $priority

# The fine stage works only through mismatch, so every deck here draws the kit's mismatch at
# this seed, and every preset comes from a deck with the same devices in the same order.
# ADPLL_SEED picks another draw (make loop-seeds); signoff's runs keep 11.
set seed 11
if {[info exists ::env(ADPLL_SEED)]} { set seed $::env(ADPLL_SEED) }
if {![string is integer -strict $seed] || $seed < 1} { error "ADPLL_SEED must be a positive whole number, not $seed" }
set divide 20
set alpha 0.15
set step_tc 2.0
set pre_step 8
set transistor_cycles 10
set load_edges 2
# The ten-cycle run starts with DIV early of lock. The look-up's count that reads 0 can own a
# share of up to 0.27 Tc (fast, seed 11: the narrow sweep's 8.4 ps grid against fine steps of
# about 9 ps), and the loop holds DIV at that share's lower bound (zero_offset) only when it
# comes from early DIV, as after the settling run's undershoot; from late DIV it stops at the
# upper bound. Started 0.37 Tc late there, the run read 0.2 Tc and then 0, and DIV stopped
# 0.25 Tc late. Starts aimed at 0.33 Tc came out 0.04 to 0.1 Tc later.
set start_offset_tc -0.42
set sweep_cycles 24
set wide_cycles 16
set widenings 3
set first_edge 2e-9
set fref $loop::fref
set vdd [spice::vdd]
set dir [spice::dir]
set started [clock milliseconds]

# Every deck of this bench loads in ngspice's default mode. Side by side (tt, seed 11), the hs
# mode ran the settling deck's first twelve cycles in 451 s against 457 s and the start run in
# 522 s against 571 s, with 1.47 against 1.89 GB and 2.68 against 3.23 GB, but it deals the
# mismatch draws to the instances in another order, so seed 11 would be another die; every deck
# of a bench must take the same mode.
spice::spit [file join $dir .spiceinit] "set num_threads=1\n"

proc python {args} {
    if {[catch {exec python3 -m adpll.loopbench {*}$args 2>@1} text]} { error "loopbench $args: $text" }
    return $text
}

# At most 3 ngspice processes of this bench at once, each also in a run-wide place: start
# queues a deck until one ends, alone runs a library call that starts one process itself, and
# a session holds its place from session_open to session_close. The two calibration sessions
# hold theirs while the band search and the ramps run beside them.
set spice::jobs 3
set running 0
proc take_place {} {
    while {$::running >= $spice::jobs} { vwait ::running }
    incr ::running
}
proc start {deck weight} {
    places::weigh $deck $weight $::priority
    take_place
    set spice::background($deck) 1
    spice::launch $deck [list apply {{deck} { set spice::background($deck) 0; incr ::running -1 }} $deck]
}
proc alone {weight script} {
    take_place
    places::bench $weight $::priority
    set jobs $spice::jobs
    set spice::jobs 1
    set failed [catch {uplevel 1 $script} result options]
    set spice::jobs $jobs
    places::bench core $::priority
    incr ::running -1
    return -options $options $result
}

# A command in the background, so that the decks' pipes are still read while it runs; its
# output, or an error where it fails.
proc background {args} {
    set pipe [open |[concat $args [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    set ::background_text($pipe) ""
    set ::background_done($pipe) 0
    fileevent $pipe readable [list apply {{pipe} {
        append ::background_text($pipe) [read $pipe]
        if {[eof $pipe]} { set ::background_done($pipe) 1 }
    }} $pipe]
    while {!$::background_done($pipe)} { vwait ::background_done($pipe) }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set text $::background_text($pipe)
    unset ::background_text($pipe) ::background_done($pipe)
    if {$failed} { error "[lindex $args 0] [lindex $args 2]: $text" }
    return $text
}

proc elapsed {} {
    return [format %.1f [expr {([clock milliseconds] - $::started) / 60000.0}]]
}

# Notes go to the log and, while the bench runs, to the file named by ADPLL_NOTES (make loop
# follows it), each with the minutes since the bench started.
proc note {text} {
    set line "note: \[[elapsed] min\] $text"
    puts $line
    flush stdout
    if {[info exists ::env(ADPLL_NOTES)]} {
        set handle [open $::env(ADPLL_NOTES) a]
        puts $handle "loop [spice::corner]: $line"
        close $handle
    }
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

# Offsets are counted from lock's first guess, DIV 4.5 stages of 80 ps after the reference.
set base [expr {100e-12 + 4.5 * 80e-12}]
set phi0 [expr {fmod($fref * ($first_edge + $base), 1.0)}]

# The TDC decks: 1 ns steps at most, and trtol 1 (the arbiters' thresholds move at 2 or 3).
set tdc_tmax 1e-9
set tdc_xtrtol 1

# CALIBRATION SESSIONS
# Two ngspice processes, a and b, each load the calibration deck once (the expansion of the
# TDC's 1900 devices costs about 100 s) and run the calibration one sweep after another, SEL
# held on bin 5 and DIV stepped by dts (one offset a REF edge). Both draw the same devices as
# every other deck here, tdc_core being the first subcircuit of each.
proc session_open {name body weight} {
    global seed
    take_place
    return [spice::session [spice::deck $name ".include $loop::cells\n$body" -seed $seed -include {analog/adpll_core.spice}] -weight $weight]
}
proc session_close {session} {
    spice::close_session $session
    incr ::running -1
}
proc calibration {session name trims slope dts {trtol ""}} {
    global first_edge fref dir tdc_tmax tdc_xtrtol
    if {$trtol eq ""} { set trtol $tdc_xtrtol }
    set levels [dict merge [loop::trim_ties $trims] [loop::word SLOPE 3 $slope] [loop::word CTRIM 5 0] [loop::word SEL 8 16]]
    set stop [expr {$first_edge + ([llength $dts] + 0.6) / $fref}]
    spice::spit [file join $dir $name.dts] [join $dts \n]\n
    spice::send $session [loop::calibration_run $levels [sweep_pwl $dts] $stop $tdc_tmax $trtol \
        [file join $dir $name.dat] [file join $dir $name.words.dat]]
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

# OSCILLATOR BAND AND STAGE DELAYS
# Three processes at most. The stage delays at both trim ends (two REF edges each) run beside
# the band search: the band whose mid code is nearest N * fref, in the oscillator bench's deck,
# then the slope buffers' ramps at every code, in the fine bench's deck.
set target [expr {1.0 / ($divide * $fref)}]
set session_a [session_open calibration_a [loop::calibration_body $first_edge $divide $phi0] tdc]
set session_b [session_open calibration_b [loop::calibration_body $first_edge $divide $phi0] tdc]
calibration $session_a trim_low [lrepeat 8 0] 3 {0 0}
calibration $session_b trim_high [lrepeat 8 15] 3 {0 0}
set points {}
for {set band 0} {$band < 32} {incr band} { lappend points [list [expr {32 + $band}] 128] }
set periods [alone small {dco::periods $points -seed $seed -name loop_bands}]
set band 0
set best 1
for {set b 0} {$b < 32} {incr b} {
    set miss [expr {abs([lindex $periods $b] - $target)}]
    if {$miss < $best} { set best $miss; set band $b }
}
note "band $band is nearest N * fref at mid code in the oscillator bench's deck ([format %.1f [expr {[lindex $periods $band] * 1e12}]] ps)"
set ramps [alone line {fine::ramps $seed}]

# OSCILLATOR FIT ON CLOCK_CORE
# The fine codes are stepped by the bench through the logic's output cells in the loop's own
# core deck, so the fit has clock_core's draw and load (the TDC's trims and slope there do not
# reach clock_core). The divider's reset rises a period after the DCO starts, REF's first rise
# releases it, and its first DIV rise gives the divider's delay after the DCO's edge. Each code
# holds for 8 periods of N * fref; a quadratic through the four gives the code at N * fref and
# its tangent.
set fit_codes {40 100 160 220}
set fit_hold [expr {8 * $target}]
# The ring's first periods after its enable run long while it starts (at tt, seed 11, 962.6
# falling to 957.0 ps over six periods at code 40), which bent the quadratic by up to 2 codes:
# the first code holds as long again before its own periods are counted.
set fit_warm $fit_hold
set fit_en 3e-9
set fit_release 4e-9
set fit_ref 8e-9
set schedule [list 0 [dict merge [loop::dco_levels $band [lindex $fit_codes 0]] {CLK_EN 1}]]
set starts {}
set stops {}
foreach code $fit_codes index {0 1 2 3} {
    set at [expr {$fit_en + $fit_warm + $index * $fit_hold}]
    if {$index > 0} { lappend schedule $at [loop::dco_levels $band $code] }
    lappend starts [expr {$at + 0.5e-9}]
    lappend stops [expr {$at + $fit_hold}]
}
set fit_stop [lindex $stops end]
set body [loop::core_body [list scheduled $schedule] [lrepeat 8 8] 3 $divide $fit_ref $fit_en $fit_release $fit_stop]
set fit_wave [file join $dir oscillator.dat]

spice::reply $session_a
spice::reply $session_b
lassign [measure_taps trim_low] low_json low_text
lassign [measure_taps trim_high] high_json high_text
set text [python trims --low $low_json --high $high_json]
set trims [lmap stage {0 1 2 3 4 5 6 7} {expr {int([spice::value $text trim_$stage])}}]
set tc_rough [expr {0.5 * ([spice::value $low_text tc_ps] + [spice::value $high_text tc_ps]) * 1e-12}]
set rough [expr {0.5 * ([spice::value $low_text tap_middle_ps] + [spice::value $high_text tap_middle_ps]
    - [spice::value $low_text div_delay_ps] - [spice::value $high_text div_delay_ps]) * 1e-12 - $base}]
note "trims $trims from stage delays at trims 0 and 15; bin 5's middle near [format %.0f [expr {$rough * 1e12}]] ps from the first guess"

# CODE-DENSITY CALIBRATION IN THE LOOP'S OWN DECK
# DIV steps through the window with SEL held on bin 5, as in the code-density run, so stage
# delays, the middle of bin 5 and the fine look-up come from this netlist and draw. A wide
# sweep at slope code 3 finds bin 5 and the fine stage's reach; the ramps then predict the
# code whose span is nearest 1.5 Tc, and a narrow sweep at that code gives the look-up. Each
# sweep widens, on the grid it started, until the fine word runs from 0 to 16 and TC4 and
# TC5 flip inside it.
# A sweep and each widening are dealt out over the two sessions, every other offset to each;
# the first part's taps give the stage delays.
proc sweep_send {name code dts trtol} {
    global trims session_a session_b
    set parts {}
    foreach part {0 1} session [list $session_a $session_b] {
        set share {}
        for {set k $part} {$k < [llength $dts]} {incr k 2} { lappend share [lindex $dts $k] }
        if {[llength $share] == 0} { continue }
        calibration $session ${name}_$part $trims $code $share $trtol
        lappend parts $session ${name}_$part
    }
    return $parts
}
proc sweep_wait {sent} {
    global dir
    set parts {}
    foreach {session part} $sent {
        spice::reply $session
        lappend parts --sweep [file join $dir $part.words.dat] [file join $dir $part.dts]
    }
    return $parts
}
proc sweep_finish {sent name code dts trtol} {
    global dir widenings tc_rough vdd
    set parts [sweep_wait $sent]
    set step [expr {([lindex $dts end] - [lindex $dts 0]) / ([llength $dts] - 1)}]
    set low [lindex $dts 0]
    set high [lindex $dts end]
    for {set widening 1} {1} {incr widening} {
        set ends [python ends --vdd $vdd {*}$parts]
        set low_ok [spice::value $ends low_ok]
        set high_ok [spice::value $ends high_ok]
        if {$low_ok && $high_ok} { break }
        if {$widening > $widenings} {
            error "the $name sweep still misses the fine stage's ends after $widenings widenings (low reached $low_ok, high reached $high_ok)"
        }
        # half a coarse step more on each side that falls short, a quarter more each time
        set count [expr {max(3, int(ceil((0.5 + 0.25 * $widening) * $tc_rough / $step)))}]
        set more {}
        if {!$low_ok} {
            for {set k $count} {$k >= 1} {incr k -1} { lappend more [expr {$low - $k * $step}] }
            set low [expr {$low - $count * $step}]
        }
        if {!$high_ok} {
            for {set k 1} {$k <= $count} {incr k} { lappend more [expr {$high + $k * $step}] }
            set high [expr {$high + $count * $step}]
        }
        set side [expr {$low_ok ? "late" : ($high_ok ? "early" : "early and late")}]
        note "the $name sweep widens ($widening of $widenings): $count more offsets on the $side side"
        lappend parts {*}[sweep_wait [sweep_send ${name}_w$widening $code $more $trtol]]
    }
    set out [file join $dir $name.json]
    lassign [measure_taps ${name}_0] taps_json
    return [list $out [python calibrate --taps $taps_json --out $out --vdd $vdd {*}$parts]]
}
set dts [lmap dt [offsets -2.0 3.0 $wide_cycles $tc_rough] {expr {$dt + $rough}}]
set wide_sent [sweep_send fine_wide 3 $dts 7]

# The fit's session is asked for beside the wide sweep and opens when its run-wide place is
# free: a core deck holds about 3 GB, and three corners' two calibration sessions and fits do
# not fit the run's places at once. Waiting for the place here held back the fast corner's
# calibration (its wide sweep, sent at 3.9 minutes, was read at 10.9), so the bench goes on
# meanwhile.
take_place
set fit_state waiting
set core_session [spice::deck oscillator ".include $loop::cells\n$body" -seed $seed -include {analog/adpll_core.spice}]
spice::session_later $core_session [list apply {{deck message} {
    if {$message ne ""} {
        set ::fit_error $message
        set ::fit_state failed
        incr ::running -1
        return
    }
    spice::send $deck "run\nwrdata $::fit_wave v(xclock.DCO) v(DIV)\ndestroy all"
    set ::fit_state sent
}}] -weight core
lassign [sweep_finish $wide_sent fine_wide 3 $dts 7] wide_json wide_text
set tc [expr {[spice::value $wide_text tc_ps] * 1e-12}]
set span3 [expr {[spice::value $wide_text span_tc] * $tc * 1e12}]
set slope [fine::choose [expr {$tc * 1e12}] [fine::predicted [dict create 3 [dict create span_ps $span3]] $ramps]]
set scale [expr {[dict get $ramps $slope] / [dict get $ramps 3]}]
# the wide sweep's reach, scaled about its centre by the ramp ratio, and 0.3 Tc more
set middle_wide [expr {[spice::value $wide_text middle_ps] * 1e-12}]
set reach_low [expr {[spice::value $wide_text reach_low_ps] * 1e-12}]
set reach_high [expr {[spice::value $wide_text reach_high_ps] * 1e-12}]
set centre [expr {$middle_wide + 0.5 * ($reach_low + $reach_high)}]
set half [expr {0.5 * $scale * ($reach_high - $reach_low) + 0.3 * $tc}]
set low [expr {min($centre - $half, $middle_wide - 0.8 * $tc)}]
set high [expr {max($centre + $half, $middle_wide + 0.8 * $tc)}]
note "wide sweep: Tc [format %.1f [expr {$tc * 1e12}]] ps, span [format %.2f [spice::value $wide_text span_tc]] Tc at slope code 3; slope code $slope"

# NARROW SWEEP, beside the oscillator's fit and then the ten-cycle run's start
set dts [lmap dt [offsets 0 1 $sweep_cycles 1] {expr {$low + ($high - $low) * $dt}}]
set narrow_sent [sweep_send fine_slope$slope $slope $dts $tdc_xtrtol]

# PRESETS: the words of the logic, from a calibration's look-up, the fit and alpha
proc presets {args} {
    global presets_json t0 kt divide alpha band
    set words {}
    foreach line [split [python presets --calibration $presets_json --t0 $t0 --kt $kt --divide $divide --alpha $alpha --band $band {*}$args] \n] {
        if {[regexp {^word (\w+) (\S+)$} $line -> key value]} { dict set words $key $value }
        if {[regexp {^(fine_code|kp|zero_offset) = (\S+)$} $line -> key value]} { set ::preset($key) $value }
    }
    if {[dict size $words] != 10} { error "presets gave [dict size $words] words, expected 10" }
    return $words
}

# The logic for one run, its log named after the run.
proc logic_build {name words} {
    set wrapper [file join [spice::dir] $name.sv]
    set vvp [file join [spice::dir] $name.vvp]
    loop::wrapper $wrapper [file join [spice::dir] $name.logic] $words
    loop::compile $wrapper $vvp
    return $vvp
}


# TEN CYCLES ON TRANSISTORS
# The start run is the ten-cycle run's deck with the whole fine code loaded, cut short after
# DIV's first rise: the codes reach the pins through the logic, as in the ten-cycle run, from
# the logic's reset code (band 0, fine 128, CLK_EN low) to the loaded band and whole code at
# REF's first fall. The ring is stopped while they change, and a change there kicks its held
# node, which takes many nanoseconds to recover (failure notes). The DCO starts 5 ns after the
# load and REF edge 1, retimed by the DCO, releases the divider, so DIV's first rise comes near
# REF edge 2, which must find it start_offset_tc from lock. The load holds the whole code up
# to the fall after that edge, where the sigma-delta starts, so this run's DIV is the
# ten-cycle run's. The ten-cycle run moves the REF source and LOAD by what this run shows; DIV
# stays where it was as long as the releasing REF edge keeps to the same DCO period, which the
# tooth margin checks. REF's first edge leaves room for the logic's reset and table fill before
# it (loop::preroll) and for the shift either way. A start run of scheduled codes without the
# logic found the same operating point, with the reference buffer and coarse line at mid-rail,
# and stopped at 17 ns at slow with a time step too small; in its session after the fit it did
# the same (failure notes).
# ngspice keeps every node of a deck through its transient unless told which to save: the
# ten-cycle run's core deck grew from 2.9 to 4.4 GB and the settling run's TDC deck from 2.0
# to 3.5 GB, and three corners side by side ran the machine out of memory, so the long runs
# save only what they write. A node inside a subcircuit can't be named in .save, so the
# ten-cycle run writes no DCO node; the short start run keeps every node for it.
proc core_deck {name words edge edges en rstb stop {saved 1}} {
    global trims slope divide dir seed
    set vvp [logic_build $name $words]
    set body [loop::core_body [list logic $vvp $edges] $trims $slope $divide $edge $en $rstb $stop]
    set wave [file join $dir $name.dat]
    if {$saved} {
        append body "\n.save v(REF_CLK) v(DIV) v(CLK_OUT) i(vdd)\n.control\nrun\nwrdata $wave v(REF_CLK) v(DIV) v(CLK_OUT) i(vdd)\n.endc"
    } else {
        append body "\n.control\nrun\nwrdata $wave v(REF_CLK) v(DIV) v(CLK_OUT) i(vdd) v(xclock.DCO)\n.endc"
    }
    return [spice::deck $name ".include $loop::cells\n$body" -seed $seed -include {analog/adpll_core.spice}]
}
set core_edge 55e-9
set core_en [expr {$core_edge + 15e-9}]
set core_rstb [expr {$core_edge + 0.5 / $fref}]
# lock's DIV after the REF source's 50 % point, first guess: the middle of TAP4 and TAP5
set guess_lock [expr {0.5 * ([spice::value $low_text tap_middle_ps] + [spice::value $high_text tap_middle_ps]) * 1e-12}]
set place_stop [expr {$core_edge + 100e-12 + $load_edges / $fref + $guess_lock + 1.5e-9}]
proc start_run {code} {
    global core_edge load_edges core_en core_rstb place_stop
    set deck [core_deck core_place [presets --fine-code $code] $core_edge $load_edges $core_en $core_rstb $place_stop 0]
    start $deck core
    return $deck
}
# THE OSCILLATOR'S FIT, and the start run after it
# Both go from the event loop while the bench reads the narrow sweep, so that neither waits for
# the other: the sweep's widening had waited behind a late fit (fast, 20.9 minutes), and a
# start run that waited for the calibration would have waited behind its widening. The start
# run goes as soon as the fit is in: before the fall after REF edge 2 the logic drives only the
# loaded band and whole code, so its DIV does not depend on the look-up, and the wide sweep's
# stands in for the words until the narrow sweep's is known. The TDC's trims and slope code
# are the calibrated ones already.
proc fit_done {} {
    global core_session fit_wave vdd starts stops fit_codes fit_ref target band t0 kt fit_code divider_delay \
        whole_code presets_json wide_json place_deck fit_state fit_error
    if {[catch {
        set fit [python oscillator --wave $fit_wave --vdd $vdd --starts [join $starts ,] --stops [join $stops ,] \
            --codes [join $fit_codes ,] --release $fit_ref --target $target]
        set t0 [spice::value $fit t0]
        set kt [spice::value $fit kt]
        set fit_code [spice::value $fit code]
        set divider_delay [spice::value $fit divider_delay]
        if {$fit_code < 8 || $fit_code > 247} { error "N * Tref needs fine code [format %.1f $fit_code] in band $band, too near the band's ends" }
        note "oscillator on clock_core at band $band: N * Tref at fine code [format %.2f $fit_code], [format %.4f [expr {$kt * 1e12}]] ps per code there\
            (quadratic through 4 codes, worst residual [format %.2f [spice::value $fit fit_worst_ps]] ps); divider delay [format %.0f [expr {$divider_delay * 1e12}]] ps"
        # the fit's session ends here: the start run needs the logic, and so a deck of its own
        session_close $core_session
        set whole_code [expr {int(floor($fit_code))}]
        set presets_json $wide_json
        set place_deck [start_run $whole_code]
    } message]} {
        set fit_error $message
        set fit_state failed
        return
    }
    set fit_state started
}
# Looks every half second until the fit's session has answered and the wide sweep has set the
# slope code, then runs fit_done.
proc fit_poll {} {
    global core_session fit_state fit_error
    if {$fit_state eq "failed"} { return }
    if {$fit_state eq "waiting" || ![info exists ::slope] ||
            ($spice::session($core_session,waiting) ne "" && !$spice::session($core_session,eof))} {
        after 500 fit_poll
        return
    }
    if {[catch {spice::reply $core_session} message]} {
        set fit_error $message
        set fit_state failed
        return
    }
    fit_done
}
after 500 fit_poll

lassign [sweep_finish $narrow_sent fine_slope$slope $slope $dts $tdc_xtrtol] cal_json cal_text
session_close $session_a
session_close $session_b
# the narrow sweep's taps, at trtol 1, give the Tc that the look-up and the figures use
set tc [expr {[spice::value $cal_text tc_ps] * 1e-12}]
set span_tc [spice::value $cal_text span_tc]
set fine_step_tc [expr {$span_tc / 15.0}]
note "calibrated: Tc [format %.1f [expr {$tc * 1e12}]] ps, slope code $slope, fine span [format %.2f $span_tc] Tc"

while {$fit_state ni {started failed}} { vwait fit_state }
if {$fit_state eq "failed"} { error "the oscillator fit: $fit_error" }

# PRESETS
set div_delay [expr {[spice::value $cal_text div_delay_ps] * 1e-12}]
set middle [expr {[spice::value $cal_text middle_ps] * 1e-12}]
set presets_json $cal_json
set words [presets]
note "presets: band $band, fine code [format %.2f $preset(fine_code)], kp [format %.5f $preset(kp)] for alpha $alpha;\
    the loop holds DIV [format %.3f [expr {$preset(zero_offset) / $tc}]] Tc from bin 5's middle"

# SETTLING RUN
# The tracking state at N = 20 with DIV on lock: phi0 puts DIV's first edge where the loop
# holds it after the step (loopbench zero_offset), from the calibrated middle of bin 5. The divider's delay is added to the fitted oscillator's edge, less the two
# buffers that drive the TDC. The state holds pre_step cycles in lock, which give the locked
# phase, and REF then steps step_tc earlier, onto the middle of bin 7 (a step onto a tap would
# make its first coarse-only reading half a Tc off). The run lasts at most as long as the
# z-domain model takes to settle within the lock check's tolerance, and the hold after it, and
# stops earlier once it is judged locked (below).
# REF's first edge comes 42 ns later than in the calibration decks, after the logic's reset
# and the fill of its gain tables (loop::preroll); the TDC idles until then.
set lag [expr {$divider_delay - $div_delay}]
set lock_offset [expr {$base - 100e-12 + $middle}]
set settling_edge [expr {$first_edge + 42e-9}]
set settling_phi0 [expr {fmod($fref * ($settling_edge + 100e-12 + $lock_offset + $preset(zero_offset) - $lag), 1.0)}]
# The readings' gain came out 0.81 to 0.89 in the sign-off runs with every corner (the fine
# stage reads low in bins 6 and 7), which slows the loop to about 0.8 of alpha: at slow, in
# the sign-off run of aee086c, the last 16 cycles first passed at cycle 95 of the 99 that the
# model at 0.8 of alpha gave. The run's longest length comes from the model at 0.7 of alpha
# (104 cycles): the run stops once it is judged locked, so the margin costs nothing where the
# loop settles sooner (at fast the same run passed from cycle 57).
set length_alpha [expr {0.7 * $alpha}]
set after_step [spice::value [python length --alpha $length_alpha --step-tc $step_tc] cycles]
# the load at REF edge 0, the locked cycles from edge 1, the step at edge 1 + pre_step
set step_edge [expr {1 + $pre_step}]
set step [expr {$step_tc * $tc}]
set settling_cycles [expr {$pre_step + int($after_step)}]
set stop [expr {$settling_edge + ($settling_cycles + 2.6) / $fref}]
set vvp [logic_build settling $words]
set body [loop::tdc_body $vvp $trims $slope [list fitted $t0 $kt $lag] $settling_edge $divide $settling_phi0 $stop \
    $tdc_tmax $tdc_xtrtol $step_edge $step]
set wave_settling [file join $dir settling.dat]
append body "\n.save v(REF_CLK) v(phd) v(div_ideal)"
set settling_deck [spice::deck settling ".include $loop::cells\n$body" -seed $seed -include {analog/adpll_core.spice}]
spice::spit [file join $dir settling.json] [format {{"tc": %.9g, "divide": %d, "alpha": %g, "vdd": %g, "first_edge": %.9g, "lock_offset": %.9g, "step_edge": %d, "step": %.9g}} \
    $tc $divide $alpha $vdd $settling_edge $lock_offset $step_edge $step]\n

# The settling run runs in a session that stops every check_every cycles from the step's
# 20th on, writes its waves and judges them as the end of the run would (python settling).
# It ends at the second check in a row that finds it locked, so the last 20 cycles or more
# passed, or at the model's length above, where a run that has not passed prints locked = 0.
# Stopped twice and resumed, a 200 ns copy of the deck (tt) put DIV's ideal edges within
# 0.04 ps and the phase within 2e-6 cycles of the same deck run straight through.
set check_every 4
set settling_checks {}
for {set cycle [expr {$step_edge + 20}]} {$cycle < $settling_cycles} {incr cycle $check_every} { lappend settling_checks $cycle }
set settling_passes 0
set settling_state running
set settling_error ""
proc settling_judge {index} {
    global dir wave_settling tc divide alpha vdd settling_edge lock_offset step_edge step settling_passes settling_checks
    if {[catch {python settling --log [file join $dir settling.logic] --wave $wave_settling --tc $tc --divide $divide \
            --alpha $alpha --vdd $vdd --first-edge $settling_edge --lock-offset $lock_offset --step-edge $step_edge \
            --step $step} text] || [lindex [dict get [spice::values $text] locked_settling] 0] != 1} {
        set settling_passes 0
        return 0
    }
    if {[incr settling_passes] < 2} { return 0 }
    note "settling run: locked at cycle [lindex $settling_checks $index] and at the check before it; stopped there"
    return 1
}
take_place
set settling_session [spice::session $settling_deck -weight tdc]
spice::segments $settling_session [lmap cycle $settling_checks {expr {$settling_edge + ($cycle + 2.6) / $fref}}] \
    "wrdata $wave_settling v(REF_CLK) v(phd) v(div_ideal)" settling_judge \
    {apply {{message} {
        # the session's place goes back at once: the run may end long before the ten-cycle run
        if {[catch {session_close $::settling_session} closed] && $message eq ""} { set message $closed }
        set ::settling_error $message
        set ::settling_state done
    }}}
note "settling run: $pre_step cycles in lock, then REF [format %.1f $step_tc] Tc earlier, judged every $check_every cycles from\
    cycle [lindex $settling_checks 0], for at most $after_step cycles after the step (the model at alpha $length_alpha), $settling_cycles in all"

# The load applies the whole code and the fraction only adds to it (up to 15/16), so the start
# run's period at the whole code should not be longer than N * Tref, nor a code shorter. The
# start runs again at the whole code that its period asks for, at most twice, where that lies
# more than a quarter code outside the loaded code's reach: within it, the clamped fraction
# leaves the preset period at most a quarter code (about 0.09 ps, 18 ps over the ten cycles'
# 200 periods) from N * Tref, against a first correction of about 0.06 Tc a cycle, and the
# correction's size is taken from that preset period. With the fit's warm-up, the start runs
# at tt, slow and fast asked for codes 170.21, 157.79 and 168.66 against the fit's 170.42,
# 157.19 and 168.77 (a trial of this bench, make loop at the three corners side by side), each
# within its loaded code's reach, where the floor of the fit's code alone would have run
# slow's again, 10 minutes more.
set core_lock [expr {$lock_offset + $preset(zero_offset) + $div_delay}]
for {set placing 1} {1} {incr placing} {
    spice::finish $place_deck
    set place [python place --wave [file join $dir core_place.dat] --vdd $vdd --after [expr {$core_en + 3e-9}] \
        --edge $load_edges --first-edge $core_edge --lock-offset $core_lock --offset=[expr {$start_offset_tc * $tc}] \
        --code $whole_code --kt $kt --divide $divide --released-after $core_rstb]
    set wanted [spice::value $place wanted_code]
    set asked [expr {int(floor($wanted))}]
    if {($wanted > $whole_code - 0.25 && $wanted < $whole_code + 15 / 16.0 + 0.25) || $placing > 2} { break }
    note "start run $placing: period [format %.2f [expr {[spice::value $place period] * 1e12}]] ps at code $whole_code asks for code $asked; run again"
    set whole_code $asked
    set place_deck [start_run $whole_code]
}
set shift [spice::value $place shift]
set place_period [spice::value $place period]
set core_code [spice::value $place fine_code]
set tooth [spice::value $place tooth_margin]
note "start run: first DIV [format %.3f [expr {[spice::value $place first_div] * 1e9}]] ns, period [format %.2f [expr {$place_period * 1e12}]] ps\
    at code $whole_code, which asks for code [format %.2f $wanted]; REF moves [format %.0f [expr {$shift * 1e12}]] ps; fine code [format %.3f $core_code];\
    the releasing REF edge [format %.2f $tooth] of a period from either end of its DCO rise's span"
# the preset's mean period: N * Tref less what the fraction leaves
set preset_period [expr {$place_period + ($core_code - $whole_code) * $kt}]
set core_failed 1
if {$tooth < 0.15} {
    # within 0.15 of a period the retiming flops could take the next or the last DCO rise
    set core "the start run puts DIV [format %.0f [expr {$shift * 1e12}]] ps from its aim: moving REF that far brings its releasing\
        edge within [format %.2f $tooth] of a DCO period of the end of its taking rise's span, where DIV would move by a whole period"
} else {
    set edge [expr {$core_edge + $shift}]
    # one cycle more than the readings, as the logic's log lags a measurement by two rises
    set core_stop [expr {$edge + 100e-12 + ($load_edges + $transistor_cycles + 1) / $fref + 1e-9}]
    set core_words [presets --fine-code $core_code]
    set core_deck [core_deck core $core_words $edge $load_edges $core_en $core_rstb $core_stop]
    start $core_deck core
    spice::finish $core_deck
    set core_failed [catch {python transistors --log [file join $dir core.logic] --wave [file join $dir core.dat] --vdd $vdd \
        --tc $tc --divide $divide --cycles $transistor_cycles --first-edge $edge --lock-offset $core_lock \
        --preset-period $preset_period --alpha $alpha --fine-step-tc $fine_step_tc} core]
}
note "ten-cycle run done"

# THE LOGIC'S POWER
# At tt, the specification's corner for power: loop_core's netlist from the timing estimate's
# synthesis, replayed on the ten-cycle run's logic log, and OpenSTA's report_power with that
# activity over the same ten cycles as the transistors' share. It runs beside the settling run.
set logic_failed 1
set logic "the logic's power is taken at tt alone"
if {!$core_failed && [spice::corner] eq "tt"} {
    set words_json [file join $dir core.words.json]
    spice::spit $words_json "{[join [lmap {key value} $core_words {format {"%s": "%s"} $key $value}] {, }]}\n"
    set logic_failed [catch {background python3 -m adpll.logicpower --log [file join $dir core.logic] --words $words_json \
        --first-edge $edge --cycles $transistor_cycles --build [file join $dir logic_power]} logic]
    note "the logic's power from the ten-cycle run's activity done"
}

while {$settling_state ne "done"} { vwait settling_state }
if {$settling_error ne ""} { error "the settling run's session: $settling_error" }
set settle_failed [catch {python settling --log [file join $dir settling.logic] --wave $wave_settling --tc $tc --divide $divide \
    --alpha $alpha --vdd $vdd --first-edge $settling_edge --lock-offset $lock_offset --step-edge $step_edge --step $step} settled]
note "settling run done"

# FIGURES
# settling run: fitted oscillator and divider; ten-cycle run: every block on transistors.
# A run whose waveform can't be judged prints no figures of its own, and locked is 0.
set locked 1
if {$settle_failed} {
    note "the settling run can't be judged: $settled"
    set locked 0
    set values {}
} else {
    set values [spice::values $settled]
    if {[lindex [dict get $values locked_settling] 0] != 1} { set locked 0 }
}
if {$core_failed} {
    note "the ten-cycle run can't be judged: $core"
    set locked 0
    set core_values {}
} else {
    set core_values [spice::values $core]
    foreach name {count_ok sign_ok start_ok} { if {[lindex [dict get $core_values $name] 0] != 1} { set locked 0 } }
}
note "seed $seed; locked needs the settling run's LOCK held over its last 16 cycles with DIV - REF within 0.1 Tc of the\
    locked phase there, and the ten-cycle run to count N each cycle, start 0.3 to 0.5 Tc and two fine steps or more from\
    lock, and correct with the right sign in the logic and the waveform"
spice::figure locked $locked
spice::figure seed $seed
spice::figure fine_span_tc $span_tc
spice::figure slope_code $slope
spice::figure tc_ps [expr {$tc * 1e12}]
dict for {name list} $values { spice::figure $name [lindex $list 0] }
dict for {name list} $core_values { spice::figure $name [lindex $list 0] }
if {!$core_failed && [spice::corner] eq "tt"} {
    if {$logic_failed} {
        note "the logic's power can't be taken: $logic"
    } else {
        set logic_mw [spice::value $logic power_logic_mw]
        spice::figure power_logic_mw $logic_mw
        spice::figure power_mw [expr {[lindex [dict get $core_values power_analog_mw] 0] + $logic_mw}]
    }
}
spice::figure wall_minutes [elapsed]
