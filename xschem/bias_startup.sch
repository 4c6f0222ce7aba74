v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=ANALOG_EN}
C {devices/opin.sym} 1900 -240 0 0 {name=p4 lab=ENABLE}
C {devices/opin.sym} 1900 -200 0 0 {name=p5 lab=ENABLE_B}
C {devices/iopin.sym} -300 160 0 1 {name=p6 lab=BIAS_IN}
C {devices/iopin.sym} 1900 -120 0 0 {name=p7 lab=BIAS_REF}
C {devices/iopin.sym} 1900 -60 0 0 {name=p8 lab=BIAS_PTAT}
C {devices/pmos4.sym} 100 -90 0 0 {name=MINVERTP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ad=0.204p as=0.204p pd=1.88u ps=1.88u"}
C {devices/nmos4.sym} 100 90 0 0 {name=MINVERTN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/pmos4.sym} 300 -90 0 0 {name=MBUFFERP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u m=1 extra="ad=0.204p as=0.204p pd=1.88u ps=1.88u"}
C {devices/nmos4.sym} 300 90 0 0 {name=MBUFFERN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/nmos4.sym} 600 200 0 0 {name=MBIASDIODE model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {devices/nmos4.sym} 1280 200 0 0 {name=MBIASSINK model=sg13_lv_nmos spiceprefix=X w=0.15u l=4u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/nmos4.sym} 1280 0 0 0 {name=MBIASOFF model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/nmos4.sym} 1100 200 0 0 {name=MKICK model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/nmos4.sym} 800 200 0 0 {name=MSENSE model=sg13_lv_nmos spiceprefix=X w=1u l=4u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/pmos4.sym} 800 -200 0 0 {name=MPULLUPOFF model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/pmos4.sym} 800 -20 0 0 {name=MPULLUP model=sg13_lv_pmos spiceprefix=X w=0.15u l=80u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/nmos4.sym} 960 200 0 0 {name=MSTARTOFF model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {devices/nmos4.sym} 1680 200 0 0 {name=MBIASSINKPTAT model=sg13_lv_nmos spiceprefix=X w=0.15u l=4u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/nmos4.sym} 1680 0 0 0 {name=MBIASOFFPTAT model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ad=0.34p as=0.34p pd=2.68u ps=2.68u"}
C {devices/nmos4.sym} 1500 200 0 0 {name=MKICKPTAT model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {devices/lab_pin.sym} 1860 -240 0 0 {name=l1 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l2 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} -260 160 2 0 {name=l3 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_wire.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 380 0 2 0 {name=l5 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 520 120 0 0 {name=l6 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l7 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l8 sig_type=std_logic lab=ENABLE}
C {devices/lab_wire.sym} 1300 150 2 0 {name=l9 sig_type=std_logic lab=SINK_REF}
C {devices/lab_wire.sym} 900 80 0 0 {name=l10 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l11 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 820 -110 2 0 {name=l13 sig_type=std_logic lab=PULLUP}
C {devices/lab_pin.sym} 940 200 0 0 {name=l14 sig_type=std_logic lab=ENABLE_B}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15 sig_type=std_logic lab=BIAS_IN}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=ENABLE}
C {devices/lab_wire.sym} 1700 150 2 0 {name=l17 sig_type=std_logic lab=SINK_PTAT}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l18 sig_type=std_logic lab=START}
N -300 -320 1860 -320 {lab=VDD}
N -300 320 1860 320 {lab=VSS}
N 1860 -240 1900 -240 {lab=ENABLE}
N 1860 -200 1900 -200 {lab=ENABLE_B}
N -300 160 -260 160 {lab=BIAS_IN}
N 120 -120 120 -320 {lab=VDD}
N 120 -90 140 -90 {lab=VDD}
N 140 -90 140 -320 {lab=VDD}
N 120 120 120 320 {lab=VSS}
N 120 90 140 90 {lab=VSS}
N 140 90 140 320 {lab=VSS}
N 80 -90 60 -90 {lab=ANALOG_EN}
N 60 -90 60 90 {lab=ANALOG_EN}
N 60 90 80 90 {lab=ANALOG_EN}
N 120 -60 120 60 {lab=ENABLE_B}
N -300 0 60 0 {lab=ANALOG_EN}
N 320 -120 320 -320 {lab=VDD}
N 320 -90 340 -90 {lab=VDD}
N 340 -90 340 -320 {lab=VDD}
N 320 120 320 320 {lab=VSS}
N 320 90 340 90 {lab=VSS}
N 340 90 340 320 {lab=VSS}
N 280 -90 260 -90 {lab=ENABLE_B}
N 260 -90 260 90 {lab=ENABLE_B}
N 260 90 280 90 {lab=ENABLE_B}
N 320 -60 320 60 {lab=ENABLE}
N 120 0 260 0 {lab=ENABLE_B}
N 320 0 380 0 {lab=ENABLE}
N 620 230 620 320 {lab=VSS}
N 620 200 640 200 {lab=VSS}
N 640 200 640 320 {lab=VSS}
N 520 120 760 120 {lab=BIAS_IN}
N 580 200 560 200 {lab=BIAS_IN}
N 560 200 560 120 {lab=BIAS_IN}
N 620 170 620 120 {lab=BIAS_IN}
N 1300 230 1300 320 {lab=VSS}
N 1300 200 1320 200 {lab=VSS}
N 1320 200 1320 320 {lab=VSS}
N 1300 0 1320 0 {lab=VSS}
N 1320 0 1320 200 {lab=VSS}
N 1300 30 1300 170 {lab=SINK_REF}
N 1300 -30 1300 -120 {lab=BIAS_REF}
N 1300 -120 1900 -120 {lab=BIAS_REF}
N 1120 230 1120 320 {lab=VSS}
N 1120 200 1140 200 {lab=VSS}
N 1140 200 1140 320 {lab=VSS}
N 1120 170 1120 120 {lab=SINK_REF}
N 1120 120 1300 120 {lab=SINK_REF}
N 1080 200 1060 200 {lab=START}
N 1060 200 1060 80 {lab=START}
N 820 230 820 320 {lab=VSS}
N 820 200 840 200 {lab=VSS}
N 840 200 840 320 {lab=VSS}
N 780 200 760 200 {lab=BIAS_IN}
N 760 200 760 120 {lab=BIAS_IN}
N 820 170 820 10 {lab=START}
N 820 80 1060 80 {lab=START}
N 820 -230 820 -320 {lab=VDD}
N 820 -200 840 -200 {lab=VDD}
N 840 -200 840 -320 {lab=VDD}
N 820 -20 840 -20 {lab=VDD}
N 840 -20 840 -200 {lab=VDD}
N 820 -170 820 -50 {lab=PULLUP}
N 980 230 980 320 {lab=VSS}
N 980 200 1000 200 {lab=VSS}
N 1000 200 1000 320 {lab=VSS}
N 980 170 980 80 {lab=START}
N 1700 230 1700 320 {lab=VSS}
N 1700 200 1720 200 {lab=VSS}
N 1720 200 1720 320 {lab=VSS}
N 1700 0 1720 0 {lab=VSS}
N 1720 0 1720 200 {lab=VSS}
N 1700 30 1700 170 {lab=SINK_PTAT}
N 1700 -30 1700 -60 {lab=BIAS_PTAT}
N 1700 -60 1900 -60 {lab=BIAS_PTAT}
N 1520 230 1520 320 {lab=VSS}
N 1520 200 1540 200 {lab=VSS}
N 1540 200 1540 320 {lab=VSS}
N 1520 170 1520 120 {lab=SINK_PTAT}
N 1520 120 1700 120 {lab=SINK_PTAT}
T {enable
buffer} 150 -170 0 0 0.2 0.2 {}
T {enable
buffer} 150 130 0 0 0.2 0.2 {}
T {enable
buffer} 350 -170 0 0 0.2 0.2 {}
T {enable
buffer} 350 130 0 0 0.2 0.2 {}
T {takes the 1:4 copy
of I_REF, narrow
to leave weak
inversion} 470 240 0 0 0.2 0.2 {}
T {0.3x: about 0.06
uA into the
reference op-amp's
bias diode} 1340 230 0 0 0.2 0.2 {}
T {blocks the
reference bias
line in
power-down} 1340 35 0 0 0.2 0.2 {}
T {start-up
current into
the reference
bias line} 1040 240 0 0 0.2 0.2 {}
T {2x the bias
diode, trips
near a third of
I_REF} 700 240 0 0 0.2 0.2 {}
T {off in
power-down} 860 -250 0 0 0.2 0.2 {}
T {weak
pull-up,
about 70 nA} 860 -70 0 0 0.2 0.2 {}
T {holds the
kick off in
power-down} 900 240 0 0 0.2 0.2 {}
T {0.3x: about 0.06
uA into the PTAT
op-amp's bias
diode} 1740 230 0 0 0.2 0.2 {}
T {blocks the PTAT
bias line in
power-down} 1740 35 0 0 0.2 0.2 {}
T {start-up
current into
the PTAT bias
line} 1440 240 0 0 0.2 0.2 {}
