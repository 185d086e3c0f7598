* Known-answer fixture for benches/twotone.spice: a floor that cancels part of the high
* side's IM3 at the floor level, so the floor is not shown and iip3_dbm must not be
* printed, while the slope between the two measuring levels stays inside 3 +/- 0.3.
* Run by tests/test_benches.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u - 200 u^3 + 5e-9 sin(2 pi 1.2 GHz t), u = v(IN);  OUTP - OUTN = Y.  BLD = 1.2 V.
* The injected tone stands for a numerical floor in the 1.2 GHz IM3 bin: a fixed
* amplitude, so it weighs most at the floor level.
*
* Hand answer: as in twotone_floor_high.spice with +5 nV: the high side's IM3 at the
* floor level falls by 2.70 dB, so
*   iip3_upper_dbm = -4.750, iip3_lower_dbm = -4.747, im3_slope = 3.011,
*   floor_slope = 3.262, and neither floor_margin_db nor iip3_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 200*v(in)*v(in)*v(in) + 5e-9*sin(2*pi*1.2e9*time)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
