.subckt tdc_coarse START DIV TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
+ TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23
+ TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ TAP8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 VDD VSS

* START SPLITTER
* small input: START is a few fF on the reference buffer
XSIN1N S1 START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIN1P S1 START VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN2N S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN2P S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_S1 S1 VSS 1f $ wire estimate
Cw_S2 S2 VSS 1f $ wire estimate
* always-on gate delays the one-inverter side to meet the two-inverter side at the head
XSDN S1 VDD S1D VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDP S1 VSS S1D VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_S1D S1D VSS 0.5f $ wire estimate

* HEAD STAGES
* two untrimmed stages align the two lines before TAP0; their trim caps sit at mid code
XHEAD1 S2 S1D HA HB VSS VSS VSS VDD VDD VSS coarse_stage
XHEAD2 HA HB A0 B0 VSS VSS VSS VDD VDD VSS coarse_stage

* DELAY LINE
XST1 A0 B0 A1 B1 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS coarse_stage
XST2 A1 B1 A2 B2 TRIM4 TRIM5 TRIM6 TRIM7 VDD VSS coarse_stage
XST3 A2 B2 A3 B3 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS coarse_stage
XST4 A3 B3 A4 B4 TRIM12 TRIM13 TRIM14 TRIM15 VDD VSS coarse_stage
XST5 A4 B4 A5 B5 TRIM16 TRIM17 TRIM18 TRIM19 VDD VSS coarse_stage
XST6 A5 B5 A6 B6 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS coarse_stage
XST7 A6 B6 A7 B7 TRIM24 TRIM25 TRIM26 TRIM27 VDD VSS coarse_stage
XST8 A7 B7 A8 B8 TRIM28 TRIM29 TRIM30 TRIM31 VDD VSS coarse_stage
* dummy stage gives node 8 the same load as the others
XEND A8 B8 EA EB VSS VSS VSS VDD VDD VSS coarse_stage

* TAP BUFFERS
* A rises at even nodes, so each tap inverts the falling line; the other line gets a dummy
XTAP0 B0 TAP0 VDD VSS coarse_tap
XTAP1 A1 TAP1 VDD VSS coarse_tap
XTAP2 B2 TAP2 VDD VSS coarse_tap
XTAP3 A3 TAP3 VDD VSS coarse_tap
XTAP4 B4 TAP4 VDD VSS coarse_tap
XTAP5 A5 TAP5 VDD VSS coarse_tap
XTAP6 B6 TAP6 VDD VSS coarse_tap
XTAP7 A7 TAP7 VDD VSS coarse_tap
XTAP8 B8 TAP8 VDD VSS coarse_tap
XDUM0 A0 DUM0 VDD VSS coarse_tap
XDUM1 B1 DUM1 VDD VSS coarse_tap
XDUM2 A2 DUM2 VDD VSS coarse_tap
XDUM3 B3 DUM3 VDD VSS coarse_tap
XDUM4 A4 DUM4 VDD VSS coarse_tap
XDUM5 B5 DUM5 VDD VSS coarse_tap
XDUM6 A6 DUM6 VDD VSS coarse_tap
XDUM7 B7 DUM7 VDD VSS coarse_tap
XDUM8 A8 DUM8 VDD VSS coarse_tap
Cw_TAP0 TAP0 VSS 3f $ wire estimate
Cw_TAP1 TAP1 VSS 3f $ wire estimate
Cw_TAP2 TAP2 VSS 3f $ wire estimate
Cw_TAP3 TAP3 VSS 3f $ wire estimate
Cw_TAP4 TAP4 VSS 3f $ wire estimate
Cw_TAP5 TAP5 VSS 3f $ wire estimate
Cw_TAP6 TAP6 VSS 3f $ wire estimate
Cw_TAP7 TAP7 VSS 3f $ wire estimate
Cw_TAP8 TAP8 VSS 3f $ wire estimate

* DIV COMPLEMENT
* DIV feeds the nine positive inputs directly; one inverter makes the negative side.
* It is kept small on purpose: its lag sets where DIV and DIVB cross, and at this size
* a sampler reads DIV as high when DIV crosses VDD/2 up to 2 ps after its tap (tt).
XDVN DIVB DIV VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XDVP DIVB DIV VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Cw_DIV DIV VSS 5f $ wire estimate
Cw_DIVB DIVB VSS 5f $ wire estimate

