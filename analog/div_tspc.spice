.subckt div_tspc CLK REF N0 N1 N2 N3 N4 RSTB DIV VDD VSS
* DIV_RSTB low holds the divider with DIV high. The logic raises it at a REF fall; the next REF
* rise, retimed by two flops, releases it (a REF rise less than three DCO cycles before DIV_RSTB
* rises may release it instead). The first high stretch is two cycles short, the two flops'
* latency, so the first DIV rise comes N cycles after the DCO edge that took REF: at lock, 0 to 1
* DCO period plus the clock-to-DIV delay after the next REF edge, within one DCO period of DIV's
* locked place (4.5 Tc after REF at the TDC) at any release phase. Every later cycle is N. N is
* read while the divider is held and latched at the release (N = 12 to 20).

* CLOCK BUFFER
Xclk1 CLK clock_b VDD VSS div_tspc_inv wn=1 wp=2.4 ; fanout 4 to the second stage, a light DCO load
Xclk2 clock_b clock VDD VSS div_tspc_inv wn=4 wp=9.6 ; fanout 4: ten flops and the retime flop, about 90 fF
Cw_clock clock VSS 6f ; wire estimate

* REFERENCE RETIMING
* two flops synchronise REF, a third marks its first cycle in the clock domain (go = sb and sc)
Xsa REF clock sa VDD VSS div_tspc_flop ; one gate load on REF
Xsb sa clock sb VDD VSS div_tspc_flop ; second flop: sa has a whole cycle to settle
Xsc sb clock sc VDD VSS div_tspc_flop ; sb one cycle late, for the edge
Xgo sb sc go_b VDD VSS div_tspc_nand2 ; default nand: one gate input

* RUN FLAG
* run is set by go while RSTB is high, and held until RSTB falls; rd is its next value
Xrb run run_b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: ten latch gates and two gate inputs, switches once a release
Xx run_b go_b x VDD VSS div_tspc_nand2 ; default nand: x = run or go, one gate input
Xrd x RSTB rd_b VDD VSS div_tspc_nand2 ; default nand: one flop and one inverter
Xrdi rd_b rd VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: two gate inputs
Xfr rd_b clock run VDD VSS div_tspc_flop ; run, registered
Xg rd run g_b VDD VSS div_tspc_nand2 ; default nand: one gate input, switches once a release

* RATIO LATCHES
* transparent while held (run low), so N is taken only then; m = N[4:1] counts each half
Xq0 N0 run_b run q0 q0_b VDD VSS div_tspc_latch ; N0: the odd extra cycle; minimum, static
Xq1 N1 run_b run m0 m0_b VDD VSS div_tspc_latch ; minimum, static
Xq2 N2 run_b run m1 m1_b VDD VSS div_tspc_latch ; minimum, static
Xq3 N3 run_b run m2 m2_b VDD VSS div_tspc_latch ; minimum, static
Xq4 N4 run_b run m3 m3_b VDD VSS div_tspc_latch ; minimum, static

* LOAD VALUE
* V = m while running, m - 2 while held (the release loads m - 2 for the first high stretch);
* V_k = m_k xor (run_b and borrow into bit k), with bit 0 m0 and the borrow into bit 1 run_b;
* static, it settles within the m - 2 cycles before the next load
Xa2 run m1 a2 VDD VSS div_tspc_nor2 ; the one nor2 size: static; a2 = run_b and m1_b, the borrow into bit 2
Xa2i a2 a2_b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: static
Xa3 run m1 m2 a3 VDD VSS div_tspc_nor3 ; the one nor3 size: static; a3 = run_b and m1_b and m2_b
Xa3i a3 a3_b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: static
Xv1 m1 run_b m1_b run v1 VDD VSS div_tspc_aoi22 ; the one aoi22 size: static; v1 = m1 xor run_b
Xv2 m2 a2 m2_b a2_b v2 VDD VSS div_tspc_aoi22 ; the one aoi22 size: static
Xv3 m3 a3 m3_b a3_b v3 VDD VSS div_tspc_aoi22 ; the one aoi22 size: static

