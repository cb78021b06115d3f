* A tap selector with a port the coarse bench does not know, and a CLKR path without TAP8
* (tests/test_coarse_bench.py: both must stop the bench).
.subckt tap_sel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ DIV REFF DIVF BIAS VDD VSS
R1 TAP0 VSS 1k
.ends

.subckt clkr IN CLKR CLKRB VDD VSS
R1 IN VSS 1k
.ends
