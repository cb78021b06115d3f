.subckt dco EN SPEED BAND0 BAND1 BAND2 BAND3 BAND4 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10
+ FT11 FT12 FT13 FT14 FB0 FB1 FB2 FB3 OUT VDD VSS

* RING
* EN low turns off both of the first stage's feet and pulls ring1 high, so the ring rests at
* ring1 = 1, ring2 = 0, ring3 = 1 (OUT high) and its first edge after EN rises is always
* ring1 falling (OUT falling). SPEED high switches in a second foot and head in every stage;
* stage 1's second foot takes SPEED and EN together, so SPEED can't keep the ring running
* while EN is low.
Xstage1 ring3 ring1 EN sfoot1 VSS shead VDD VSS dco_stage ; sizes in dco_stage
Xstage2 ring1 ring2 VDD sfoot VSS shead VDD VSS dco_stage ; sizes in dco_stage
Xstage3 ring2 ring3 VDD sfoot VSS shead VDD VSS dco_stage ; sizes in dco_stage
XMhold ring1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; smallest: only holds the stopped state
* Wire estimates from the planned floor plan, at about 0.12 fF a um of metal1 (the kit's
* extraction figures for area, fringe and one neighbour at minimum space). Each node runs
* along its own row of 31 band units (2.6 um a unit, 80 um) and about 20 um to the stages;
* ring1 also runs the length of the fine bank (16 rows of varactors with their line drivers,
* 2.5 um a row, 40 um), and ring3 returns from the last stage to the first (8 um more).
Cw_ring1 ring1 VSS 17f ; band row 80 um, fine bank 40 um, stages 20 um
Cw_ring2 ring2 VSS 12f ; band row 80 um, stages and output tap 20 um
Cw_ring3 ring3 VSS 13f ; band row 80 um, stages 20 um, return to stage 1 8 um

* SPEED LINES
* shead holds the three second heads' gates (about 2.1 pF, static); sfoot and sfoot1 the
* second feet's. Each changes only while the band word is set, so small drivers suffice.
Xshead SPEED shead VDD VSS dco_inverter wn=0.84 wp=1.68 ; twice minimum: about 2.1 pF of gate, static while the loop runs
Xsfoot shead sfoot VDD VSS dco_inverter wn=0.42 wp=0.84 ; minimum: two feet, 0.2 pF
Xsfoot1b sfoot EN sfoot1b VDD VSS dco_nand2 wn=0.42 wp=0.42 ; minimum: drives one inverter
Xsfoot1 sfoot1b sfoot1 VDD VSS dco_inverter wn=0.42 wp=0.84 ; minimum: one foot, 0.1 pF

* COARSE BANDS
* each bit loads the three ring nodes equally, so its gate line sees little of the ring
Xband0a ring1 BAND0 VDD VSS dco_band_unit units=1 ; binary weight, 1 unit on ring1
Xband0b ring2 BAND0 VDD VSS dco_band_unit units=1 ; binary weight, 1 unit on ring2
Xband0c ring3 BAND0 VDD VSS dco_band_unit units=1 ; binary weight, 1 unit on ring3
Xband1a ring1 BAND1 VDD VSS dco_band_unit units=2 ; binary weight, 2 units on ring1
Xband1b ring2 BAND1 VDD VSS dco_band_unit units=2 ; binary weight, 2 units on ring2
Xband1c ring3 BAND1 VDD VSS dco_band_unit units=2 ; binary weight, 2 units on ring3
Xband2a ring1 BAND2 VDD VSS dco_band_unit units=4 ; binary weight, 4 units on ring1
Xband2b ring2 BAND2 VDD VSS dco_band_unit units=4 ; binary weight, 4 units on ring2
Xband2c ring3 BAND2 VDD VSS dco_band_unit units=4 ; binary weight, 4 units on ring3
Xband3a ring1 BAND3 VDD VSS dco_band_unit units=8 ; binary weight, 8 units on ring1
Xband3b ring2 BAND3 VDD VSS dco_band_unit units=8 ; binary weight, 8 units on ring2
Xband3c ring3 BAND3 VDD VSS dco_band_unit units=8 ; binary weight, 8 units on ring3
Xband4a ring1 BAND4 VDD VSS dco_band_unit units=16 ; binary weight, 16 units on ring1
Xband4b ring2 BAND4 VDD VSS dco_band_unit units=16 ; binary weight, 16 units on ring2
Xband4c ring3 BAND4 VDD VSS dco_band_unit units=16 ; binary weight, 16 units on ring3

