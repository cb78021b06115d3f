namespace eval loop {
    variable cells /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {[info exists ::env(PDK_ROOT)]} {
        set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    }
    variable fref 50e6
}

proc loop::bits {name width} {
    set list {}
    for {set i 0} {$i < $width} {incr i} { lappend list $name$i }
    return $list
}

# Node names of a port list {name width ...} in the order d_cosim maps a module's ports:
# port by port, each vector from its most significant bit down.
proc loop::port_nodes {ports} {
    set nodes {}
    foreach {name width} $ports {
        if {$width == 1} {
            lappend nodes $name
        } else {
            for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} { lappend nodes $name$i }
        }
    }
    return $nodes
}

# The logic as d_cosim. Analog inputs pass adc bridges at VDD/2, and each net a bridge reads
# carries one sc_hd inv_1 input, as the logic's own input cell would load it. Outputs leave
# through dac bridges at the corner's VDD with 20 ps edges and then sc_hd buf_2 cells (supply
# VDDL), so each analog input sees a real driver.
proc loop::logic {vvp inputs outputs {unloaded {}}} {
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set in [loop::port_nodes $inputs]
    set out [loop::port_nodes $outputs]
    set digital_in [lmap node $in {string cat d_$node}]
    set digital_out [lmap node $out {string cat q_$node}]
    set bridged [lmap node $out {string cat b_$node}]
    set lines {}
    lappend lines "* LOGIC"
    lappend lines "aadc \[$in\] \[$digital_in\] logic_in"
    lappend lines ".model logic_in adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p"
    lappend lines "alogic \[$digital_in\] \[$digital_out\] logic_core"
    lappend lines ".model logic_core d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1p"
    lappend lines "adac \[$digital_out\] \[$bridged\] logic_out"
    lappend lines ".model logic_out dac_bridge out_low=0 out_high=$vdd out_undef=0 t_rise=20p t_fall=20p"
    foreach node $out bridge $bridged {
        lappend lines "xbuf_$node $bridge VSS VSS VDDL VDDL $node sky130_fd_sc_hd__buf_2"
    }
    foreach node $in {
        if {$node in $unloaded} { continue }
        lappend lines "xinput_$node $node VSS VSS VDDL VDDL input_$node sky130_fd_sc_hd__inv_1"
    }
    return [join $lines \n]
}

# Static codes through sc_hd conb_1 tie cells: a dict node -> 0 or 1.
proc loop::ties {codes} {
    set lines [list "* TIES"]
    dict for {node level} $codes {
        if {$level} {
            lappend lines "xtie_$node VSS VSS VDDL VDDL $node tie_lo_$node sky130_fd_sc_hd__conb_1"
        } else {
            lappend lines "xtie_$node VSS VSS VDDL VDDL tie_hi_$node $node sky130_fd_sc_hd__conb_1"
        }
    }
    return [join $lines \n]
}

# A word as tie levels on NAME0.., least significant bit first.
proc loop::word {name width value} {
    set codes [dict create]
    for {set i 0} {$i < $width} {incr i} {
        dict set codes $name$i [expr {($value >> $i) & 1}]
    }
    return $codes
}

# The 50 MHz reference through its 50 ohm source, first rising edge at START seconds.
proc loop::reference {start} {
    variable fref
    set vdd [spice::vdd]
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - 200e-12}]
    return [join [list "* REFERENCE SOURCE" \
        "vref ref_source VSS pulse(0 $vdd $start 200p 200p $high $period)" \
        "rref ref_source REF_IN 50"] \n]
}

# The reference as above with its edges from STEP_EDGE on moved STEP seconds earlier, as a
# PWL to STOP: a reference phase step of +STEP (DIV that much late).
proc loop::reference_stepped {start step_edge step stop} {
    variable fref
    set vdd [spice::vdd]
    set period [expr {1.0 / $fref}]
    set points [list 0 0]
    for {set k 0} {$start + $k * $period < $stop} {incr k} {
        set rise [expr {$start + $k * $period - ($k >= $step_edge ? $step : 0)}]
        set fall [expr {$rise + 200e-12 + $period / 2 - 200e-12}]
        lappend points $rise 0 [expr {$rise + 200e-12}] $vdd $fall $vdd [expr {$fall + 200e-12}] 0
    }
    return [join [list "* REFERENCE SOURCE, stepped by $step s at edge $step_edge" \
        "vref ref_source VSS pwl([join $points { }])" \
        "rref ref_source REF_IN 50"] \n]
}

