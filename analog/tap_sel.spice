.subckt tap_sel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ DIV REFF DIVF VDD VSS

* REFERENCE MUX
XIN0 TAP0 SEL0 MREF VDD VSS selector_input
XIN1 TAP1 SEL1 MREF VDD VSS selector_input
XIN2 TAP2 SEL2 MREF VDD VSS selector_input
XIN3 TAP3 SEL3 MREF VDD VSS selector_input
XIN4 TAP4 SEL4 MREF VDD VSS selector_input
XIN5 TAP5 SEL5 MREF VDD VSS selector_input
XIN6 TAP6 SEL6 MREF VDD VSS selector_input
XIN7 TAP7 SEL7 MREF VDD VSS selector_input
Cw_MREF MREF VSS 4f $ wire estimate

* DIV REPLICA MUX
* DIV takes the same buffered input and gate, always on; seven gates held off load the
* replica's common node exactly as the reference mux's unselected inputs do
XDIN DIV VDD MDIV VDD VSS selector_input
XOFF1 VSS VSS MDIV VDD VSS selector_gate
XOFF2 VSS VSS MDIV VDD VSS selector_gate
XOFF3 VSS VSS MDIV VDD VSS selector_gate
XOFF4 VSS VSS MDIV VDD VSS selector_gate
XOFF5 VSS VSS MDIV VDD VSS selector_gate
XOFF6 VSS VSS MDIV VDD VSS selector_gate
XOFF7 VSS VSS MDIV VDD VSS selector_gate
Cw_MDIV MDIV VSS 4f $ wire estimate

* OUTPUT PATHS
XOREF MREF HREF REFF VDD VSS selector_output
XODIV MDIV HDIV DIVF VDD VSS selector_output

* HALF STAGE
* gate capacitance behind an always-on gate, built like the coarse line's trim load so that
* it tracks Tc over the corners; on the reference side only, REFF trails DIVF by Tc/2
* when DIV and the selected tap arrive together (seven trim units: 41 ps at tt)
XHSN HREF VDD HC VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XHSP HREF VSS HC VDD sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XHN VSS HC VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
XHP VDD HC VDD VDD sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46
Cw_HC HC VSS 0.5f $ wire estimate
.ends

.subckt selector_input IN SEL M VDD VSS
* BUFFER
* small first inverter keeps the tap's extra load near 1.5 fF
XB1N INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2N INS INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2P INS INB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_INB INB VSS 0.5f $ wire estimate
Cw_INS INS VSS 0.5f $ wire estimate
XG INS SEL M VDD VSS selector_gate
.ends

.subckt selector_gate IN SEL M VDD VSS
* SELECT COMPLEMENT
XSIN SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_SELB SELB VSS 0.5f $ wire estimate

* TRANSMISSION GATE
XTN IN SEL M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP IN SELB M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt selector_output M H OUT VDD VSS
* BUFFER
* the coarse line's inverter, so that the half-stage load on H tracks Tc
XO1N H M VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XO1P H M VDD VDD sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38
* drives a slope buffer input and wire, about 15 fF
XO2N OUT H VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2P OUT H VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Cw_H H VSS 1f $ wire estimate
Cw_OUT OUT VSS 3f $ wire estimate
.ends