* FINE BANK
* Every fine weight is a whole number of one varactor unit on ring1, so the binary bits
* FB0..3 sum to exactly 15/16 of a thermometer unit and the code stays monotonic
* across the FB wrap. Each control line has its own local driver, which keeps the ring's
* charge off the code pins. Drivers grow with their units, so that line bounce takes the same
* share of every unit, down to the kit's least width: FB1's and FB0's drivers stay at the
* minimum and so are stronger for their units than the rest. One code is about 0.34 ps of
* period near 1.0 GHz with SPEED high at tt (0.37 ps at slow, 0.29 ps at fast).
Xft0 ring1 FT0 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; 16 units: 4 times FB2's driver
Xft1 ring1 FT1 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft2 ring1 FT2 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft3 ring1 FT3 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft4 ring1 FT4 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft5 ring1 FT5 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft6 ring1 FT6 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft7 ring1 FT7 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft8 ring1 FT8 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft9 ring1 FT9 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft10 ring1 FT10 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft11 ring1 FT11 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft12 ring1 FT12 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft13 ring1 FT13 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xft14 ring1 FT14 VDD VSS dco_fine_bit units=16 wn=1.68 wp=3.36 ; as FT0
Xfb0 ring1 FB0 VDD VSS dco_fine_bit units=1 wn=0.42 wp=0.42 ; kit minimum, 4 times the scaled size
Xfb1 ring1 FB1 VDD VSS dco_fine_bit units=2 wn=0.42 wp=0.42 ; kit minimum, twice the scaled size
Xfb2 ring1 FB2 VDD VSS dco_fine_bit units=4 wn=0.42 wp=0.84 ; 4 units: the smallest driver that scales
Xfb3 ring1 FB3 VDD VSS dco_fine_bit units=8 wn=0.84 wp=1.68 ; 8 units: twice FB2's driver

* OUTPUT BUFFER
* taper of about 3 from a 2 fF tap on ring2 to 30 fF of divider, counter and output gate
Xout1 ring2 out1 VDD VSS dco_inverter wn=0.42 wp=0.84 ; minimum: about 2 fF on ring2
Xout2 out1 out2 VDD VSS dco_inverter wn=1.2 wp=2.4 ; about 3 times Xout1
Xout3 out2 OUT VDD VSS dco_inverter wn=3.5 wp=7 ; about 3 times Xout2, into 30 fF
Cw_out1 out1 VSS 0.5f ; wire estimate, abutting cells
Cw_out2 out2 VSS 0.5f ; wire estimate, abutting cells
.ends dco

.subckt dco_stage IN OUT FOOT FOOTS HEAD HEADS VDD VSS
* The nfets and the heads are at twice their least length, for flicker; the ring pfet is at the
* lvt pfet's least length (0.35 um), as a longer one would need more width and load the ring
* node before it. With SPEED low only the first foot and head conduct and the stage is starved
* (at slow the fastest code's period is about 1.6 times SPEED high's), which takes the slowest
* code at the fast corner to about 0.47 GHz; with SPEED high the second pair makes the stage
* lightly starved, which takes the fastest code at the slow corner to about 1.29 GHz. Each head
* is 3 to 6 times as wide as its foot, for equal rise and fall on the ring nodes at both SPEED
* levels.
XMn OUT IN nstack VSS sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.3 ad=1.508 as=1.508 pd=10.98 ps=10.98 ; 2 Lmin for flicker; wide against the fixed node loads, for the top at slow
XMnfoot nstack FOOT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.3 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; 2 Lmin; 0.85 times XMn: starved at SPEED low, for the bottom at fast
XMnspeed nstack FOOTS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 ; 2 Lmin; with XMnfoot 8.5 times XMn: lightly starved at SPEED high
XMp OUT IN pstack VDD sky130_fd_pr__pfet_01v8_lvt w=10.65 l=0.35 ad=3.088 as=3.088 pd=21.88 ps=21.88 m=2 mult=2 ; lvt pfet least length; 4.1 times XMn for rise equal to fall
XMphead pstack HEAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.7 ad=3.915 as=3.915 pd=27.58 ps=27.58 m=2 mult=2 ; 2 Lmin; 6.1 times XMnfoot for equal rise and fall at SPEED low
XMpspeed pstack HEADS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=0.7 ad=3.77 as=3.77 pd=26.58 ps=26.58 m=9 mult=9 ; 2 Lmin; 2.9 times XMnspeed for equal rise and fall at SPEED high
Cw_nstack nstack VSS 0.5f ; wire estimate, shared diffusion
Cw_pstack pstack VSS 0.5f ; wire estimate, shared diffusion
.ends dco_stage

.subckt dco_band_unit NODE SELECT VDD VSS units=1
* The pass switch only lifts the cap node to about VDD - Vtn, where a PMOS gate capacitor
* to VDD is still in inversion. Off, the node sees only the switch drain (about 1/14 of on).
XMswitch NODE SELECT cap VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 m={units} mult={units} ; least length for the on resistance; narrow, as its drain stays on the node when off
XMcap VDD cap VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 m={units} mult={units} ; 2.6 um2 of gate: sets the band step, under 0.6 of the fine range
Cw_cap cap VSS {0.5f*units} ; wire estimate, switch to cap
.ends dco_band_unit

.subckt dco_fine_bit NODE CODE VDD VSS units=1 wn=0.42 wp=0.42
* nfet varactor: source and drain low (code high) invert the channel once the ring node is
* above about 0.4 V; high, it stays depleted and only the overlap is left
Xdrive CODE line VDD VSS dco_inverter wn={wn} wp={wp} ; width from the instance, in proportion to its units
XMvaractor line NODE line VSS sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 m={units} mult={units} ; 0.24 fF on to off, one fine LSB
Cw_line line VSS {0.3f+0.2f*units} ; wire estimate, along the unit's row
.ends dco_fine_bit

.subckt dco_inverter IN OUT VDD VSS wn=0.42 wp=0.84
XMn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; width from the instance
XMp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; width from the instance
.ends dco_inverter

.subckt dco_nand2 A B OUT VDD VSS wn=0.42 wp=0.42
XMna OUT A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; width from the instance
XMnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; width from the instance
XMpa OUT A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; width from the instance
XMpb OUT B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; width from the instance
.ends dco_nand2
