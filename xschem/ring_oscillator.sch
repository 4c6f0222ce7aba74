v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring oscillator} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ENABLE}
C {ipin.sym} -200 120 0 0 {name=p4 lab=VH}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VL}
C {opin.sym} -200 200 0 0 {name=p6 lab=OUT}
C {pmos4.sym} 200 0 0 0 {name=M_EN_P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 180 0 2 0 {name=l1 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum: drives three small gates} 140 50 0 0 0.2 0.2 {}
C {nmos4.sym} 600 0 0 0 {name=M_EN_N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 580 0 2 0 {name=l5 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 620 -30 0 0 {name=l6 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum: drives three small gates} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C_VH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 1000 30 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {MIM, about 2 pF: holds VH_RING against the edge kicks, which the diode rectifies into a shift of the gate current. No gate on this node leaks into it} 940 50 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 0 0 0 {name=M_COPY_P model=sg13_lv_pmos spiceprefix=X w=8u l=1u m=1 extra="ad=2.72p as=2.72p pd=16.68u ps=16.68u"}
C {lab_pin.sym} 1380 0 2 0 {name=l13 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1420 30 0 0 {name=l14 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 1420 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {I/2 copy of the 16u/1u master, same L; off with VH at VDD} 1340 50 0 0 0.2 0.2 {}
C {nmos4.sym} 1800 0 0 0 {name=M_DIODE_N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {lab_pin.sym} 1780 0 2 0 {name=l17 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 1820 -30 0 0 {name=l18 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 1820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {the gates are 4 times this diode, so they carry twice the channel current} 1740 50 0 0 0.2 0.2 {}
C {nmos4.sym} 200 220 0 0 {name=M_COPY_N model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {lab_pin.sym} 180 220 2 0 {name=l25 sig_type=std_logic lab=VL}
C {lab_pin.sym} 220 190 0 0 {name=l26 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 220 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {I/2 copy of the 1u/1u V_L diode at I/4, same L; off with VL at VSS} 140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=C_VL model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 190 0 0 {name=l29 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 600 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {MIM, about 2 pF: holds VL_RING, as the VH_RING cap} 540 270 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 220 0 0 {name=M_DIODE_P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ad=0.17p as=0.17p pd=1.68u ps=1.68u"}
C {lab_pin.sym} 980 220 2 0 {name=l33 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 1020 250 0 0 {name=l34 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 1020 190 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 220 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {the gates are 4 times this diode, so they carry twice the channel current} 940 270 0 0 0.2 0.2 {}
C {pmos4.sym} 1800 220 0 0 {name=M_NAND_PA model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 1780 220 2 0 {name=l41 sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 1820 250 0 0 {name=l42 sig_type=std_logic lab=STAGE_0}
C {lab_pin.sym} 1820 190 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {minimum: a wider gate only adds crowbar} 1740 270 0 0 0.2 0.2 {}
C {pmos4.sym} 2200 220 0 0 {name=M_NAND_PB model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 2180 220 2 0 {name=l45 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 2220 250 0 0 {name=l46 sig_type=std_logic lab=STAGE_0}
C {lab_pin.sym} 2220 190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {minimum: holds STAGE_0 high when stopped} 2140 270 0 0 0.2 0.2 {}
C {nmos4.sym} 200 440 0 0 {name=M_NAND_NA model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 180 440 2 0 {name=l49 sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 220 410 0 0 {name=l50 sig_type=std_logic lab=STAGE_0}
C {lab_pin.sym} 220 470 0 0 {name=l51 sig_type=std_logic lab=NAND_MID}
C {lab_pin.sym} 220 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {minimum: a wider gate only adds crowbar} 140 490 0 0 0.2 0.2 {}
C {nmos4.sym} 600 440 0 0 {name=M_NAND_NB model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 580 440 2 0 {name=l53 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 620 410 0 0 {name=l54 sig_type=std_logic lab=NAND_MID}
C {lab_pin.sym} 620 470 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {minimum, short: blocks the stage when stopped} 540 490 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 440 0 0 {name=M_GATE_0P model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {lab_pin.sym} 980 440 2 0 {name=l57 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 1020 470 0 0 {name=l58 sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 1020 410 0 0 {name=l59 sig_type=std_logic lab=STAGE_0}
C {lab_pin.sym} 1020 440 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {twice the channel current, charges NODE_1, sets f} 940 490 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 440 0 0 {name=M_GATE_0N model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {lab_pin.sym} 1380 440 2 0 {name=l61 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 1420 410 0 0 {name=l62 sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 1420 470 0 0 {name=l63 sig_type=std_logic lab=STAGE_0}
C {lab_pin.sym} 1420 440 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {twice the channel current, discharges NODE_1, sets f} 1340 490 0 0 0.2 0.2 {}
C {pmos4.sym} 1800 440 0 0 {name=M_INV_1P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 1780 440 2 0 {name=l65 sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 1820 470 0 0 {name=l66 sig_type=std_logic lab=STAGE_1}
C {lab_pin.sym} 1820 410 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 440 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {minimum: a wider gate only adds crowbar} 1740 490 0 0 0.2 0.2 {}
C {nmos4.sym} 2200 440 0 0 {name=M_INV_1N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 2180 440 2 0 {name=l69 sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 2220 410 0 0 {name=l70 sig_type=std_logic lab=STAGE_1}
C {lab_pin.sym} 2220 470 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum: a wider gate only adds crowbar} 2140 490 0 0 0.2 0.2 {}
C {pmos4.sym} 200 660 0 0 {name=M_GATE_1P model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {lab_pin.sym} 180 660 2 0 {name=l73 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 220 690 0 0 {name=l74 sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 220 630 0 0 {name=l75 sig_type=std_logic lab=STAGE_1}
C {lab_pin.sym} 220 660 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {same as the first transmission gate} 140 710 0 0 0.2 0.2 {}
C {nmos4.sym} 600 660 0 0 {name=M_GATE_1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {lab_pin.sym} 580 660 2 0 {name=l77 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 620 630 0 0 {name=l78 sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 620 690 0 0 {name=l79 sig_type=std_logic lab=STAGE_1}
C {lab_pin.sym} 620 660 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {same as the first transmission gate} 540 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 660 0 0 {name=M_INV_2P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 980 660 2 0 {name=l81 sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 1020 690 0 0 {name=l82 sig_type=std_logic lab=STAGE_2}
C {lab_pin.sym} 1020 630 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 660 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {minimum: a wider gate only adds crowbar} 940 710 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 660 0 0 {name=M_INV_2N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 1380 660 2 0 {name=l85 sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 1420 630 0 0 {name=l86 sig_type=std_logic lab=STAGE_2}
C {lab_pin.sym} 1420 690 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 660 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {minimum: a wider gate only adds crowbar} 1340 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1800 660 0 0 {name=M_GATE_2P model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {lab_pin.sym} 1780 660 2 0 {name=l89 sig_type=std_logic lab=VH_RING}
C {lab_pin.sym} 1820 690 0 0 {name=l90 sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 1820 630 0 0 {name=l91 sig_type=std_logic lab=STAGE_2}
C {lab_pin.sym} 1820 660 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {same as the first transmission gate} 1740 710 0 0 0.2 0.2 {}
C {nmos4.sym} 2200 660 0 0 {name=M_GATE_2N model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {lab_pin.sym} 2180 660 2 0 {name=l93 sig_type=std_logic lab=VL_RING}
C {lab_pin.sym} 2220 630 0 0 {name=l94 sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 2220 690 0 0 {name=l95 sig_type=std_logic lab=STAGE_2}
C {lab_pin.sym} 2220 660 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {same as the first transmission gate} 2140 710 0 0 0.2 0.2 {}
C {pmos4.sym} 200 880 0 0 {name=M_STOP_0 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 180 880 2 0 {name=l97 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 220 910 0 0 {name=l98 sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 220 850 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 880 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {minimum: pulls NODE_0 high when stopped} 140 930 0 0 0.2 0.2 {}
C {pmos4.sym} 600 880 0 0 {name=M_STOP_1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 580 880 2 0 {name=l101 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 620 910 0 0 {name=l102 sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 620 850 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 880 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {minimum: pulls NODE_1 high when stopped} 540 930 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 880 0 0 {name=M_STOP_2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 980 880 2 0 {name=l105 sig_type=std_logic lab=ENABLE_B}
C {lab_pin.sym} 1020 850 0 0 {name=l106 sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 1020 910 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 880 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {minimum: pulls NODE_2 low when stopped} 940 930 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 880 0 0 {name=M_BUF_1P model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 1380 880 2 0 {name=l109 sig_type=std_logic lab=STAGE_1}
C {lab_pin.sym} 1420 910 0 0 {name=l110 sig_type=std_logic lab=BUFFER_MID}
C {lab_pin.sym} 1420 850 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 880 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {minimum: STAGE_1 edges are fast} 1340 930 0 0 0.2 0.2 {}
C {nmos4.sym} 1800 880 0 0 {name=M_BUF_1N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 1780 880 2 0 {name=l113 sig_type=std_logic lab=STAGE_1}
C {lab_pin.sym} 1820 850 0 0 {name=l114 sig_type=std_logic lab=BUFFER_MID}
C {lab_pin.sym} 1820 910 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 880 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {minimum: STAGE_1 edges are fast} 1740 930 0 0 0.2 0.2 {}
C {pmos4.sym} 2200 880 0 0 {name=M_BUF_2P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u m=1 extra="ad=0.102p as=0.102p pd=1.28u ps=1.28u"}
C {lab_pin.sym} 2180 880 2 0 {name=l117 sig_type=std_logic lab=BUFFER_MID}
C {lab_pin.sym} 2220 910 0 0 {name=l118 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2220 850 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 880 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {drives a buf_1 input, about 2 fF} 2140 930 0 0 0.2 0.2 {}
C {nmos4.sym} 200 1100 0 0 {name=M_BUF_2N model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u m=1 extra="ad=0.051p as=0.051p pd=0.98u ps=0.98u"}
C {lab_pin.sym} 180 1100 2 0 {name=l121 sig_type=std_logic lab=BUFFER_MID}
C {lab_pin.sym} 220 1070 0 0 {name=l122 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 1130 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {drives a buf_1 input, about 2 fF} 140 1150 0 0 0.2 0.2 {}
C {nmos4.sym} 200 1320 0 0 {name=M_NODE_0N model=sg13_lv_nmos spiceprefix=X w=0.7u l=0.7u m=1 extra="ad=0.238p as=0.238p pd=2.08u ps=2.08u"}
C {lab_pin.sym} 180 1320 2 0 {name=lc0nmosg sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 220 1290 0 0 {name=lc0nmosd sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1350 0 0 {name=lc0nmoss sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1320 0 0 {name=lc0nmosb sig_type=std_logic lab=VSS}
T {MOS cap to VSS: sets the node charge, so f follows I / (3 C V_DD)} 140 1370 0 0 0.2 0.2 {}
C {pmos4.sym} 600 1320 0 0 {name=M_NODE_0P model=sg13_lv_pmos spiceprefix=X w=0.7u l=0.7u m=1 extra="ad=0.238p as=0.238p pd=2.08u ps=2.08u"}
C {lab_pin.sym} 580 1320 2 0 {name=lc0pmosg sig_type=std_logic lab=NODE_0}
C {lab_pin.sym} 620 1290 0 0 {name=lc0pmosd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1350 0 0 {name=lc0pmoss sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1320 0 0 {name=lc0pmosb sig_type=std_logic lab=VDD}
T {MOS cap to VDD: sets the node charge, so f follows I / (3 C V_DD)} 540 1370 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 1320 0 0 {name=M_NODE_1N model=sg13_lv_nmos spiceprefix=X w=0.7u l=0.7u m=1 extra="ad=0.238p as=0.238p pd=2.08u ps=2.08u"}
C {lab_pin.sym} 980 1320 2 0 {name=lc1nmosg sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 1020 1290 0 0 {name=lc1nmosd sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1350 0 0 {name=lc1nmoss sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1320 0 0 {name=lc1nmosb sig_type=std_logic lab=VSS}
T {MOS cap to VSS: sets the node charge, so f follows I / (3 C V_DD)} 940 1370 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 1320 0 0 {name=M_NODE_1P model=sg13_lv_pmos spiceprefix=X w=0.7u l=0.7u m=1 extra="ad=0.238p as=0.238p pd=2.08u ps=2.08u"}
C {lab_pin.sym} 1380 1320 2 0 {name=lc1pmosg sig_type=std_logic lab=NODE_1}
C {lab_pin.sym} 1420 1290 0 0 {name=lc1pmosd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1350 0 0 {name=lc1pmoss sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1320 0 0 {name=lc1pmosb sig_type=std_logic lab=VDD}
T {MOS cap to VDD: sets the node charge, so f follows I / (3 C V_DD)} 1340 1370 0 0 0.2 0.2 {}
C {nmos4.sym} 1800 1320 0 0 {name=M_NODE_2N model=sg13_lv_nmos spiceprefix=X w=0.7u l=0.7u m=1 extra="ad=0.238p as=0.238p pd=2.08u ps=2.08u"}
C {lab_pin.sym} 1780 1320 2 0 {name=lc2nmosg sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 1820 1290 0 0 {name=lc2nmosd sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1350 0 0 {name=lc2nmoss sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1320 0 0 {name=lc2nmosb sig_type=std_logic lab=VSS}
T {MOS cap to VSS: sets the node charge, so f follows I / (3 C V_DD)} 1740 1370 0 0 0.2 0.2 {}
C {pmos4.sym} 2200 1320 0 0 {name=M_NODE_2P model=sg13_lv_pmos spiceprefix=X w=0.7u l=0.7u m=1 extra="ad=0.238p as=0.238p pd=2.08u ps=2.08u"}
C {lab_pin.sym} 2180 1320 2 0 {name=lc2pmosg sig_type=std_logic lab=NODE_2}
C {lab_pin.sym} 2220 1290 0 0 {name=lc2pmosd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1350 0 0 {name=lc2pmoss sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1320 0 0 {name=lc2pmosb sig_type=std_logic lab=VDD}
T {MOS cap to VDD: sets the node charge, so f follows I / (3 C V_DD)} 2140 1370 0 0 0.2 0.2 {}
