* Known-answer fixture for benches/iip2.spice: a fixed tone in the 0.1 GHz bin that weighs
* most at the floor level, so the floor is not shown and iip2_dbm must not be printed,
* while the slope between the two measuring levels stays inside 2 +/- 0.2.
* Run by tests/test_iip2.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u + 20 u^2 + 3 uV sin(2 pi 0.1 GHz t), u = v(IN);  OUTP - OUTN = Y.
* The injected tone stands for a numerical floor in the 0.1 GHz bin.
*
* Hand answer: the tone's phasor (-j 3 uV) adds to 20 u1* u2, so the 0.1 GHz IM2 at the
* floor level rises by 1.35 dB:
*   IIP2 -2.017 and -2.015 dBm at -40 dBm, -2.033 and -2.015 dBm at -46 dBm;
*   im2_slope = 1.997, floor_slope = 1.867, and neither floor_margin_db nor iip2_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) + 20*v(in)*v(in) + 3e-6*sin(2*pi*0.1e9*time)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
