.subckt dco EN BAND0 BAND1 BAND2 BAND3 BAND4 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11
+ FT12 FT13 FT14 FB0 FB1 FB2 FB3 OUT VDD VSS
* placeholder until the block is designed
.ends
