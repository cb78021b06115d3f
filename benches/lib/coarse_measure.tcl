# Stage delays of the coarse TDC line, its sampled codes, and the tap selector's skew, at the
# corner of $SIGNOFF_HEADER and an optional mismatch seed. Needs spice.tcl.

if {![namespace exists spice]} { source [file join [file dirname [info script]] spice.tcl] }

namespace eval coarse {
    # one line measurement a cycle: START rises at 1 ns, falls at 4 ns, codes move at 5 ns
    variable period 6e-9
    variable first 1e-9
    variable high 3e-9
    variable step 10p
}

# The seed to pass to spice::deck. A sample run's header already has the kit's mismatch on
# with SIGNOFF_SEED, which spice::header can't switch on again: that header is used as it is.
proc coarse::seed {seed} {
    if {$seed eq ""} { return "" }
    set text [spice::slurp [spice::need SIGNOFF_HEADER]]
    if {[regexp -line {^\.param MC_MM_SWITCH=1\s*$} $text]} {
        if {![regexp -line {^\.option seed=(\d+)} $text -> own] || $own != $seed} {
            error "the header has mismatch on, but not with seed $seed"
        }
        return ""
    }
    return $seed
}

proc coarse::cells {} {
    return [file join [spice::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc coarse::ns {seconds} { return [format %.4fn [expr {$seconds * 1e9}]] }

# Source text of a 0/VDD wave: steps is a list of {time level} with 100 ps edges.
proc coarse::pwl {steps} {
    set vdd [spice::vdd]
    set points [list 0 [expr {[lindex $steps 0 1] * $vdd}]]
    set level [lindex $steps 0 1]
    foreach step [lrange $steps 1 end] {
        lassign $step time next
        if {$next == $level} { continue }
        lappend points [coarse::ns $time] [expr {$level * $vdd}] [coarse::ns [expr {$time + 100e-12}]] [expr {$next * $vdd}]
        set level $next
    }
    if {[llength $points] == 2} { return "DC [lindex $points 1]" }
    return "PWL([join $points { }])"
}

# A logic input: source, 50 ohm, two kit inverters (real edges), as the logic's buffers drive it.
proc coarse::driver {name steps net {first inv_2} {second inv_4}} {
    return [join [list \
        "V$name ${name}_source 0 [coarse::pwl $steps]" \
        "R$name ${name}_source ${name}_in 50" \
        "X${name}1 ${name}_in 0 0 vdd vdd ${name}_b sky130_fd_sc_hd__$first" \
        "X${name}2 ${name}_b 0 0 vdd vdd $net sky130_fd_sc_hd__$second"] \n]
}

# START as REF_CLK: rises at the start of each of count cycles; the logic's clock load beside it.
proc coarse::start_driver {count} {
    variable period
    variable first
    variable high
    set steps {{0 0}}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$first + $k * $period}]
        lappend steps [list $t 1] [list [expr {$t + $high}] 0]
    }
    return "[coarse::driver start $steps START]\nCstart_logic START 0 20f"
}

# TRIM0..31 driven per cycle: words is a list of trim words (8 codes each), one a cycle.
proc coarse::trim_drivers {words} {
    variable period
    variable first
    set lines {}
    for {set stage 0} {$stage < 8} {incr stage} {
        for {set bit 0} {$bit < 4} {incr bit} {
            set steps {}
            set k 0
            foreach word $words {
                set code [lindex $word $stage]
                if {![string is integer -strict $code] || $code < 0 || $code > 15} {
                    error "trim word '$word' holds '$code', not a code from 0 to 15"
                }
                set time [expr {$k == 0 ? 0 : $first + ($k - 1) * $period + 4e-9}]
                lappend steps [list $time [expr {($code >> $bit) & 1}]]
                incr k
            }
            lappend lines [coarse::driver trim[expr {4 * $stage + $bit}] $steps TRIM[expr {4 * $stage + $bit}] inv_1 inv_1]
        }
    }
    return [join $lines \n]
}

proc coarse::bits {name count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} { lappend list $name$i }
    return $list
}

