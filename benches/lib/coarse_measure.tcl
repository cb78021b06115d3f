if {![namespace exists spice]} { source [file join [file dirname [info script]] spice.tcl] }

namespace eval coarse {
    # one line measurement a cycle: START rises at first + k * period and falls high later. At
    # the slow corner the rising edge reaches TAP8 1.8 ns after START's source edge at the top
    # trim, and the falling edge has left the line before the next rise; each cycle is checked
    # to fit (coarse::fits).
    variable period 4.5e-9
    variable first 0.5e-9
    variable high 2.5e-9
    variable step 10p
    # the sample deck's own cycles (coarse::sample), START high for high as above. A falling
    # edge runs the line as fast as a rising one, so each sampler has period - high (1 ns)
    # between its tap's fall and its next rise to precharge, and its word is read again at the
    # end of that window. START's first edge stays at 0.5 ns: at 0.2 ns the first case's TAP1
    # moved by 0.3 ps at the fast corner.
    variable sample_first 0.5e-9
    variable sample_period 3.5e-9
    # the four sampled cases: DIV rising mid-bin 1, 5 and 8, and falling mid-bin 3, with the
    # words TC0..8 they must give (a falling edge in the window reads as the falling word)
    variable cases {{rise 1} {rise 5} {rise 8} {fall 3}}
    variable expected {{0 1 1 1 1 1 1 1 1} {0 0 0 0 0 1 1 1 1} {0 0 0 0 0 0 0 0 1} {1 1 1 0 0 0 0 0 0}}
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
proc coarse::start_driver {count {first ""} {period ""}} {
    variable high
    if {$first eq ""} { set first $coarse::first }
    if {$period eq ""} { set period $coarse::period }
    set steps {{0 0}}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$first + $k * $period}]
        lappend steps [list $t 1] [list [expr {$t + $high}] 0]
    }
    return "[coarse::driver start $steps START]\nCstart_logic START 0 20f"
}

# The steps of TRIM bit n for a list of trim words (8 codes each), one word a cycle; a word
# takes over 0.5 ns after START falls in the cycle before its own.
proc coarse::trim_steps {words n {first ""} {period ""}} {
    variable high
    if {$first eq ""} { set first $coarse::first }
    if {$period eq ""} { set period $coarse::period }
    set stage [expr {$n / 4}]
    set bit [expr {$n % 4}]
    set steps {}
    set k 0
    foreach word $words {
        set code [lindex $word $stage]
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "trim word '$word' holds '$code', not a code from 0 to 15"
        }
        set time [expr {$k == 0 ? 0 : $first + ($k - 1) * $period + $high + 0.5e-9}]
        lappend steps [list $time [expr {($code >> $bit) & 1}]]
        incr k
    }
    return $steps
}

# TRIM0..31 from ideal sources: the bits are static while the line is measured, so their
# edges don't matter, and 64 kit inverters less make the deck cheaper.
proc coarse::trim_drivers {words {first ""} {period ""}} {
    set lines {}
    for {set n 0} {$n < 32} {incr n} { lappend lines "Vtrim$n TRIM$n 0 [coarse::pwl [coarse::trim_steps $words $n $first $period]]" }
    return [join $lines \n]
}

proc coarse::bits {name count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} { lappend list $name$i }
    return $list
}

# The lines of subcircuit name in the cells' netlist, continuations joined and comments cut:
# a dict with ports (parameters, name=value, left out) and body (one element a line).
proc coarse::subckt {name} {
    set lines [split [spice::slurp [spice::need SIGNOFF_NETLIST]] \n]
    set joined {}
    foreach line $lines {
        if {[regexp {^\+(.*)$} $line -> more] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] $more"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    foreach line $joined {
        regsub {\s[$;].*$} $line {} line
        if {!$inside} {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)\$" $line -> text]} {
                set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $text] *=*]
                if {[llength $ports] == 0} { error "subcircuit $name has no ports" }
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} { return [dict create ports $ports body $body] }
        if {[regexp {^\s*[^*\s]} $line]} { lappend body [string trim $line] }
    }
    if {$inside} { error "subcircuit $name has no .ends" }
    error "the cells' netlist has no subcircuit $name"
}

