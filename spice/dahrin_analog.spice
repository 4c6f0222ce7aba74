* Dahrin analog top

.subckt dahrin_analog VDD VSS ANALOG_EN WINDOW CLK_REF CLK_PTAT
xcore VDD VSS ANALOG_EN VH_REF VL_REF VH_PTAT VL_PTAT current_core
xring_ref VDD VSS ANALOG_EN VH_REF VL_REF CLK_REF ring_oscillator
xring_ptat VDD VSS WINDOW VH_PTAT VL_PTAT CLK_PTAT ring_oscillator

* supply decoupling
* Four 40 um MIM squares, about 10 pF, hold VDD within a few mV of a ring edge
* behind the 10 ohm source. MIM, because a thin-oxide gate of that area would
* leak a large part of the power-down current.
xdecouple1 VDD VSS cap_cmim w=40e-6 l=40e-6
xdecouple2 VDD VSS cap_cmim w=40e-6 l=40e-6
xdecouple3 VDD VSS cap_cmim w=40e-6 l=40e-6
xdecouple4 VDD VSS cap_cmim w=40e-6 l=40e-6

* estimated wire loads
* Bias lines run about 150 um from the core to each ring at 0.1 fF/um on Metal2.
cwire_vh_ref VH_REF VSS 15f
cwire_vl_ref VL_REF VSS 15f
cwire_vh_ptat VH_PTAT VSS 15f
cwire_vl_ptat VL_PTAT VSS 15f
* Enables and clocks cross the macro, about 100 um each.
cwire_analog_en ANALOG_EN VSS 10f
cwire_window WINDOW VSS 10f
cwire_clk_ref CLK_REF VSS 10f
cwire_clk_ptat CLK_PTAT VSS 10f
.ends dahrin_analog
