* Known-answer fixture for benches/headroom.spice: M_B in triode, so the headroom is
* negative and set by XMB, the last of the five signal-path devices. The circuit of
* tran_xmb_triode.spice with nfet_01v8_lvt devices, which the deck's reading of gm_CG/g_L'
* needs. Run by tests/test_benches.py with tests/cases/headroom_known.toml, whose probe
* (tests/cases/headroom_probe.spice) gives each device's Vds and Vdsat at the operating point.
*
* IN:   a noiseless 20 mS (VCCS) to VSS. The -30 dBm tone's EMF is 20 mV, so v(IN) has
*       20 mV x |Z|/Rs = 9.9715 mV at 1 GHz (Z: IN to VSS with Rs, 20 mS, RP and the
*       choke), on a DC level V_IN,dc set by XMCG's drain current (the probe reads it).
* OUTP = 1.2 + 4 v(IN).  OUTN = 1.25 - 2 v(LAG), LAG = v(IN) through 1 kohm and 91.888 fF
*       (30 deg at 1 GHz).  BLD = OUTN + 7 mV.
* The five devices, nfet_01v8_lvt W 1 L 0.5, bodies at VSS, all their nodes held by ideal
* sources, so their currents move nothing but IN's DC level (XMCG):
*   XMCG  D = DCG = IN + 0.8,  G = IN + 0.7,  S = IN         Vds = 0.8
*   XMCGC D = OUTP,  G = DCG + 0.7,  S = DCG                 Vds = 0.4 + 3 v(IN)
*   XMCS  D = X = 1.0 V,  G = 0.7 V,  S = VSS                Vds = 1.0
*   XML   D = OUTN,  G = 1.5 V,  S = X                       Vds = 0.25 - 2 v(LAG)
*   XMB   D = BLD,   G = 2.5 V,  S = X                       Vds = 0.257 - 2 v(LAG)
* XMB's gate is 1.5 V above its source, so its Vdsat exceeds its Vds: the probe read Vdsat
* 0.5541 V against Vds 0.2456 V for XMB (8.7 mV below the nets', inside nrd = nrs = 1) and
* V_IN,dc 16 uV at tt.
*
* Headroom (mV): each device's Vds - Vdsat from the probe; over the tone, less the fall of
* the nets' Vds, for XMB 2 x 9.9715 mV x cos 30 = 17.27 mV: -308.5 and -325.8 mV, the
* least of the five. OUTN is an ideal source here, so the deck's R_L and gm_CG/g_L' are printed
* but hold no hand answer (tests/cases/headroom_balance.spice has them).
.subckt fx_cg IN GCG GCGC OUTP DCG VSS
XMCG  DCG  GCG  IN  VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
XMCGC OUTP GCGC DCG VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
.ends fx_cg

.subckt fx_cs GCS GL GB OUTN BLD X VSS
XMCS X    GCS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
XML  OUTN GL  X   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
XMB  BLD  GB  X   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
.ends fx_cs

.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
EOP  outp n1 in vss 4
VOP  n1 vss 1.2
ELA  la vss in vss 1
RLA  la lag 1k
CLA  lag vss 91.888f
EON  outn n2 lag vss -2
VON  n2 vss 1.25
EBL  bld n3 outn vss 1
VBL  n3 vss 7m
VX   x vss 1.0
EDC  dcg n4 in vss 1
VDC  n4 vss 0.8
EGG  gcg n5 in vss 1
VGG  n5 vss 0.7
EGC  gcgc n6 dcg vss 1
VGC  n6 vss 0.7
VGS  gcs vss 0.7
VGL  gl vss 1.5
VGB  gb vss 2.5
VIR  iref vss 0
xcg  in gcg gcgc outp dcg vss fx_cg
xcs  gcs gl gb outn bld x vss fx_cs
.ends rajah_balun