proc coarse::ports {name} { return [dict get [coarse::subckt $name] ports] }

# The elements of subcircuit name that connect to its port, as lines for the bench: the port
# on net, VDD and VSS on the bench's supplies, every other node renamed with prefix. These are
# the input devices the port presents, with their own outputs; X and C elements only.
proc coarse::inputs {name port net prefix} {
    set found [coarse::subckt $name]
    set ports [string toupper [dict get $found ports]]
    if {[lsearch -exact $ports [string toupper $port]] < 0} { error "$name has no $port port" }
    set lines {}
    foreach line [dict get $found body] {
        set tokens [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $tokens 0] 0]]
        if {$kind eq "X"} {
            set last [expr {[lsearch -glob $tokens *=*] < 0 ? [llength $tokens] - 1 : [lsearch -glob $tokens *=*] - 1}]
            set nodes [lrange $tokens 1 [expr {$last - 1}]]
            set tail [lrange $tokens $last end]
        } elseif {$kind eq "C"} {
            set nodes [lrange $tokens 1 2]
            set tail [lrange $tokens 3 end]
        } else {
            error "$name: the bench reads only X and C elements, not '$line'"
        }
        if {[lsearch -exact [string toupper $nodes] [string toupper $port]] < 0} { continue }
        set mapped {}
        foreach node $nodes {
            set key [string toupper $node]
            if {$key eq [string toupper $port]} {
                lappend mapped $net
            } elseif {$key eq "VDD"} {
                lappend mapped vdd
            } elseif {$key eq "VSS"} {
                lappend mapped 0
            } else {
                lappend mapped ${prefix}_[string tolower $node]
            }
        }
        lappend lines "[lindex $tokens 0]_$prefix [join $mapped] [join $tail]"
    }
    if {[llength $lines] == 0} { error "nothing in $name connects to $port" }
    return [join $lines \n]
}

# The tap selector as built, its ports taken by name from its .subckt line: TAP0..7, SEL0..7,
# DIV, REFF and DIVF to the nets of those names (or as nets maps them), VDD and VSS, and
# CTRIM* (the centring trim) held at 0. A port the bench does not know stops it.
proc coarse::selector {{nets {}}} {
    set list {}
    foreach port [coarse::ports tap_sel] {
        set key [string toupper $port]
        if {[dict exists $nets $key]} {
            lappend list [dict get $nets $key]
        } elseif {[regexp {^(TAP[0-7]|SEL[0-7]|DIV|REFF|DIVF)$} $key]} {
            lappend list $key
        } elseif {$key eq "VDD"} {
            lappend list vdd
        } elseif {$key eq "VSS" || [regexp {^CTRIM\d+$} $key]} {
            lappend list 0
        } else {
            error "tap_sel has a port $port that the bench does not drive"
        }
    }
    return "Xselector [join $list] tap_sel"
}

# What TAP8 drives in the fine stage: the elements of its CLKR path that connect to TAP8.
proc coarse::clkr {} { return [coarse::inputs clkr TAP8 TAP8 clkr] }

# The line with its loads as built: TAP0..7 into the tap selector, TAP8 into the input of the
# fine stage's CLKR path, DIV into the selector's replica input too, each TC into the 5 fF of a logic
# bridge, and REFF and DIVF into a kit inv_4 each, for a slope buffer's input. SEL0..7 come
# from the caller.
proc coarse::line {} {
    set lines [list "Xline START DIV [join [coarse::bits TRIM 32]] [join [coarse::bits TAP 9]] [join [coarse::bits TC 9]] vdd 0 tdc_coarse" \
        [coarse::selector] [coarse::clkr] \
        "Xreff_load REFF 0 0 vdd vdd reff_load sky130_fd_sc_hd__inv_4" \
        "Xdivf_load DIVF 0 0 vdd vdd divf_load sky130_fd_sc_hd__inv_4"]
    for {set i 0} {$i < 9} {incr i} { lappend lines "Cbridge$i TC$i 0 5f" }
    return [join $lines \n]
}

# SEL0..7 held on one tap, as the logic holds SEL between measurements.
proc coarse::sel_held {tap} {
    set lines {}
    for {set j 0} {$j < 8} {incr j} { lappend lines "Vsel$j SEL$j 0 [expr {$j == $tap ? [spice::vdd] : 0}]" }
    return [join $lines \n]
}

