* Known-answer fixture for benches/twotone.spice: a seventh-order term that bends the IM3
* slope between the two measuring levels but has died out at the floor level, so the
* slope gate alone must hold iip3_dbm back.
* Run by tests/test_benches.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* W = v(IN) through the 1.0 GHz resonator of twotone_quintic_f1.spice.
* Y = 5 u - 200 u^3 - 6e11 w^7, u = v(IN), w = v(W);  OUTP - OUTN = Y.  BLD = 1.2 V.
*
* Hand answer: each bin of w^7 is the multinomial sum of its terms (tests/test_benches.py,
* power_bin). Its share of the IM3 goes as the level squared twice over, so over the 6 dB
* step the slope is 3.436 on the low side and 2.765 on the high side, while from the
* lower to the floor level it is 3.015 and 2.988 (inside the floor window):
*   iip3_upper_dbm = -6.136, iip3_lower_dbm = -4.824, im3_slope = 3.436,
*   floor_slope = 3.015, floor_margin_db = 29.876, and no iip3_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
EWA  wa vss in vss 1
RW   wa w 50
LW   w vss 0.79577n
CW   w vss 31.831p
BY   y vss V = 5*v(in) - 200*v(in)*v(in)*v(in) - 6e11*v(w)*v(w)*v(w)*v(w)*v(w)*v(w)*v(w)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