# The logic's reset: high, low from 0.2 ns to AT, then high. Its falling edge is what resets
# the registers, as an input that starts low gives the logic no edge.
proc loop::reset {at} {
    set vdd [spice::vdd]
    return [join [list "v_RESETB s_RESETB VSS pwl(0 $vdd 0.2n $vdd 0.3n 0 $at 0 [expr {$at + 100e-12}] $vdd)" \
        "xbuf_RESETB s_RESETB VSS VSS VDDL VDDL RESETB sky130_fd_sc_hd__buf_2"] \n]
}

# A bench stimulus edge (divider reset, enable) through an sc_hd buffer: low until AT, then high.
proc loop::step {node at} {
    set vdd [spice::vdd]
    return [join [list "v_$node s_$node VSS pwl(0 0 $at 0 [expr {$at + 100e-12}] $vdd)" \
        "xbuf_$node s_$node VSS VSS VDDL VDDL $node sky130_fd_sc_hd__buf_2"] \n]
}

# The settling run's oscillator: the fine code read from the logic's buffered FT and FB, the
# period fitted to the oscillator bench (T = t0 + kt * F), and the phase against N * fref
# integrated as DCO cycles on phd from START on, once the loaded tracking state runs, so that
# neither the logic's reset code nor the load moves the phase before the step.
proc loop::fitted_phase {t0 kt n start} {
    variable fref
    set vdd [spice::vdd]
    set terms {}
    foreach node [loop::bits FT 15] { lappend terms "16*v($node)" }
    foreach node [loop::bits FB 4] weight {1 2 4 8} { lappend terms "$weight*v($node)" }
    set lines [list "* FITTED OSCILLATOR (SETTLING RUN ONLY)"]
    lappend lines "bfine fine_code VSS v = ([join $terms +])/$vdd"
    lappend lines "bphase VSS phd i = (time > $start ? 1e-9*(1/($t0+$kt*v(fine_code)) - $n*$fref) : 0)"
    lappend lines "cphase phd VSS 1n" ".ic v(phd)=0"
    return [join $lines \n]
}

# The divider as a function of the phase: the DCO completes N cycles where time * fref +
# phd / N - phi0 is a whole number, so a positive phd (cycles ahead) brings DIV earlier, and
# div_ideal rises LAG seconds later. Two sc_hd buffers give it real edges and drive the TDC;
# the bench sets LAG to the transistor divider's delay less these buffers' own.
proc loop::divider_edges {n phi0 {lag 0}} {
    variable fref
    set vdd [spice::vdd]
    set lines [list "* DIVIDER EDGES"]
    lappend lines "bdiv div_ideal VSS v = $vdd*(0.5+0.5*tanh(130*sin(2*pi*((time-$lag)*$fref + v(phd)/$n - $phi0))))"
    lappend lines "xdivbuf1 div_ideal VSS VSS VDDL VDDL div_mid sky130_fd_sc_hd__buf_2"
    lappend lines "xdivbuf2 div_mid VSS VSS VDDL VDDL DIV sky130_fd_sc_hd__buf_4"
    return [join $lines \n]
}

# The settling run's counter of DCO cycles: the fitted oscillator's whole cycles since time 0
# (N * fref * time + phd) as six bits on CNT0..5, each crossing VDD/2 where its bit of the
# count changes, with edges of about 20 ps whatever its weight. The logic takes them at REF's
# fall as it takes the transistor counter's latched word. These nets drive the logic's bridge
# alone: an input cell on each would switch every nanosecond and double the deck's time
# points, and a bit that only a bridge reads adds none.
proc loop::counter_bits {n} {
    variable fref
    set vdd [spice::vdd]
    set lines [list "* DCO CYCLE COUNT (SETTLING RUN ONLY)"]
    lappend lines "bcycles cycles VSS v = [expr {$n * $fref}]*time + v(phd)"
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "bcnt$bit CNT$bit VSS v = $vdd*(0.5-0.5*tanh([expr {16 * $weight}]*sin(pi*v(cycles)/$weight)))"
    }
    return [join $lines \n]
}