# SEL0..7: sel is a list of selected taps, one a cycle; each moves 0.5 ns after START falls.
proc coarse::sel_drivers {sel} {
    variable period
    variable first
    variable high
    set lines {}
    for {set j 0} {$j < 8} {incr j} {
        set steps {}
        set k 0
        foreach tap $sel {
            set time [expr {$k == 0 ? 0 : $first + ($k - 1) * $period + $high + 0.5e-9}]
            lappend steps [list $time [expr {$tap == $j}]]
            incr k
        }
        lappend lines [coarse::driver sel$j $steps SEL$j inv_1 inv_2]
    }
    return [join $lines \n]
}

proc coarse::deck_head {{options ""}} {
    return [join [list ".include [coarse::cells]" [string trim ".option method=trap reltol=1e-3 klu $options"] "Vvdd vdd 0 [spice::vdd]"] \n]
}

# Stops the bench unless a cycle's taps (seconds after its START source edge) all rise within
# it, early enough for the samplers to decide before START falls.
proc coarse::fits {taps what} {
    variable high
    foreach tap $taps {
        if {!($tap > 0 && $tap < $high - 0.4e-9)} {
            error "$what: a tap rose [expr {$tap * 1e9}] ns after START, outside the bench's cycle"
        }
    }
}

# Tap times of every cycle, in seconds after that cycle's START source edge, as a list (one a
# cycle) of 9 times, and the DIV driver's delay from its source edge to DIV crossing VDD/2.
# One deck: one cycle a trim word, then a DIV edge alone to time the DIV driver; SEL on tap 0.
proc coarse::tap_times {seed words {name coarse_taps}} {
    variable period
    variable first
    variable step
    set count [llength $words]
    set half [expr {[spice::vdd] / 2}]
    set div_edge [expr {$first + $count * $period}]
    set body [join [list [coarse::deck_head] [coarse::start_driver $count] [coarse::trim_drivers $words] \
        [coarse::driver div [list {0 0} [list $div_edge 1]] DIV] [coarse::line] [coarse::sel_held 0] ".control" \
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
        coarse::fits $row "cycle $k of $name"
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

# The bench's one deck a sample, two transients in one ngspice run, so the models load once.
# bypass=1 skips re-evaluating devices whose voltages have barely moved, and only the nets read are
# saved. The first times the taps at trim 0 and at trim 15 on every stage (one cycle each), with
# a DIV pulse between the two cycles to time the DIV driver on both edges. The second holds
# trim 8 on every stage and samples the four cases, DIV placed mid-bin from the first run's
# taps interpolated to trim 8; its own taps give the trim-8 row (the mean of its four
# cycles) and judge where DIV landed.
# Returns a dict: rows (tap times at trims 0, 8 and 15, seconds after START's source edge),
# words (TC0..8 of each case, read with START high and again as each sampler ends its
# precharge, just before its tap rises in the next cycle; a word that changes between them
# stops the bench), landed (where DIV crossed VDD/2 in each
# case, in bins from mid-bin), split (the DIVP and DIVN crossing after DIV's, ps, each case),
# spread (the trim-8 tap times' largest spread over the four cycles, ps).
proc coarse::sample {seed {name coarse_sample}} {
    variable sample_period
    variable sample_first
    variable high
    variable step
    variable cases
    set first $sample_first
    set period $sample_period
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    set mid_code 8
    set top_code 15
    # first run
    set low_word [lrepeat 8 0]
    set top_word [lrepeat 8 $top_code]
    set div_edge [expr {$first + $high + ($period - $high - 0.5e-9) / 2}]
    set div_back [expr {$div_edge + 0.5e-9}]
    set stop_a [expr {$first + $period + $high - 0.3e-9}]
    set lines [list [coarse::deck_head bypass=1] [coarse::start_driver [llength $cases] $first $period] [coarse::trim_drivers [list $low_word $top_word] $first $period] \
        [coarse::driver div [list {0 0} [list $div_edge 1] [list $div_back 0]] DIV] [coarse::line] [coarse::sel_held 0] ".control" \
        "save [join [coarse::bits TAP 9]] [join [coarse::bits TC 9]] DIV xline.divp xline.divn" "tran $step [coarse::ns $stop_a]"]
    for {set k 0} {$k < 2} {incr k} {
        for {set i 0} {$i < 9} {incr i} { lappend lines "meas tran a${i}_$k when v(TAP$i)=$half rise=[expr {$k + 1}]" }
    }
    lappend lines "meas tran div_rise when v(DIV)=$half rise=1" "meas tran div_fall when v(DIV)=$half fall=1" \
        "let delay_rise = div_rise - [coarse::ns $div_edge]" "let delay_fall = div_fall - [coarse::ns $div_back]"
    set c0 [coarse::ns $first]
    set c1 [coarse::ns [expr {$first + $period}]]
    for {set i 0} {$i < 9} {incr i} {
        lappend lines "let est$i = (a${i}_0 - $c0) + ((a${i}_1 - $c1) - (a${i}_0 - $c0)) * $mid_code / $top_code"
    }
    # DIV for the second run: a list of points, the placed edges as vectors
    set points [list 0 0]
    set k 0
    foreach case $cases {
        lassign $case edge bin
        set cycle [expr {$first + $k * $period}]
        set lower [expr {$bin - 1}]
        lappend lines "let place$k = [coarse::ns $cycle] + (est$lower + est$bin) / 2 - delay_$edge" "let placed$k = place$k + 100p"
        if {$edge eq "rise"} {
            lappend points "\$&place$k" 0 "\$&placed$k" $vdd [coarse::ns [expr {$cycle + $high - 0.3e-9}]] $vdd \
                [coarse::ns [expr {$cycle + $high - 0.2e-9}]] 0
        } elseif {$edge eq "fall"} {
            set rise [expr {$cycle - ($period - $high) / 2}]
            lappend points [coarse::ns $rise] 0 [coarse::ns [expr {$rise + 100e-12}]] $vdd \
                "\$&place$k" $vdd "\$&placed$k" 0
        } else {
            error "a DIV edge is rise or fall, not $edge"
        }
        incr k
    }
    lappend lines "alter @vdiv\[pwl\] = \[ [join $points { }] \]"
    for {set n 0} {$n < 32} {incr n} {
        set level [expr {(($mid_code >> ($n % 4)) & 1) * $vdd}]
        lappend lines "alter @vtrim$n\[pwl\] = \[ 0 $level 1n $level \]"
    }
    # TCi is read again at the end of sampler i's precharge, 0.1 ns before TAPi would rise in
    # the next cycle (trim-8 estimate), so every sampler has precharged under the held word
    set count [llength $cases]
    for {set k 0} {$k < $count} {incr k} {
        set next [coarse::ns [expr {$first + ($k + 1) * $period - 0.1e-9}]]
        for {set i 0} {$i < 9} {incr i} { lappend lines "let late_at = $next + est$i" "set late${i}_$k = \$&late_at" }
    }
    # second run, to the last of those readings
    lappend lines "let stop_b = [coarse::ns [expr {$first + $count * $period}]] + est8" "tran $step \$&stop_b"
    set rises 0
    set falls 0
    for {set k 0} {$k < $count} {incr k} {
        set cycle [expr {$first + $k * $period}]
        for {set i 0} {$i < 9} {incr i} {
            lappend lines "meas tran b${i}_$k when v(TAP$i)=$half rise=[expr {$k + 1}]" \
                "meas tran held${i}_$k find v(TC$i) at=[coarse::ns [expr {$cycle + $high - 0.1e-9}]]" \
                "meas tran late${i}_$k find v(TC$i) at=\$late${i}_$k"
        }
        if {[lindex $cases $k 0] eq "rise"} {
            incr rises
            lappend lines "meas tran div_$k when v(DIV)=$half rise=$rises" \
                "meas tran split_$k when v(xline.divp)=v(xline.divn) rise=$rises"
            incr falls
        } else {
            incr rises
            incr falls
            lappend lines "meas tran div_$k when v(DIV)=$half fall=$falls" \
                "meas tran split_$k when v(xline.divp)=v(xline.divn) fall=$falls"
        }
    }
    lappend lines ".endc"
    set deck [spice::deck $name [join $lines \n] -seed [coarse::seed $seed]]
    return [coarse::read_sample [dict get [spice::run [list $deck]] $deck]]
}

# The dict of coarse::sample from its deck's log text.
proc coarse::read_sample {log} {
    variable sample_period
    variable sample_first
    variable cases
    set first $sample_first
    set period $sample_period
    set vdd [spice::vdd]
    set count [llength $cases]
    set rows {}
    for {set k 0} {$k < 2} {incr k} {
        set edge [expr {$first + $k * $period}]
        set row [lmap i {0 1 2 3 4 5 6 7 8} {expr {[spice::value $log a${i}_$k] - $edge}}]
        coarse::fits $row "trim [lindex {0 15} $k] cycle"
        lappend rows $row
    }
    set cycles {}
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {$first + $k * $period}]
        set row [lmap i {0 1 2 3 4 5 6 7 8} {expr {[spice::value $log b${i}_$k] - $edge}}]
        coarse::fits $row "case $k"
        lappend cycles $row
    }
    set mid {}
    set spread 0.0
    for {set i 0} {$i < 9} {incr i} {
        set times [lmap row $cycles {lindex $row $i}]
        set sum 0.0
        foreach t $times { set sum [expr {$sum + $t}] }
        lappend mid [expr {$sum / $count}]
        set spread [expr {max($spread, ([tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]) * 1e12)}]
    }
    set rows [list [lindex $rows 0] $mid [lindex $rows 1]]

    set words {}
    set landed {}
    set split {}
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {$first + $k * $period}]
        set taps [lindex $cycles $k]
        set bin [lindex $cases $k 1]
        set left [lindex $taps [expr {$bin - 1}]]
        set right [lindex $taps $bin]
        set div [expr {[spice::value $log div_$k] - $edge}]
        set off [expr {($div - ($left + $right) / 2) / ($right - $left)}]
        if {abs($off) > 0.25} {
            error "case $k: DIV crossed [format %.2f $off] bins from the middle of bin $bin, too near a tap to judge the word"
        }
        lappend landed $off
        lappend split [expr {([spice::value $log split_$k] - $edge - $div) * 1e12}]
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
        lappend words $bits
    }
    return [dict create rows $rows words $words landed $landed split $split spread $spread]
}

