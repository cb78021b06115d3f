#!/bin/bash
# Synthesis of the loop path: loop_core by Yosys to sky130_fd_sc_hd at the library LIBERTY,
# the netlist written to BUILD/loop_core.v (with BUILD/yosys.log and the ABC scripts).
#   synth.sh LIBERTY BUILD
# timing.sh runs it at ss_100C_1v60 for the timing estimate, and adpll.logicpower takes the
# same netlist for the logic's power at tt_025C_1v80. Exits non-zero, with a message on stderr, when Yosys, the library or
# the netlist is missing.
set -euo pipefail

[ $# -eq 2 ] || { echo "synth: usage: synth.sh LIBERTY BUILD" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
liberty=$1
build=$2
sources="clock_gate.sv tap_select.sv tdc_decode.sv loop_tables.sv loop_filter.sv lock_detect.sv loop_core.sv"

command -v yosys > /dev/null || { echo "synth: yosys is not installed" >&2; exit 1; }
[ -f "$liberty" ] || { echo "synth: no library $liberty" >&2; exit 1; }
mkdir -p "$build"
build=$(cd "$build" && pwd)
rm -f "$build/loop_core.v"

# Booth multipliers for the table fill, flops and gates from the library. ABC maps for a delay
# target of ABC_DELAY ps, limits fanout to 8 by buffering and sizes the gates.
delay=${ABC_DELAY:-12000}
# ABC's default rewriting (dc2, scorr) turns Yosys's Brent-Kung adders back into ripple
# carries (a 35-bit adder: 13.1 ns against 4.1 ns at the slow library), so the script keeps the
# structure: choices, delay-oriented mapping, fanout buffering and sizing.
cat > "$build/abc.script" << ABC
strash
dch
map -D $delay
buffer -N 8
upsize -D $delay
dnsize -D $delay
stime -p
ABC
# The low-power isolation cells (lpflow) are left out: they belong to power-gated domains.
# tap_select keeps its own level and is mapped for its own budget, the 2.7 ns between TC
# settling and REF's fall: ABC sees no input arrival times, so a common target leaves the
# select path's gates at their smallest sizes.
cat > "$build/abc_select.script" << ABC
strash
dch
map -D 600
buffer -N 4
upsize -D 600
dnsize -D 600
stime -p
ABC
(cd "$here" && yosys -q -l "$build/yosys.log" -p "
    read_slang --best-effort-hierarchy $sources
    setattr -mod -set keep_hierarchy 1 tap_select*
    synth -top loop_core -flatten -booth -noabc
    dfflibmap -dont_use *lpflow* -liberty $liberty
    abc -dont_use *lpflow* -liberty $liberty -D 600 -script $build/abc_select.script tap_select*
    abc -dont_use *lpflow* -liberty $liberty -D $delay -script $build/abc.script loop_core
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    opt_clean -purge
    stat -liberty $liberty
    write_verilog -noattr $build/loop_core.v")
[ -s "$build/loop_core.v" ] || { echo "synth: synthesis wrote no netlist" >&2; exit 1; }
exit 0