# The wrapper module that d_cosim runs: loop_core with the presets as constants and a log line
# each REF rise.
# loop_core takes a measurement's words at REF's fall and sets the codes at the next fall, so
# the line of rise c holds the error measured at rise c - 2 and the code it set; the first two
# lines after the load hold no measurement of the loaded state (the load clears the error, and
# the words taken at the load's fall are dropped).
# PRE is the bench's clock before REF's first edge: loop_core fills its gain tables from the
# presets in 33 falls after reset, with the loop held, as the start-up sequence does during
# calibration; PRE gives those falls in 40 ns instead of 33 reference cycles of the TDC on
# transistors. It stays low from then on, and the log counts REF's rises alone.
proc loop::wrapper {path log presets} {
    set body {`timescale 1ps/1ps
module loop_bench (
    input  logic        REF_CLK,
    input  logic        RESETB,
    input  logic        LOAD,
    input  logic        PRE,
    input  logic [8:0]  TC,
    input  logic [15:0] TF,
    input  logic [5:0]  CNT,
    output logic [4:0]  BAND,
    output logic [14:0] FT,
    output logic [3:0]  FB,
    output logic [7:0]  SEL,
    output logic        CLK_EN
);
  logic signed [11:0] phase_error;
  logic [5:0] count_difference;
  logic [11:0] code;
  logic lock, lock_lost, tables_ready;
  logic clock;
  integer log, cycle;

  assign clock = REF_CLK | PRE;

  loop_core core (
      .REF_CLK(clock), .RESETB(RESETB), .TC(TC), .TF(TF), .CNT(CNT),
      .WEIGHTS(@WEIGHTS@), .LOOKUP(@LOOKUP@), .KP(@KP@), .KI(@KI@), .DIVIDE(@DIVIDE@),
      .RUN(1'b1), .GEAR(2'd0),
      .LOAD(LOAD), .LOAD_BAND(@BAND@), .LOAD_FINE(@FINE@), .LOAD_INTEGRATOR(@INTEGRATOR@),
      .LOAD_BIN(@BIN@), .LOAD_GEAR(2'd0), .LOAD_CLK_EN(@CLK_EN@),
      .BAND(BAND), .FT(FT), .FB(FB), .SEL(SEL), .CLK_EN(CLK_EN),
      .PHASE_ERROR(phase_error), .COUNT_DIFFERENCE(count_difference), .CODE(code),
      .LOCK(lock), .LOCK_LOST(lock_lost), .TABLES_READY(tables_ready));

  initial begin
    log = $fopen("@LOG@", "w");
    cycle = 0;
  end

  always @(posedge REF_CLK) begin
    $fdisplay(log, "cycle %0d load %0d error %0d code %0d sel %b tc %b tf %b count %0d cnt %0d lock %0d lost %0d ready %0d",
              cycle, LOAD, phase_error, code, SEL, TC, TF, count_difference, CNT, lock, lock_lost, tables_ready);
    $fflush(log);
    cycle = cycle + 1;
  end
endmodule
}
    foreach key {WEIGHTS LOOKUP KP KI BAND FINE INTEGRATOR BIN CLK_EN DIVIDE} {
        set body [string map [list @$key@ [dict get $presets $key]] $body]
    }
    set body [string map [list @LOG@ $log] $body]
    spice::spit $path $body
}

# Compile loop_core with the wrapper for ivlng.
# -s: rtl/ also holds the rest of the logic, whose top must not become a second root.
proc loop::compile {wrapper vvp} {
    set rtl [file join $spice::root rtl]
    exec iverilog -g2012 -s loop_bench -o $vvp $wrapper {*}[lsort [glob [file join $rtl *.sv]]] 2>@1
}

proc loop::ports_in {} { return {REF_CLK 1 RESETB 1 LOAD 1 PRE 1 TC 9 TF 16 CNT 6} }

# The logic's reset ends at 1 ns in every deck with the logic; PRE then gives PREROLL_PULSES
# pulses of 1 ns from 1.5 ns, and REF's first edge must come at PREROLL_END or later.
namespace eval loop {
    variable reset_end 1e-9
    variable preroll_start 1.5e-9
    variable preroll_pulses 40
    variable preroll_end [expr {$preroll_start + $preroll_pulses * 1e-9 + 1e-9}]
}

# PRE: the pulses that fill the logic's gain tables, through an sc_hd buffer like every
# bench stimulus.
proc loop::preroll {} {
    variable preroll_start
    variable preroll_pulses
    set vdd [spice::vdd]
    set points [list 0 0]
    for {set k 0} {$k < $preroll_pulses} {incr k} {
        set rise [expr {$preroll_start + $k * 1e-9}]
        lappend points $rise 0 [expr {$rise + 50e-12}] $vdd [expr {$rise + 500e-12}] $vdd [expr {$rise + 550e-12}] 0
    }
    return [join [list "v_PRE s_PRE VSS pwl([join $points { }])" \
        "xbuf_PRE s_PRE VSS VSS VDDL VDDL PRE sky130_fd_sc_hd__buf_2"] \n]
}
proc loop::ports_out {} { return {BAND 5 FT 15 FB 4 SEL 8 CLK_EN 1} }

# The reference buffer and the TDC, first in every deck.
proc loop::tdc_core {} {
    return "xtdc REF_IN REF_CLK DIV [loop::bits TRIM 32] [loop::bits SEL 8] [loop::bits CTRIM 5] [loop::bits SLOPE 3]\
        [loop::bits TC 9] [loop::bits TF 16] VDD VSS tdc_core"
}

# CODE WORDS AS TIES
proc loop::trim_ties {trims} {
    set codes [dict create]
    foreach trim $trims stage {0 1 2 3 4 5 6 7} {
        set codes [dict merge $codes [loop::word TRIM_S$stage 4 $trim]]
    }
    # TRIM_S<stage><bit> -> TRIM<4*stage+bit>
    set renamed [dict create]
    dict for {node level} $codes {
        regexp {TRIM_S(\d)(\d)} $node -> stage bit
        dict set renamed TRIM[expr {4 * $stage + $bit}] $level
    }
    return $renamed
}

# The bridges make ngspice drop trtol to 1, and xtrtol sets it for a deck with them; a deck
# with no XSPICE device (the fit and placing deck) keeps trtol, whose default is 7, so both
# are given. tmax is the largest time step; options are added to the deck's.
proc loop::analysis {stop tmax {xtrtol 1} {options ""}} {
    return [join [list [loop::options "trtol=$xtrtol xtrtol=$xtrtol $options"] ".tran 5p $stop 0 $tmax"] \n]
}

# The solver and tolerances of every loop deck, with a deck's own options after them.
proc loop::options {own} {
    return ".option klu method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 $own"
}

proc loop::supplies {} {
    set vdd [spice::vdd]
    return [join [list "* SUPPLIES" "vdd VDD VSS $vdd" "vddl VDDL VSS $vdd" "vss VSS 0 0"] \n]
}

# The settling run's deck: ref_buf, tdc_coarse, tap_sel and tdc_fine as transistors, the logic
# in Icarus, and DIV and CNT made from the fitted oscillator's phase (phase is {fitted T0 KT
# LAG}). tdc_core is the first subcircuit of every deck of a corner, so one mismatch seed draws
# the same devices in each of them. LOAD loads the tracking state at the first REF rise, and
# REF steps by STEP seconds from edge STEP_EDGE on.
proc loop::tdc_body {vvp trims slope phase first_edge divide phi0 stop tmax xtrtol step_edge step} {
    if {$first_edge < $loop::preroll_end} { error "REF's first edge at $first_edge s comes before the logic's tables fill (by $loop::preroll_end s)" }
    set lines [list [loop::supplies] [loop::reference_stepped $first_edge $step_edge $step $stop]]
    lappend lines [loop::tdc_core]
    lappend lines "Cw_div DIV VSS 4f"
    if {[lindex $phase 0] ne "fitted"} { error "the settling run's phase is {fitted T0 KT LAG}, not $phase" }
    # The load takes effect at REF's first fall with the whole fine code, and the sigma-delta
    # dithers its fraction from the next fall on; the oscillator's phase counts from just after
    # that, as in a loop already tracking. Counted from the load, a fraction of 0.92 moved DIV
    # 0.08 Tc early in the first cycle and the loop pulled it back through the locked cycles.
    lappend lines [loop::fitted_phase [lindex $phase 1] [lindex $phase 2] $divide [expr {$first_edge + 1.5 / $loop::fref + 1e-9}]]
    set lag [lindex $phase 3]
    lappend lines [loop::divider_edges $divide $phi0 $lag]
    lappend lines [loop::counter_bits $divide]
    lappend lines [loop::ties [dict merge [loop::trim_ties $trims] [loop::word SLOPE 3 $slope] [loop::word CTRIM 5 0]]]
    lappend lines [loop::reset $loop::reset_end]
    lappend lines [loop::preroll]
    lappend lines [loop::load_pulse $first_edge 1]
    lappend lines [loop::logic $vvp [loop::ports_in] [loop::ports_out] [loop::bits CNT 6]]
    # The operating point of the TDC decks fails gmin stepping (4500 iterations, a minute) and
    # then converges by source stepping; gminsteps=0 goes there at once (1800 iterations). The
    # core decks' source stepping fails, so they keep ngspice's own order.
    lappend lines [loop::analysis $stop $tmax $xtrtol gminsteps=0]
    return [join $lines \n]
}

# The calibration session's deck: ref_buf and the TDC as in tdc_body (tdc_core first, so it
# draws the same devices), DIV from the swept phase, and no logic. The code pins hold a DC
# level through a run and are altered between runs; SEL holds bin 5 as the logic's hold words
# do. Each TC and TF net carries the sc_hd inv_1 input that the logic puts there, and the
# words are read from the waveform at REF's fall, where loop_core registers them. With no
# XSPICE device in the deck, ngspice keeps trtol as given: 1, as the TDC needs. Each run gives
# its own tran, from power-up (uic): the operating point of this deck converged by source
# stepping at trims 0 but not at the calibrated trims, and ngspice's fallback took minutes;
# the supplies start at their level, the nodes at 0 V, and the TDC settles within the 2 ns
# before REF's first rise (TAP4 at that rise within 0.2 ps of a run from the operating point).
proc loop::calibration_body {first_edge divide phi0} {
    set lines [list [loop::supplies] [loop::reference $first_edge]]
    lappend lines [loop::tdc_core]
    lappend lines "Cw_div DIV VSS 4f"
    lappend lines "* SWEPT DIV OFFSET, altered before each run" "vphase phd VSS pwl(0 0 1 0)"
    lappend lines [loop::divider_edges $divide $phi0 0]
    lappend lines "* CODE PINS, a level a run"
    foreach node [concat [loop::bits TRIM 32] [loop::bits SLOPE 3] [loop::bits CTRIM 5] [loop::bits SEL 8]] {
        lappend lines "v_$node $node VSS dc 0"
    }
    lappend lines "* THE LOGIC'S INPUT CELLS"
    foreach node [concat [loop::bits TC 9] [loop::bits TF 16]] {
        lappend lines "xinput_$node $node VSS VSS VDDL VDDL input_$node sky130_fd_sc_hd__inv_1"
    }
    lappend lines [loop::options trtol=1]
    return [join $lines \n]
}

# The commands of one calibration run in a session: the code pins' levels (a dict node ->
# 0 or 1), the swept phase's PWL, the transient, and the waves (the taps, DIV and its ideal
# edge in WAVE; REF_CLK, TC and TF in WORDS). trtol 7 only for a run that finds a range.
proc loop::calibration_run {levels pwl stop tmax trtol wave words} {
    set vdd [spice::vdd]
    set commands [list "option trtol=$trtol"]
    dict for {node level} $levels {
        lappend commands "alter v_$node dc = [expr {$level ? $vdd : 0}]"
    }
    lappend commands "alter @vphase\[pwl\] = \[ $pwl \]"
    lappend commands "tran 5p $stop 0 $tmax uic"
    lappend commands "wrdata $wave [join [lmap node [concat [lmap tap [loop::bits TAP 9] {string cat xtdc. $tap}] DIV div_ideal] {string cat v( $node )}] { }]"
    lappend commands "wrdata $words [join [lmap node [concat REF_CLK [loop::bits TC 9] [loop::bits TF 16]] {string cat v( $node )}] { }]"
    lappend commands "destroy all"
    return [join $commands \n]
}

# LOAD high over the first EDGES REF rises and the fall after the last, low before the next rise.
proc loop::load_pulse {first_edge edges} {
    variable fref
    set vdd [spice::vdd]
    set on [expr {$first_edge - 2e-9}]
    set off [expr {$first_edge + ($edges - 0.25) / $fref}]
    return [join [list "v_LOAD s_LOAD VSS pwl(0 0 $on 0 [expr {$on + 100e-12}] $vdd $off $vdd [expr {$off + 100e-12}] 0)" \
        "xbuf_LOAD s_LOAD VSS VSS VDDL VDDL LOAD sky130_fd_sc_hd__buf_2"] \n]
}

# Code pins driven from a bench schedule through the same sc_hd buf_2 cells as the logic's
# outputs: times and levels {t0 {node level ...} t1 {...} ...}, 100 ps edges.
proc loop::scheduled {schedule} {
    set vdd [spice::vdd]
    set points [dict create]
    set previous [dict create]
    foreach {at levels} $schedule {
        dict for {node level} $levels {
            set value [expr {$level ? $vdd : 0}]
            if {![dict exists $points $node]} {
                dict set points $node [list 0 $value]
            } elseif {[dict get $previous $node] != $value} {
                dict lappend points $node $at [dict get $previous $node] [expr {$at + 100e-12}] $value
            }
            dict set previous $node $value
        }
    }
    set lines [list "* SCHEDULED CODES"]
    dict for {node list} $points {
        lappend lines "v_$node s_$node VSS pwl($list)"
        lappend lines "xbuf_$node s_$node VSS VSS VDDL VDDL $node sky130_fd_sc_hd__buf_2"
    }
    return [join $lines \n]
}

# The DCO's code pins for one {band fine} point, as loop_filter drives them.
proc loop::dco_levels {band code} {
    set levels [loop::word BAND 5 $band]
    set units [expr {$code / 16}]
    foreach node [loop::bits FT 15] unit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
        dict set levels $node [expr {$unit < $units}]
    }
    return [dict merge $levels [loop::word FB 4 [expr {$code % 16}]]]
}

# The whole PLL on transistors: tdc_core and clock_core first, so every core deck draws them
# alike, then the 1 pF spine on CLK_OUT, the divide ratio and trims on tie cells. codes is
# {logic VVP LOAD_EDGES} (the logic in Icarus, reset and its tables filled before REF's first
# edge, LOAD over the first LOAD_EDGES REF rises) or {scheduled SCHEDULE} (the DCO's code pins
# and CLK_EN from the bench, SEL on bin 5 on ties). The DCO starts at EN_AT and the divider
# leaves reset at RSTB_AT; neither is timed from REF.
proc loop::core_body {codes trims slope divide first_edge en_at rstb_at stop} {
    variable fref
    set lines [list [loop::supplies] [loop::reference $first_edge]]
    lappend lines [loop::tdc_core]
    lappend lines "xclock REF_CLK EN SPEED [loop::bits BAND 5] [loop::bits FT 15] [loop::bits FB 4] [loop::bits N 5]\
        DIV_RSTB CLK_EN [loop::bits CNT 6] CLK_OUT DIV VDD VSS clock_core"
    lappend lines "cspine CLK_OUT VSS 1p"
    # SPEED high: its range holds N * fref at every corner, and the band search takes words 32 to 63
    set ties [dict merge [loop::trim_ties $trims] [loop::word SLOPE 3 $slope] [loop::word CTRIM 5 0] [loop::word N 5 $divide]\
        [dict create SPEED 1]]
    switch -- [lindex $codes 0] {
        logic {
            lassign $codes - vvp edges
            if {$first_edge < $loop::preroll_end} { error "REF's first edge at $first_edge s comes before the logic's tables fill (by $loop::preroll_end s)" }
            lappend lines [loop::ties $ties]
            lappend lines [loop::step EN $en_at]
            lappend lines [loop::step DIV_RSTB $rstb_at]
            lappend lines [loop::reset $loop::reset_end]
            lappend lines [loop::preroll]
            lappend lines [loop::load_pulse $first_edge $edges]
            lappend lines [loop::logic $vvp [loop::ports_in] [loop::ports_out]]
        }
        scheduled {
            lappend lines [loop::ties [dict merge $ties [loop::word SEL 8 16]]]
            lappend lines [loop::step EN $en_at]
            lappend lines [loop::step DIV_RSTB $rstb_at]
            lappend lines [loop::scheduled [lindex $codes 1]]
            # the counter's outputs, as the logic's inputs load them
            foreach node [loop::bits CNT 6] {
                lappend lines "xinput_$node $node VSS VSS VDDL VDDL input_$node sky130_fd_sc_hd__inv_1"
            }
        }
        default { error "codes are logic or scheduled, not [lindex $codes 0]" }
    }
    # 50 points a DCO cycle or more at N * fref. The TDC idles through most of a core run, and
    # bypass leaves its devices unevaluated there: 45 % less time, periods within 0.5 ps.
    lappend lines [loop::analysis $stop [expr {1.0 / ($divide * $fref * 50)}] 1 bypass=1]
    return [join $lines \n]
}
