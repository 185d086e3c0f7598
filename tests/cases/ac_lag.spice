* Known-answer fixture for benches/ac.spice: ideal elements in place of the core.
* Run by tests/test_benches.py with tests/cases/known_load.toml and the rig's mixer inputs
* replaced by tests/cases/mixer_cv.spice, C(V) = 100 fF (1 + V / 2.5 V).
*
* IN:   a noiseless 20 mS (VCCS) to VSS, and 10 mA of DC pushed into IN. IN's DC level is
*       then 10 mA over Rs (SRC at 0 V), 20 mS, 8.86 kohm and the choke's DCR in parallel:
*       DCR 2 ohm: 18.515 mV;  0.5 ohm: 4.902 mV;  4 ohm: 34.469 mV.
* OUTP = 1.2 + 4 v(IN) + 50 v(IN)^2: small-signal gain A = 4 + 100 V_IN,dc, so the choke's
*       DCR moves it: A = 5.8515 (2 ohm), 4.4902 (0.5 ohm), 7.4469 (4 ohm).
* OUTN = 1.25 - 2 v(LAG), LAG = v(IN) through 1 kohm and 23.386 fF (pole fp = 6.8055 GHz,
*       so atan(f/fp) = 10 deg at 1.2 GHz).
* BLD  = OUTN + 7 mV.   GCS = 0.25 v(IN).   IREF held at 0.9 V.
* X    = -1.5 v(IN).   GCG = 0.6 v(X), so A = 1.5 and beta = 0.6.
* Supply: RP = V(VDD) - 1.8 (0 at the operating point); OUTP gains 0.5 RP through a
*       600 MHz high pass (1 kohm, 265.26 fF), OUTN gains 0.2 RP, flat.
* Each of OUTP, OUTN and BLD is driven through 1 mohm and carries a capacitor of its own:
*       40 fF, 10 fF and 25 fF. The 1 mohm moves no gain or phase by more than 1e-4 deg (its
*       pole with 200 fF lies near 800 THz) and lets the ac deck's 1 A test current read
*       each node's capacitance: the fixture's own plus the mixer stand-in at the node's V.
*
* Hand answers (deck figure: value, why):
*   vout_dc          1.29120 V   1.2 + 4 x 18.515m + 50 x 18.515m^2
*   voutn_dc         1.21297 V   1.25 - 2 x 18.515m
*   bld_outn_mv      +7
*   vout_diff_mv     78.23       1000 (1.29120 - 1.21297)
*   viref_margin_v   0.9         1.8 - 0.9
*   gain_db          17.840 dB   least of 20log|A + 2/(1 + jf/fp)|, at 1.2 GHz
*   phase_error_deg  10.000      OUTP/OUTN = -(A/2)(1 + jf/fp): arg = -180 + atan(f/fp),
*                                so 180 - |arg| = atan(f/fp), largest at 1.2 GHz
*   imbalance_db     9.458 dB    20log(A/2) + 20log|1 + jf/fp|, largest at 1.2 GHz
*                                (20log(5.8515/2) = 9.3247, + 0.1330)
*   s11_db           -21.500 dB  Zin = 50 || 8.86k || (2 + j 2 pi f 470n), worst at 0.1 GHz
*   c_load_ff        148.519     100 (1 + 1.21297/2.5): the spare copy at V(OUTN)
*   c_outp_ff        191.648     40 + 100 (1 + 1.29120/2.5)
*   c_outn_ff        158.519     10 + 100 (1 + 1.21297/2.5)
*   c_bld_ff         173.799     25 + 100 (1 + 1.21997/2.5)
*   c_outp_outn_ff   33.129      OUTP the larger
*   alpha            0.25
*   a_x              1.5
*   beta             0.6
*   imbalance_dcr0p5_db  7.158 dB,  imbalance_dcr4_db  11.552 dB (A above at 0.5 and 4 ohm)
*   supply_diff_db   -10.969 dB  |0.5 jf/fc / (1 + jf/fc) - 0.2|, largest at 1.2 GHz
*   supply_cm_db     -10.000 dB  |0.5 jf/fc / (1 + jf/fc) + 0.2| / 2, largest at 1.2 GHz
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
IIN  vss in 10m
BOP  op vss V = 1.2 + 4*v(in) + 50*v(in)*v(in) + 0.5*v(rph)
ROP  op outp 1m
COP  outp vss 40f
ELA  la vss in vss 1
RLA  la lag 1k
CLA  lag vss 23.386f
EON  on n2 lag vss -2
VON  n2 n4 1.25
ERN  n4 vss rp vss 0.2
RON  on outn 1m
CON  outn vss 10f
EBL  bl n3 outn vss 1
VBL  n3 vss 7m
RBL  bl bld 1m
CBL  bld vss 25f
EGC  gcs vss in vss 0.25
EXX  x vss in vss -1.5
EGG  gcg vss x vss 0.6
VIR  iref vss 0.9
BRP  rp vss V = v(vdd) - 1.8
CRH  rp rph 265.26f
RRH  rph vss 1k
.ends rajah_balun