* SAMPLERS
XSA0 TAP0 DIV DIVB TC0 VDD VSS coarse_saff
XSA1 TAP1 DIV DIVB TC1 VDD VSS coarse_saff
XSA2 TAP2 DIV DIVB TC2 VDD VSS coarse_saff
XSA3 TAP3 DIV DIVB TC3 VDD VSS coarse_saff
XSA4 TAP4 DIV DIVB TC4 VDD VSS coarse_saff
XSA5 TAP5 DIV DIVB TC5 VDD VSS coarse_saff
XSA6 TAP6 DIV DIVB TC6 VDD VSS coarse_saff
XSA7 TAP7 DIV DIVB TC7 VDD VSS coarse_saff
XSA8 TAP8 DIV DIVB TC8 VDD VSS coarse_saff
.ends

.subckt coarse_stage INA INB OUTA OUTB T0 T1 T2 T3 VDD VSS
* LINE INVERTERS
* one inverter a stage, 81 ps at mid trim (tt); p/n of 2.8 evens rise and fall
XMAN OUTA INA VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMAP OUTA INA VDD VDD sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38
XMBN OUTB INB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMBP OUTB INB VDD VDD sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38

* CROSS COUPLING
* under half the line inverter: pulls the two edges together without stalling them
XXAN OUTB OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXAP OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XXBN OUTA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXBP OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* TRIM COMPLEMENT
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM CAPACITORS
* binary 1, 2, 4, 8 units on each line, so both edges move together
* 2.9 ps a unit at tt: codes 0..15 span 58 to 102 ps around 81 ps at code 8
XCA0 OUTA T0 T0B VDD VSS coarse_trim weight=1
XCA1 OUTA T1 T1B VDD VSS coarse_trim weight=2
XCA2 OUTA T2 T2B VDD VSS coarse_trim weight=4
XCA3 OUTA T3 T3B VDD VSS coarse_trim weight=8
XCB0 OUTB T0 T0B VDD VSS coarse_trim weight=1
XCB1 OUTB T1 T1B VDD VSS coarse_trim weight=2
XCB2 OUTB T2 T2B VDD VSS coarse_trim weight=4
XCB3 OUTB T3 T3B VDD VSS coarse_trim weight=8
Cw_OUTA OUTA VSS 1f $ wire estimate
Cw_OUTB OUTB VSS 1f $ wire estimate
.ends

.subckt coarse_trim N T TB VDD VSS weight=1
* minimum gate and switch: the switch's own channel is half of a unit's load, and a
* channel-switched MOS capacitor left too much load in its off state
XSN N T C VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
XSP N TB C VDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
XCN VSS C VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
XCP VDD C VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
.ends

.subckt coarse_tap N TAP VDD VSS
* drives a SAFF clock, the selector input and wire (about 15 fF)
XTN TAP N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP TAP N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt coarse_saff CLK INP INN Q VDD VSS
* STRONGARM LATCH
XTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input pair at 1 um: 13 mV offset sigma is under 1 ps against DIV's slope
XINP X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XINN X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XLN1 OUTN OUTP X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN2 OUTP OUTN X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PRECHARGE
XPO1 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPX1 X1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPX2 X2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_OUTN OUTN VSS 0.5f $ wire estimate
Cw_OUTP OUTP VSS 0.5f $ wire estimate

* SR LATCH
* NAND pair holds the decision while the latch precharges (both inputs high)
XSAN1 QS OUTN M1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XSAN2 M1 QR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XSAP1 QS OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSAP2 QS QR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN1 QR OUTP M2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XSBN2 M2 QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XSBP1 QR OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBP2 QR QS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
* QR is the inverse of the decision; a dummy on QS keeps the latch loads equal
XON Q QR VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XOP Q QR VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDN QD QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDP QD QS VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Cw_QS QS VSS 0.5f $ wire estimate
Cw_QR QR VSS 0.5f $ wire estimate
Cw_Q Q VSS 1f $ wire estimate
.ends
