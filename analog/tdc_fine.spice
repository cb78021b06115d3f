.subckt tdc_fine REFF DIVF TAP8 SLOPE0 SLOPE1 SLOPE2 TF0 TF1 TF2 TF3 TF4 TF5 TF6 TF7 TF8 TF9
+ TF10 TF11 TF12 TF13 TF14 TF15 VDD VSS
* placeholder until the block is designed
.ends
