v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=BOTTOM}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RDUMMY1 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {dummy end segment, tied to VSS} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=n1}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=n2}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R3 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=n3}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R4 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=n4}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R5 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=n5}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R6 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l13 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 0 290 0 0 {name=l14 sig_type=std_logic lab=n6}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 260 0 0 {name=R7 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l15 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 300 290 0 0 {name=l16 sig_type=std_logic lab=n7}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 260 0 0 {name=R8 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l17 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 600 290 0 0 {name=l18 sig_type=std_logic lab=n8}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=R9 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l19 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 900 290 0 0 {name=l20 sig_type=std_logic lab=n9}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 260 0 0 {name=R10 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l21 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l22 sig_type=std_logic lab=BOTTOM}
T {18.6 um by 0.5 um, 10 in series: I_PTAT is 1.43 I_REF at 50 C, for f_PTAT / f_REF of 1.37} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 260 0 0 {name=RDUMMY2 w=0.5e-6 l=18.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {dummy end segment, tied to VSS} 1440 320 0 0 0.2 0.2 {}
