.subckt div_tspc CLK N0 N1 N2 N3 N4 RSTB DIV VDD VSS
* placeholder until the block is designed
.ends
