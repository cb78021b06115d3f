.subckt ref_buf REF_IN REF_CLK VDD VSS
* INPUT STAGE
* small, so the 50 ohm line sees about 5 fF and the crowbar current on a slow 1 ns
* input edge stays low
Xi1 input_b REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2 input_b REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Cw_input_b input_b VSS 1f ; wire estimate

* SHARPENING STAGE
Xs1 sharp input_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2 sharp input_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
Cw_sharp sharp VSS 1f ; wire estimate

* OUTPUT DRIVER
* inverting pair keeps REF_CLK in phase with REF_IN; the last stage drives about 25 fF of
* logic clock, TDC start and counter input plus the wire to them with edges near 40 ps
Xo1 drive_b sharp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xo2 drive_b sharp VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Cw_drive_b drive_b VSS 1f ; wire estimate
Xo3 REF_CLK drive_b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xo4 REF_CLK drive_b VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends
