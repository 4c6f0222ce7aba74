* Analog top with both rings on ANALOG_EN

.subckt dahrin_analog VDD VSS ANALOG_EN WINDOW CLK_REF CLK_PTAT
xcore VDD VSS ANALOG_EN VH_REF VL_REF VH_PTAT VL_PTAT current_core
xring_ref VDD VSS ANALOG_EN VH_REF VL_REF CLK_REF ring_oscillator
xring_ptat VDD VSS ANALOG_EN VH_PTAT VL_PTAT CLK_PTAT ring_oscillator
.ends dahrin_analog
