# Pieces of the closed-loop decks: the logic in Icarus through d_cosim, its bridges and
# sc_hd buffers, tie cells for static codes, the reference source and the fitted oscillator.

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

# The logic as d_cosim. Analog inputs pass adc bridges at VDD/2; outputs leave through dac
# bridges at the corner's VDD with 20 ps edges and then sc_hd buf_2 cells (supply VDDL), so
# each analog input sees a real driver.
proc loop::logic {vvp inputs outputs} {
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
# integrated as DCO cycles on phd from START on, once the tracking state is loaded, so that
# the logic's reset code does not move the phase before the step.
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

# The divider as a function of the phase: DIV rises where time * fref + phd / N - phi0 is a
# whole number, so a positive phd (cycles ahead) brings DIV earlier. Two sc_hd buffers give
# it real edges and drive the TDC.
proc loop::divider_edges {n phi0} {
    variable fref
    set vdd [spice::vdd]
    set lines [list "* DIVIDER EDGES"]
    lappend lines "bdiv div_ideal VSS v = $vdd*(0.5+0.5*tanh(130*sin(2*pi*(time*$fref + v(phd)/$n - $phi0))))"
    lappend lines "xdivbuf1 div_ideal VSS VSS VDDL VDDL div_mid sky130_fd_sc_hd__buf_2"
    lappend lines "xdivbuf2 div_mid VSS VSS VDDL VDDL DIV sky130_fd_sc_hd__buf_4"
    return [join $lines \n]
}

# The wrapper module that d_cosim runs: loop_core with the presets as constants, a log line
# each REF rise (the error read at the fall before, and the code about to be replaced).
proc loop::wrapper {path log presets} {
    set body {`timescale 1ps/1ps
module loop_bench (
    input  logic        REF_CLK,
    input  logic        RESETB,
    input  logic        LOAD,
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
  integer log, cycle;

  loop_core core (
      .REF_CLK(REF_CLK), .RESETB(RESETB), .TC(TC), .TF(TF), .CNT(CNT),
      .WEIGHTS(@WEIGHTS@), .LOOKUP(@LOOKUP@), .KP(@KP@), .KI(@KI@),
      .LOAD(LOAD), .LOAD_BAND(@BAND@), .LOAD_FINE(@FINE@), .LOAD_INTEGRATOR(@INTEGRATOR@),
      .LOAD_BIN(@BIN@), .LOAD_GEAR(2'd0), .LOAD_CLK_EN(@CLK_EN@),
      .BAND(BAND), .FT(FT), .FB(FB), .SEL(SEL), .CLK_EN(CLK_EN),
      .PHASE_ERROR(phase_error), .COUNT_DIFFERENCE(count_difference), .CODE(code));

  initial begin
    log = $fopen("@LOG@", "w");
    cycle = 0;
  end

  always @(posedge REF_CLK) begin
    $fdisplay(log, "cycle %0d load %0d error %0d code %0d sel %b tc %b tf %b count %0d cnt %0d",
              cycle, LOAD, phase_error, code, SEL, TC, TF, count_difference, CNT);
    $fflush(log);
    cycle = cycle + 1;
  end
endmodule
}
    foreach key {WEIGHTS LOOKUP KP KI BAND FINE INTEGRATOR BIN CLK_EN} {
        set body [string map [list @$key@ [dict get $presets $key]] $body]
    }
    set body [string map [list @LOG@ $log] $body]
    spice::spit $path $body
}

# Compile loop_core with the wrapper for ivlng.
proc loop::compile {wrapper vvp} {
    set rtl [file join $spice::root rtl]
    exec iverilog -g2012 -o $vvp $wrapper {*}[lsort [glob [file join $rtl *.sv]]] 2>@1
}

proc loop::ports_in {} { return {REF_CLK 1 RESETB 1 LOAD 1 TC 9 TF 16 CNT 6} }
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

# The bridges make ngspice drop trtol to 1, which more than doubles the run for the same TC
# and TF words, so xtrtol keeps the default of 7.
proc loop::analysis {stop} {
    return [join [list ".option klu xtrtol=7 method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5" \
        ".tran 5p $stop 0 200p"] \n]
}

proc loop::supplies {} {
    set vdd [spice::vdd]
    return [join [list "* SUPPLIES" "vdd VDD VSS $vdd" "vddl VDDL VSS $vdd" "vss VSS 0 0"] \n]
}

# The decks of the TDC loop: ref_buf, tdc_coarse, tap_sel and tdc_fine as transistors, the
# logic in Icarus, and a DIV made from a phase node. Every deck of a corner has the same devices
# in the same order, so one mismatch seed draws the same devices in each of them; only sources
# change. phase is {fitted T0 KT} (the settling run's oscillator) or {swept PWL} (a source
# holding the DIV offset in DCO cycles); load is {pulse} (the tracking state once) or {hold}.
proc loop::tdc_body {vvp trims slope phase load first_edge divide phi0 stop} {
    set lines [list [loop::supplies] [loop::reference $first_edge]]
    lappend lines [loop::tdc_core]
    lappend lines "Cw_div DIV VSS 4f"
    switch -- [lindex $phase 0] {
        fitted { lappend lines [loop::fitted_phase [lindex $phase 1] [lindex $phase 2] $divide [expr {$first_edge + 1e-9}]] }
        swept { lappend lines "* SWEPT DIV OFFSET" "vphase phd VSS pwl([lindex $phase 1])" }
        default { error "phase is fitted or swept, not [lindex $phase 0]" }
    }
    lappend lines [loop::divider_edges $divide $phi0]
    lappend lines [loop::ties [dict merge [loop::trim_ties $trims] [loop::word SLOPE 3 $slope] [loop::word CTRIM 5 0] [loop::word CNT 6 0]]]
    lappend lines [loop::reset 1e-9]
    switch -- $load {
        pulse { lappend lines [loop::load_pulse $first_edge] }
        hold { lappend lines [loop::step LOAD 0.5e-9] }
        default { error "load is pulse or hold, not $load" }
    }
    lappend lines [loop::logic $vvp [loop::ports_in] [loop::ports_out]]
    lappend lines [loop::analysis $stop]
    return [join $lines \n]
}

# LOAD high over the first REF rise and the fall after it, low before the second rise.
proc loop::load_pulse {first_edge} {
    variable fref
    set vdd [spice::vdd]
    set on [expr {$first_edge - 2e-9}]
    set off [expr {$first_edge + 0.75 / $fref}]
    return [join [list "v_LOAD s_LOAD VSS pwl(0 0 $on 0 [expr {$on + 100e-12}] $vdd $off $vdd [expr {$off + 100e-12}] 0)" \
        "xbuf_LOAD s_LOAD VSS VSS VDDL VDDL LOAD sky130_fd_sc_hd__buf_2"] \n]
}

# The whole PLL on transistors: tdc_core and clock_core, the logic in Icarus, the divide ratio and trims
# on tie cells, and the 1 pF spine on CLK_OUT. The DCO starts at EN_AT (after the first REF
# edge has loaded the codes) and the divider leaves reset at RSTB_AT; moving both moves every
# DCO-domain edge by the same time.
proc loop::core_body {vvp trims slope divide first_edge en_at rstb_at stop} {
    set lines [list [loop::supplies] [loop::reference $first_edge]]
    lappend lines [loop::tdc_core]
    lappend lines "xclock REF_CLK EN SPEED [loop::bits BAND 5] [loop::bits FT 15] [loop::bits FB 4] [loop::bits N 5]\
        DIV_RSTB CLK_EN [loop::bits CNT 6] CLK_OUT DIV VDD VSS clock_core"
    lappend lines "cspine CLK_OUT VSS 1p"
    # SPEED tied low, as the oscillator fit measures band words 0..31 (SPEED low)
    lappend lines [loop::ties [dict merge [loop::trim_ties $trims] [loop::word SLOPE 3 $slope] [loop::word CTRIM 5 0]\
        [loop::word N 5 $divide] [dict create SPEED 0]]]
    lappend lines [loop::step EN $en_at]
    lappend lines [loop::step DIV_RSTB $rstb_at]
    lappend lines [loop::reset 1e-9]
    lappend lines [loop::load_pulse $first_edge]
    lappend lines [loop::logic $vvp [loop::ports_in] [loop::ports_out]]
    lappend lines [loop::analysis $stop]
    return [join $lines \n]
}
