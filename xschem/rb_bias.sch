v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_bias: gate bias and coupling} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=VBN sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=VBC sim_pinnumber=3}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=VBS sim_pinnumber=4}
C {devices/opin.sym} -120 -140 0 0 {name=p5 lab=GCG sim_pinnumber=5}
C {devices/opin.sym} -120 -100 0 0 {name=p6 lab=GCS sim_pinnumber=6}
C {devices/opin.sym} -120 -60 0 0 {name=p7 lab=GCAS sim_pinnumber=7}
C {devices/iopin.sym} -120 -20 0 0 {name=p8 lab=VSS sim_pinnumber=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 0 0 {name=RBG
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l2 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 40 0 0 {name=CG
model=cap_mim_m3_1
W=30
L=30
MF=6
spiceprefix=X}
C {devices/lab_pin.sym} 100 10 0 1 {name=l4 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 100 70 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -100 0 0 {name=RBS
L=43
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 -130 0 1 {name=l6 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 550 -70 0 1 {name=l7 sig_type=std_logic lab=GCS}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 40 0 0 {name=CC
model=cap_mim_m3_1
W=65
L=65
MF=2
spiceprefix=X}
C {devices/lab_pin.sym} 550 10 0 1 {name=l9 sig_type=std_logic lab=GCS}
C {devices/lab_pin.sym} 550 70 0 1 {name=l10 sig_type=std_logic lab=IN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -100 0 0 {name=RBC
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l11 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l12 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 40 0 0 {name=CAS
model=cap_mim_m3_1
W=30
L=30
MF=3
spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 1 {name=l14 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {R_BG, C_G: VBN to the CG gate;
10.9 pF holds it at AC ground} 0 110 0 0 0.3 0.3 {}
T {R_BS: VBS to the CS gate, 44 kohm: R_BS (C_c + C_in,CS)^2
>= 1e-18 ohm F^2 keeps its noise small at 0.1 GHz, and
the bias settles within 5.5 us (87 kohm took 10 us).
C_c: 17 pF, alpha about 0.94. Top plate on GCS,
bottom plate (and its parasitic) on IN} 450 110 0 0 0.3 0.3 {}
T {R_BC, C_CAS: VBC to the
cascode gates, filtered} 900 110 0 0 0.3 0.3 {}
