* Known-answer fixture for benches/twotone.spice: the mirror image of
* twotone_floor_high.spice, so floor_slope and floor_margin_db are the low side's.
* Run by tests/test_benches.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u - 200 u^3 - 7e-10 sin(2 pi 0.9 GHz t), u = v(IN);  OUTP - OUTN = Y.  BLD = 1.2 V.
* The injected tone stands for a numerical floor in the 0.9 GHz IM3 bin: a fixed
* amplitude, so it weighs most at the floor level.
*
* Hand answer as in twotone_floor_high.spice, with the sides swapped:
*   iip3_upper_dbm = -4.751, iip3_lower_dbm = iip3_dbm = -4.753, im3_slope = 2.9985,
*   floor_slope = 2.969 (low side), floor_margin_db = 29.69 (low side).
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 200*v(in)*v(in)*v(in) - 7e-10*sin(2*pi*0.9e9*time)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
