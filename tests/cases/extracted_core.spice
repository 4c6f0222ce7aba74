* Flat core with both channels, as extracted

.subckt current_core VDD VSS ANALOG_EN VH_REF VL_REF VH_PTAT VL_PTAT
X0 VH_PTAT VH_PTAT VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 gate_ref xref_opamp_stage1 VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X2 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X3 VH_REF VH_REF VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X4 VH_REF gate_ref xref_mirror_follower VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
+ pre_layout=0
X5 xref_mirror_copylow VH_REF VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X6 VH_REF enable VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 gate_ref bias_ref xref_opamp_supply VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X8 xref_opamp_stage1 gate_ref cap_cmim l=14u w=14u
X9 VH_REF gate_ref xref_mirror_follower VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X10 VH_REF VH_REF VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X11 gate_ref enable_b VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X12 xref_mirror_follower enable top_ref VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X13 top_ref net_n1 VSS rppd l=100u w=0.5u
X14 gate_ptat xptat_opamp_stage1 VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X15 VH_PTAT gate_ptat xptat_mirror_follower VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X16 xptat_opamp_stage1 gate_ptat cap_cmim l=14u w=14u
X17 VH_PTAT VH_PTAT VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X18 VH_PTAT gate_ptat xptat_mirror_follower VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X19 VH_PTAT VH_PTAT VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X20 VH_REF VH_REF VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X21 xptat_mirror_follower enable top_ptat VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X22 VH_REF VH_REF VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X23 VH_REF VH_REF xref_mirror_cascode VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X24 VH_PTAT VH_PTAT VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw1 VSS gate_ref 1.7225e-14
Cw2 VH_REF gate_ref 3.5883e-16
Cw3 gate_ref xref_mirror_follower 3.6228e-16
Cw4 VSS gate_ptat 1.69065e-14
Cw5 gate_ptat top_ptat 3.4404e-16
.ends current_core
