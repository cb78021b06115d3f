.subckt out_buf IN CLK_EN CLK_OUT VDD VSS
* placeholder until the block is designed
.ends
