v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 2 0 {name=RBG
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -100 2 0 {name=RBS
L=86
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -100 2 0 {name=RBC
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=CC
model=cap_mim_m3_1
W=55
L=55
MF=2
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CG
model=cap_mim_m3_1
W=30
L=30
MF=6
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CAS
model=cap_mim_m3_1
W=30
L=30
MF=3
spiceprefix=X}
T {rb_bias: gate bias and coupling
res_high_po gate resistors from the mirror's VBN and VBC; C_c (MIM) couples IN to the
CS gate; the CG gate and the cascode gates are bypassed to VSS.} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=VBN sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=VBC sim_pinnumber=3}
C {devices/opin.sym} -120 -300 0 0 {name=p4 lab=GCG sim_pinnumber=4}
C {devices/opin.sym} -120 -260 0 0 {name=p5 lab=GCS sim_pinnumber=5}
C {devices/opin.sym} -120 -220 0 0 {name=p6 lab=GCAS sim_pinnumber=6}
C {devices/iopin.sym} -120 -180 0 0 {name=p7 lab=VSS sim_pinnumber=7}
N 100 -130 100 -170 {lab=VBN}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 100 -70 100 -50 {lab=GCG}
N 100 -50 100 -30 {lab=GCG}
N 100 -50 160 -50 {lab=GCG}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=GCG}
N 100 30 100 70 {lab=VSS}
C {devices/lab_pin.sym} 100 70 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 550 -130 550 -170 {lab=VBN}
C {devices/lab_pin.sym} 550 -170 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 550 -70 550 -50 {lab=GCS}
N 550 -50 550 -30 {lab=GCS}
N 550 -50 610 -50 {lab=GCS}
C {devices/lab_pin.sym} 610 -50 0 1 {name=l7 sig_type=std_logic lab=GCS}
N 550 30 550 70 {lab=IN}
C {devices/lab_pin.sym} 550 70 0 1 {name=l8 sig_type=std_logic lab=IN}
N 1000 -130 1000 -170 {lab=VBC}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l9 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1000 -70 1000 -50 {lab=GCAS}
N 1000 -50 1000 -30 {lab=GCAS}
N 1000 -50 1060 -50 {lab=GCAS}
C {devices/lab_pin.sym} 1060 -50 0 1 {name=l11 sig_type=std_logic lab=GCAS}
N 1000 30 1000 70 {lab=VSS}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {R_BG: feeds VBN to the CG gate;
with C_G a low-pass far below
the band on the mirror's noise.

C_G: >= 10 pF bypass: holds the
CG gate at AC ground in band.} 0 110 0 0 0.3 0.3 {}
T {R_BS: large: its noise at GCS adds
to F - 1 below 0.05 at 0.1 GHz when
R_BS (C_c + C_in,CS)^2 >= 1e-18 ohm F^2.

C_c: >= 10 C_in,CS, so that alpha =
C_c/(C_c + C_in,CS) stays above 0.9.
MIM top plate (first pin) on GCS,
bottom plate and its parasitic on IN.} 450 110 0 0 0.3 0.3 {}
T {R_BC: feeds VBC to the cascode gates;
with C_CAS it filters that line.

C_CAS: bypass of GCAS: the three
cascodes' gates at AC ground.} 900 110 0 0 0.3 0.3 {}
