v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_pd: post-distortion device at X and its bias leg} -320 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=X sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=NP sim_pinnumber=2}
C {devices/iopin.sym} -120 -220 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {devices/iopin.sym} -120 -180 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPA
L=0.5
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l3 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -120 0 0 {name=MAR
L=0.16
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l5 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l6 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -120 0 0 {name=RA
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l9 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 400 -90 0 1 {name=l10 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -240 0 0 {name=CA
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l12 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l13 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -120 0 0 {name=MA
L=0.16
W=96
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l15 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {M_PA: one M_PD finger (80 um, L 0.5) off NP, so the
leg carries a fixed share of I_REF, 25 uA} 180 -360 0 0 0.3 0.3 {}
T {M_AR: half of M_A, diode-connected. X sits lower than
NA (0.31-0.38 V against 0.53-0.62 V), so M_A carries
about 1.6 times the leg's current, 34 to 44 uA} 180 -60 0 0 0.3 0.3 {}
T {R_A: about 19 kohm from NA to M_A's gate. With C_A
the corner is near 8 MHz, under the band} 320 -30 0 0 0.3 0.3 {}
T {C_A: about 1 pF from X to M_A's gate, 16 times M_A's
gate capacitance. Bottom plate on X} 600 -330 0 0 0.3 0.3 {}
T {M_A: M_CS's 6 um finger at L 0.16, sixteen of them, so
40 uA sits near weak inversion (gm/Id 19 to 29 /V).
Its gate follows X, so the cubic current it draws
from X offsets that of M_CS's stack.
Biased at a fixed current: a3 = I/(6 (n U_T)^3) is then
3.6 times larger at -40 C than at 85 C, and M_CS's
share of IM3 is largest cold and least at ss_hot,
where the outputs' own IM3 takes over} 1080 -220 0 0 0.3 0.3 {}