# The line with its loads: each TC sees the 5 fF of a logic bridge, and each tap a kit inv_1
# standing for a selector input (TAP0..7) or the fine stage's CLKR input (TAP8). With the
# selector, its own inputs load TAP0..7 and REFF and DIVF drive a slope buffer's 10 fF each.
proc coarse::line {{selector 0}} {
    set lines [list "Xline START DIV [join [coarse::bits TRIM 32]] [join [coarse::bits TAP 9]] [join [coarse::bits TC 9]] vdd 0 tdc_coarse"]
    for {set i 0} {$i < 9} {incr i} {
        if {!$selector || $i == 8} { lappend lines "Xload$i TAP$i 0 0 vdd vdd load$i sky130_fd_sc_hd__inv_1" }
        lappend lines "Cbridge$i TC$i 0 5f"
    }
    if {$selector} {
        lappend lines "Xselector [join [coarse::bits TAP 8]] [join [coarse::bits SEL 8]] 0 0 0 0 0 DIV REFF DIVF vdd 0 tap_sel" \
            "Xreff_load REFF 0 0 vdd vdd reff_load sky130_fd_sc_hd__inv_4" \
            "Xdivf_load DIVF 0 0 vdd vdd divf_load sky130_fd_sc_hd__inv_4"
    }
    return [join $lines \n]
}

# SEL0..7: sel is a list of selected taps, one a cycle; each moves 0.5 ns after START falls.
proc coarse::sel_drivers {sel} {
    variable period
    variable first
    set lines {}
    for {set j 0} {$j < 8} {incr j} {
        set steps {}
        set k 0
        foreach tap $sel {
            set time [expr {$k == 0 ? 0 : $first + ($k - 1) * $period + 3.5e-9}]
            lappend steps [list $time [expr {$tap == $j}]]
            incr k
        }
        lappend lines [coarse::driver sel$j $steps SEL$j inv_1 inv_2]
    }
    return [join $lines \n]
}

proc coarse::deck_head {} {
    return [join [list ".include [coarse::cells]" ".option method=trap reltol=1e-3" "Vvdd vdd 0 [spice::vdd]"] \n]
}

# Tap times of every cycle, in seconds after that cycle's START source edge, as a list (one a
# cycle) of 9 times, and the DIV driver's delay from its source edge to DIV crossing VDD/2.
# One deck: one cycle a trim word, then a DIV pulse alone to time the DIV driver. With
# selector, the tap selector is in place (SEL at tap 0) so that loads match its own bench.
proc coarse::tap_times {seed words {name coarse_taps} {selector 0}} {
    variable period
    variable first
    variable step
    set count [llength $words]
    set half [expr {[spice::vdd] / 2}]
    set div_edge [expr {$first + $count * $period}]
    set body [join [list [coarse::deck_head] [coarse::start_driver $count] [coarse::trim_drivers $words] \
        [coarse::driver div [list {0 0} [list $div_edge 1]] DIV] [coarse::line $selector] \
        [expr {$selector ? [coarse::sel_drivers [lrepeat $count 0]] : ""}] ".control" \
        "tran $step [coarse::ns [expr {$div_edge + 1e-9}]]"] \n]
    for {set k 1} {$k <= $count} {incr k} {
        for {set i 0} {$i < 9} {incr i} { append body "\nmeas tran tap${i}_$k when v(TAP$i)=$half rise=$k" }
    }
    append body "\nmeas tran div_port when v(DIV)=$half rise=1\n.endc"
    set deck [spice::deck $name $body -seed [coarse::seed $seed]]
    set log [dict get [spice::run [list $deck]] $deck]
    set taps {}
    for {set k 1} {$k <= $count} {incr k} {
        set edge [expr {$first + ($k - 1) * $period}]
        set row {}
        for {set i 0} {$i < 9} {incr i} { lappend row [expr {[spice::value $log tap${i}_$k] - $edge}] }
        lappend taps $row
    }
    return [dict create taps $taps div_delay [expr {[spice::value $log div_port] - $div_edge}]]
}

# Stage delays (ps) TAP(i+1) - TAPi of one row of tap times.
proc coarse::delays {taps} {
    set list {}
    for {set i 0} {$i < 8} {incr i} {
        set delay [expr {([lindex $taps [expr {$i + 1}]] - [lindex $taps $i]) * 1e12}]
        if {!($delay > 0)} { error "stage [expr {$i + 1}] delay $delay ps is not positive" }
        lappend list $delay
    }
    return $list
}