* HALF-PERIOD DOWN COUNTER
* C counts from V down to 1, or to 0 in the high half of an odd N, so DIV is high for
* ceil(N/2) cycles
Xf0 nx0 clock c0 VDD VSS div_tspc_flop ; counter bit
Xf1 nx1 clock c1 VDD VSS div_tspc_flop ; counter bit
Xf2 nx2 clock c2 VDD VSS div_tspc_flop ; counter bit
Xf3 nx3 clock c3 VDD VSS div_tspc_flop ; counter bit
Xi0 c0 c0b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: four gate inputs
Xi1 c1 c1b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: two gate inputs
Xi2 c2 c2b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: one gate input
Xi3 c3 c3b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: one gate input
Cw_c0 c0 VSS 1f ; wire estimate
Cw_c1 c1 VSS 1f ; wire estimate
Cw_c2 c2 VSS 1f ; wire estimate
Cw_c3 c3 VSS 1f ; wire estimate

* borrows
Xb2 c0 c1 b2 VDD VSS div_tspc_nor2 ; one gate input
Xb2i b2 b2b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: one gate input
Xb3 c0 c1 c2 b3 VDD VSS div_tspc_nor3 ; one gate input
Xb3i b3 b3b VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: one gate input

* decremented value
Xd1 c1 c0b c1b c0 d1 VDD VSS div_tspc_aoi22 ; one gate input
Xd2 c2 b2 c2b b2b d2 VDD VSS div_tspc_aoi22 ; one gate input
Xd3 c3 b3 c3b b3b d3 VDD VSS div_tspc_aoi22 ; one gate input

* TERMINAL COUNT, ONE CYCLE EARLY
* the count before the last (2, or 1 when the high half of an odd N takes its extra cycle) is
* registered as the load, so load comes straight from a flop and three gates lie between it
* and the counter flops; while held (rd low) the load stays on
Xe1 q0 t eb VDD VSS div_tspc_nand2 ; default nand: two loads
Xe2 eb e VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: one gate input
Xu c1 c0 c1b c0b u VDD VSS div_tspc_aoi22 ; one gate input
Xv c0 eb c0b e v VDD VSS div_tspc_aoi22 ; one gate input
Xpb u v preb VDD VSS div_tspc_nand2 ; default nand: one gate input
Xln c3 c2 preb rd load_next VDD VSS div_tspc_oai31 ; 3-stack pull-up sized as the old nor3
Xfl load_next clock load_q VDD VSS div_tspc_flop ; load, registered (load_q is its complement)
Cw_load_q load_q VSS 1f ; wire estimate

* load and loadb from the one registered signal
Xl1 load_q load VDD VSS div_tspc_inv wn=1.6 wp=2.4 ; five gate inputs and loadb's stage
Xl2 load loadb VDD VSS div_tspc_inv wn=1.2 wp=2.8 ; five gate inputs
Cw_load load VSS 2f ; wire estimate
Cw_loadb loadb VSS 2f ; wire estimate

* next state, inverted into the flops
Xn0 load m0 loadb c0b nx0 VDD VSS div_tspc_aoi22 ; one flop input; bit 0 loads m0 (V0 = m0)
Xn1 load v1 loadb d1 nx1 VDD VSS div_tspc_aoi22 ; one flop input
Xn2 load v2 loadb d2 nx2 VDD VSS div_tspc_aoi22 ; one flop input
Xn3 load v3 loadb d3 nx3 VDD VSS div_tspc_aoi22 ; one flop input

