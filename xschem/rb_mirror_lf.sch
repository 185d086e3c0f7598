v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rb_mirror_lf: replica bias from IREF, own VBN leg} -320 -700 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {devices/opin.sym} -120 -260 0 0 {name=p2 lab=VBN sim_pinnumber=2}
C {devices/opin.sym} -120 -220 0 0 {name=p3 lab=VBC sim_pinnumber=3}
C {devices/opin.sym} -120 -180 0 0 {name=p4 lab=VBS sim_pinnumber=4}
C {devices/opin.sym} -120 -140 0 0 {name=p5 lab=NP sim_pinnumber=5}
C {devices/iopin.sym} -120 -100 0 0 {name=p6 lab=VDD sim_pinnumber=6}
C {devices/iopin.sym} -120 -60 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MRC
L=0.18
W=48
nf=8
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
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l3 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=MR
L=0.18
W=7.2
nf=2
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
C {devices/lab_pin.sym} 120 -190 0 1 {name=l5 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MPD
L=0.5
W=320
nf=4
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
C {devices/lab_pin.sym} 420 -590 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l10 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l11 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MNC
L=0.18
W=48
nf=8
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MN
L=0.18
W=7.2
nf=2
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
C {devices/lab_pin.sym} 420 -190 0 1 {name=l17 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=MPC
L=0.5
W=160
nf=2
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
C {devices/lab_pin.sym} 720 -590 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l22 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l23 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MBC
L=0.25
W=0.93
nf=1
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=l25 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l26 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l27 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MPR
L=0.5
W=320
nf=4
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
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l30 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l31 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MBR
L=0.18
W=48
nf=8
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l33 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l35 sig_type=std_logic lab=NBR}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 850 -160 0 0 {name=RC
L=5.67
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 -190 0 1 {name=l37 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 850 -130 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 -160 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 -160 0 0 {name=RR
L=2.835
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1150 -190 0 1 {name=l68 sig_type=std_logic lab=NBR}
C {devices/lab_pin.sym} 1150 -130 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1130 -160 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MSU
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l40 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l41 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l42 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=MPS
L=0.5
W=2119.2
nf=24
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
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l45 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l46 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MSC
L=0.18
W=288
nf=48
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
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l48 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l49 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l50 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -160 0 0 {name=MS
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
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l52 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l53 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -560 0 0 {name=MPG
L=0.5
W=736
nf=8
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
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -560 0 0 {name=l57 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 -560 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MGC
L=0.18
W=112
nf=16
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l60 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l61 sig_type=std_logic lab=VBR}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l62 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -160 0 0 {name=MG
L=0.15
W=18
nf=5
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
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l64 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {Reference leg. IREF is M_R's gate and the top of
its cascode M_RC, so it sits at a CG finger's Vgs.
M_R and its copy M_N set the level of every leg
but not I_CS/I_CG: both input devices' replicas
hang from the same pfet diode M_PD} -320 -260 0 0 0.3 0.3 {}
T {Copies of M_PD: VBC leg 50 uA, VBR leg 100 uA,
VBS leg 662 uA, VBN leg 235 uA. L 0.5, 80 to
89 um fingers at 0.3 uA/um, so M_PC keeps VBC's
headroom at ss_hot. I_CS/I_CG rests on M_PS
against M_PG and M_S against M_G only} 240 -760 0 0 0.3 0.3 {}
T {VBC = NB + Vgs of M_BC, a replica of M_L at its
density, so X = NB. R_C: NB about 0.33 V at tt,
the most that leaves M_PC saturated at ss_hot
(VBC under VDD - 0.15).
VBR = NBR + Vgs of M_BR, on its own R_R at NB's
level. Behind VBC's filter NB lags a step of I_REF
by 200 ns, and M_G's DIBL at L 0.15 turns a late NG
into VBN overshoot, so VBR stays off that node and
its leg runs at 100 uA to follow VBN within 10 ns.
Cascodes M_RC, M_NC, M_SC, M_GC at M_BR's
2.1 uA/um, so NR, NN, NS and NG all sit at NB} 560 -100 0 0 0.3 0.3 {}
T {M_SU: start-up. Conducts only while IREF is
above VBR by a threshold, which happens only
with every leg dead; then I_REF lifts VBR} 1080 -460 0 0 0.3 0.3 {}
T {VBS leg. M_S: sixteen M_CS fingers at 662 uA,
so M_CS runs at 6.9 uA/um} 1380 -180 0 0 0.3 0.3 {}
T {VBN leg, the LF's own: M_G is five M_CG fingers, half
of M_CG, at its density, under its cascode M_GC. M_GC
is gated from VBR like the other cascodes: a copy of
M_CGC on VBC let VBN overshoot a reference step by
60 % at ff_cold, since VBC lags the step} 1780 -180 0 0 0.3 0.3 {}
