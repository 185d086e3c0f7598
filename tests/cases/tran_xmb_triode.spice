* Known-answer fixture for benches/tran.spice: M_B in triode.
* Run by tests/test_benches.py with tests/cases/known.toml (the rig as it is), together
* with tests/cases/vdsat_probe.spice for each device's Vds and Vdsat at the operating point.
*
* IN:   a noiseless 20 mS (VCCS) to VSS. The -30 dBm tone's EMF is 20 mV, so v(IN) has
*       20 mV x |Z|/Rs = 9.9715 mV at 1 GHz (Z: IN to VSS with Rs, 20 mS, RP and the
*       choke), on a DC level V_IN,dc of a few uV set by XMCG's drain current (the probe
*       reads it).
* OUTP = 1.2 + 4 v(IN).  OUTN = 1.25 - 2 v(LAG), LAG = v(IN) through 1 kohm and 91.888 fF
*       (30 deg at 1 GHz).  BLD = OUTN + 7 mV.
* VDD:  5 mA + 0.1 S x v(IN) drawn to VSS: the AC part averages out over whole periods.
* The five devices, nfet_01v8 W 1 L 0.5, bodies at VSS, all their nodes held by ideal
* sources, so their currents move nothing but IN's DC level (XMCG):
*   XMCG  D = DCG = IN + 0.8,  G = IN + 0.7,  S = IN         Vds = 0.8
*   XMCGC D = OUTP,  G = DCG + 0.7,  S = DCG                 Vds = 0.4 + 3 v(IN)
*   XMCS  D = X = 1.0 V,  G = 0.7 V,  S = VSS                Vds = 1.0
*   XML   D = OUTN,  G = 1.5 V,  S = X                       Vds = 0.25 - 2 v(LAG)
*   XMB   D = BLD,   G = 2.5 V,  S = X                       Vds = 0.257 - 2 v(LAG)
* XMB's gate is 1.5 V above its source, so its Vdsat exceeds its Vds: the probe read
* Vdsat 0.4547 V (XMB), 0.045 to 0.093 V (the others) and V_IN,dc 3.5 uV at tt. The
* devices see their Vds inside the default source and drain resistances (nrd = nrs = 1),
* 8.7 mV below the nets' for XMB.
*
* Hand answers, tran:
*   gain_db      20log|4 + 2/(1 + j tan 30)| = 20log|5.5 - j0.8660| = 14.9136 dB
*   power_mw     1.8 V x (5 mA + 0.1 V_IN,dc + 100 uA of IREF) = 9.180 mW
*   bld_outn_mv  +7
*   vout_dc      1.2 + 4 V_IN,dc
.subckt fx_cg IN GCG GCGC OUTP DCG VSS
XMCG  DCG  GCG  IN  VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMCGC OUTP GCGC DCG VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends fx_cg

.subckt fx_cs GCS GL GB OUTN BLD X VSS
XMCS X    GCS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XML  OUTN GL  X   VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XMB  BLD  GB  X   VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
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
BIQ  vdd vss I = 5m + 0.1*v(in)
VIR  iref vss 0
xcg  in gcg gcgc outp dcg vss fx_cg
xcs  gcs gl gb outn bld x vss fx_cs
.ends rajah_balun
