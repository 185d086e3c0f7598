* Known-answer fixture for benches/p1db.spice: a gain that expands by 1.2 dB before it
* compresses. Run by tests/test_p1db.py with tests/cases/known.toml (the rig as it is).
*
* IN:   a noiseless 20 mS (VCCS) to VSS: v(IN) = U cos(wt), U = EMF x 0.49857.
* Y = 5 u + 130 u^3 - 5000 u^5, u = v(IN); OUTP = 1.2 + Y/2, OUTN = 1.2 - Y/2.  BLD = 1.2 V.
*
* Hand answer. The fundamental of Y is (5 + 97.5 U^2 - 3125 U^4) U, so the gain's ratio to
* 5 x 2|Z/Rs| is 1 + 19.5 x - 625 x^2, x = U^2 = 0.099430 P (P in mW).
*   gain_ss_db   at -50 dBm: 13.9547 dB (the check level 0.0015 dB higher, inside 0.02 dB)
* The gain is first 1 dB away from gain_ss_db at -10 dBm, 1.078 dB up, and peaks 1.230 dB
* up at -8 dBm. It is first 1 dB under it at -4 dBm (-2.019 dB, against -0.042 dB at -5).
*   p1db_dbm     -4.458 dBm, the deck's interpolation between -5 and -4 dBm, linear in
*                power. The exact crossing is at -4.409 dBm: the gain's ratio is quadratic
*                in power here, and bends over the 1 dB step.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) + 130*v(in)*v(in)*v(in) - 5000*v(in)*v(in)*v(in)*v(in)*v(in)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
