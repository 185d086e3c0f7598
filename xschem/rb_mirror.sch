v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -210 2 0 {name=RM
L=7.6
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -210 2 0 {name=RF
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MRC
L=0.5
W=2.67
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MR
L=0.18
W=12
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
T {rb_mirror: wide-swing cascode bias from IREF
M_R is a replica of one CG unit and M_RC of the CG cascode: VBN biases the input
devices' gates (M_CG, M_CS through rb_bias), VBC the cascode gates (GCAS).
VBC - VBN = I_REF R_M. VDD: a port of the cell, no device on it yet.} -320 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {devices/opin.sym} -120 -300 0 0 {name=p2 lab=VBN sim_pinnumber=2}
C {devices/opin.sym} -120 -260 0 0 {name=p3 lab=VBC sim_pinnumber=3}
C {devices/iopin.sym} -120 -220 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} -120 -180 0 0 {name=p5 lab=VSS sim_pinnumber=5}
N 420 -240 420 -280 {lab=IREF}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 420 -180 420 -165 {lab=VBN}
N 420 -165 420 -150 {lab=VBN}
N 420 -165 480 -165 {lab=VBN}
C {devices/lab_pin.sym} 480 -165 0 1 {name=l3 sig_type=std_logic lab=VBN}
N 380 -120 340 -120 {lab=IREF}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l4 sig_type=std_logic lab=IREF}
N 420 -120 550 -120 {lab=VSS}
C {devices/lab_pin.sym} 550 -120 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 420 -90 420 -60 {lab=NR}
N 420 -60 420 -30 {lab=NR}
N 420 -60 480 -60 {lab=NR}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l6 sig_type=std_logic lab=NR}
N 380 0 340 0 {lab=VBN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=VBN}
N 420 30 420 70 {lab=VSS}
C {devices/lab_pin.sym} 420 70 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 420 0 550 0 {lab=VSS}
C {devices/lab_pin.sym} 550 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 160 -240 160 -280 {lab=IREF}
C {devices/lab_pin.sym} 160 -280 0 1 {name=l10 sig_type=std_logic lab=IREF}
N 160 -180 160 -140 {lab=VBC}
C {devices/lab_pin.sym} 160 -140 0 1 {name=l11 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 180 -210 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {R_M: carries I_REF from the IREF node (M_RC's gate) to VBN (M_RC's drain,
M_R's gate): I_REF R_M sets VBC - VBN, the cascode gates' bias above the input
devices' gate bias, and so the Vds of M_R and M_CG (VBC less a cascode's Vgs).} 700 -300 0 0 0.3 0.3 {}
T {M_RC: cascode replica, L 0.5, W = W_CGC / (CG units), at M_CGC's current density, so NR
sits near DCG and M_R copies M_CG at about the same Vds.} 700 -160 0 0 0.3 0.3 {}
T {M_R: one CG unit, the replica: I_REF through it sets the current density of
M_CG and M_CS (gates on VBN through rb_bias).} 700 -40 0 0 0.3 0.3 {}
T {R_F: carries no DC current; isolates
the IREF node from the cascode-bias
line and its bypass (C_CAS in rb_bias).} -60 -130 0 0 0.3 0.3 {}
