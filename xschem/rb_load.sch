v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -100 2 0 {name=RLP1
L=4.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -100 2 0 {name=RLP2
L=4.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -100 2 0 {name=RLN1
L=4.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 -100 2 0 {name=RLN2
L=4.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 -100 2 0 {name=RLB1
L=4.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 -100 2 0 {name=RLB2
L=4.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
T {rb_load: the three equal loads R_L
Each R_L is two res_high_po_2p85 segments in parallel (six equal segments, placed as
one common centroid). OUTP and OUTN carry the signal; BLD is the bleed return of M_B.
All three equal: M_L and M_B see the same drain voltage and impedance, so the split is even.
VSS: the resistors' body terminal (the substrate under the poly), a port for that alone.} -320 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=OUTP sim_pinnumber=2}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=OUTN sim_pinnumber=3}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=BLD sim_pinnumber=4}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 100 -130 100 -170 {lab=VDD}
N 100 -70 100 -40 {lab=OUTP}
N 100 -40 200 -40 {lab=OUTP}
N 200 -40 300 -40 {lab=OUTP}
N 300 -40 300 -70 {lab=OUTP}
N 200 -40 200 0 {lab=OUTP}
C {devices/lab_pin.sym} 200 0 0 1 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 100 -170 300 -170 {lab=VDD}
N 300 -170 300 -130 {lab=VDD}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 500 -70 500 -40 {lab=OUTN}
N 500 -40 600 -40 {lab=OUTN}
N 600 -40 700 -40 {lab=OUTN}
N 700 -40 700 -70 {lab=OUTN}
N 600 -40 600 0 {lab=OUTN}
C {devices/lab_pin.sym} 600 0 0 1 {name=l5 sig_type=std_logic lab=OUTN}
N 300 -170 500 -170 {lab=VDD}
N 500 -170 500 -130 {lab=VDD}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 500 -170 700 -170 {lab=VDD}
N 700 -170 700 -130 {lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 900 -70 900 -40 {lab=BLD}
N 900 -40 1000 -40 {lab=BLD}
N 1000 -40 1100 -40 {lab=BLD}
N 1100 -40 1100 -70 {lab=BLD}
N 1000 -40 1000 0 {lab=BLD}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=BLD}
N 700 -170 900 -170 {lab=VDD}
N 900 -170 900 -130 {lab=VDD}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 900 -170 1100 -170 {lab=VDD}
N 1100 -170 1100 -130 {lab=VDD}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {R_L: sets the gain, 2 R_L / Rs from IN to OUTP - OUTN, and with the output node's capacitance
(cascode drain, wiring, mixer input) the output pole. Two segments each so that the six
can be placed as one common centroid (e.g. ABCCBA).} 100 60 0 0 0.3 0.3 {}
