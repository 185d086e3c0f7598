* rb_pd with M_PA at 64 um, a fixture for scripts/pd_sweep.py
.subckt rb_pd X NP VDD VSS
*.PININFO X:B NP:I VDD:B VSS:B
XMPA NA NP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAR NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.16 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRA GA NA VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XCA GA X sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMA X GA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.16 W=64 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
