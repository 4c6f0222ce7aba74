v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring oscillator} -400 -460 0 0 0.6 0.6 {}
C {iopin.sym} -400 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p3 lab=ENABLE}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VH}
C {ipin.sym} -400 180 0 0 {name=p5 lab=VL}
C {opin.sym} 3370 0 0 0 {name=p6 lab=OUT}
C {pmos4.sym} 680 -90 0 0 {name=M_EN_P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 680 90 0 0 {name=M_EN_N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {sg13g2_pr/cap_cmim.sym} 460 -180 2 0 {name=C_VH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {pmos4.sym} 0 -180 0 0 {name=M_COPY_P model=sg13_lv_pmos spiceprefix=X w=2u l=1u m=4 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {nmos4.sym} 0 180 0 0 {name=M_DIODE_N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {nmos4.sym} 300 180 0 0 {name=M_COPY_N model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {sg13g2_pr/cap_cmim.sym} 160 180 0 0 {name=C_VL model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {pmos4.sym} 300 -180 0 0 {name=M_DIODE_P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {pmos4.sym} 1300 -180 0 0 {name=M_NAND_PA model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {pmos4.sym} 1540 -180 0 0 {name=M_NAND_PB model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 1300 -60 0 0 {name=M_NAND_NA model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 1300 60 0 0 {name=M_NAND_NB model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {pmos4.sym} 1700 -80 3 1 {name=M_GATE_0P model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {nmos4.sym} 1700 80 1 1 {name=M_GATE_0N model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {pmos4.sym} 2100 -90 0 0 {name=M_INV_1P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 2100 90 0 0 {name=M_INV_1N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {pmos4.sym} 2250 -80 3 1 {name=M_GATE_1P model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {nmos4.sym} 2250 80 1 1 {name=M_GATE_1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {pmos4.sym} 2650 -90 0 0 {name=M_INV_2P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 2650 90 0 0 {name=M_INV_2N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {pmos4.sym} 2800 -80 3 1 {name=M_GATE_2P model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {nmos4.sym} 2800 80 1 1 {name=M_GATE_2N model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {pmos4.sym} 1140 -120 0 0 {name=M_STOP_0 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {pmos4.sym} 1960 -120 0 0 {name=M_STOP_1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 2510 120 0 0 {name=M_STOP_2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {pmos4.sym} 3050 -90 0 0 {name=M_BUF_1P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 3050 90 0 0 {name=M_BUF_1N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {pmos4.sym} 3250 -90 0 0 {name=M_BUF_2P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {nmos4.sym} 3250 90 0 0 {name=M_BUF_2N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {nmos4.sym} 1000 60 1 0 {name=M_NODE_0N model=sg13_lv_nmos spiceprefix=X w=0.62u l=0.62u m=1 extra="ad=0.2108p as=0.2108p pd=1.92u ps=1.92u"}
C {pmos4.sym} 1000 -60 3 0 {name=M_NODE_0P model=sg13_lv_pmos spiceprefix=X w=0.62u l=0.62u m=1 extra="ad=0.2108p as=0.2108p pd=1.92u ps=1.92u"}
C {nmos4.sym} 1820 60 1 0 {name=M_NODE_1N model=sg13_lv_nmos spiceprefix=X w=0.62u l=0.62u m=1 extra="ad=0.2108p as=0.2108p pd=1.92u ps=1.92u"}
C {pmos4.sym} 1820 -60 3 0 {name=M_NODE_1P model=sg13_lv_pmos spiceprefix=X w=0.62u l=0.62u m=1 extra="ad=0.2108p as=0.2108p pd=1.92u ps=1.92u"}
C {nmos4.sym} 2370 60 1 0 {name=M_NODE_2N model=sg13_lv_nmos spiceprefix=X w=0.62u l=0.62u m=1 extra="ad=0.2108p as=0.2108p pd=1.92u ps=1.92u"}
C {pmos4.sym} 2370 -60 3 0 {name=M_NODE_2P model=sg13_lv_pmos spiceprefix=X w=0.62u l=0.62u m=1 extra="ad=0.2108p as=0.2108p pd=1.92u ps=1.92u"}
C {lab_pin.sym} -360 0 2 0 {name=l1 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} -360 180 2 0 {name=l2 sig_type=std_logic lab=VL}
C {lab_pin.sym} 600 0 0 0 {name=l3 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 760 0 2 0 {name=l4 sig_type=std_logic lab=ENABLE_B}
C {lab_wire.sym} 370 0 0 0 {name=l5 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 240 180 0 0 {name=l6 sig_type=std_logic lab=VL}
C {lab_wire.sym} 70 0 0 0 {name=l7 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 1520 -180 0 0 {name=l8 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 1280 60 0 0 {name=l9 sig_type=std_logic lab=ENABLE}
C {lab_wire.sym} 1320 0 0 0 {name=l10 sig_type=std_logic lab=NAND_MID}
C {lab_pin.sym} 1700 -120 1 0 {name=l11 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 1700 120 3 0 {name=l12 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 1700 -60 3 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 60 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1620 -120 0 0 {name=l15 sig_type=std_logic lab=STAGE_0}
C {lab_wire.sym} 1880 0 0 0 {name=l16 sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 2250 -120 1 0 {name=l17 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 2250 120 3 0 {name=l18 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 2250 -60 3 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 60 1 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2170 0 0 0 {name=l21 sig_type=std_logic lab=STAGE_1}
C {lab_wire.sym} 2430 0 0 0 {name=l22 sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 2800 -120 1 0 {name=l23 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 2800 120 3 0 {name=l24 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 2800 -60 3 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 60 1 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2720 0 0 0 {name=l27 sig_type=std_logic lab=STAGE_2}
C {lab_wire.sym} 1060 0 0 0 {name=l28 sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 1120 -120 0 0 {name=l29 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 1940 -120 0 0 {name=l30 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 2490 120 0 0 {name=l31 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 2970 0 0 0 {name=l32 sig_type=std_logic lab=STAGE_1}
C {lab_wire.sym} 3130 0 0 0 {name=l33 sig_type=std_logic lab=BUFFER_MID}
N -400 -320 3330 -320 {lab=VDD}
N -400 320 3330 320 {lab=VSS}
N -400 0 -360 0 {lab=ENABLE}
N -400 180 -360 180 {lab=VL}
N 700 -120 700 -320 {lab=VDD}
N 700 -90 720 -90 {lab=VDD}
N 720 -90 720 -320 {lab=VDD}
N 700 120 700 320 {lab=VSS}
N 700 90 720 90 {lab=VSS}
N 720 90 720 320 {lab=VSS}
N 660 -90 640 -90 {lab=ENABLE}
N 640 -90 640 90 {lab=ENABLE}
N 640 90 660 90 {lab=ENABLE}
N 700 -60 700 60 {lab=ENABLE_B}
N 600 0 640 0 {lab=ENABLE}
N 700 0 760 0 {lab=ENABLE_B}
N 460 -210 460 -320 {lab=VDD}
N 460 -150 460 0 {lab=VH_RING}
N 460 0 320 0 {lab=VH_RING}
N 20 -210 20 -320 {lab=VDD}
N 20 -180 40 -180 {lab=VDD}
N 40 -180 40 -320 {lab=VDD}
N -400 -180 -20 -180 {lab=VH}
N 20 210 20 320 {lab=VSS}
N 20 180 40 180 {lab=VSS}
N 40 180 40 320 {lab=VSS}
N 20 -150 20 150 {lab=VL_RING}
N -20 180 -40 180 {lab=VL_RING}
N -40 180 -40 120 {lab=VL_RING}
N -40 120 20 120 {lab=VL_RING}
N 320 210 320 320 {lab=VSS}
N 320 180 340 180 {lab=VSS}
N 340 180 340 320 {lab=VSS}
N 280 180 240 180 {lab=VL}
N 160 210 160 320 {lab=VSS}
N 160 150 160 0 {lab=VL_RING}
N 160 0 20 0 {lab=VL_RING}
N 320 -210 320 -320 {lab=VDD}
N 320 -180 340 -180 {lab=VDD}
N 340 -180 340 -320 {lab=VDD}
N 320 -150 320 150 {lab=VH_RING}
N 280 -180 260 -180 {lab=VH_RING}
N 260 -180 260 -120 {lab=VH_RING}
N 260 -120 320 -120 {lab=VH_RING}
N 1320 -210 1320 -320 {lab=VDD}
N 1320 -180 1340 -180 {lab=VDD}
N 1340 -180 1340 -320 {lab=VDD}
N 1560 -210 1560 -320 {lab=VDD}
N 1560 -180 1580 -180 {lab=VDD}
N 1580 -180 1580 -320 {lab=VDD}
N 1280 -180 1260 -180 {lab=NODE_0}
N 1260 -180 1260 0 {lab=NODE_0}
N 1280 -60 1260 -60 {lab=NODE_0}
N 1320 -150 1320 -90 {lab=STAGE_0}
N 1560 -150 1560 -120 {lab=STAGE_0}
N 1560 -120 1320 -120 {lab=STAGE_0}
N 1320 -60 1340 -60 {lab=VSS}
N 1340 -60 1340 60 {lab=VSS}
N 1320 90 1320 320 {lab=VSS}
N 1320 60 1340 60 {lab=VSS}
N 1340 60 1340 320 {lab=VSS}
N 1320 -30 1320 30 {lab=NAND_MID}
N 1700 -100 1700 -120 {lab=VH_RING}
N 1700 100 1700 120 {lab=VL_RING}
N 1730 60 1730 -60 {lab=NODE_1}
N 1560 -120 1670 -120 {lab=STAGE_0}
N 1670 -120 1670 60 {lab=STAGE_0}
N 1730 0 2060 0 {lab=NODE_1}
N 2120 -120 2120 -320 {lab=VDD}
N 2120 -90 2140 -90 {lab=VDD}
N 2140 -90 2140 -320 {lab=VDD}
N 2120 120 2120 320 {lab=VSS}
N 2120 90 2140 90 {lab=VSS}
N 2140 90 2140 320 {lab=VSS}
N 2080 -90 2060 -90 {lab=NODE_1}
N 2060 -90 2060 90 {lab=NODE_1}
N 2060 90 2080 90 {lab=NODE_1}
N 2120 -60 2120 60 {lab=STAGE_1}
N 2250 -100 2250 -120 {lab=VH_RING}
N 2250 100 2250 120 {lab=VL_RING}
N 2280 60 2280 -60 {lab=NODE_2}
N 2120 0 2220 0 {lab=STAGE_1}
N 2220 -60 2220 60 {lab=STAGE_1}
N 2280 0 2610 0 {lab=NODE_2}
N 2670 -120 2670 -320 {lab=VDD}
N 2670 -90 2690 -90 {lab=VDD}
N 2690 -90 2690 -320 {lab=VDD}
N 2670 120 2670 320 {lab=VSS}
N 2670 90 2690 90 {lab=VSS}
N 2690 90 2690 320 {lab=VSS}
N 2630 -90 2610 -90 {lab=NODE_2}
N 2610 -90 2610 90 {lab=NODE_2}
N 2610 90 2630 90 {lab=NODE_2}
N 2670 -60 2670 60 {lab=STAGE_2}
N 2800 -100 2800 -120 {lab=VH_RING}
N 2800 100 2800 120 {lab=VL_RING}
N 2830 60 2830 -60 {lab=NODE_0}
N 2670 0 2770 0 {lab=STAGE_2}
N 2770 -60 2770 60 {lab=STAGE_2}
N 2830 0 2880 0 {lab=NODE_0}
N 2880 0 2880 400 {lab=NODE_0}
N 2880 400 880 400 {lab=NODE_0}
N 880 400 880 0 {lab=NODE_0}
N 880 0 1260 0 {lab=NODE_0}
N 1160 -150 1160 -320 {lab=VDD}
N 1160 -120 1180 -120 {lab=VDD}
N 1180 -120 1180 -320 {lab=VDD}
N 1160 -90 1160 0 {lab=NODE_0}
N 1980 -150 1980 -320 {lab=VDD}
N 1980 -120 2000 -120 {lab=VDD}
N 2000 -120 2000 -320 {lab=VDD}
N 1980 -90 1980 0 {lab=NODE_1}
N 2530 150 2530 320 {lab=VSS}
N 2530 120 2550 120 {lab=VSS}
N 2550 120 2550 320 {lab=VSS}
N 2530 90 2530 0 {lab=NODE_2}
N 3070 -120 3070 -320 {lab=VDD}
N 3070 -90 3090 -90 {lab=VDD}
N 3090 -90 3090 -320 {lab=VDD}
N 3070 120 3070 320 {lab=VSS}
N 3070 90 3090 90 {lab=VSS}
N 3090 90 3090 320 {lab=VSS}
N 3030 -90 3010 -90 {lab=STAGE_1}
N 3010 -90 3010 90 {lab=STAGE_1}
N 3010 90 3030 90 {lab=STAGE_1}
N 3070 -60 3070 60 {lab=BUFFER_MID}
N 2970 0 3010 0 {lab=STAGE_1}
N 3270 -120 3270 -320 {lab=VDD}
N 3270 -90 3290 -90 {lab=VDD}
N 3290 -90 3290 -320 {lab=VDD}
N 3270 120 3270 320 {lab=VSS}
N 3270 90 3290 90 {lab=VSS}
N 3290 90 3290 320 {lab=VSS}
N 3230 -90 3210 -90 {lab=BUFFER_MID}
N 3210 -90 3210 90 {lab=BUFFER_MID}
N 3210 90 3230 90 {lab=BUFFER_MID}
N 3270 -60 3270 60 {lab=OUT}
N 3070 0 3210 0 {lab=BUFFER_MID}
N 3270 0 3370 0 {lab=OUT}
N 970 -80 1030 -80 {lab=VDD}
N 1000 -80 1000 -320 {lab=VDD}
N 1000 -40 1000 0 {lab=NODE_0}
N 970 80 1030 80 {lab=VSS}
N 1000 80 1000 320 {lab=VSS}
N 1000 40 1000 0 {lab=NODE_0}
N 1790 -80 1850 -80 {lab=VDD}
N 1820 -80 1820 -320 {lab=VDD}
N 1820 -40 1820 0 {lab=NODE_1}
N 1790 80 1850 80 {lab=VSS}
N 1820 80 1820 320 {lab=VSS}
N 1820 40 1820 0 {lab=NODE_1}
N 2340 -80 2400 -80 {lab=VDD}
N 2370 -80 2370 -320 {lab=VDD}
N 2370 -40 2370 0 {lab=NODE_2}
N 2340 80 2400 80 {lab=VSS}
N 2370 80 2370 320 {lab=VSS}
N 2370 40 2370 0 {lab=NODE_2}
T {minimum:
drives three
small gates} 730 -160 0 0 0.2 0.2 {}
T {minimum:
drives three
small gates} 730 120 0 0 0.2 0.2 {}
T {MIM, about 2 pF: holds
VH_RING against the edge
kicks, which the diode
rectifies into a shift
of the gate current. No
gate on this node leaks
into it} 480 -290 0 0 0.2 0.2 {}
T {I/2 copy of the master:
four of its 2u/1u fingers,
since a wide copy of narrow
fingers mirrors 10 % low;
off with VH at VDD} -170 -270 0 0 0.2 0.2 {}
T {the gates are 4 times
this diode, so they
carry twice the channel
current} -170 230 0 0 0.2 0.2 {}
T {I/2 copy of the 1u/1u
V_L diode at I/4, same
L; off with VL at VSS} 360 230 0 0 0.2 0.2 {}
T {MIM, about 2 pF:
holds VL_RING,
as the VH_RING
cap} 180 60 0 0 0.2 0.2 {}
T {the gates
are 4 times
this diode,
so they
carry twice
the channel
current} 350 -110 0 0 0.2 0.2 {}
T {minimum: a
wider gate
only adds
crowbar} 1350 -280 0 0 0.2 0.2 {}
T {minimum:
holds
STAGE_0 high
when stopped} 1570 -280 0 0 0.2 0.2 {}
T {minimum: a
wider gate
only adds
crowbar} 1420 -60 0 0 0.2 0.2 {}
T {minimum,
short:
blocks the
stage when
stopped} 1420 80 0 0 0.2 0.2 {}
T {twice the channel
current, charges
NODE_1, sets f} 1690 -290 0 0 0.2 0.2 {}
T {twice the channel
current,
discharges NODE_1,
sets f} 1725 140 0 0 0.2 0.2 {}
T {minimum: a
wider gate
only adds
crowbar} 2150 -160 0 0 0.2 0.2 {}
T {minimum: a
wider gate
only adds
crowbar} 2150 120 0 0 0.2 0.2 {}
T {same as the first
transmission gate} 2240 -290 0 0 0.2 0.2 {}
T {same as the first
transmission gate} 2275 140 0 0 0.2 0.2 {}
T {minimum: a
wider gate
only adds
crowbar} 2700 -160 0 0 0.2 0.2 {}
T {minimum: a
wider gate
only adds
crowbar} 2700 120 0 0 0.2 0.2 {}
T {same as the first
transmission gate} 2790 -290 0 0 0.2 0.2 {}
T {same as the first
transmission gate} 2825 140 0 0 0.2 0.2 {}
T {minimum: pulls
NODE_0 high
when stopped} 1045 -100 0 0 0.2 0.2 {}
T {minimum: pulls
NODE_1 high
when stopped} 1865 -100 0 0 0.2 0.2 {}
T {minimum: pulls
NODE_2 low
when stopped} 2415 150 0 0 0.2 0.2 {}
T {minimum:
STAGE_1
edges are
fast} 3100 -160 0 0 0.2 0.2 {}
T {minimum:
STAGE_1
edges are
fast} 3100 120 0 0 0.2 0.2 {}
T {drives a
buf_1 input,
about 2 fF} 3300 -160 0 0 0.2 0.2 {}
T {drives a
buf_1 input,
about 2 fF} 3300 120 0 0 0.2 0.2 {}
T {MOS cap to VDD: sets the
node charge, so f
follows I / (3 C V_DD);
0.62 um keeps f_REF near
21 MHz at ff, wcs, 1.32 V} 940 -390 0 0 0.2 0.2 {}
T {MOS cap to VSS: sets the
node charge, so f
follows I / (3 C V_DD);
0.62 um keeps f_REF near
21 MHz at ff, wcs, 1.32 V} 940 330 0 0 0.2 0.2 {}
T {MOS cap to VDD: sets the
node charge, so f
follows I / (3 C V_DD)} 1760 -390 0 0 0.2 0.2 {}
T {MOS cap to VSS: sets the
node charge, so f
follows I / (3 C V_DD)} 1760 330 0 0 0.2 0.2 {}
T {MOS cap to VDD: sets the
node charge, so f
follows I / (3 C V_DD)} 2310 -390 0 0 0.2 0.2 {}
T {MOS cap to VSS: sets the
node charge, so f
follows I / (3 C V_DD)} 2310 330 0 0 0.2 0.2 {}
