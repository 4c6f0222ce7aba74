v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -300 200 0 1 {name=p4 lab=SOURCE}
C {devices/opin.sym} 1300 -120 0 0 {name=p5 lab=VH}
C {devices/opin.sym} 1300 120 0 0 {name=p6 lab=VL}
C {devices/iopin.sym} 1300 40 0 0 {name=p7 lab=BIAS_OUT}
C {devices/ipin.sym} -300 60 0 0 {name=p8 lab=ENABLE}
C {devices/ipin.sym} -300 100 0 0 {name=p9 lab=ENABLE_B}
C {devices/nmos4.sym} 200 -20 0 0 {name=MFOLLOWER model=sg13_lv_nmos spiceprefix=X w=4u l=2u m=2 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/nmos4.sym} 200 100 0 0 {name=MFOLLOWEROFF model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/pmos4.sym} 200 -200 0 0 {name=MMASTER model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=8 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/pmos4.sym} 400 -200 0 0 {name=MMASTEROFF model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/pmos4.sym} 600 -200 0 0 {name=MCOPYLOW model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=2 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/nmos4.sym} 600 0 0 0 {name=MCOPYLOWOFF model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/nmos4.sym} 600 200 0 0 {name=MDIODELOW model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/nmos4.sym} 860 200 0 0 {name=MDIODELOWOFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/pmos4.sym} 1000 -200 0 0 {name=MCOPYBIAS model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=2 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/nmos4.sym} 1000 0 0 0 {name=MCOPYBIASOFF model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} -260 60 2 0 {name=l1 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} -260 100 2 0 {name=l2 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=ENABLE}
C {devices/lab_wire.sym} 220 40 2 0 {name=l4 sig_type=std_logic lab=FOLLOWER}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l5 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ENABLE}
C {devices/lab_wire.sym} 620 -60 2 0 {name=l7 sig_type=std_logic lab=COPYLOW}
C {devices/lab_pin.sym} 840 200 0 0 {name=l8 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=ENABLE}
C {devices/lab_wire.sym} 1020 -60 2 0 {name=l10 sig_type=std_logic lab=COPYBIAS}
N -300 -320 1260 -320 {lab=VDD}
N -300 320 1260 320 {lab=VSS}
N -300 60 -260 60 {lab=ENABLE}
N -300 100 -260 100 {lab=ENABLE_B}
N -300 -20 180 -20 {lab=GATE}
N 220 -20 240 -20 {lab=VSS}
N 240 -20 240 100 {lab=VSS}
N 220 100 240 100 {lab=VSS}
N 240 100 240 320 {lab=VSS}
N 220 10 220 70 {lab=FOLLOWER}
N 220 130 220 200 {lab=SOURCE}
N 220 200 -300 200 {lab=SOURCE}
N 220 -230 220 -320 {lab=VDD}
N 220 -200 240 -200 {lab=VDD}
N 240 -200 240 -320 {lab=VDD}
N 220 -170 220 -50 {lab=VH}
N 180 -200 160 -200 {lab=VH}
N 160 -200 160 -120 {lab=VH}
N 160 -120 220 -120 {lab=VH}
N 220 -120 1300 -120 {lab=VH}
N 420 -230 420 -320 {lab=VDD}
N 420 -200 440 -200 {lab=VDD}
N 440 -200 440 -320 {lab=VDD}
N 420 -170 420 -120 {lab=VH}
N 620 -230 620 -320 {lab=VDD}
N 620 -200 640 -200 {lab=VDD}
N 640 -200 640 -320 {lab=VDD}
N 580 -200 560 -200 {lab=VH}
N 560 -200 560 -120 {lab=VH}
N 620 0 640 0 {lab=VSS}
N 640 0 640 200 {lab=VSS}
N 620 -170 620 -30 {lab=COPYLOW}
N 620 230 620 320 {lab=VSS}
N 620 200 640 200 {lab=VSS}
N 640 200 640 320 {lab=VSS}
N 620 30 620 170 {lab=VL}
N 580 200 560 200 {lab=VL}
N 560 200 560 100 {lab=VL}
N 560 100 620 100 {lab=VL}
N 620 120 1300 120 {lab=VL}
N 880 230 880 320 {lab=VSS}
N 880 200 900 200 {lab=VSS}
N 900 200 900 320 {lab=VSS}
N 880 170 880 120 {lab=VL}
N 1020 -230 1020 -320 {lab=VDD}
N 1020 -200 1040 -200 {lab=VDD}
N 1040 -200 1040 -320 {lab=VDD}
N 980 -200 960 -200 {lab=VH}
N 960 -200 960 -120 {lab=VH}
N 1020 0 1040 0 {lab=VSS}
N 1040 0 1040 320 {lab=VSS}
N 1020 -170 1020 -30 {lab=COPYBIAS}
N 1020 30 1020 40 {lab=BIAS_OUT}
N 1020 40 1300 40 {lab=BIAS_OUT}
T {long device, low
threshold keeps GATE
under 0.8 V} 40 -70 0 0 0.2 0.2 {}
T {second off device
of the branch} 40 150 0 0 0.2 0.2 {}
T {master, fixed by
the ring interface:
eight 2u/1u fingers,
the unit of every copy} 40 -290 0 0 0.2 0.2 {}
T {pulls VH to
VDD in
power-down} 440 -290 0 0 0.2 0.2 {}
T {quarter copy for
the V_L diode, to
save current} 660 -290 0 0 0.2 0.2 {}
T {drain-side
switch leaves
the copy ratio
alone} 660 40 0 0 0.2 0.2 {}
T {V_L diode at
the quarter
copy's density} 440 240 0 0 0.2 0.2 {}
T {pulls VL to
VSS in
power-down} 920 240 0 0 0.2 0.2 {}
T {1:4 copy for
the op-amp
bias} 1060 -290 0 0 0.2 0.2 {}
T {drain-side
switch leaves
the copy ratio
alone} 1060 60 0 0 0.2 0.2 {}
