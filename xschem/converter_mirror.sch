v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=SOURCE}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VH}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=BIAS_OUT}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ENABLE}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=ENABLE_B}
C {devices/nmos4.sym} 0 0 0 0 {name=MFOLLOWER model=sg13_lv_nmos spiceprefix=X w=8u l=2u m=1 extra="ad=2.72p as=2.72p pd=16.68u ps=16.68u"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=FOLLOWER}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {long device, low threshold keeps GATE under 0.8 V} -60 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 0 0 0 {name=MFOLLOWEROFF model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=FOLLOWER}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {second off device of the branch} 240 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 0 0 0 {name=MMASTER model=sg13_lv_pmos spiceprefix=X w=16u l=1u m=1 extra="ad=5.44p as=5.44p pd=32.68u ps=32.68u"}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {master, fixed by the ring interface} 540 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 0 0 0 {name=MMASTEROFF model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {pulls VH to VDD in power-down} 840 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 0 0 0 {name=MCOPYLOW model=sg13_lv_pmos spiceprefix=X w=4u l=1u m=1 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=COPYLOW}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {quarter copy for the V_L diode, to save current} 1140 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 0 0 0 {name=MCOPYLOWOFF model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=COPYLOW}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {drain-side switch leaves the copy ratio alone} 1440 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 260 0 0 {name=MDIODELOW model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {V_L diode at the quarter copy's density} -60 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 260 0 0 {name=MDIODELOWOFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 320 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pulls VL to VSS in power-down} 240 320 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 260 0 0 {name=MCOPYBIAS model=sg13_lv_pmos spiceprefix=X w=4u l=1u m=1 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 620 290 0 0 {name=l33 sig_type=std_logic lab=COPYBIAS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {1:4 copy for the op-amp bias} 540 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 260 0 0 {name=MCOPYBIASOFF model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 920 230 0 0 {name=l37 sig_type=std_logic lab=COPYBIAS}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 920 290 0 0 {name=l39 sig_type=std_logic lab=BIAS_OUT}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {drain-side switch leaves the copy ratio alone} 840 320 0 0 0.2 0.2 {}
