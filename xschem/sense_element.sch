v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 200 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 760 0 0 0 {name=p3 lab=OUT}
C {devices/nmos4.sym} 200 -80 0 0 {name=MTOP model=sg13_lv_nmos spiceprefix=X w=4u l=1.7u m=4 extra="ad=1.36p as=1.36p pd=8.68u ps=8.68u"}
C {devices/nmos4.sym} 200 80 0 0 {name=MDIODE model=sg13_hv_nmos spiceprefix=X w=2u l=1u m=2 extra="ad=0.68p as=0.68p pd=4.68u ps=4.68u"}
C {sg13g2_pr/cap_cmim.sym} 440 80 0 0 {name=CHOLD model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -80 2 0 {name=l1 sig_type=std_logic lab=VSS}
N -100 -200 220 -200 {lab=VDD}
N 220 -200 220 -110 {lab=VDD}
N 220 -80 260 -80 {lab=VSS}
N 220 -50 220 0 {lab=OUT}
N 220 0 220 50 {lab=OUT}
N 180 -80 140 -80 {lab=OUT}
N 140 -80 140 0 {lab=OUT}
N 140 0 140 80 {lab=OUT}
N 140 80 180 80 {lab=OUT}
N 140 0 220 0 {lab=OUT}
N 220 0 440 0 {lab=OUT}
N 440 0 760 0 {lab=OUT}
N 440 0 440 50 {lab=OUT}
N 220 80 260 80 {lab=VSS}
N 260 80 260 200 {lab=VSS}
N 220 110 220 200 {lab=VSS}
N -100 200 220 200 {lab=VSS}
N 220 200 260 200 {lab=VSS}
N 260 200 440 200 {lab=VSS}
N 440 110 440 200 {lab=VSS}
T {four fingers of 4/1.7u, as drawn:
L from the length sweep
of the fingered device,
where I_REF is flat} 20 -150 0 0 0.2 0.2 {}
T {two fingers of 2/1u,
as drawn, set V_E near
0.39 V at about 2 nA} 20 110 0 0 0.2 0.2 {}
T {2 pF holds V_E
against the op-amp
enable kick} 540 40 0 0 0.2 0.2 {}
