* Current core

.subckt current_core VDD VSS ANALOG_EN VH_REF VL_REF VH_PTAT VL_PTAT

* Enables, op-amp bias lines and start-up
xbias VDD VSS ANALOG_EN enable enable_b bias_in bias_ref bias_ptat bias_startup

* Reference channel
xref_element VDD VSS ve_ref sense_element
xref_opamp VDD VSS ve_ref top_ref gate_ref bias_ref enable enable_b opamp
xref_mirror VDD VSS gate_ref top_ref VH_REF VL_REF bias_in enable enable_b converter_mirror
xref_array top_ref VSS VSS rppd_array

* PTAT channel, whose bias copy is shorted to VDD so that it carries no current
xptat_element VDD VSS ve_ptat sense_element
xptat_opamp VDD VSS ve_ptat top_ptat gate_ptat bias_ptat enable enable_b opamp
xptat_mirror VDD VSS gate_ptat top_ptat VH_PTAT VL_PTAT VDD enable enable_b converter_mirror
xptat_array top_ptat VSS VSS rhigh_array

.ends current_core
