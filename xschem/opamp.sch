v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=BIAS}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ENABLE}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ENABLE_B}
C {devices/pmos4.sym} 0 0 0 0 {name=MBIAS model=sg13_lv_pmos spiceprefix=X w=2u l=2u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bias diode, L=2u for mirror match} -60 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 0 0 0 {name=MBIASOFF model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {pulls BIAS to VDD in power-down} 240 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 0 0 0 {name=MSUPPLY model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=SUPPLY}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {second off device in the tail and load paths} 540 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 0 0 0 {name=MTAIL model=sg13_lv_pmos spiceprefix=X w=2u l=2u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=SUPPLY}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tail 1:1 with the bias diode} 840 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 0 0 0 {name=MINN model=sg13_lv_pmos spiceprefix=X w=1u l=1u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {small pair keeps gate current and enable kick low} 1140 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1500 0 0 0 {name=MINP model=sg13_lv_pmos spiceprefix=X w=1u l=1u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {bulk at VDD so the tail step does not couple to INP} 1440 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 260 0 0 {name=MLOADDIODE model=sg13_lv_nmos spiceprefix=X w=1u l=2u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {mirror load, L=2u for offset} -60 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 260 0 0 {name=MLOAD model=sg13_lv_nmos spiceprefix=X w=1u l=2u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 320 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {mirror load, L=2u for offset} 240 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 260 0 0 {name=MSTAGE2 model=sg13_lv_nmos spiceprefix=X w=4u l=2u m=1 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {4x the load W/L at 4x its current} 540 320 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 260 0 0 {name=MSOURCE model=sg13_lv_pmos spiceprefix=X w=4u l=2u m=1 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/lab_pin.sym} 920 290 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=SUPPLY}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {2x the bias diode} 840 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 260 0 0 {name=MSTAGE1OFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {holds the second stage off in power-down} 1140 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 260 0 0 {name=MOUTOFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {holds the follower off in power-down} 1440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CMILLER model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l49 sig_type=std_logic lab=STAGE1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l50 sig_type=std_logic lab=OUT}
T {Miller cap, about 0.3 pF} -60 580 0 0 0.2 0.2 {}
