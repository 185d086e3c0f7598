v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCS
L=0.18
W=390
nf=65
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=ML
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -150 0 0 {name=MB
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
T {rb_cs: common-source stage with a split cascode
M_CS senses IN through C_c (divider alpha = C_c/(C_c + C_in,CS)); its drain current X
splits equally between M_L (to OUTN) and M_B (to BLD, returned to VDD by a third R_L),
so OUTN sees the same load as OUTP. Balance and noise cancelling: alpha gm_CS/2 = (gm + gmb)_CG.} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=GCS sim_pinnumber=1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=GCAS sim_pinnumber=2}
C {devices/opin.sym} -120 -300 0 0 {name=p3 lab=OUTN sim_pinnumber=3}
C {devices/opin.sym} -120 -260 0 0 {name=p4 lab=BLD sim_pinnumber=4}
C {devices/opin.sym} -120 -220 0 0 {name=p5 lab=X sim_pinnumber=5}
C {devices/iopin.sym} -120 -180 0 0 {name=p6 lab=VSS sim_pinnumber=6}
N 320 -180 320 -220 {lab=OUTN}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l1 sig_type=std_logic lab=OUTN}
N 280 -150 240 -150 {lab=GCAS}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l2 sig_type=std_logic lab=GCAS}
N 320 -150 450 -150 {lab=VSS}
C {devices/lab_pin.sym} 450 -150 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 800 -180 800 -220 {lab=BLD}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l4 sig_type=std_logic lab=BLD}
N 760 -150 720 -150 {lab=GCAS}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l5 sig_type=std_logic lab=GCAS}
N 800 -150 930 -150 {lab=VSS}
C {devices/lab_pin.sym} 930 -150 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 320 -120 320 -80 {lab=X}
N 320 -80 420 -80 {lab=X}
N 420 -80 800 -80 {lab=X}
N 800 -80 800 -120 {lab=X}
N 420 -80 420 -55 {lab=X}
N 420 -55 420 -30 {lab=X}
N 420 -55 460 -55 {lab=X}
C {devices/lab_pin.sym} 460 -55 0 1 {name=l7 sig_type=std_logic lab=X}
N 380 0 340 0 {lab=GCS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=GCS}
N 420 30 420 70 {lab=VSS}
C {devices/lab_pin.sym} 420 70 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 420 0 550 0 {lab=VSS}
C {devices/lab_pin.sym} 550 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {M_L, M_B: identical cascodes, gates on GCAS, sources on X: they split M_CS's
current equally, half to OUTN and half to BLD. Same W, L and fingers as M_CGC
in rb_cg, so the three cascode drains carry equal capacitance.
L 0.5 and narrow: low gm (about 5 mS) since about half of each one's channel
noise reaches OUTN, and long L since its flicker noise falls as 1/L^2; the
Vdsat that costs (about 0.4 V) still fits under OUTN at ss_hot.} 1060 -240 0 0 0.3 0.3 {}
T {M_CS: W_CS = 2 (1 + eta) / alpha CG units (eta = gmb/gm of M_CG, alpha the
C_c divider), so that alpha gm_CS / 2 = (gm + gmb)_CG; at the CG units' current
density its current scales with W. The 2: only half its current (M_L's share)
reaches OUTN. Fingers of 6 um at L 0.18, as the CG unit's: L 0.18, not 0.15,
cuts its flicker noise at 0.1 GHz (about 1/L^2) for 1.4x its gate capacitance.} 1060 -40 0 0 0.3 0.3 {}
