v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MCG
L=0.18
W=144
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MCGC
L=0.5
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {rb_cg: common-gate input stage
M_CG's source is the RF input IN: (gm + gmb)_CG = 1/Rs matches the 50 ohm source.
M_CGC cascodes it onto OUTP (in phase with IN). CG unit: W 12 um as 2 fingers of 6 um,
L 0.18, at 100 uA (the mirror's replica M_R sets that current density).} -320 -520 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=GCG sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=GCAS sim_pinnumber=3}
C {devices/opin.sym} -120 -300 0 0 {name=p4 lab=OUTP sim_pinnumber=4}
C {devices/opin.sym} -120 -260 0 0 {name=p5 lab=DCG sim_pinnumber=5}
C {devices/iopin.sym} -120 -220 0 0 {name=p6 lab=VSS sim_pinnumber=6}
N 420 -230 420 -270 {lab=OUTP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l1 sig_type=std_logic lab=OUTP}
N 380 -200 340 -200 {lab=GCAS}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l2 sig_type=std_logic lab=GCAS}
N 420 -200 550 -200 {lab=VSS}
C {devices/lab_pin.sym} 550 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 420 -170 420 -130 {lab=DCG}
N 420 -130 420 -90 {lab=DCG}
N 420 -130 480 -130 {lab=DCG}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l4 sig_type=std_logic lab=DCG}
N 380 -60 340 -60 {lab=GCG}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l5 sig_type=std_logic lab=GCG}
N 420 -30 420 10 {lab=IN}
C {devices/lab_pin.sym} 420 10 0 1 {name=l6 sig_type=std_logic lab=IN}
N 420 -60 550 -60 {lab=VSS}
C {devices/lab_pin.sym} 550 -60 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {M_CGC: cascode of M_CG: isolates IN from OUTP and raises the resistance at OUTP.
Identical to M_L and M_B in rb_cs (same W, L and fingers), so the three cascode
drains OUTP, OUTN and BLD carry equal capacitance. Sized as M_L (see rb_cs).} 700 -260 0 0 0.3 0.3 {}
T {M_CG: as many CG units as give (gm + gmb)_CG = 1/Rs = 20 mS (input match),
at the replica's current density (100 uA a unit); gmb counts since the
source is IN. Gain from IN to OUTP: (gm + gmb)_CG R_L = R_L / Rs.} 700 -110 0 0 0.3 0.3 {}
