* Known-answer fixture for benches/iip2.spice: a smaller fixed tone in the 1.1 GHz bin,
* still inside the floor window, so the floor slope and margin are the 1.1 GHz side's.
* Run by tests/test_iip2.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u + 20 u^2 - 1 uV sin(2 pi 1.1 GHz t), u = v(IN);  OUTP - OUTN = Y.
*
* Hand answer: the tone's phasor (+j 1 uV) adds to 20 u1 u2 and raises the 1.1 GHz IM2 at
* the floor level by 0.12 dB:
*   IIP2 -2.016 and -2.014 dBm at -40 dBm, -2.016 and -2.012 dBm at -46 dBm;
*   im2_slope = 2.000, floor_slope = 1.988, floor_margin_db = 19.878, iip2_dbm = -2.016.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) + 20*v(in)*v(in) - 1e-6*sin(2*pi*1.1e9*time)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