# The eight stage delays (ps) at each trim word, for a rising START.
proc coarse::stage_delays {seed words {name coarse_taps}} {
    return [lmap row [dict get [coarse::tap_times $seed $words $name] taps] {coarse::delays $row}]
}

# Sampled words: for each {edge time} DIV crosses VDD/2 (edge rise or fall) at time after the
# START source edge of its own cycle, with trim word word in every cycle. DIV rises 2 ns
# before START for a falling case. TC is read twice: 2.5 ns after START (REF high) and 5.8 ns
# after it (REF and DIV low); a word that changes between them is an error, as TC must hold
# until the next REF rise. Returns a list of 9-bit words, TC0 first.
proc coarse::words {seed word cases div_delay {name coarse_words}} {
    variable period
    variable first
    variable step
    set count [llength $cases]
    set vdd [spice::vdd]
    set steps {{0 0}}
    set k 0
    foreach case $cases {
        lassign $case edge time
        set cycle [expr {$first + $k * $period}]
        set at [expr {$cycle + $time - $div_delay}]
        if {$edge eq "rise"} {
            lappend steps [list $at 1] [list [expr {$cycle + 2.7e-9}] 0]
        } elseif {$edge eq "fall"} {
            lappend steps [list [expr {$cycle - 2e-9}] 1] [list $at 0]
        } else {
            error "a DIV edge is rise or fall, not $edge"
        }
        incr k
    }
    set words [lrepeat $count $word]
    set body [join [list [coarse::deck_head] [coarse::start_driver $count] [coarse::trim_drivers $words] \
        [coarse::driver div $steps DIV] [coarse::line] ".control" \
        "tran $step [coarse::ns [expr {$first + $count * $period}]]"] \n]
    for {set k 0} {$k < $count} {incr k} {
        set cycle [expr {$first + $k * $period}]
        for {set i 0} {$i < 9} {incr i} {
            append body "\nmeas tran held${i}_$k find v(TC$i) at=[coarse::ns [expr {$cycle + 2.5e-9}]]"
            append body "\nmeas tran late${i}_$k find v(TC$i) at=[coarse::ns [expr {$cycle + 5.8e-9}]]"
        }
    }
    append body "\n.endc"
    set deck [spice::deck $name $body -seed [coarse::seed $seed]]
    set log [dict get [spice::run [list $deck]] $deck]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set bits {}
        for {set i 0} {$i < 9} {incr i} {
            set levels {}
            foreach when {held late} {
                set v [spice::value $log ${when}${i}_$k]
                if {$v > 0.8 * $vdd} {
                    lappend levels 1
                } elseif {$v < 0.2 * $vdd} {
                    lappend levels 0
                } else {
                    error "TC$i sits at $v V in case $k, not a logic level"
                }
            }
            if {[lindex $levels 0] != [lindex $levels 1]} { error "TC$i did not hold in case $k" }
            lappend bits [lindex $levels 0]
        }
        lappend result $bits
    }
    return $result
}

