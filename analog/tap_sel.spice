.subckt tap_sel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ CTRIM0 CTRIM1 CTRIM2 CTRIM3 CTRIM4 DIV REFF DIVF VDD VSS

* REFERENCE MUX
XIN0 TAP0 SEL0 MREF VDD VSS selector_input $ one input a tap
XIN1 TAP1 SEL1 MREF VDD VSS selector_input $ one input a tap
XIN2 TAP2 SEL2 MREF VDD VSS selector_input $ one input a tap
XIN3 TAP3 SEL3 MREF VDD VSS selector_input $ one input a tap
XIN4 TAP4 SEL4 MREF VDD VSS selector_input $ one input a tap
XIN5 TAP5 SEL5 MREF VDD VSS selector_input $ one input a tap
XIN6 TAP6 SEL6 MREF VDD VSS selector_input $ one input a tap
XIN7 TAP7 SEL7 MREF VDD VSS selector_input $ one input a tap
Cw_MREF MREF VSS 4f $ wire estimate

* DIV REPLICA MUX
* DIV takes the same buffered input and gate, always on; seven gates held off load the
* replica's common node exactly as the reference mux's unselected inputs do
XDIN DIV VDD MDIV VDD VSS selector_input $ the inputs' twin, always on
XOFF1 VSS VSS MDIV VDD VSS selector_gate $ off gates: the mux's seven unselected loads
XOFF2 VSS VSS MDIV VDD VSS selector_gate $ off gates: the mux's seven unselected loads
XOFF3 VSS VSS MDIV VDD VSS selector_gate $ off gates: the mux's seven unselected loads
XOFF4 VSS VSS MDIV VDD VSS selector_gate $ off gates: the mux's seven unselected loads
XOFF5 VSS VSS MDIV VDD VSS selector_gate $ off gates: the mux's seven unselected loads
XOFF6 VSS VSS MDIV VDD VSS selector_gate $ off gates: the mux's seven unselected loads
XOFF7 VSS VSS MDIV VDD VSS selector_gate $ off gates: the mux's seven unselected loads
Cw_MDIV MDIV VSS 4f $ wire estimate

* OUTPUT PATHS
XOREF MREF HREF REFF VDD VSS selector_output $ equal output paths
XODIV MDIV HDIV DIVF VDD VSS selector_output $ equal output paths

* HALF STAGE
* gate load behind an always-on gate, as the coarse line's trim load, so it tracks Tc over
* the corners; on the reference side only, so REFF trails DIVF by Tc/2 when DIV and the
* selected tap arrive together
XHSN HREF VDD HC VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 $ seven units of 0.42: Tc/2
XHSP HREF VSS HC VDD sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 $ as the n switch
XHN VSS HC VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 $ gate load, seven units
XHP VDD HC VDD VDD sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 $ gate load, seven units
Cw_HC HC VSS 0.5f $ wire estimate

* CENTRING TRIM
* 1, 2, 4 and 8 trim units on each path; CTRIM4 low puts the units on the
* reference side (later REFF), high on the DIV side (later DIVF); both paths carry the same
* four loads, so their off-state loads cancel
XCSB CTRIM4 CSB VDD VSS ctrim_inv $ static code
XCR0 HREF CTRIM0 CSB VDD VSS ctrim_load weight=1 $ binary units
XCR1 HREF CTRIM1 CSB VDD VSS ctrim_load weight=2 $ binary units
XCR2 HREF CTRIM2 CSB VDD VSS ctrim_load weight=4 $ binary units
XCR3 HREF CTRIM3 CSB VDD VSS ctrim_load weight=8 $ binary units
XCD0 HDIV CTRIM0 CTRIM4 VDD VSS ctrim_load weight=1 $ binary units
XCD1 HDIV CTRIM1 CTRIM4 VDD VSS ctrim_load weight=2 $ binary units
XCD2 HDIV CTRIM2 CTRIM4 VDD VSS ctrim_load weight=4 $ binary units
XCD3 HDIV CTRIM3 CTRIM4 VDD VSS ctrim_load weight=8 $ binary units
Cw_CSB CSB VSS 1f $ wire estimate, four gates
.ends

.subckt selector_input IN SEL M VDD VSS
* BUFFER
* small first inverter keeps the tap's extra load near 1.5 fF
XB1N INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: about 1.5 fF on the tap
XB1P INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: about 1.5 fF on the tap
XB2N INS INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout 3, drives the gate and node M
XB2P INS INB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3, drives the gate and node M
Cw_INB INB VSS 0.5f $ wire estimate
Cw_INS INS VSS 0.5f $ wire estimate
XG INS SEL M VDD VSS selector_gate $ the mux's gate
.ends

.subckt selector_gate IN SEL M VDD VSS
* SELECT COMPLEMENT
XSIN SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum
XSIP SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum
Cw_SELB SELB VSS 0.5f $ wire estimate

* TRANSMISSION GATE
XTN IN SEL M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p twice n: even on-resistance both edges
XTP IN SELB M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ p twice n: even on-resistance both edges
.ends

.subckt selector_output M H OUT VDD VSS
* BUFFER
* the coarse line's inverter, so that the half-stage load on H tracks Tc
XO1N H M VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ the line's inverter: half stage tracks Tc
XO1P H M VDD VDD sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ the line's inverter: half stage tracks Tc
* drives a slope buffer input and wire, about 15 fF
XO2N OUT H VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slope buffer input and wire, about 15 fF
XO2P OUT H VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ slope buffer input and wire, about 15 fF
Cw_H H VSS 1f $ wire estimate
Cw_OUT OUT VSS 3f $ wire estimate
.ends

.subckt ctrim_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
.ends

.subckt ctrim_load N BIT SIDE VDD VSS weight=1
* ENABLE: BIT and SIDE, as a NAND and an inverter; static codes, so minimum devices
XGN1 ENB BIT GM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ static code, minimum
XGN2 GM SIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ static code, minimum
XGP1 ENB BIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XGP2 ENB SIDE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XEN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
XEP EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, minimum
* LOAD: weight units, each a switch and a gate load built like the half stage's
XSN N EN C VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m={weight} mult={weight} $ 0.64 um: about 0.06 Tc a unit (tt), 15 reach 0.8 Tc
XSP N ENB C VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m={weight} mult={weight} $ as the n switch
XCN VSS C VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m={weight} mult={weight} $ gate load, one unit each
XCP VDD C VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m={weight} mult={weight} $ gate load, one unit each
.ends
