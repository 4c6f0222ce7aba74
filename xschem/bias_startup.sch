v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ANALOG_EN}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ENABLE}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ENABLE_B}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=BIAS_IN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=BIAS_REF}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=BIAS_PTAT}
C {devices/pmos4.sym} 0 0 0 0 {name=MINVERTP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ad=0.204p as=0.204p pd=1.88u ps=1.88u"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ANALOG_EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {enable buffer} -60 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 0 0 0 {name=MINVERTN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ANALOG_EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {enable buffer} 240 60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 0 0 0 {name=MBUFFERP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ad=0.204p as=0.204p pd=1.88u ps=1.88u"}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {enable buffer} 540 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 0 0 0 {name=MBUFFERN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {enable buffer} 840 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 0 0 0 {name=MBIASDIODE model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {takes the 1:4 copy of I_REF, narrow to leave weak inversion} 1140 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 0 0 0 {name=MBIASSINK model=sg13_lv_nmos spiceprefix=X w=0.15u l=4u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=SINK_REF}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {0.3x: about 0.06 uA into the reference op-amp's bias diode} 1440 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 260 0 0 {name=MBIASOFF model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=BIAS_REF}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=SINK_REF}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {blocks the reference bias line in power-down} -60 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 260 0 0 {name=MKICK model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=SINK_REF}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 320 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {start-up current into the reference bias line} 240 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 260 0 0 {name=MSENSE model=sg13_lv_nmos spiceprefix=X w=1u l=4u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 620 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {2x the bias diode, trips near a third of I_REF} 540 320 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 260 0 0 {name=MPULLUPOFF model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/lab_pin.sym} 920 290 0 0 {name=l37 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {off in power-down} 840 320 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 260 0 0 {name=MPULLUP model=sg13_lv_pmos spiceprefix=X w=0.15u l=80u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l41 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {weak pull-up, about 70 nA} 1140 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 260 0 0 {name=MSTARTOFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {holds the kick off in power-down} 1440 320 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 520 0 0 {name=MBIASSINKPTAT model=sg13_lv_nmos spiceprefix=X w=0.15u l=4u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/lab_pin.sym} 20 490 0 0 {name=lp0d sig_type=std_logic lab=SINK_PTAT}
C {devices/lab_pin.sym} -20 520 0 0 {name=lp0g sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 20 550 0 0 {name=lp0s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=lp0b sig_type=std_logic lab=VSS}
T {0.3x: about 0.06 uA into the PTAT op-amp's bias diode} -60 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 520 0 0 {name=MBIASOFFPTAT model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/lab_pin.sym} 320 490 0 0 {name=lp1d sig_type=std_logic lab=BIAS_PTAT}
C {devices/lab_pin.sym} 280 520 0 0 {name=lp1g sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 320 550 0 0 {name=lp1s sig_type=std_logic lab=SINK_PTAT}
C {devices/lab_pin.sym} 320 520 0 0 {name=lp1b sig_type=std_logic lab=VSS}
T {blocks the PTAT bias line in power-down} 240 580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 520 0 0 {name=MKICKPTAT model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/lab_pin.sym} 620 490 0 0 {name=lp2d sig_type=std_logic lab=SINK_PTAT}
C {devices/lab_pin.sym} 580 520 0 0 {name=lp2g sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 620 550 0 0 {name=lp2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 520 0 0 {name=lp2b sig_type=std_logic lab=VSS}
T {start-up current into the PTAT bias line} 540 580 0 0 0.2 0.2 {}
