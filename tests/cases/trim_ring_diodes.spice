* Ring local bias for the trim bench tests
.subckt ring_oscillator VDD VSS ENABLE VH VL OUT
XM_EN_P ENABLE_B ENABLE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XM_COPY_P VL_RING VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
XM_DIODE_N VL_RING VL_RING VSS VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XM_COPY_N VH_RING VL VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XM_DIODE_P VH_RING VH_RING VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
.ends
