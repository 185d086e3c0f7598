* Known-answer fixture for gm_CG/g_L' in benches/headroom.spice: XML drives OUTN through a
* plain 1 kohm from VDD, so the deck's R_L = (V(VDD) - V(OUTN))/I_D(M_L) must come out at
* 1 kohm exactly. Run by tests/test_benches.py with tests/cases/headroom_known.toml, whose
* probe (tests/cases/headroom_probe.spice) reads gm, gmbs, gds and Id of XMCG and XML.
*
* IN:   a noiseless 20 mS (VCCS) to VSS, as in the other headroom fixtures.
* OUTP = 1.2 V, BLD = 1.25 V, X = 0.5 V: ideal sources.
* The five devices, nfet_01v8_lvt, bodies at VSS:
*   XMCG  W 10 L 0.15, D = DCG = IN + 0.8,  G = IN + 0.7,  S = IN
*   XMCGC W 1 L 0.5,   D = OUTP,  G = DCG + 0.7,  S = DCG
*   XMCS  W 1 L 0.5,   D = X,  G = 0.6 V,  S = VSS
*   XML   W 2 L 0.15,  D = OUTN,  G = 1.5 V,  S = X; OUTN from VDD through RL, 1 kohm
*   XMB   W 1 L 0.5,   D = BLD,  G = 1.1 V,  S = X
* XMCG and XML differ in size and bias, and XMB carries another current than XML, so the
* deck reading the wrong device shows in the ratio or in R_L. At tt the probe read
* I_D(XML) 234.2 uA (OUTN 0.234 V under VDD), gm 0.9311, gmbs 0.0630 and gds 0.0741 mS for
* XML, and gm 2.3111 mS for XMCG.
*
* Hand answers: R_L = 1000 ohm; g_L' = (gm + gmbs + gds)_ML / (1 + gds_ML x 1 kohm) and
* gm_CG/g_L' = gm_MCG / g_L', from the probe's figures: 1.0682/1.0741 = 0.9945 mS and
* 2.324. Without the (1 + gds R_L) the ratio would be 7 % lower.
.subckt fx_cg IN GCG GCGC OUTP DCG VSS
XMCG  DCG  GCG  IN  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2
XMCGC OUTP GCGC DCG VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
.ends fx_cg

.subckt fx_cs GCS GL GB OUTN BLD X VSS
XMCS X    GCS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
XML  OUTN GL  X   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XMB  BLD  GB  X   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
.ends fx_cs

.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
VOP  outp vss 1.2
RL   vdd outn 1k
VBL  bld vss 1.25
VX   x vss 0.5
EDC  dcg n4 in vss 1
VDC  n4 vss 0.8
EGG  gcg n5 in vss 1
VGG  n5 vss 0.7
EGC  gcgc n6 dcg vss 1
VGC  n6 vss 0.7
VGS  gcs vss 0.6
VGL  gl vss 1.5
VGB  gb vss 1.1
VIR  iref vss 0
xcg  in gcg gcgc outp dcg vss fx_cg
xcs  gcs gl gb outn bld x vss fx_cs
.ends rajah_balun
