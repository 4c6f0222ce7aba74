v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} 2000 -100 0 0 {name=p2 lab=BOTTOM}
C {devices/iopin.sym} -300 120 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -60 0 3 0 {name=RDUMMY1 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 0 3 0 {name=R1 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 0 3 0 {name=R2 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 0 3 0 {name=R3 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 0 3 0 {name=R4 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 0 3 0 {name=R5 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 3 0 {name=R6 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 0 3 0 {name=R7 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 0 3 0 {name=R8 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 0 3 0 {name=R9 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 0 3 0 {name=R10 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 0 3 0 {name=R11 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 0 3 0 {name=R12 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 0 3 0 {name=R13 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 0 3 0 {name=R14 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 0 3 0 {name=R15 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 0 3 0 {name=R16 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 0 3 0 {name=RDUMMY2 w=0.5e-6 l=92.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 150 0 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 250 0 0 0 {name=l2 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 350 0 0 0 {name=l3 sig_type=std_logic lab=n3}
C {devices/lab_wire.sym} 450 0 0 0 {name=l4 sig_type=std_logic lab=n4}
C {devices/lab_wire.sym} 550 0 0 0 {name=l5 sig_type=std_logic lab=n5}
C {devices/lab_wire.sym} 650 0 0 0 {name=l6 sig_type=std_logic lab=n6}
C {devices/lab_wire.sym} 750 0 0 0 {name=l7 sig_type=std_logic lab=n7}
C {devices/lab_wire.sym} 850 0 0 0 {name=l8 sig_type=std_logic lab=n8}
C {devices/lab_wire.sym} 950 0 0 0 {name=l9 sig_type=std_logic lab=n9}
C {devices/lab_wire.sym} 1050 0 0 0 {name=l10 sig_type=std_logic lab=n10}
C {devices/lab_wire.sym} 1150 0 0 0 {name=l11 sig_type=std_logic lab=n11}
C {devices/lab_wire.sym} 1250 0 0 0 {name=l12 sig_type=std_logic lab=n12}
C {devices/lab_wire.sym} 1350 0 0 0 {name=l13 sig_type=std_logic lab=n13}
C {devices/lab_wire.sym} 1450 0 0 0 {name=l14 sig_type=std_logic lab=n14}
C {devices/lab_wire.sym} 1550 0 0 0 {name=l15 sig_type=std_logic lab=n15}
N -300 120 -90 120 {lab=VSS}
N -90 120 -30 120 {lab=VSS}
N -30 120 1730 120 {lab=VSS}
N 1730 120 1790 120 {lab=VSS}
N -90 0 -90 120 {lab=VSS}
N -30 0 -30 120 {lab=VSS}
N -300 -100 70 -100 {lab=TOP}
N 70 -100 70 0 {lab=TOP}
N 130 0 170 0 {lab=n1}
N 230 0 270 0 {lab=n2}
N 330 0 370 0 {lab=n3}
N 430 0 470 0 {lab=n4}
N 530 0 570 0 {lab=n5}
N 630 0 670 0 {lab=n6}
N 730 0 770 0 {lab=n7}
N 830 0 870 0 {lab=n8}
N 930 0 970 0 {lab=n9}
N 1030 0 1070 0 {lab=n10}
N 1130 0 1170 0 {lab=n11}
N 1230 0 1270 0 {lab=n12}
N 1330 0 1370 0 {lab=n13}
N 1430 0 1470 0 {lab=n14}
N 1530 0 1570 0 {lab=n15}
N 1630 0 1660 0 {lab=BOTTOM}
N 1660 0 1660 -100 {lab=BOTTOM}
N 1660 -100 2000 -100 {lab=BOTTOM}
N 1730 0 1730 120 {lab=VSS}
N 1790 0 1790 120 {lab=VSS}
T {dummy end segment,
tied to VSS} -160 150 0 0 0.2 0.2 {}
T {92.1 um by 0.5 um, 184 squares a unit,
16 in series for 2947 squares: 0.51 uA
from the fingered element's 0.39 V at 50 C} 200 -90 0 0 0.2 0.2 {}
T {dummy end segment,
tied to VSS} 1700 150 0 0 0.2 0.2 {}
