.subckt out_buf IN CLK_EN CLK_OUT VDD VSS
* ENABLE RETIMING
* two static flops on IN's falling edge: CLK_EN comes from the reference domain, the first
* flop may go metastable and has a whole DCO period to settle
Xs1 CLK_EN IN enable_1b VDD VSS out_buf_hold
Xs2 enable_1b IN enable VDD VSS out_buf_hold
Cw_enable_1b enable_1b VSS 0.5f ; wire estimate
Cw_enable enable VSS 1f ; wire estimate

* GATE
* enable only changes while IN is low, when the NAND output is held high anyway
Xg IN enable gate_b VDD VSS out_buf_nand2
Cw_gate_b gate_b VSS 1f ; wire estimate

* TAPERED DRIVER
* about 3.3 per stage into the 1 pF spine
Xd1 gate_b drive_1 VDD VSS out_buf_inv wn=2.2 wp=5.4
Xd2 drive_1 drive_2 VDD VSS out_buf_inv wn=8 wp=20
Xd3 drive_2 CLK_OUT VDD VSS out_buf_inv wn=26 wp=72
Cw_drive_1 drive_1 VSS 2f ; wire estimate
Cw_drive_2 drive_2 VSS 4f ; wire estimate
.ends

* static master-slave flop, negative edge, output QB is D inverted
.subckt out_buf_hold D CLK QB VDD VSS
Xc1 CLK ckb VDD VSS out_buf_inv wn=0.5 wp=1.2
Xc2 ckb ck VDD VSS out_buf_inv wn=0.5 wp=1.2
* master, open while CLK is high
X1 D ck m VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
X2 D ckb m VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xm1 m mb VDD VSS out_buf_inv wn=0.6 wp=1.4
* weak keepers, long channel
X3 mk mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 mk mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 mk ckb m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 mk ck m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while CLK is low
X7 mb ckb QB VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X8 mb ck QB VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xs1 QB sb VDD VSS out_buf_inv wn=0.5 wp=1.2
X9 sk sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X10 sk sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 sk ck QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 sk ckb QB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt out_buf_inv A Y VDD VSS wn=0.5 wp=1.2
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* first stage of the taper, so larger than the logic NANDs
.subckt out_buf_nand2 A B Y VDD VSS
X1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
X2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* pull-up matched to the series pull-down, so the chain adds little duty error
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
X4 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends
