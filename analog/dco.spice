.subckt dco EN BAND0 BAND1 BAND2 BAND3 BAND4 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11
+ FT12 FT13 FT14 FB0 FB1 FB2 FB3 OUT VDD VSS

* RING
* EN low turns off the first stage's foot and pulls ring1 high, so the ring rests at
* ring1 = 1, ring2 = 0, ring3 = 1 (OUT high) and its first edge after EN rises is always
* ring1 falling (OUT falling).
Xstage1 ring3 ring1 EN VSS VDD VSS dco_stage
Xstage2 ring1 ring2 VDD VSS VDD VSS dco_stage
Xstage3 ring2 ring3 VDD VSS VDD VSS dco_stage
XMhold ring1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; smallest: only holds the stopped state
Cw_ring1 ring1 VSS 5f ; wire estimate, along the fine bank
Cw_ring2 ring2 VSS 4f ; wire estimate
Cw_ring3 ring3 VSS 4f ; wire estimate

* COARSE BANDS
* each bit loads the three ring nodes equally, so its gate line sees little of the ring
Xband0a ring1 BAND0 VDD VSS dco_band_unit units=1
Xband0b ring2 BAND0 VDD VSS dco_band_unit units=1
Xband0c ring3 BAND0 VDD VSS dco_band_unit units=1
Xband1a ring1 BAND1 VDD VSS dco_band_unit units=2
Xband1b ring2 BAND1 VDD VSS dco_band_unit units=2
Xband1c ring3 BAND1 VDD VSS dco_band_unit units=2
Xband2a ring1 BAND2 VDD VSS dco_band_unit units=4
Xband2b ring2 BAND2 VDD VSS dco_band_unit units=4
Xband2c ring3 BAND2 VDD VSS dco_band_unit units=4
Xband3a ring1 BAND3 VDD VSS dco_band_unit units=8
Xband3b ring2 BAND3 VDD VSS dco_band_unit units=8
Xband3c ring3 BAND3 VDD VSS dco_band_unit units=8
Xband4a ring1 BAND4 VDD VSS dco_band_unit units=16
Xband4b ring2 BAND4 VDD VSS dco_band_unit units=16
Xband4c ring3 BAND4 VDD VSS dco_band_unit units=16

* FINE BANK
* Every fine weight is a whole number of one varactor unit on ring1, so the binary bits
* FB0..3 sum to exactly 15/16 of a thermometer unit and the code stays monotonic
* across the FB wrap. Each control line has its own local driver, which keeps the ring's
* charge off the code pins; drivers grow with their units, so that line bounce takes the same
* share of every unit (a weaker thermometer driver made code 16 faster than code 15).
Xft0 ring1 FT0 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft1 ring1 FT1 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft2 ring1 FT2 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft3 ring1 FT3 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft4 ring1 FT4 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft5 ring1 FT5 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft6 ring1 FT6 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft7 ring1 FT7 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft8 ring1 FT8 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft9 ring1 FT9 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft10 ring1 FT10 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft11 ring1 FT11 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft12 ring1 FT12 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft13 ring1 FT13 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xft14 ring1 FT14 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36
Xfb0 ring1 FB0 VDD VSS dco_fine_bit units=1 wn=0.42 wp=0.42
Xfb1 ring1 FB1 VDD VSS dco_fine_bit units=2 wn=0.42 wp=0.42
Xfb2 ring1 FB2 VDD VSS dco_fine_bit units=4 wn=0.42 wp=0.84
Xfb3 ring1 FB3 VDD VSS dco_fine_bit units=8 wn=0.84 wp=1.68

* OUTPUT BUFFER
* taper of about 3 from a 2 fF tap on ring2 to 30 fF of divider, counter and output gate
Xout1 ring2 out1 VDD VSS dco_inverter wn=0.42 wp=0.84
Xout2 out1 out2 VDD VSS dco_inverter wn=1.2 wp=2.4
Xout3 out2 OUT VDD VSS dco_inverter wn=3.5 wp=7
Cw_out1 out1 VSS 0.5f ; wire estimate
Cw_out2 out2 VSS 0.5f ; wire estimate
.ends dco

.subckt dco_stage IN OUT FOOT HEAD VDD VSS
* The nfet is at 2 Lmin for flicker. The series foot and head devices, twice as wide as the
* pair, starve the stage lightly: the period is about 30 % longer than with bare inverters.
XMn OUT IN nstack VSS sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.3 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; fine unit near 0.36 ps at 1 GHz
XMnfoot nstack FOOT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
XMp OUT IN pstack VDD sky130_fd_pr__pfet_01v8_lvt w=10.4 l=0.35 ad=3.016 as=3.016 pd=21.38 ps=21.38 ; lvt pfet minimum length
XMphead pstack HEAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.35 ad=6.032 as=6.032 pd=42.18 ps=42.18
Cw_nstack nstack VSS 0.5f ; wire estimate
Cw_pstack pstack VSS 0.5f ; wire estimate
.ends dco_stage

.subckt dco_band_unit NODE SELECT VDD VSS units=1
* The pass switch only lifts the cap node to about VDD - Vtn, where a PMOS gate capacitor
* to VDD is still in inversion. Off, the node sees only the switch drain (about 1/14 of on).
XMswitch NODE SELECT cap VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units} mult={units}
XMcap VDD cap VDD VDD sky130_fd_pr__pfet_01v8 w=1.98 l=1 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 m={units} mult={units} ; 17 fF of gate, 9 fF through the switch
Cw_cap cap VSS {0.5f*units} ; wire estimate
.ends dco_band_unit

.subckt dco_fine_bit NODE CODE VDD VSS units=1 wn=0.42 wp=0.42
* nfet varactor: source and drain low (code high) invert the channel once the ring node is
* above about 0.4 V; high, it stays depleted and only the overlap is left
Xdrive CODE line VDD VSS dco_inverter wn={wn} wp={wp}
XMvaractor line NODE line VSS sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m={units} mult={units} ; 0.24 fF on to off
Cw_line line VSS {0.3f+0.2f*units} ; wire estimate
.ends dco_fine_bit

.subckt dco_inverter IN OUT VDD VSS wn=0.42 wp=0.84
XMn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dco_inverter
