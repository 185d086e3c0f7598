* Known-answer fixture for benches/tran.spice: the other way
* round from tran_xmb_triode.spice: OUTP lags. Run by tests/test_benches.py with tests/cases/known.toml and
* tests/cases/vdsat_probe.spice.
*
* IN:   a noiseless 20 mS (VCCS) to VSS: v(IN) = 9.9715 mV at 1 GHz on V_IN,dc (probe).
* OUTP = 1.2 + 2 v(LAG), LAG = v(IN) through 1 kohm and 159.15 fF (45 deg at 1 GHz).
* OUTN = 1.25 - 4 v(IN).  BLD = OUTN - 7 mV.
* VDD:  3 mA - 0.05 S x v(IN) drawn to VSS.
* The five devices, nfet_01v8 W 1 L 0.5, bodies at VSS:
*   XMCG  D = DCG = 0.3 V,  G = IN + 0.6,  S = IN            Vds = 0.3 - v(IN)
*   XMCGC D = OUTP,  G = 0.8 V,  S = DCG                     Vds = 0.9 + 2 v(LAG)
*   XMCS  D = X = 0.5 V,  G = 0.6 V,  S = VSS                Vds = 0.5
*   XML   D = OUTN,  G = 1.1 V,  S = X                       Vds = 0.75 - 4 v(IN)
*   XMB   D = BLD,   G = 1.1 V,  S = X                       Vds = 0.743 - 4 v(IN)
* Gates at most 0.6 V above the sources: the probe read Vdsat 0.0536 V (XMCG), 0.042 to
* 0.054 V (the others) and V_IN,dc 0.5 uV at tt.
*
* Hand answers, tran:
*   gain_db      20log|2/(1 + j) + 4| = 20log|5 - j| = 14.1497 dB
*   power_mw     1.8 V x (3 mA - 0.05 V_IN,dc + 100 uA) = 5.580 mW
*   bld_outn_mv  -7
*   vout_dc      1.2 + 2 V_IN,dc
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
ELA  la vss in vss 1
RLA  la lag 1k
CLA  lag vss 159.15f
EOP  outp n1 lag vss 2
VOP  n1 vss 1.2
EON  outn n2 in vss -4
VON  n2 vss 1.25
EBL  bld n3 outn vss 1
VBL  n3 vss -7m
VX   x vss 0.5
VDC  dcg vss 0.3
EGG  gcg n5 in vss 1
VGG  n5 vss 0.6
VGC  gcgc vss 0.8
VGS  gcs vss 0.6
VGL  gl vss 1.1
VGB  gb vss 1.1
BIQ  vdd vss I = 3m - 0.05*v(in)
VIR  iref vss 0
xcg  in gcg gcgc outp dcg vss fx_cg
xcs  gcs gl gb outn bld x vss fx_cs
.ends rajah_balun
