* Analog top for the trim bench tests

.subckt dahrin_analog VDD VSS ANALOG_EN WINDOW
+ CLK_REF CLK_PTAT
xcore VDD VSS ANALOG_EN VH_REF VL_REF VH_PTAT VL_PTAT current_core
xring_ref VDD VSS ANALOG_EN VH_REF VL_REF
+ CLK_REF ring_oscillator
xring_ptat VDD VSS WINDOW VH_PTAT VL_PTAT CLK_PTAT ring_oscillator
cwire_analog_en ANALOG_EN VSS 10f
.ends dahrin_analog
