* Known-answer fixture for benches/iip2.spice: a compressive cubic and no quadratic term.
* Run by tests/test_iip2.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u - 3000 u^3, u = v(IN);  OUTP - OUTN = Y.
*
* Hand answer: odd powers reach no IM2 bin, so the 0.1 and 1.1 GHz bins hold only the
* simulator's floor, which does not grow as u^2: no iip2_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 3000*v(in)*v(in)*v(in)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
