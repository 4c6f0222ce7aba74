v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=BOTTOM}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDUMMY1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {dummy end segment, tied to VSS} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=n1}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=n2}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R3 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=n3}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=n4}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R5 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=n5}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R6 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l13 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 0 290 0 0 {name=l14 sig_type=std_logic lab=n6}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R7 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l15 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 300 290 0 0 {name=l16 sig_type=std_logic lab=n7}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=R8 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l17 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 600 290 0 0 {name=l18 sig_type=std_logic lab=n8}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R9 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l19 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 900 290 0 0 {name=l20 sig_type=std_logic lab=n9}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R10 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l21 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l22 sig_type=std_logic lab=n10}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R11 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l23 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l24 sig_type=std_logic lab=n11}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 1440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R12 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l25 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 0 550 0 0 {name=l26 sig_type=std_logic lab=n12}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R13 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l27 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 300 550 0 0 {name=l28 sig_type=std_logic lab=n13}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R14 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l29 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 600 550 0 0 {name=l30 sig_type=std_logic lab=n14}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R15 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l31 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 900 550 0 0 {name=l32 sig_type=std_logic lab=n15}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R16 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l33 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l34 sig_type=std_logic lab=BOTTOM}
T {100 um by 0.5 um, 200 squares a unit, 16 in series for 3200} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=RDUMMY2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {dummy end segment, tied to VSS} 1440 580 0 0 0.2 0.2 {}
