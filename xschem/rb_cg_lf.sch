v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_cg_lf: boosted common-gate input stage} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=GCG sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=GCAS sim_pinnumber=3}
C {devices/opin.sym} -120 -180 0 0 {name=p4 lab=OUTP sim_pinnumber=4}
C {devices/opin.sym} -120 -140 0 0 {name=p5 lab=DCG sim_pinnumber=5}
C {devices/iopin.sym} -120 -100 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MCGC
L=0.15
W=16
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l2 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l3 sig_type=std_logic lab=DCG}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -40 0 0 {name=MCG
L=0.15
W=36
nf=10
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
C {devices/lab_pin.sym} 420 -70 0 1 {name=l5 sig_type=std_logic lab=DCG}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l6 sig_type=std_logic lab=GCG}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=MDUM
L=0.25
W=38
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
C {devices/lab_pin.sym} 420 90 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 120 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M_CGC: short, with no capacitor on DCG, so DCG's pole sits
well above X's. Four 4 um fingers: narrower lets M_CG's
drain conductance take signal current and skews the balance} 480 -250 0 0 0.3 0.3 {}
T {M_CG: gm (1 + A beta) + gmb = alpha gm_CS / 2 with A beta
near 2, so ten of the base's 32 fingers (3.6 um, L 0.15)
at its density, 47 uA each} 480 -60 0 0 0.3 0.3 {}
T {M_DUM: off, drain on OUTP. Returns the drain capacitance that
the narrow M_CGC takes off OUTP against M_L on OUTN, so
C(OUTP) - C(OUTN) stays within 5 fF at every corner} 480 100 0 0 0.3 0.3 {}
