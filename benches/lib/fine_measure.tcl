namespace eval fine {
    variable period 20e-9
    variable edge 100e-12
    variable start 2e-9
    # TAP8 0.2 ns before REFF is the latest REFF (tap 7 plus half a stage through the selector);
    # 0.8 ns after REFF is the earliest (tap 0).
    variable tap_latest -0.2e-9
    variable tap_earliest 0.8e-9
    variable cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}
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
    set tf [fine::each TF%s]
    set won [fine::each v(Xfine.won%s)]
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

# THE STAGE THROUGH THE SELECTOR
# tap_sel and tdc_fine wired as in tdc_core, SEL on tap 4 (bin 5). TAP4, TAP8 and DIV come
# through the line's own tap buffer (coarse_tap), so that their driver delays match, and
# the slope and centring codes from ideal sources that step between conversions. A full
# conversion clocks TAP8 and so CLKR and the flops; the others are short, with TAP8 held low,
# and read the arbiters directly.
namespace eval fine {
    variable full_period 18e-9
    variable full_high 10e-9
    variable full_div_fall 8e-9
    variable short_period 4e-9
    variable short_high 2.5e-9
    variable short_div_fall 2.5e-9
}

proc fine::ns {seconds} { return [format %.6e $seconds] }

# NAME0 .. NAME15, one for each arbiter, as in TEXT (with %s for the index) when given.
proc fine::each {text} {
    set list {}
    for {set i 0} {$i < 16} {incr i} { lappend list [format $text $i] }
    return $list
}

# Points of a pulse source rising at each of times and high for the matching highs.
proc fine::pulse_points {times highs} {
    set vdd [spice::vdd]
    set points [list 0 0]
    foreach t $times high $highs {
        lappend points [fine::ns $t] 0 [fine::ns [expr {$t + 100e-12}]] $vdd
        lappend points [fine::ns [expr {$t + $high}]] $vdd [fine::ns [expr {$t + $high + 100e-12}]] 0
    }
    return $points
}

# Points of a code bit that holds conversion k's value from 1 ns before it starts.
proc fine::bit_points {bit values starts} {
    set vdd [spice::vdd]
    set level [expr {(([lindex $values 0] >> $bit) & 1) * $vdd}]
    set points [list 0 $level]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set next [expr {(([lindex $values $k] >> $bit) & 1) * $vdd}]
        if {$next == $level} { continue }
        set t [expr {[lindex $starts $k] - 1e-9}]
        lappend points [fine::ns $t] $level [fine::ns [expr {$t + 0.1e-9}]] $next
        set level $next
    }
    return $points
}

# The sources of one run. plan: list of {kind slope ctrim dt} (dt: DIV after the middle of
# bin 5, s). Returns a dict: sources (source name -> PWL points, in netlist order; TAP8's
# source holds 0 in a run without a full conversion), stop (s) and rows (the plan file's).
proc fine::stage_plan {tc plan} {
    variable full_period
    variable full_high
    variable full_div_fall
    variable short_period
    variable short_high
    variable short_div_fall
    set t 2e-9
    set starts {}
    set taps {}
    set tap_highs {}
    set eights {}
    set eight_highs {}
    set divs {}
    set div_highs {}
    set slopes {}
    set ctrims {}
    set rows {}
    foreach entry $plan {
        lassign $entry kind slope ctrim dt
        lappend starts $t
        lappend taps $t
        set div [expr {$t + 0.5 * $tc + $dt}]
        lappend divs $div
        if {$kind eq "full"} {
            lappend tap_highs $full_high
            lappend eights [expr {$t + $tc}]
            lappend eight_highs [expr {$full_high - $tc}]
            lappend div_highs [expr {$t + $full_div_fall - $div}]
            set t [expr {$t + $full_period}]
        } else {
            lappend tap_highs $short_high
            lappend div_highs [expr {$t + $short_div_fall - $div}]
            set t [expr {$t + $short_period}]
        }
        lappend slopes $slope
        lappend ctrims $ctrim
        lappend rows "$kind $slope $ctrim [format %.4f [expr {$dt * 1e12}]]"
    }
    set sources [dict create tap [fine::pulse_points $taps $tap_highs]]
    if {[llength $eights]} {
        dict set sources eight [fine::pulse_points $eights $eight_highs]
    } else {
        dict set sources eight {0 0}
    }
    dict set sources div [fine::pulse_points $divs $div_highs]
    for {set bit 0} {$bit < 3} {incr bit} { dict set sources slope$bit [fine::bit_points $bit $slopes $starts] }
    for {set bit 0} {$bit < 5} {incr bit} { dict set sources ctrim$bit [fine::bit_points $bit $ctrims $starts] }
    return [dict create sources $sources stop $t rows $rows]
}

