* Known-answer fixture for benches/iip2.spice: an eighth-order term behind a high pass bends
* the 1.1 GHz side's IM2 slope between the two measuring levels and has died out at the
* floor level, so only the slope gate holds iip2_dbm back.
* Run by tests/test_iip2.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u + 20 u^2, u = v(IN); Z = 1e15 u^8 through 159.15 fF into 1 kohm (1 GHz high pass);
* OUTP - OUTN = Y + ZF.
*
* Hand answer: u^8 reaches the IM2 bins through its multinomial terms, scaled by the high
* pass (0.1 of it at 0.1 GHz, 0.74 at 1.1 GHz), and adds to 20 u1* u2 and 20 u1 u2. It
* falls 36 dB against the quadratic over each 6 dB, so
*   slopes 2.036 (0.1 GHz) and 2.964 (1.1 GHz): im2_slope = 2.964;
*   floor slopes 2.000 and 2.011: floor_slope = 2.011, floor_margin_db = 20.002;
*   IIP2 -2.237 and -7.911 dBm at -40 dBm, -2.018 and -2.129 dBm at -46 dBm;
* and no iip2_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) + 20*v(in)*v(in)
BU2  u2 vss V = v(in)*v(in)
BZ   z vss V = 1e15*v(u2)*v(u2)*v(u2)*v(u2)
CZ   z zf 159.15f
RZ   zf vss 1k
BS   s vss V = v(y) + v(zf)
EOP  outp n1 s vss 0.5
VOP  n1 vss 1.2
EON  outn n2 s vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
