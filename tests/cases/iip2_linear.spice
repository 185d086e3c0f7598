* Known-answer fixture for benches/iip2.spice: a linear core.
* Run by tests/test_iip2.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u, u = v(IN);  OUTP - OUTN = Y.
*
* Hand answer: the IM2 bins hold only the simulator's floor, so the floor level's IM2 is off
* the slope of 2: neither floor_margin_db nor iip2_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
