.subckt slope_buf IN OUT SLOPE0 SLOPE1 SLOPE2 VDD VSS

* PREDRIVER
XPD drive IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the ramp stage's 6 um gate
XND drive IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ fast fall starts the ramp sharply
Cw_drive drive VSS 1f $ wire estimate

* RAMP STAGE
* Long pull-up sets the ramp current; its area keeps the two buffers matched to about 1 %.
XPR OUT drive VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ramp current; area for 1 % matching
XNR OUT drive VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ resets the ramp between conversions

* SLOPE LOAD
* PMOS caps whose source and drain follow the code bit: at VDD they stay inverted over the
* ramp up to about 1.3 V, at VSS they sit in depletion and add little.
XPL0 plate0 OUT plate0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one load unit, slope code bit 0
XPL1 plate1 OUT plate1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ two load units, bit 1
XPL2 plate2 OUT plate2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ four load units, bit 2
Cw_out OUT VSS 4f $ wire estimate, across 16 arbiters

* PLATE DRIVERS
XPB0 bar0 SLOPE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static code, minimum
XNB0 bar0 SLOPE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static code, minimum
XPP0 plate0 bar0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the plate at VDD under the ramp's kick
XNP0 plate0 bar0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ plate at VSS: depletion, little load
XPB1 bar1 SLOPE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static code, minimum
XNB1 bar1 SLOPE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static code, minimum
XPP1 plate1 bar1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ one plate driver a load unit
XNP1 plate1 bar1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ plate at VSS: depletion, little load
XPB2 bar2 SLOPE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static code, minimum
XNB2 bar2 SLOPE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static code, minimum
XPP2 plate2 bar2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ one plate driver a load unit
XNP2 plate2 bar2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ plate at VSS: depletion, little load
Cw_plate0 plate0 VSS 1f $ wire estimate
Cw_plate1 plate1 VSS 1f $ wire estimate
Cw_plate2 plate2 VSS 1f $ wire estimate
.ends slope_buf

.subckt arbiter FIRST SECOND WON VDD VSS

* CROSS-COUPLED NAND LATCH
* Minimum devices on purpose: their mismatch sets the threshold spread.
XP1 qfirst FIRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: mismatch sets the spread
XP2 qfirst qsecond VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: mismatch sets the spread
XN1 qfirst qsecond midfirst VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum: mismatch sets the spread
XN2 midfirst FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum: mismatch sets the spread
XP3 qsecond SECOND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: mismatch sets the spread
XP4 qsecond qfirst VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: mismatch sets the spread
XN3 qsecond qfirst midsecond VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum: mismatch sets the spread
XN4 midsecond SECOND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum: mismatch sets the spread
Cw_qfirst qfirst VSS 0.5f $ wire estimate
Cw_qsecond qsecond VSS 0.5f $ wire estimate

* OUTPUT STAGE
* Equal inverters on both latch nodes; the second one only balances the load.
XP5 WON qfirst VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one flop input
XN5 WON qfirst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one flop input
XP6 balance qsecond VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equals the output inverter's load
XN6 balance qsecond VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equals the output inverter's load
Cw_won WON VSS 1f $ wire estimate
Cw_balance balance VSS 1f $ wire estimate
.ends arbiter

.subckt retime_ff D CK CKB Q VDD VSS

* MASTER, OPEN WHILE CK LOW
XPM1 master CK D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XNM1 master CKB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XPM2 masterb master VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XNM2 masterb master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XPM3 keepm1 masterb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum latch, static after CLKR
XPM4 master CKB keepm1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum latch, static after CLKR
XNM4 master CK keepm0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum latch, static after CLKR
XNM3 keepm0 masterb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum latch, static after CLKR
Cw_master master VSS 0.5f $ wire estimate

* SLAVE, OPEN WHILE CK HIGH
XPS1 slave CKB masterb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XNS1 slave CK masterb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XPS2 slaveb slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XNS2 slaveb slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum latch, static after CLKR
XPS3 keeps1 slaveb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum latch, static after CLKR
XPS4 slave CK keeps1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum latch, static after CLKR
XNS4 slave CKB keeps0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ minimum latch, static after CLKR
XNS3 keeps0 slaveb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ minimum latch, static after CLKR
Cw_slave slave VSS 0.5f $ wire estimate

* OUTPUT
XPQ Q slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ p twice n: even edges into the logic
XNQ Q slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends retime_ff

.subckt clkr TAP8 CLKR CLKRB VDD VSS

* REPLICA SLOPE BUFFER AT THE SLOWEST CODE
Xreplica TAP8 ramp VDD VDD VDD VDD VSS slope_buf $ the arbiters' buffer, all load units on
Cw_ramp ramp VSS 4f $ wire estimate, as the arbiters' ramp

* SQUARING INVERTER
XPQ square ramp VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ gates of 16 arbiters' inputs: replica load
XNQ square ramp VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ gates of 16 arbiters' inputs: replica load
Cw_square square VSS 1f $ wire estimate

* DELAY
* each long inverter into an 18 fF MOS cap gives about 0.6 ns at tt
XPD1 delay1 square VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XND1 delay1 square VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XCD1 VSS delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 fF delay load
XPD2 delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XND2 delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XCD2 VSS delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 fF delay load
XPD3 delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XND3 delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XCD3 VSS delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 fF delay load
XPD4 delay4 delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XND4 delay4 delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: slow, low current
XCD4 VSS delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 fF delay load