# The stage deck of a sample, its sources set for plan: tap_sel and tdc_fine as in tdc_core,
# loaded as there. Every run of a sample is an analysis of this one netlist, with its sources
# altered (fine::stage_run), so the kit's mismatch is drawn once in it.
proc fine::stage_deck {name seed tc plan} {
    set vdd [spice::vdd]
    set sources [dict get [fine::stage_plan $tc $plan] sources]
    set pwl [dict create]
    dict for {key points} $sources { dict set pwl $key "pwl([join $points { }])" }
    set tf [fine::each TF%s]
    set lines [list [fine::cells] "Vdd vdd 0 $vdd"]
    lappend lines "Vtap stap 0 [dict get $pwl tap]" "Rtap stap rtap 100" \
        "Xtap1 rtap 0 0 vdd vdd ntap sky130_fd_sc_hd__inv_2" "Xtap2 ntap TAP4 vdd 0 coarse_tap"
    # The kit draws each device's mismatch in netlist order: every instance stays in every run,
    # TAP8's driver too when a run holds it low.
    lappend lines "Veight seight 0 [dict get $pwl eight]" "Reight seight reight 100" \
        "Xeight1 reight 0 0 vdd vdd neight sky130_fd_sc_hd__inv_2" "Xeight2 neight TAP8 vdd 0 coarse_tap"
    lappend lines "Vdiv sdiv 0 [dict get $pwl div]" "Rdiv sdiv rdiv 100" \
        "Xdiv1 rdiv 0 0 vdd vdd ndiv sky130_fd_sc_hd__inv_2" "Xdiv2 ndiv DIV vdd 0 coarse_tap" \
        "Cw_div DIV 0 4f $ as in clock_core"
    foreach i {0 1 2 3 5 6 7} { lappend lines "Vtap$i TAP$i 0 0" }
    for {set i 0} {$i < 8} {incr i} { lappend lines "Vsel$i SEL$i 0 [expr {$i == 4 ? $vdd : 0}]" }
    # slope and centring codes from ideal sources, which step between conversions
    for {set bit 0} {$bit < 3} {incr bit} { lappend lines "VSLOPE$bit SLOPE$bit 0 [dict get $pwl slope$bit]" }
    for {set bit 0} {$bit < 5} {incr bit} { lappend lines "VCTRIM$bit CTRIM$bit 0 [dict get $pwl ctrim$bit]" }
    lappend lines "xtapsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7\
        CTRIM0 CTRIM1 CTRIM2 CTRIM3 CTRIM4 DIV REFF DIVF vdd 0 tap_sel"
    lappend lines "xfine REFF DIVF TAP8 SLOPE0 SLOPE1 SLOPE2 [join $tf { }] vdd 0 tdc_fine"
    lappend lines "Cw_reff REFF 0 2f $ as in tdc_core" "Cw_divf DIVF 0 2f $ as in tdc_core"
    for {set i 0} {$i < 16} {incr i} { lappend lines "Xload$i TF$i 0 0 vdd vdd load$i sky130_fd_sc_hd__inv_1" }
    lappend lines ".option method=trap reltol=1e-3 trtol=1 klu" ".control" "set num_threads=1" \
        "set wr_singlescale" ".endc"
    return [spice::deck $name [join $lines \n] {*}[fine::seed_option $seed]]
}

# One run of plan in the open session on deck: its sources altered, a transient over its
# conversions, the waves written to NAME.dat and the plan to NAME.plan. Returns {plan wave}.
proc fine::stage_run {deck name tc plan} {
    set state [fine::stage_plan $tc $plan]
    set wave [file join [spice::dir] $name.dat]
    set planfile [file join [spice::dir] $name.plan]
    file delete $wave
    spice::spit $planfile [join [dict get $state rows] \n]\n
    set tf [fine::each TF%s]
    set won [fine::each v(xfine.won%s)]
    set lines {}
    dict for {key points} [dict get $state sources] { lappend lines "alter @v$key\[pwl\] = \[ [join $points { }] \]" }
    lappend lines "tran 10p [fine::ns [dict get $state stop]] 0 200p" \
        "wrdata $wave v(TAP4) v(DIV) v(REFF) v(DIVF) v(xfine.rampref) v(xfine.rampdiv) v(xfine.clkr) v(xfine.clkrb) [join $tf { }] [join $won { }]" \
        "destroy all"
    spice::ask $deck [join $lines \n]
    if {![file exists $wave]} { error "the run $name wrote no $wave" }
    return [list $planfile $wave]
}

# The coarse step where the taps are loaded as built: TAP0..7 by the selector's inputs (SEL on
# tap 4), TAP8 by the CLKR replica's slope buffer; mid trim on every stage. Returns a deck.
proc fine::tc_deck {name seed} {
    set vdd [spice::vdd]
    set trims {}
    for {set i 0} {$i < 32} {incr i} { lappend trims [expr {$i % 4 == 3 ? "vdd" : "0"}] }
    set taps {}
    set samples {}
    for {set i 0} {$i <= 8} {incr i} {
        lappend taps TAP$i
        lappend samples TC$i
    }
    set lines [list [fine::cells] "Vdd vdd 0 $vdd" \
        [fine::driver start "pwl(0 0 1n 0 1.1n $vdd 3.5n $vdd 3.6n 0)" START] "Rdiv DIV 0 1k" \
        "Xcoarse START DIV [join $trims { }] [join $taps { }] [join $samples { }] vdd 0 tdc_coarse"]
    for {set i 0} {$i < 8} {incr i} {
        lappend lines "Xsel$i TAP$i [expr {$i == 4 ? "vdd" : "0"}] mref vdd 0 selector_input"
    }
    lappend lines "Cw_mref mref 0 4f $ as in tap_sel" "Xreplica TAP8 ramp vdd vdd vdd vdd 0 slope_buf" "Cw_ramp ramp 0 4f"
    for {set i 0} {$i < 9} {incr i} { lappend lines "Xtc$i TC$i 0 0 vdd vdd tcload$i sky130_fd_sc_hd__inv_1" }
    set half [expr {$vdd / 2}]
    lappend lines ".option method=trap reltol=1e-3 trtol=1 klu" ".control" "set num_threads=1" \
        "tran 2p 3.4n 0 10p" \
        "meas tran start_at when v(START)=$half rise=1" \
        "meas tran tap_first when v(TAP0)=$half rise=1" \
        "meas tran tap_last when v(TAP8)=$half rise=1" \
        "let tc_ps = (tap_last - tap_first) / 8 * 1e12" \
        "let tap8_ns = (tap_last - start_at) * 1e9" \
        "print tc_ps tap8_ns" "rusage all" ".endc"
    return [spice::deck $name [join $lines \n] {*}[fine::seed_option $seed]]
}
