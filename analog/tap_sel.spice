.subckt tap_sel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ DIV REFF DIVF VDD VSS
* placeholder until the block is designed
.ends
