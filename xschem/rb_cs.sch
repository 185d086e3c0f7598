v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_cs: common-source stage with a split cascode} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=GCS sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=GCAS sim_pinnumber=2}
C {devices/opin.sym} -120 -220 0 0 {name=p3 lab=OUTN sim_pinnumber=3}
C {devices/opin.sym} -120 -180 0 0 {name=p4 lab=BLD sim_pinnumber=4}
C {devices/opin.sym} -120 -140 0 0 {name=p5 lab=X sim_pinnumber=5}
C {devices/iopin.sym} -120 -100 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=ML
L=0.25
W=32
nf=4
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
C {devices/lab_pin.sym} 320 -230 0 1 {name=l1 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=MB
L=0.25
W=32
nf=4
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
C {devices/lab_pin.sym} 720 -230 0 1 {name=l5 sig_type=std_logic lab=BLD}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l6 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 0 {name=MCS
L=0.16
W=450
nf=75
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
C {devices/lab_pin.sym} 520 -70 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l10 sig_type=std_logic lab=GCS}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M_L, M_B: identical, split M_CS's current half to OUTN
and half to BLD. Low-Vt, L 0.25, W 32: little flicker, little
capacitance on X, and a low Vdsat that leaves the outputs
room at ss_hot. Half of each one's channel noise reaches
OUTN, so they stay narrow (gm about 8 mS)} 860 -260 0 0 0.3 0.3 {}
T {M_CS: alpha gm_CS / 2 = (gm + gmb)_CG. 75 fingers of 6 um,
low-Vt for its flicker noise, biased from VBS at 6.9 uA/um,
trimmed so that OUTN sits at OUTP's level (its Vds is higher
than its replica's). L 0.16, one step longer than M_CG, so
that its drain conductance against M_L and M_B tracks
M_CG's against M_CGC. Wider at the same gm loses S11 and
NF at 1.2 GHz through C_in and X} 620 -60 0 0 0.3 0.3 {}
