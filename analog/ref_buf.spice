.subckt ref_buf REF_IN REF_CLK VDD VSS
* placeholder until the block is designed
.ends