* HALF FLAG
* t toggles on each load while running, and is held high (DIV high) otherwise
Xtg t load tb loadb toggle VDD VSS div_tspc_aoi22 ; one gate input
Xtn g_b toggle nxt VDD VSS div_tspc_nor2 ; two inputs
Xft nxt clock t VDD VSS div_tspc_flop ; half flag
Xti t tb VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: one gate input
Cw_t t VSS 1f ; wire estimate

* RETIME
* a static flop takes the half flag's next value on the same rising edge: the TSPC output
* dips for about 50 ps after each rising edge, and a flop on it would race the dip
Xtd nxt t_next VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: one flop input
Xr t_next clock s VDD VSS div_tspc_retime ; one flop
Cw_s s VSS 1f ; wire estimate
Xout s DIV VDD VSS div_tspc_inv wn=2 wp=4.5 ; fanout 5: coarse and selector DIV inputs and wire
.ends

* TSPC D flop, positive edge, output QB is D inverted
.subckt div_tspc_flop D CLK QB VDD VSS
X1 n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nmos for a stack of two
X2 x CLK n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as X1
X3 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; near minimum: discharges x only
* precharged stage sized to fall fast, which keeps the output dip short
X4 y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; precharge within half a cycle
X5 y x n2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; fast evaluate, short dip
X6 n2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; as X5
* output stage drives up to six gate inputs
X7 QB y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; six gate inputs
X8 QB CLK n3 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; stack of two, matched to X7
X9 n3 y VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; as X8
.ends

* static master-slave flop, positive edge, output QB is D inverted
.subckt div_tspc_retime D CLK QB VDD VSS
Xc1 CLK ckb VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: four gates
Xc2 ckb ck VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: four gates
* master, open while CLK is low
X1 D ckb m VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; overdrives the keeper
X2 D ck m VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; overdrives the keeper
Xm1 m mb VDD VSS div_tspc_inv wn=0.6 wp=1.4 ; drives the slave gate
* weak keepers, long channel
X3 mk mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X4 mk mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X5 mk ck m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
X6 mk ckb m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
* slave, open while CLK is high
X7 mb ck QB VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; drives the output inverter
X8 mb ckb QB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; drives the output inverter
Xs1 QB sb VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: keeper only
X9 sk sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X10 sk sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X11 sk ckb QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
X12 sk ck QB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
.ends

* static latch, open while EN is high, Q = D
.subckt div_tspc_latch D EN ENB Q QB VDD VSS
X1 D EN a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: D is static
X2 D ENB a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: D is static
Xi1 a QB VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: static
Xi2 QB Q VDD VSS div_tspc_inv wn=0.5 wp=1.2 ; small: static
X3 Q ENB a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: holds a
X4 Q EN a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: holds a
.ends

.subckt div_tspc_inv A Y VDD VSS wn=0.5 wp=1.2
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; set by the instance
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; set by the instance
.ends

.subckt div_tspc_nand2 A B Y VDD VSS wn=0.8 wp=1.2
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; stack of two
X2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; stack of two
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; one device pulls up
X4 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; one device pulls up
.ends

.subckt div_tspc_nor2 A B Y VDD VSS
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one device pulls down
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one device pulls down
X3 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X4 Y B n1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
.ends

.subckt div_tspc_nor3 A B C Y VDD VSS
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one device pulls down
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one device pulls down
X3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one device pulls down
X4 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three pfets
X5 n2 B n1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three pfets
X6 Y C n2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three pfets
.ends

* Y = not ((A or B or C) and D)
.subckt div_tspc_oai31 A B C D Y VDD VSS
X1 Y D n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two
X2 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two
X3 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two
X4 n1 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of two
X5 n2 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three pfets
X6 n3 B n2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three pfets
X7 Y C n3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three pfets
X8 Y D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the load while held, not timed
.ends

* Y = not (A and B or C and D)
.subckt div_tspc_aoi22 A B C D Y VDD VSS
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X3 Y C n2 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X4 n2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X5 n3 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X6 n3 B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X7 Y C n3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X8 Y D n3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
.ends
