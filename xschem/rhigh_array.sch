v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} 1400 -100 0 0 {name=p2 lab=BOTTOM}
C {devices/iopin.sym} -300 120 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} -60 0 3 0 {name=RDUMMY1 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 0 3 0 {name=R1 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 200 0 3 0 {name=R2 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 300 0 3 0 {name=R3 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 0 3 0 {name=R4 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 500 0 3 0 {name=R5 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 0 3 0 {name=R6 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 0 3 0 {name=R7 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 800 0 3 0 {name=R8 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 900 0 3 0 {name=R9 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 0 3 0 {name=R10 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1160 0 3 0 {name=RDUMMY2 w=0.5e-6 l=17.12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 150 0 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 250 0 0 0 {name=l2 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 350 0 0 0 {name=l3 sig_type=std_logic lab=n3}
C {devices/lab_wire.sym} 450 0 0 0 {name=l4 sig_type=std_logic lab=n4}
C {devices/lab_wire.sym} 550 0 0 0 {name=l5 sig_type=std_logic lab=n5}
C {devices/lab_wire.sym} 650 0 0 0 {name=l6 sig_type=std_logic lab=n6}
C {devices/lab_wire.sym} 750 0 0 0 {name=l7 sig_type=std_logic lab=n7}
C {devices/lab_wire.sym} 850 0 0 0 {name=l8 sig_type=std_logic lab=n8}
C {devices/lab_wire.sym} 950 0 0 0 {name=l9 sig_type=std_logic lab=n9}
N -300 120 1360 120 {lab=VSS}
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
N 1030 0 1060 0 {lab=BOTTOM}
N 1060 0 1060 -100 {lab=BOTTOM}
N 1060 -100 1400 -100 {lab=BOTTOM}
N 1130 0 1130 120 {lab=VSS}
N 1190 0 1190 120 {lab=VSS}
T {dummy end segment,
tied to VSS} -160 150 0 0 0.2 0.2 {}
T {17.12 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50
C, for f_PTAT / f_REF of 1.37} 70 50 0 0 0.2 0.2 {}
T {dummy end segment,
tied to VSS} 1100 150 0 0 0.2 0.2 {}