# The selector against the line: cycle s selects tap s (SEL moves 0.5 ns after START falls,
# as the logic moves it on REF's falling edge) and DIV rises at mid-bin, halfway between TAPs
# and TAP(s+1) as measured for the same seed and word. Returns a dict: skew (8 values, ps,
# REFF - DIVF with DIV exactly at mid-bin, corrected to first order for where DIV landed)
# and half (8 values, ps, the reference path's delay from TAPs less the DIV path's from DIV).
proc coarse::selector_skew {seed word {name selector_skew}} {
    variable period
    variable first
    variable step
    set half [expr {[spice::vdd] / 2}]
    set timing [coarse::tap_times $seed [list $word] ${name}_taps 1]
    set taps [lindex [dict get $timing taps] 0]
    set div_delay [dict get $timing div_delay]
    set div_steps {{0 0}}
    for {set s 0} {$s < 8} {incr s} {
        set cycle [expr {$first + $s * $period}]
        set mid [expr {([lindex $taps $s] + [lindex $taps [expr {$s + 1}]]) / 2}]
        lappend div_steps [list [expr {$cycle + $mid - $div_delay}] 1] [list [expr {$cycle + 2.7e-9}] 0]
    }
    set stop [expr {$first + 8 * $period}]
    set body [join [list [coarse::deck_head] [coarse::start_driver 8] [coarse::trim_drivers [lrepeat 8 $word]] \
        [coarse::driver div $div_steps DIV] [coarse::sel_drivers {0 1 2 3 4 5 6 7}] [coarse::line 1] \
        ".control" "tran $step [coarse::ns $stop]"] \n]
    for {set s 0} {$s < 8} {incr s} {
        set k [expr {$s + 1}]
        append body "\nmeas tran tap_$s when v(TAP$s)=$half rise=$k"
        append body "\nmeas tran div_$s when v(DIV)=$half rise=$k"
        append body "\nmeas tran reff_$s when v(REFF)=$half rise=$k"
        append body "\nmeas tran divf_$s when v(DIVF)=$half rise=$k"
    }
    append body "\n.endc"
    set deck [spice::deck $name $body -seed [coarse::seed $seed]]
    set log [dict get [spice::run [list $deck]] $deck]
    set skews {}
    set halves {}
    for {set s 0} {$s < 8} {incr s} {
        set cycle [expr {$first + $s * $period}]
        set tap [spice::value $log tap_$s]
        set div [spice::value $log div_$s]
        set reff [spice::value $log reff_$s]
        set divf [spice::value $log divf_$s]
        if {$reff < $cycle || $reff > $cycle + $period / 2} { error "REFF's edge for SEL $s lies outside its cycle" }
        set mid [expr {$cycle + ([lindex $taps $s] + [lindex $taps [expr {$s + 1}]]) / 2}]
        if {abs($div - $mid) > 5e-12} {
            error "DIV landed [expr {($div - $mid) * 1e12}] ps from mid-bin for SEL $s"
        }
        lappend skews [expr {($reff - $divf + $div - $mid) * 1e12}]
        lappend halves [expr {(($reff - $tap) - ($divf - $div)) * 1e12}]
    }
    return [dict create skew $skews half $halves]
}

# Select to REFF: the selector alone, TAP1 high and the other taps low; SEL moves from tap 0 to
# tap 1 and back. Returns the longer of the two delays (ps), SEL's input crossing to REFF's.
proc coarse::select_delay {seed {name select_delay}} {
    variable step
    set half [expr {[spice::vdd] / 2}]
    set lines [list [coarse::deck_head] \
        [coarse::driver low {{0 0}} TAPLOW inv_2 inv_4] [coarse::driver high {{0 1}} TAP1 inv_1 inv_2] \
        [coarse::driver div {{0 0}} DIV inv_1 inv_2] \
        [coarse::driver sel0 {{0 1} {2e-9 0} {4e-9 1}} SEL0 inv_1 inv_2] \
        [coarse::driver sel1 {{0 0} {2e-9 1} {4e-9 0}} SEL1 inv_1 inv_2]]
    for {set j 2} {$j < 8} {incr j} { lappend lines "Rsel$j SEL$j 0 1k" }
    lappend lines "Xselector TAPLOW TAP1 [lrepeat 6 TAPLOW] [join [coarse::bits SEL 8]] 0 0 0 0 0 DIV REFF DIVF vdd 0 tap_sel" \
        "Xreff_load REFF 0 0 vdd vdd reff_load sky130_fd_sc_hd__inv_4" \
        "Xdivf_load DIVF 0 0 vdd vdd divf_load sky130_fd_sc_hd__inv_4" \
        ".control" "tran $step 6n" \
        "meas tran sel_on when v(SEL1)=$half rise=1" "meas tran reff_on when v(REFF)=$half rise=1" \
        "meas tran sel_back when v(SEL0)=$half rise=1" "meas tran reff_off when v(REFF)=$half fall=1" ".endc"
    set deck [spice::deck $name [join $lines \n] -seed [coarse::seed $seed]]
    set log [dict get [spice::run [list $deck]] $deck]
    set on [expr {[spice::value $log reff_on] - [spice::value $log sel_on]}]
    set off [expr {[spice::value $log reff_off] - [spice::value $log sel_back]}]
    foreach delay [list $on $off] {
        if {!($delay > 0 && $delay < 2e-9)} { error "select to REFF of [expr {$delay * 1e12}] ps is out of range" }
    }
    return [expr {max($on, $off) * 1e12}]
}
