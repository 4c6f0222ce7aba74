* Small core with one converter loop

.subckt current_core VDD VSS ANALOG_EN VH_REF VL_REF

* Bias
xbias VDD VSS ANALOG_EN enable enable_b bias_in opamp_bias bias_startup

* Reference channel
xref_element VDD VSS ve_ref sense_element
xref_opamp gate_ref VDD VSS ve_ref top_ref opamp_bias enable enable_b opamp
xref_mirror VDD VSS top_ref VH_REF VL_REF
+ bias_in enable enable_b gate_ref converter_mirror
cwire_ref gate_ref VSS 2f
xref_array top_ref VSS VSS rppd_array

.ends current_core
