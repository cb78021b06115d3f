.subckt dco_count CLK REF CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 VDD VSS
* placeholder until the block is designed
.ends
