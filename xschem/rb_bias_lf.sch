v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_bias_lf: gate bias, coupling and the local feedback} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=X sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=VBN sim_pinnumber=3}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=VBC sim_pinnumber=4}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=VBS sim_pinnumber=5}
C {devices/opin.sym} -120 -100 0 0 {name=p6 lab=GCF sim_pinnumber=6}
C {devices/opin.sym} -120 -60 0 0 {name=p7 lab=GCG sim_pinnumber=7}
C {devices/opin.sym} -120 -20 0 0 {name=p8 lab=GCS sim_pinnumber=8}
C {devices/opin.sym} -120 20 0 0 {name=p9 lab=GCAS sim_pinnumber=9}
C {devices/iopin.sym} -120 60 0 0 {name=p10 lab=VSS sim_pinnumber=10}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 0 0 {name=RB
L=43
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l14 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 40 0 0 {name=CF
model=cap_mim_m3_1
W=17
L=17
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 10 0 1 {name=l16 sig_type=std_logic lab=GCF}
C {devices/lab_pin.sym} 100 70 0 1 {name=l17 sig_type=std_logic lab=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 180 0 0 {name=RG
L=0.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 150 0 1 {name=l18 sig_type=std_logic lab=GCF}
C {devices/lab_pin.sym} 100 210 0 1 {name=l19 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 80 180 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 180 0 0 {name=RG2
L=0.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 150 0 1 {name=l31 sig_type=std_logic lab=GCF}
C {devices/lab_pin.sym} 200 210 0 1 {name=l32 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 180 180 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 180 0 0 {name=RG3
L=0.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 150 0 1 {name=l34 sig_type=std_logic lab=GCF}
C {devices/lab_pin.sym} 300 210 0 1 {name=l35 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 280 180 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 180 0 0 {name=RG4
L=0.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 150 0 1 {name=l37 sig_type=std_logic lab=GCF}
C {devices/lab_pin.sym} 400 210 0 1 {name=l38 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 380 180 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -100 0 0 {name=RBS
L=43
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 550 -130 0 1 {name=l21 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 550 -70 0 1 {name=l22 sig_type=std_logic lab=GCS}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 40 0 0 {name=CC
model=cap_mim_m3_1
W=65
L=65
MF=2
spiceprefix=X}
C {devices/lab_pin.sym} 550 10 0 1 {name=l24 sig_type=std_logic lab=GCS}
C {devices/lab_pin.sym} 550 70 0 1 {name=l25 sig_type=std_logic lab=IN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -100 0 0 {name=RBC
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l26 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l27 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 40 0 0 {name=CAS
model=cap_mim_m3_1
W=30
L=30
MF=3
spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 1 {name=l29 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {R_B: VBN to the CG gate, about 40 kohm. With C_F it sets
the loop's high-pass corner near 6 MHz} 0 240 0 0 0.3 0.3 {}
T {C_F: X to the CG gate, 0.6 pF, so beta is about 0.88.
Sets the boost and so the balance.
Top plate on GCF, bottom plate (and its parasitic) on X} 0 300 0 0 0.3 0.3 {}
T {R_G: four segments in parallel, about 20 ohm, in series with
the CG gate. The loop bench injects across it. As short as the
kit allows: with the gate's capacitance it lags beta, and
100 ohm cost 1.7 deg of phase error at 1.2 GHz} 0 360 0 0 0.3 0.3 {}
T {R_BS, C_C, R_BC, C_CAS as in the base macro} 450 110 0 0 0.3 0.3 {}
