* Known-answer fixture for benches/ac.spice, the other order from ac_lag.spice: the worst
* gain, phase and imbalance at 0.1 GHz and the worst S11 at 1.2 GHz, OUTP the smaller.
* Run by tests/test_benches.py with tests/cases/known_load.toml and mixer_cv.spice,
* C(V) = 100 fF (1 + V / 2.5 V).
*
* IN:   a noiseless 20 mS (VCCS) and 1.5 pF to VSS; no DC into IN, so the DCR moves nothing.
* OUTP = 1.2 + 2 v(HP), HP = v(IN) through 4.3728 pF into 1 kohm (high pass, fp =
*       36.397 MHz: lead 90 - atan(f/fp) = 20 deg at 0.1 GHz, 1.74 deg at 1.2 GHz).
* OUTN = 0.9 - 4 v(IN).   BLD = OUTN - 7 mV.   GCS = -0.5 v(IN).   IREF held at 1.4 V.
* X    = 0.5 v(IN).   GCG = -2 v(X), so A = 0.5 and beta = 2 (the other order from ac_lag).
* Supply: RP = V(VDD) - 1.8 (0 at the operating point); OUTP gains 0.3 RP through a
*       600 MHz low pass (1 kohm, 265.26 fF), OUTN gains -0.1 RP, flat.
* OUTP, OUTN and BLD each through 1 mohm, with 10 fF, 40 fF and 25 fF of their own (the
* other order from ac_lag.spice: OUTN the larger).
*
* Hand answers:
*   vout_dc 1.2, voutn_dc 0.9, bld_outn_mv -7, vout_diff_mv +300, viref_margin_v 0.4
*   gain_db          15.271 dB   least 20log|2 H + 4|, H = jf/fp / (1 + jf/fp), at 0.1 GHz
*                    (|H| = sin 70 deg = 0.93969, arg H = 20 deg)
*   phase_error_deg  20.000      OUTP/OUTN = -H/2: arg = 20 - 180, 180 - 160 = 20, at 0.1 GHz
*   imbalance_db     6.5609 dB   |20log(|H|/2)|, largest where |H| is least: 0.1 GHz
*   s11_db           -11.532 dB  Zin = 50 || 1/(j w 1.5p) || 8.86k || choke, at 1.2 GHz
*   c_load_ff        136.0       100 (1 + 0.9/2.5)
*   c_outp_ff        158.0       10 + 100 (1 + 1.2/2.5)
*   c_outn_ff        176.0       40 + 100 (1 + 0.9/2.5)
*   c_bld_ff         160.72      25 + 100 (1 + 0.893/2.5)
*   c_outp_outn_ff   -18.0       OUTN the larger
*   alpha            0.5         |V(GCS)/V(IN)|
*   a_x              0.5         |V(X)/V(IN)|
*   beta             2           |V(GCG)/V(X)|
*   imbalance_dcr0p5_db = imbalance_dcr4_db = imbalance_db
*   supply_diff_db   -8.070 dB   |0.3 / (1 + jf/fc) + 0.1|, largest at 0.1 GHz
*   supply_cm_db     -20.089 dB  |0.3 / (1 + jf/fc) - 0.1| / 2, largest at 0.1 GHz
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
CIN  in vss 1.5p
EHA  ha vss in vss 1
CHP  ha hp 4.3728p
RHP  hp vss 1k
EOP  op n1 hp vss 2
VOP  n1 n4 1.2
ERP  n4 vss rpl vss 0.3
ROP  op outp 1m
COP  outp vss 10f
EON  on n2 in vss -4
VON  n2 n5 0.9
ERN  n5 vss rp vss -0.1
RON  on outn 1m
CON  outn vss 40f
EBL  bl n3 outn vss 1
VBL  n3 vss -7m
RBL  bl bld 1m
CBL  bld vss 25f
EGC  gcs vss in vss -0.5
EXX  x vss in vss 0.5
EGG  gcg vss x vss -2
VIR  iref vss 1.4
BRP  rp vss V = v(vdd) - 1.8
RRL  rp rpl 1k
CRL  rpl vss 265.26f
.ends rajah_balun
