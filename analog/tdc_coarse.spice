.subckt tdc_coarse START DIV TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
+ TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23
+ TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ TAP8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 VDD VSS

* START SPLITTER
XSIN1N S1 START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: START is a few fF on the reference buffer
XSIN1P S1 START VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 times the n side: even rise and fall
XSIN2N S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the first: drives the first head stage's A input
XSIN2P S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.4 times the n side: even rise and fall
Cw_S1 S1 VSS 1f $ wire estimate
Cw_S2 S2 VSS 1f $ wire estimate
XSDN S1 VDD S1D VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on gate: its delay meets S2's at the head stage
XSDP S1 VSS S1D VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the n side: passes both edges alike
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

* DIV SPLITTER
* DIVP through two inverters, DIVN through the shared first inverter and an always-on gate,
* so the two cross near VDD/2 on both edges and the samplers' input pair is on when they do
XDV1N D1 DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives DIVP's inverter and DIVN through the gate; DIV's load stays under the nine inputs it replaced
XDV1P D1 DIV VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 times the n side: even rise and fall
XDV2N DIVP D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ nine sampler inputs and wire, about 20 fF, with a 16 ps edge (20 to 80 %, tt)
XDV2P DIVP D1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 2.5 times the n side: even rise and fall
XDVGN D1 VDD DIVN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized so DIVN meets DIVP at 0.83 and 0.86 V (rise, fall; tt)
XDVGP D1 VSS DIVN VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal to the n side: the gate passes both edges alike
Cw_DIV DIV VSS 1f $ wire estimate
Cw_D1 D1 VSS 1f $ wire estimate
Cw_DIVP DIVP VSS 5f $ wire estimate, across nine samplers
Cw_DIVN DIVN VSS 5f $ wire estimate, across nine samplers

* SAMPLERS
XSA0 TAP0 DIVP DIVN TC0 VDD VSS coarse_saff
XSA1 TAP1 DIVP DIVN TC1 VDD VSS coarse_saff
XSA2 TAP2 DIVP DIVN TC2 VDD VSS coarse_saff
XSA3 TAP3 DIVP DIVN TC3 VDD VSS coarse_saff
XSA4 TAP4 DIVP DIVN TC4 VDD VSS coarse_saff
XSA5 TAP5 DIVP DIVN TC5 VDD VSS coarse_saff
XSA6 TAP6 DIVP DIVN TC6 VDD VSS coarse_saff
XSA7 TAP7 DIVP DIVN TC7 VDD VSS coarse_saff
XSA8 TAP8 DIVP DIVN TC8 VDD VSS coarse_saff
.ends

.subckt coarse_stage INA INB OUTA OUTB T0 T1 T2 T3 VDD VSS
* LINE INVERTERS
XMAN OUTA INA VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ one inverter a stage, about 80 ps at mid trim (tt)
XMAP OUTA INA VDD VDD sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ 2.8 times the n side: even rise and fall
XMBN OUTB INB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as XMAN: the two lines match
XMBP OUTB INB VDD VDD sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38 $ as XMAP

* CROSS COUPLING
XXAN OUTB OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under half the line inverter: pulls the two edges together without stalling them
XXAP OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2.6 times the n side
XXBN OUTA OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XXAN
XXBP OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as XXAP

* TRIM COMPLEMENT
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives only static switch gates
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the n side: the bit is static
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives only static switch gates
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the n side: the bit is static
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives only static switch gates
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the n side: the bit is static
XI3N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives only static switch gates
XI3P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the n side: the bit is static

* TRIM CAPACITORS
* binary 1, 2, 4, 8 units on each line, so both edges move together
* 2.9 ps a unit at tt: codes 0..15 span 58 to 102 ps around 80 ps at code 8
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
* weight unit cells, each drawn for mismatch (mult); each unit's diffusion is its share of one
* shared strip, so the line node sees the same junction as one device of the whole width
XSN N T C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd={0.84+0.58/weight} ps={0.84+0.58/weight} m={weight} mult={weight} $ minimum unit switch: its channel is half a unit's load
XSP N TB C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd={0.84+0.58/weight} ps={0.84+0.58/weight} m={weight} mult={weight} $ as XSN, so C follows N on both edges
XCN VSS C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd={0.84+0.58/weight} ps={0.84+0.58/weight} m={weight} mult={weight} $ minimum gate: the unit's load, about 2.9 ps (tt)
XCP VDD C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd={0.84+0.58/weight} ps={0.84+0.58/weight} m={weight} mult={weight} $ as XCN: even load over the swing
.ends

.subckt coarse_tap N TAP VDD VSS
XTN TAP N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a sampler clock, a selector input or the CLKR path, and wire: about 10 fF
XTP TAP N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.4 times the n side: even rise and fall
.ends

.subckt coarse_saff CLK INP INN Q VDD VSS
* STRONGARM LATCH
XTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the evaluation current; a third of the tap's gate load, so no wider
XINP X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ 1 um: 13 mV offset sigma is under 1 ps against DIVP's slope
XINN X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ as XINP
XLN1 OUTN OUTP X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch pair just under the input width
XLN2 OUTP OUTN X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLN1
XLP1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the n latch pair
XLP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLP1

* PRECHARGE
XPO1 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the whole low phase to precharge
XPO2 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPO1
XPX1 X1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the whole low phase to precharge
XPX2 X2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPX1
Cw_OUTN OUTN VSS 0.5f $ wire estimate
Cw_OUTP OUTP VSS 0.5f $ wire estimate

* SR LATCH
XSAN1 QS OUTN M1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ NAND latch: holds the decision while the latch precharges
XSAN2 M1 QR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as XSAN1
XSAP1 QS OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the n side: the latch only drives the output inverters
XSAP2 QS QR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSAP1
XSBN1 QR OUTP M2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as XSAN1
XSBN2 M2 QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as XSAN1
XSBP1 QR OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSAP1
XSBP2 QR QS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSAP1

* OUTPUT
* QR is the inverse of the decision
XON Q QR VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives a logic input and wire, about 6 fF
XOP Q QR VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the n side: even rise and fall
XDN QD QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as XON: equal loads on QS and QR
XDP QD QS VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XOP
Cw_QS QS VSS 0.5f $ wire estimate
Cw_QR QR VSS 0.5f $ wire estimate
Cw_Q Q VSS 1f $ wire estimate
.ends
