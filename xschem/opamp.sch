v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -70 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 1700 120 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 -220 0 1 {name=p6 lab=BIAS}
C {devices/ipin.sym} -300 200 0 0 {name=p7 lab=ENABLE}
C {devices/ipin.sym} -300 260 0 0 {name=p8 lab=ENABLE_B}
C {devices/pmos4.sym} 100 -300 0 0 {name=MBIAS model=sg13_lv_pmos spiceprefix=X w=2u l=2u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/pmos4.sym} 300 -300 0 0 {name=MBIASOFF model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/pmos4.sym} 900 -320 0 0 {name=MSUPPLY model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/pmos4.sym} 600 -160 0 0 {name=MTAIL model=sg13_lv_pmos spiceprefix=X w=2u l=2u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/pmos4.sym} 400 0 0 0 {name=MINN model=sg13_lv_pmos spiceprefix=X w=1u l=1u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/pmos4.sym} 800 0 0 0 {name=MINP model=sg13_lv_pmos spiceprefix=X w=1u l=1u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/nmos4.sym} 400 240 0 0 {name=MLOADDIODE model=sg13_lv_nmos spiceprefix=X w=1u l=2u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/nmos4.sym} 800 240 0 0 {name=MLOAD model=sg13_lv_nmos spiceprefix=X w=1u l=2u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/nmos4.sym} 1300 240 0 0 {name=MSTAGE2 model=sg13_lv_nmos spiceprefix=X w=4u l=2u m=1 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/pmos4.sym} 1300 -160 0 0 {name=MSOURCE model=sg13_lv_pmos spiceprefix=X w=4u l=2u m=1 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/nmos4.sym} 980 240 0 0 {name=MSTAGE1OFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/nmos4.sym} 1500 240 0 0 {name=MOUTOFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {sg13g2_pr/cap_cmim.sym} 1210 40 3 0 {name=CMILLER model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -260 200 2 0 {name=l1 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} -260 260 2 0 {name=l2 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l4 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_wire.sym} 770 -240 0 0 {name=l5 sig_type=std_logic lab=SUPPLY}
C {devices/lab_pin.sym} 660 -160 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 520 -110 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 0 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 510 120 0 0 {name=l10 sig_type=std_logic lab=FOLD}
C {devices/lab_wire.sym} 910 120 0 0 {name=l11 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l12 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1360 -160 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 240 0 0 {name=l14 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l15 sig_type=std_logic lab=ENABLE_B}
N -300 -400 120 -400 {lab=VDD}
N 120 -400 140 -400 {lab=VDD}
N 140 -400 320 -400 {lab=VDD}
N 320 -400 340 -400 {lab=VDD}
N 340 -400 920 -400 {lab=VDD}
N 920 -400 940 -400 {lab=VDD}
N -300 400 420 400 {lab=VSS}
N 420 400 440 400 {lab=VSS}
N 440 400 820 400 {lab=VSS}
N 820 400 840 400 {lab=VSS}
N 840 400 1000 400 {lab=VSS}
N 1000 400 1020 400 {lab=VSS}
N 1020 400 1320 400 {lab=VSS}
N 1320 400 1340 400 {lab=VSS}
N 1340 400 1520 400 {lab=VSS}
N 1520 400 1540 400 {lab=VSS}
N -300 200 -260 200 {lab=ENABLE}
N -300 260 -260 260 {lab=ENABLE_B}
N 120 -330 120 -400 {lab=VDD}
N 120 -300 140 -300 {lab=VDD}
N 140 -300 140 -400 {lab=VDD}
N 80 -300 60 -300 {lab=BIAS}
N 60 -300 60 -220 {lab=BIAS}
N -300 -220 60 -220 {lab=BIAS}
N 60 -220 120 -220 {lab=BIAS}
N 120 -270 120 -220 {lab=BIAS}
N 120 -220 320 -220 {lab=BIAS}
N 320 -330 320 -400 {lab=VDD}
N 320 -300 340 -300 {lab=VDD}
N 340 -300 340 -400 {lab=VDD}
N 320 -270 320 -220 {lab=BIAS}
N 320 -220 540 -220 {lab=BIAS}
N 540 -220 540 -160 {lab=BIAS}
N 540 -160 580 -160 {lab=BIAS}
N 920 -350 920 -400 {lab=VDD}
N 920 -320 940 -320 {lab=VDD}
N 940 -320 940 -400 {lab=VDD}
N 620 -190 620 -240 {lab=SUPPLY}
N 620 -240 920 -240 {lab=SUPPLY}
N 920 -290 920 -240 {lab=SUPPLY}
N 920 -240 1320 -240 {lab=SUPPLY}
N 1320 -240 1320 -190 {lab=SUPPLY}
N 620 -160 660 -160 {lab=VDD}
N 620 -130 620 -110 {lab=TAIL}
N 420 -110 620 -110 {lab=TAIL}
N 620 -110 820 -110 {lab=TAIL}
N 420 -110 420 -30 {lab=TAIL}
N 820 -110 820 -30 {lab=TAIL}
N -300 0 380 0 {lab=INN}
N -300 -70 740 -70 {lab=INP}
N 740 -70 740 0 {lab=INP}
N 740 0 780 0 {lab=INP}
N 420 0 460 0 {lab=VDD}
N 820 0 860 0 {lab=VDD}
N 420 30 420 120 {lab=FOLD}
N 420 120 420 210 {lab=FOLD}
N 360 120 420 120 {lab=FOLD}
N 360 120 360 240 {lab=FOLD}
N 360 240 380 240 {lab=FOLD}
N 420 120 600 120 {lab=FOLD}
N 600 120 600 240 {lab=FOLD}
N 600 240 780 240 {lab=FOLD}
N 420 270 420 400 {lab=VSS}
N 420 240 440 240 {lab=VSS}
N 440 240 440 400 {lab=VSS}
N 820 270 820 400 {lab=VSS}
N 820 240 840 240 {lab=VSS}
N 840 240 840 400 {lab=VSS}
N 820 30 820 120 {lab=STAGE1}
N 820 120 820 210 {lab=STAGE1}
N 820 120 1000 120 {lab=STAGE1}
N 1000 120 1000 210 {lab=STAGE1}
N 1000 120 1180 120 {lab=STAGE1}
N 1180 40 1180 120 {lab=STAGE1}
N 1180 120 1180 240 {lab=STAGE1}
N 1180 240 1280 240 {lab=STAGE1}
N 1000 270 1000 400 {lab=VSS}
N 1000 240 1020 240 {lab=VSS}
N 1020 240 1020 400 {lab=VSS}
N 1320 -160 1360 -160 {lab=VDD}
N 1320 -130 1320 40 {lab=OUT}
N 1240 40 1320 40 {lab=OUT}
N 1320 40 1320 120 {lab=OUT}
N 1320 120 1320 210 {lab=OUT}
N 1320 120 1520 120 {lab=OUT}
N 1520 120 1520 210 {lab=OUT}
N 1520 120 1700 120 {lab=OUT}
N 1320 270 1320 400 {lab=VSS}
N 1320 240 1340 240 {lab=VSS}
N 1340 240 1340 400 {lab=VSS}
N 1520 270 1520 400 {lab=VSS}
N 1520 240 1540 240 {lab=VSS}
N 1540 240 1540 400 {lab=VSS}
T {bias diode, L=2u
for mirror match} -60 -370 0 0 0.2 0.2 {}
T {pulls BIAS to VDD
in power-down} 360 -370 0 0 0.2 0.2 {}
T {second off device in
the tail and load paths} 960 -370 0 0 0.2 0.2 {}
T {tail 1:1 with
the bias diode} 660 -220 0 0 0.2 0.2 {}
T {small pair keeps
gate current and
enable kick low} 440 30 0 0 0.2 0.2 {}
T {bulk at VDD so the
tail step does not
couple to INP} 840 30 0 0 0.2 0.2 {}
T {mirror load, L=2u
for offset} 460 280 0 0 0.2 0.2 {}
T {mirror load, L=2u
for offset} 860 280 0 0 0.2 0.2 {}
T {4x the load W/L
at 4x its current} 1360 280 0 0 0.2 0.2 {}
T {2x the bias diode} 1380 -200 0 0 0.2 0.2 {}
T {holds the second
stage off in
power-down} 1040 280 0 0 0.2 0.2 {}
T {holds the follower
off in power-down} 1560 280 0 0 0.2 0.2 {}
T {Miller cap,
about 0.3 pF} 1150 -30 0 0 0.2 0.2 {}
