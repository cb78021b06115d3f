.subckt div_tspc CLK N0 N1 N2 N3 N4 RSTB DIV VDD VSS
* CLOCK BUFFER
* keeps the DCO load to one small gate; the second stage drives five flops and the retime latch
Xclk1 CLK clock_b VDD VSS div_tspc_inv wn=0.6 wp=1.4
Xclk2 clock_b clock VDD VSS div_tspc_inv wn=2.5 wp=6
Cw_clock clock VSS 4f ; wire estimate

* HALF-PERIOD DOWN COUNTER
* C counts from N[4:1] down to 1, or to 0 in the high half of an odd N, so DIV is high for
* ceil(N/2) cycles
Xf0 nx0 clock c0 VDD VSS div_tspc_flop
Xf1 nx1 clock c1 VDD VSS div_tspc_flop
Xf2 nx2 clock c2 VDD VSS div_tspc_flop
Xf3 nx3 clock c3 VDD VSS div_tspc_flop
Xi0 c0 c0b VDD VSS div_tspc_inv wn=0.5 wp=1.2
Xi1 c1 c1b VDD VSS div_tspc_inv wn=0.5 wp=1.2
Xi2 c2 c2b VDD VSS div_tspc_inv wn=0.5 wp=1.2
Xi3 c3 c3b VDD VSS div_tspc_inv wn=0.5 wp=1.2
Cw_c0 c0 VSS 1f ; wire estimate
Cw_c1 c1 VSS 1f ; wire estimate
Cw_c2 c2 VSS 1f ; wire estimate
Cw_c3 c3 VSS 1f ; wire estimate

* borrows
Xb2 c0 c1 b2 VDD VSS div_tspc_nor2
Xb2i b2 b2b VDD VSS div_tspc_inv wn=0.5 wp=1.2
Xb3 c0 c1 c2 b3 VDD VSS div_tspc_nor3
Xb3i b3 b3b VDD VSS div_tspc_inv wn=0.5 wp=1.2

* decremented value
Xd1 c1 c0b c1b c0 d1 VDD VSS div_tspc_aoi22
Xd2 c2 b2 c2b b2b d2 VDD VSS div_tspc_aoi22
Xd3 c3 b3 c3b b3b d3 VDD VSS div_tspc_aoi22

* TERMINAL COUNT, ONE CYCLE EARLY
* the count before the last (2, or 1 when the high half of an odd N takes its extra cycle) is
* registered, so the load select comes straight from a flop and the loop closes at 1.6 GHz
Xe1 N0 t eb VDD VSS div_tspc_nand2
Xe2 eb e VDD VSS div_tspc_inv wn=0.5 wp=1.2
Xu c1 c0 c1b c0b u VDD VSS div_tspc_aoi22
Xv c0 eb c0b e v VDD VSS div_tspc_aoi22
Xpb u v preb VDD VSS div_tspc_nand2
Xp c3 c2 preb pre VDD VSS div_tspc_nor3
Xfp pre clock tcb VDD VSS div_tspc_flop
Xtci tcb tc VDD VSS div_tspc_inv wn=0.5 wp=1.2
Cw_tcb tcb VSS 1f ; wire estimate

* load on terminal count or reset
Xl1 tcb RSTB load VDD VSS div_tspc_nand2 wn=1.6 wp=2.4
Xl2 load loadb VDD VSS div_tspc_inv wn=1.2 wp=2.8
Cw_load load VSS 2f ; wire estimate
Cw_loadb loadb VSS 2f ; wire estimate

* next state, inverted into the flops
Xn0 load N1 loadb c0b nx0 VDD VSS div_tspc_aoi22
Xn1 load N2 loadb d1 nx1 VDD VSS div_tspc_aoi22
Xn2 load N3 loadb d2 nx2 VDD VSS div_tspc_aoi22
Xn3 load N4 loadb d3 nx3 VDD VSS div_tspc_aoi22

* HALF FLAG
Xtg t tc tb tcb toggle VDD VSS div_tspc_aoi22
Xtn toggle RSTB nxt VDD VSS div_tspc_nand2
Xft nxt clock t VDD VSS div_tspc_flop
Xti t tb VDD VSS div_tspc_inv wn=0.5 wp=1.2
Cw_t t VSS 1f ; wire estimate

* RETIME
* static latch pair on the falling edge: the TSPC output dips for about 50 ps after each rising
* edge, so sampling it on the same edge would race the dip
Xr t clock s VDD VSS div_tspc_retime
Cw_s s VSS 1f ; wire estimate
* output driver for about 40 fF of SAFF inputs and wire
Xout s DIV VDD VSS div_tspc_inv wn=2 wp=4.5
.ends

* TSPC D flop, positive edge, output QB is D inverted
.subckt div_tspc_flop D CLK QB VDD VSS
X1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 x CLK n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharged stage sized to fall fast, which keeps the output dip short
X4 y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X5 y x n2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
X6 n2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* output stage drives up to six gate inputs
X7 QB y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X8 QB CLK n3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
X9 n3 y VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends

* static master-slave flop, negative edge, output QB is D inverted
.subckt div_tspc_retime D CLK QB VDD VSS
Xc1 CLK ckb VDD VSS div_tspc_inv wn=0.5 wp=1.2
Xc2 ckb ck VDD VSS div_tspc_inv wn=0.5 wp=1.2
* master, open while CLK is high
X1 D ck m VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
X2 D ckb m VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xm1 m mb VDD VSS div_tspc_inv wn=0.6 wp=1.4
* weak keepers, long channel
X3 mk mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 mk mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 mk ckb m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 mk ck m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while CLK is low
X7 mb ckb QB VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X8 mb ck QB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xs1 QB sb VDD VSS div_tspc_inv wn=0.5 wp=1.2
X9 sk sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X10 sk sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 sk ck QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 sk ckb QB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt div_tspc_inv A Y VDD VSS wn=0.5 wp=1.2
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt div_tspc_nand2 A B Y VDD VSS wn=0.8 wp=1.2
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
X2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
X4 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt div_tspc_nor2 A B Y VDD VSS
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4 Y B n1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt div_tspc_nor3 A B C Y VDD VSS
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
X4 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
X5 n2 B n1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
X6 Y C n2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* Y = not (A and B or C and D)
.subckt div_tspc_aoi22 A B C D Y VDD VSS
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X3 Y C n2 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X4 n2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X5 n3 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X6 n3 B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X7 Y C n3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X8 Y D n3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