* CLOCK SPLITTER
* CLKR through two inverters, CLKRB through an always-on gate and one inverter, so that the
* two edges cross together and no flop has both latches open; twice the size that the load
* needs, to halve the skew's spread over draws
XPS clk delay4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives both branch inputs; wide for matching
XNS clk delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both branch inputs; wide for matching
XPM clkmid clk VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ fanout 3 into the CLKR driver; wide for matching
XNM clkmid clk VSS VSS sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 $ narrower than the gate's n: CLKR rises with CLKRB falling
XTN clk VDD clkon VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on; with XTP one inverter's delay
XTP clk VSS clkon VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ always on; carries the rising edge
Cw_clk clk VSS 1f $ wire estimate
Cw_clkmid clkmid VSS 0.5f $ wire estimate
Cw_clkon clkon VSS 0.5f $ wire estimate

* CLOCK DRIVERS, 16 FLOPS
XPC CLKR clkmid VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ 64 latch gates and wire, about 60 fF
XNC CLKR clkmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 64 latch gates and wire, about 60 fF
XPB CLKRB clkon VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ as the CLKR driver: equal loads
XNB CLKRB clkon VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as the CLKR driver: equal loads
.ends clkr

.subckt tdc_fine REFF DIVF TAP8 SLOPE0 SLOPE1 SLOPE2 TF0 TF1 TF2 TF3 TF4 TF5 TF6 TF7 TF8 TF9
+ TF10 TF11 TF12 TF13 TF14 TF15 VDD VSS

* MATCHED SLOPE BUFFERS
Xref REFF rampref SLOPE0 SLOPE1 SLOPE2 VDD VSS slope_buf $ matched pair
Xdiv DIVF rampdiv SLOPE0 SLOPE1 SLOPE2 VDD VSS slope_buf $ matched pair

* RETIMING CLOCK
Xclkr TAP8 clkr clkrb VDD VSS clkr $ TAP8 plus the slowest ramp and about 2.5 ns
Cw_clkr clkr VSS 5f $ wire estimate, across 16 flops
Cw_clkrb clkrb VSS 5f $ wire estimate, across 16 flops

* ARBITERS
Xarb0 rampref rampdiv won0 VDD VSS arbiter $ minimum devices inside
Xarb1 rampref rampdiv won1 VDD VSS arbiter $ minimum devices inside
Xarb2 rampref rampdiv won2 VDD VSS arbiter $ minimum devices inside
Xarb3 rampref rampdiv won3 VDD VSS arbiter $ minimum devices inside
Xarb4 rampref rampdiv won4 VDD VSS arbiter $ minimum devices inside
Xarb5 rampref rampdiv won5 VDD VSS arbiter $ minimum devices inside
Xarb6 rampref rampdiv won6 VDD VSS arbiter $ minimum devices inside
Xarb7 rampref rampdiv won7 VDD VSS arbiter $ minimum devices inside
Xarb8 rampref rampdiv won8 VDD VSS arbiter $ minimum devices inside
Xarb9 rampref rampdiv won9 VDD VSS arbiter $ minimum devices inside
Xarb10 rampref rampdiv won10 VDD VSS arbiter $ minimum devices inside
Xarb11 rampref rampdiv won11 VDD VSS arbiter $ minimum devices inside
Xarb12 rampref rampdiv won12 VDD VSS arbiter $ minimum devices inside
Xarb13 rampref rampdiv won13 VDD VSS arbiter $ minimum devices inside
Xarb14 rampref rampdiv won14 VDD VSS arbiter $ minimum devices inside
Xarb15 rampref rampdiv won15 VDD VSS arbiter $ minimum devices inside

* RETIMING FLOPS
Xff0 won0 clkr clkrb TF0 VDD VSS retime_ff $ minimum devices inside
Xff1 won1 clkr clkrb TF1 VDD VSS retime_ff $ minimum devices inside
Xff2 won2 clkr clkrb TF2 VDD VSS retime_ff $ minimum devices inside
Xff3 won3 clkr clkrb TF3 VDD VSS retime_ff $ minimum devices inside
Xff4 won4 clkr clkrb TF4 VDD VSS retime_ff $ minimum devices inside
Xff5 won5 clkr clkrb TF5 VDD VSS retime_ff $ minimum devices inside
Xff6 won6 clkr clkrb TF6 VDD VSS retime_ff $ minimum devices inside
Xff7 won7 clkr clkrb TF7 VDD VSS retime_ff $ minimum devices inside
Xff8 won8 clkr clkrb TF8 VDD VSS retime_ff $ minimum devices inside
Xff9 won9 clkr clkrb TF9 VDD VSS retime_ff $ minimum devices inside
Xff10 won10 clkr clkrb TF10 VDD VSS retime_ff $ minimum devices inside
Xff11 won11 clkr clkrb TF11 VDD VSS retime_ff $ minimum devices inside
Xff12 won12 clkr clkrb TF12 VDD VSS retime_ff $ minimum devices inside
Xff13 won13 clkr clkrb TF13 VDD VSS retime_ff $ minimum devices inside
Xff14 won14 clkr clkrb TF14 VDD VSS retime_ff $ minimum devices inside
Xff15 won15 clkr clkrb TF15 VDD VSS retime_ff $ minimum devices inside
.ends tdc_fine
