.subckt dco_count CLK REF CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 VDD VSS
* CLOCK BUFFER
Xclk1 CLK clock_b VDD VSS dco_count_inv wn=0.6 wp=1.4 ; small: one gate of load on the DCO
Xclk2 clock_b clock VDD VSS dco_count_inv wn=3 wp=7 ; fanout 4: eight flops and a static flop's clock
Cw_clock clock VSS 5f ; wire estimate

* FREE-RUNNING COUNTER
* each flop takes the next bit inverted and gives it back true on QB
Xf0 c0d clock c0 VDD VSS dco_count_flop ; counter bit
Xf1 nx1 clock c1 VDD VSS dco_count_flop ; counter bit
Xf2 nx2 clock c2 VDD VSS dco_count_flop ; counter bit
Xf3 nx3 clock c3 VDD VSS dco_count_flop ; counter bit
Xf4 nx4 clock c4 VDD VSS dco_count_flop ; counter bit
Xf5 nx5 clock c5 VDD VSS dco_count_flop ; counter bit
Xi0 c0 c0b VDD VSS dco_count_inv wn=0.6 wp=1.4 ; above minimum: five gate inputs and a capture flop
Xi1 c1 c1b VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input and a capture flop
Xi2 c2 c2b VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input and a capture flop
Xi3 c3 c3b VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input and a capture flop
Xi4 c4 c4b VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input and a capture flop
Xi5 c5 c5b VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input and a capture flop
* bit 0 toggles through an extra inverter, which holds its D past the flop's hold time
Xd0 c0b c0d VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: slow on purpose
Cw_c0 c0 VSS 1f ; wire estimate
Cw_c1 c1 VSS 1f ; wire estimate
Cw_c2 c2 VSS 1f ; wire estimate
Cw_c3 c3 VSS 1f ; wire estimate
Cw_c4 c4 VSS 1f ; wire estimate
Cw_c5 c5 VSS 1f ; wire estimate

* carries
Xt2 c0 c1 t2b VDD VSS dco_count_nand2 ; default nand: three gate inputs
Xt2i t2b t2 VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input
Xt3 c0 c1 c2 t3b VDD VSS dco_count_nand3 ; stack of three, 1 um nfets
Xt3i t3b t3 VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input
Xh c2 c3 high_b VDD VSS dco_count_nand2 ; default nand: one gate input
Xt4 t2b high_b t4 VDD VSS dco_count_nor2 ; 2 um pfet stack: three gate inputs
Xt4i t4 t4b VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input
Xt5 t4 c4 t5b VDD VSS dco_count_nand2 ; default nand: two gate inputs
Xt5i t5b t5 VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: one gate input

* next state, inverted
Xn1 c1 c0b c1b c0 nx1 VDD VSS dco_count_aoi22 ; one flop input
Xn2 c2 t2b c2b t2 nx2 VDD VSS dco_count_aoi22 ; one flop input
Xn3 c3 t3b c3b t3 nx3 VDD VSS dco_count_aoi22 ; one flop input
Xn4 c4 t4b c4b t4 nx4 VDD VSS dco_count_aoi22 ; one flop input
Xn5 c5 t5b c5b t5 nx5 VDD VSS dco_count_aoi22 ; one flop input

* REFERENCE RETIMING
* two flops synchronise REF; a falling-edge flop passes the second's rise on half a cycle
* later, midway between two counter changes, and that edge clocks the capture
Xsa REF clock sa VDD VSS dco_count_flop ; one gate load on REF
Xsb sa clock sb VDD VSS dco_count_flop ; second flop: sa has a whole cycle to settle
Xsc sb clock take_q VDD VSS dco_count_hold ; static, falling edge: clear of the TSPC dip on sb
Xtk take_q take VDD VSS dco_count_inv wn=0.6 wp=1.4 ; fanout 4 to the next stage
Xtkb take take_b VDD VSS dco_count_inv wn=1.5 wp=3.6 ; fanout 4: six capture clocks
Cw_take_b take_b VSS 3f ; wire estimate

* CAPTURE
* static flops, taking the counter on take_b's fall, half a cycle after it last changed and
* half a cycle before it next changes; inputs inverted, so that q is the count
Xh0 c0b take_b q0 VDD VSS dco_count_hold ; capture flop
Xh1 c1b take_b q1 VDD VSS dco_count_hold ; capture flop
Xh2 c2b take_b q2 VDD VSS dco_count_hold ; capture flop
Xh3 c3b take_b q3 VDD VSS dco_count_hold ; capture flop
Xh4 c4b take_b q4 VDD VSS dco_count_hold ; capture flop
Xh5 c5b take_b q5 VDD VSS dco_count_hold ; capture flop

* output drivers to the logic across the macro
Xo0a q0 o0 VDD VSS dco_count_inv wn=0.42 wp=1 ; minimum: keeps the capture flop's node light
Xo0b o0 CNT0 VDD VSS dco_count_inv wn=0.8 wp=1.8 ; fanout 4: the wire to the logic and its input
Xo1a q1 o1 VDD VSS dco_count_inv wn=0.42 wp=1 ; minimum: keeps the capture flop's node light
Xo1b o1 CNT1 VDD VSS dco_count_inv wn=0.8 wp=1.8 ; fanout 4: the wire to the logic and its input
Xo2a q2 o2 VDD VSS dco_count_inv wn=0.42 wp=1 ; minimum: keeps the capture flop's node light
Xo2b o2 CNT2 VDD VSS dco_count_inv wn=0.8 wp=1.8 ; fanout 4: the wire to the logic and its input
Xo3a q3 o3 VDD VSS dco_count_inv wn=0.42 wp=1 ; minimum: keeps the capture flop's node light
Xo3b o3 CNT3 VDD VSS dco_count_inv wn=0.8 wp=1.8 ; fanout 4: the wire to the logic and its input
Xo4a q4 o4 VDD VSS dco_count_inv wn=0.42 wp=1 ; minimum: keeps the capture flop's node light
Xo4b o4 CNT4 VDD VSS dco_count_inv wn=0.8 wp=1.8 ; fanout 4: the wire to the logic and its input
Xo5a q5 o5 VDD VSS dco_count_inv wn=0.42 wp=1 ; minimum: keeps the capture flop's node light
Xo5b o5 CNT5 VDD VSS dco_count_inv wn=0.8 wp=1.8 ; fanout 4: the wire to the logic and its input
.ends

* TSPC D flop, positive edge, output QB is D inverted
.subckt dco_count_flop D CLK QB VDD VSS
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

* static master-slave flop, negative edge, output QB is D inverted
.subckt dco_count_hold D CLK QB VDD VSS
Xc1 CLK ckb VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: four gates
Xc2 ckb ck VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: four gates
* master, open while CLK is high
X1 D ck m VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; overdrives the keeper
X2 D ckb m VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; overdrives the keeper
Xm1 m mb VDD VSS dco_count_inv wn=0.6 wp=1.4 ; drives the slave gate
* weak keepers, long channel
X3 mk mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X4 mk mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X5 mk ckb m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
X6 mk ck m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
* slave, open while CLK is low
X7 mb ckb QB VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; drives the output inverter
X8 mb ck QB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; drives the output inverter
Xs1 QB sb VDD VSS dco_count_inv wn=0.5 wp=1.2 ; small: keeper only
X9 sk sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X10 sk sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
X11 sk ck QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
X12 sk ckb QB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper gate
.ends

.subckt dco_count_inv A Y VDD VSS wn=0.5 wp=1.2
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; set by the instance
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; set by the instance
.ends

.subckt dco_count_nand2 A B Y VDD VSS wn=0.8 wp=1.2
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; stack of two
X2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; stack of two
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; one device pulls up
X4 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; one device pulls up
.ends

.subckt dco_count_nor2 A B Y VDD VSS
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one device pulls down
X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one device pulls down
X3 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X4 Y B n1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
.ends

* Y = not (A and B or C and D)
.subckt dco_count_aoi22 A B C D Y VDD VSS
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X3 Y C n2 VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X4 n2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; stack of two
X5 n3 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X6 n3 B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X7 Y C n3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
X8 Y D n3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two pfets
.ends

.subckt dco_count_nand3 A B C Y VDD VSS
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of three
X2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of three
X3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of three
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; one device pulls up
X5 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; one device pulls up
X6 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; one device pulls up
.ends
