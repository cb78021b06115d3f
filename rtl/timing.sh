#!/bin/bash
# Timing estimate of the loop path: loop_core synthesised by Yosys to sky130_fd_sc_hd at the
# ss_100C_1v60 library, then OpenSTA with a 5 % derate and REF_CLK at 50 MHz on both edges.
# Prints the worst setup and hold slack of each path group; exits non-zero on negative slack, a
# group with no path, or a report that is missing. No placement or wires: an estimate.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
build=${BUILD:-$here/../build/timing}
pdk=${PDK_ROOT:-/opt/pdk}
liberty=$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

for tool in yosys sta; do
    command -v $tool > /dev/null || { echo "timing: $tool is not installed" >&2; exit 1; }
done
[ -f "$liberty" ] || { echo "timing: no library $liberty" >&2; exit 1; }
mkdir -p "$build"
rm -f "$build/loop_core.v" "$build/report.txt"

# SYNTHESIS (synth.sh, shared with the power estimate): Booth multipliers for the table fill,
# flops and gates from the slow library, ABC mapping for a delay target of ABC_DELAY ps with
# fanout buffering and sizing; tap_select mapped for its own 600 ps budget.
"$here/synth.sh" "$liberty" "$build" || { echo "timing: synthesis failed" >&2; exit 1; }
[ -s "$build/loop_core.v" ] || { echo "timing: synthesis wrote no netlist" >&2; exit 1; }

# STATIC TIMING
cat > "$build/timing.tcl" << EOF
read_liberty $liberty
read_verilog $build/loop_core.v
link_design loop_core

# REF_CLK at 50 MHz. Every register of the loop path takes REF's falling edge; the TDC and the
# counter launch on its rising edge, and the outer logic is taken to launch and capture on it
# too, so every path to or from a port is a half-cycle path.
create_clock -name ref -period 20.0 -waveform {0 10} [get_ports REF_CLK]
set_clock_uncertainty 0.25 [get_clocks ref]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set inputs [delete_from_list [all_inputs] [get_ports {REF_CLK RESETB}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \$inputs
set_load 0.02 [all_outputs]

# TC, TF and CNT: TF valid 7.3 ns after REF's rise at slow (CLKR at 7 ns and the retiming
# flops); TC and CNT are taken at the same bound. They change again no earlier than 1 ns
# after the next rise.
set tdc [get_ports {TC[*] TF[*] CNT[*]}]
set_input_delay -clock ref -max 7.3 \$tdc
set_input_delay -clock ref -min 1.0 \$tdc
# Presets and controls from the outer logic's rising-edge registers, 1.5 ns after the rise.
set outer [delete_from_list \$inputs \$tdc]
set_input_delay -clock ref -max 1.5 \$outer
set_input_delay -clock ref -min 0.2 \$outer
# SEL must be settled 1 ns before the next rise sends REF down the line, and so must the DCO
# codes, so that a whole period after the change follows before the next measurement; the
# status words are taken by the outer logic at the rise.
set_output_delay -clock ref -max 1.0 [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]
# RESETB is asynchronous to REF; its release is synchronised in the outer logic.
set_false_path -from [get_ports RESETB]

# The clock gate's latch is open while REF is high: a path into it reads slack 0 when it
# borrows from that half cycle, and the gate's own check (group "gated clock") follows it.
set flops [all_registers -edge_triggered -data_pins]
group_path -name tdc_inputs -from \$tdc
group_path -name outer_inputs -from \$outer -to \$flops
group_path -name loop -from [all_registers -clock_pins] -to \$flops
group_path -name outputs -to [all_outputs]
set latches [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dl*"]
group_path -name gate_enable -to \$latches

set failed 0
foreach group {tdc_inputs outer_inputs loop outputs gate_enable {gated clock}} {
    foreach {check kind} {max setup min hold} {
        set paths [find_timing_paths -path_group [list \$group] -path_delay \$check -group_path_count 1]
        if {[llength \$paths] == 0} {
            puts "\$kind {\$group}: no path"
            set failed 1
            continue
        }
        set slack [get_property [lindex \$paths 0] slack]
        puts [format "%-6s %-13s %8.3f ns" \$kind \$group \$slack]
        if {\$slack < 0} { set failed 1 }
    }
}
# every check, the clock gate's enable against the clock among them
foreach {check kind} {max setup min hold} {
    set slack [worst_slack -\$check]
    puts [format "%-6s %-13s %8.3f ns" \$kind all \$slack]
    if {\$slack < 0} { set failed 1 }
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {fanout} -digits 3 > $build/paths.txt
report_checks -path_delay min -group_path_count 1 -digits 3 >> $build/paths.txt
puts "worst paths in $build/paths.txt"
if {\$failed} { puts "timing: FAILED"; exit 1 }
puts "timing: met"
exit 0
EOF
sta -no_init -exit "$build/timing.tcl" | tee "$build/report.txt"
status=${PIPESTATUS[0]}
grep -q "^timing: met" "$build/report.txt" || { echo "timing: no complete report" >&2; exit 1; }
exit $status
