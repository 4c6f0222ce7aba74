* Ring port list for the trim bench tests
.subckt ring_oscillator VDD VSS ENABLE VH VL OUT
XM_EN_P ENABLE_B ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
.ends
