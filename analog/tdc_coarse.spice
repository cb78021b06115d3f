.subckt tdc_coarse START DIV TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
+ TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23
+ TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ TAP8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 VDD VSS
* placeholder until the block is designed
.ends
