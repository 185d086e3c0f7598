* Known-answer fixture for benches/iip2.spice: the mirror image of iip2_order8_high.spice,
* an eighth-order term of the other sign behind a 0.2 GHz low pass, which bends the 0.1 GHz
* side's slope. Run by tests/test_iip2.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u + 20 u^2, u = v(IN); Z = -3e14 u^8 through 1 kohm and 795.77 fF (0.2 GHz low
* pass); OUTP - OUTN = Y + ZF.
*
* Hand answer as in iip2_order8_high.spice:
*   slopes 1.416 (0.1 GHz) and 1.984 (1.1 GHz): im2_slope = 1.416;
*   floor slopes 1.995 and 2.000: floor_slope = 1.995, floor_margin_db = 19.950;
*   IIP2 +1.541 and -1.917 dBm at -40 dBm, -1.966 and -2.013 dBm at -46 dBm;
* and no iip2_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) + 20*v(in)*v(in)
BU2  u2 vss V = v(in)*v(in)
BZ   z vss V = -3e14*v(u2)*v(u2)*v(u2)*v(u2)
RZ   z zf 1k
CZ   zf vss 795.77f
BS   s vss V = v(y) + v(zf)
EOP  outp n1 s vss 0.5
VOP  n1 vss 1.2
EON  outn n2 s vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
