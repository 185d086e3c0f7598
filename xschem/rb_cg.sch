v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_cg: common-gate input stage} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=GCG sim_pinnumber=2}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=GCAS sim_pinnumber=3}
C {devices/opin.sym} -120 -180 0 0 {name=p4 lab=OUTP sim_pinnumber=4}
C {devices/opin.sym} -120 -140 0 0 {name=p5 lab=DCG sim_pinnumber=5}
C {devices/iopin.sym} -120 -100 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MCGC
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l2 sig_type=std_logic lab=GCAS}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l3 sig_type=std_logic lab=DCG}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -40 0 0 {name=MCG
L=0.15
W=115.2
nf=32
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=CD
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l9 sig_type=std_logic lab=DCG}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {M_CGC: the same device as M_L and M_B in rb_cs (low-Vt,
L 0.25), so OUTP, OUTN and BLD carry equal drain capacitance} 480 -250 0 0 0.3 0.3 {}
T {M_CG: source on IN, (gm + gmb) = 1/Rs = 20 mS.
32 fingers of 3.6 um at 51 uA each, low-Vt like M_CS.
L 0.15, one step shorter than M_CS: the current that
each input device loses into its own drain conductance
then tracks over process and temperature, since
M_CS's drain sees two cascodes and M_CG's one.
Denser than M_CS: I_CG = I_CS/2} 480 -60 0 0 0.3 0.3 {}
T {C_D: 50 fF on DCG, so that DCG's pole (1/gm of M_CGC)
matches X's, which carries M_CS's wide drain} 780 -140 0 0 0.3 0.3 {}
