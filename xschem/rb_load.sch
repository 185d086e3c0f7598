v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_load: the three equal loads R_L, six segments for one common centroid} -320 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -120 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -120 -260 0 0 {name=p2 lab=OUTP sim_pinnumber=2}
C {devices/iopin.sym} -120 -220 0 0 {name=p3 lab=OUTN sim_pinnumber=3}
C {devices/iopin.sym} -120 -180 0 0 {name=p4 lab=BLD sim_pinnumber=4}
C {devices/iopin.sym} -120 -140 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -100 0 0 {name=RLP1
L=5.675
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -100 0 0 {name=RLP2
L=5.675
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -100 0 0 {name=RLN1
L=5.675
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 -100 0 0 {name=RLN2
L=5.675
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 -100 0 0 {name=RLB1
L=5.675
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l14 sig_type=std_logic lab=BLD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 -100 0 0 {name=RLB2
L=5.675
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l17 sig_type=std_logic lab=BLD}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {R_L: two segments each, about 390 ohm. Shorter than NF alone
would ask, so that at ss_hot (R_L highest, VDD lowest) the outputs
keep room over the cascodes for IIP3. VSS: the body terminal} 100 0 0 0 0.3 0.3 {}