# The selector against the line: cycle s selects tap s (SEL moves 0.5 ns after START falls,
# as the logic moves it on REF's falling edge) and DIV rises at mid-bin, halfway between TAPs
# and TAP(s+1) as measured for the same seed and word. Returns a dict: skew (8 values, ps,
# REFF - DIVF with DIV exactly at mid-bin, corrected to first order for where DIV landed)
# and half (8 values, ps, the reference path's delay from TAPs less the DIV path's from DIV).
proc coarse::selector_skew {seed word {name selector_skew}} {
    variable period
    variable first
    variable high
    variable step
    set half [expr {[spice::vdd] / 2}]
    set timing [coarse::tap_times $seed [list $word] ${name}_taps]
    set taps [lindex [dict get $timing taps] 0]
    set div_delay [dict get $timing div_delay]
    set div_steps {{0 0}}
    for {set s 0} {$s < 8} {incr s} {
        set cycle [expr {$first + $s * $period}]
        set mid [expr {([lindex $taps $s] + [lindex $taps [expr {$s + 1}]]) / 2}]
        lappend div_steps [list [expr {$cycle + $mid - $div_delay}] 1] [list [expr {$cycle + $high - 0.2e-9}] 0]
    }
    set stop [expr {$first + 8 * $period}]
    set body [join [list [coarse::deck_head] [coarse::start_driver 8] [coarse::trim_drivers [lrepeat 8 $word]] \
        [coarse::driver div $div_steps DIV] [coarse::sel_drivers {0 1 2 3 4 5 6 7}] [coarse::line] \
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
        if {$reff < $cycle || $reff > $cycle + $high} { error "REFF's edge for SEL $s lies outside its cycle" }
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
    lappend lines [coarse::selector {TAP0 TAPLOW TAP2 TAPLOW TAP3 TAPLOW TAP4 TAPLOW TAP5 TAPLOW TAP6 TAPLOW TAP7 TAPLOW}] \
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
