v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {devices/nmos4.sym} 0 0 0 0 {name=MTOP model=sg13_lv_nmos spiceprefix=X w=16u l=2.1u m=1 extra="ad=5.44p as=5.44p pd=32.68u ps=32.68u"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {L=2.1u from the length sweep, where I_REF is flat} -60 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 0 0 0 {name=MDIODE model=sg13_hv_nmos spiceprefix=X w=4u l=1u m=1 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W/L 4 sets V_E near 0.42 V at about 2 nA} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CHOLD model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {2 pF holds V_E against the op-amp enable kick} 540 60 0 0 0.2 0.2 {}
