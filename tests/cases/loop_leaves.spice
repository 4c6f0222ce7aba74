* Leaf cells with reordered pins

.subckt opamp OUT VDD VSS INP INN BIAS ENABLE ENABLE_B
r1 OUT VSS 1k
.ends

.subckt converter_mirror VDD VSS SOURCE VH VL BIAS_OUT ENABLE ENABLE_B GATE
r1 GATE SOURCE 1k
.ends

.subckt sense_element VDD VSS OUT
r1 OUT VSS 1k
.ends

.subckt rppd_array TOP BOTTOM VSS
r1 TOP BOTTOM 1k
.ends

.subckt bias_startup VDD VSS ANALOG_EN
+ ENABLE ENABLE_B BIAS_IN BIAS_OUT
r1 BIAS_OUT VSS 1k
.ends
