.subckt tdc_core REF_IN REF_CLK DIV TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9
+ TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22
+ TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5
+ SEL6 SEL7 CTRIM0 CTRIM1 CTRIM2 CTRIM3 CTRIM4 SLOPE0 SLOPE1 SLOPE2 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TF0 TF1 TF2 TF3 TF4 TF5 TF6
+ TF7 TF8 TF9 TF10 TF11 TF12 TF13 TF14 TF15 VDD VSS
* The PLL's wiring level is two subcircuits, because ngspice 45 loses the connection of
* every port past the hundredth (the whole PLL has 113). tdc_core is listed first in every
* deck, so one mismatch seed draws its devices alike in each (ngspice draws in netlist order).

* REFERENCE
xref REF_IN REF_CLK VDD VSS ref_buf
Cw_ref_clk REF_CLK VSS 5f $ wire estimate, REF_CLK across the TDC and the counter

* TWO-STEP TDC
xcoarse REF_CLK DIV TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24
+ TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8
+ TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 VDD VSS tdc_coarse
xtapsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CTRIM0
+ CTRIM1 CTRIM2 CTRIM3 CTRIM4 DIV REFF DIVF VDD VSS tap_sel
xfine REFF DIVF TAP8 SLOPE0 SLOPE1 SLOPE2 TF0 TF1 TF2 TF3 TF4 TF5 TF6 TF7 TF8 TF9 TF10 TF11 TF12
+ TF13 TF14 TF15 VDD VSS tdc_fine
Cw_reff REFF VSS 2f $ wire estimate, selector to slope buffer
Cw_divf DIVF VSS 2f $ wire estimate, replica to slope buffer
.ends

.subckt clock_core REF_CLK EN SPEED BAND0 BAND1 BAND2 BAND3 BAND4 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7
+ FT8 FT9 FT10 FT11 FT12 FT13 FT14 FB0 FB1 FB2 FB3 N0 N1 N2 N3 N4 DIV_RSTB CLK_EN CNT0 CNT1 CNT2
+ CNT3 CNT4 CNT5 CLK_OUT DIV VDD VSS

* OSCILLATOR
xdco EN SPEED BAND0 BAND1 BAND2 BAND3 BAND4 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11
+ FT12 FT13 FT14 FB0 FB1 FB2 FB3 DCO VDD VSS dco
Cw_dco DCO VSS 4f $ wire estimate, DCO output to divider, counter and output buffer

* DIVIDER AND COUNTER
xdiv DCO REF_CLK N0 N1 N2 N3 N4 DIV_RSTB DIV VDD VSS div_tspc
Cw_div DIV VSS 4f $ wire estimate, DIV to the coarse line and the tap selector
xcount DCO REF_CLK CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 VDD VSS dco_count

* OUTPUT
xout DCO CLK_EN CLK_OUT VDD VSS out_buf
.ends
