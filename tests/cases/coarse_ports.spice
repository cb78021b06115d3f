* Port lists in the shape of the tap selector with its centring trim and the fine stage's
* CLKR path, for the coarse bench's port mapping and input loads (tests/test_coarse_bench.py).
.subckt tap_sel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ CTRIM0 CTRIM1 CTRIM2 CTRIM3 CTRIM4 DIV REFF
+ DIVF VDD VSS
R1 TAP0 VSS 1k
.ends

.subckt clkr TAP8 CLKR CLKRB VDD VSS size=1
Xreplica TAP8 ramp VDD VDD VDD VDD VSS slope_buf
Cw_ramp ramp VSS 4f $ wire estimate
XPQ square ramp VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15
+ ad=1.949 as=1.949 pd=14.02 ps=14.02
Cw_tap TAP8 VSS 1f $ wire estimate
.ends

.subckt clkr_idle TAP8 CLKR VDD VSS
XPQ CLKR square VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15
.ends

.subckt clkr_resistor TAP8 CLKR VDD VSS
R1 TAP8 CLKR 1k
.ends
