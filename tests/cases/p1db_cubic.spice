* Known-answer fixture for benches/p1db.spice: a memoryless compressive cubic.
* Run by tests/test_p1db.py with tests/cases/known.toml (the rig as it is).
*
* IN:   a noiseless 20 mS (VCCS) to VSS, so v(IN) at 1 GHz is the EMF x Z/Rs, with Z from IN
*       to VSS through Rs, the 20 mS, RP and the choke: |Z/Rs| = 0.49857.
* Y = 5 u - 60 u^3, u = v(IN); OUTP = 1.2 + Y/2, OUTN = 1.2 - Y/2.  BLD = 1.2 V.
*
* Hand answer. For u = U cos(wt) the fundamental of Y is (5 - 45 U^2) U, with no other term
* at 1 GHz, and U^2 = 0.4 P |Z/Rs|^2 for an available power P (mW). The gain from the source,
* 2|Y1|/EMF = 10 |Z/Rs| (1 - 0.89487 P), is linear in P, so the deck's interpolation is exact.
*   gain_ss_db   at -50 dBm: 20log(10 x 0.49857 x (1 - 0.89487e-5)) = 13.9545 dB
*                (0.00008 dB under the true small-signal 13.9546 dB)
*   check        at -40 dBm the gain is 0.0007 dB lower, inside 0.02 dB
*   p1db_dbm     1 - 0.89487 P = 10^(-1/20) (1 - 0.89487e-5):
*                P = 0.121599 mW = -9.1530 dBm (between the -10 and -9 dBm levels)
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 60*v(in)*v(in)*v(in)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
