* Known-answer fixture for the single-ended lines that scripts/pd_sweep.py adds to
* benches/twotone.spice: each output with a cubic of its own. Run by tests/test_pd_sweep.py
* with tests/cases/pd_sweep/known.toml (the rig as it is).
*
* IN:   a noiseless 20 mS (VCCS) to VSS, linear, so IN carries no product of its own.
* OUTP = 1.2 + 2.5 u - 200 u^3 and OUTN = 1.2 - 2.5 u + 50 u^3, u = v(IN), so that
*       V(OUTP) - V(OUTN) = 5 u - 250 u^3.  BLD = 1.2 V.
*
* Hand answer: each output's own IIP3 is that of its own cubic, y = 2.5 u - 200 u^3 for
* OUTP and y = -2.5 u + 50 u^3 for OUTN, from the rig's Z at each tone (tests/test_benches.py,
* twotone_hand). OUTP's cubic is four times OUTN's against the same linear term, so OUTP's
* own IIP3 lies 6.0 dB under OUTN's. The bench's own iip3_dbm is that of 5 u - 250 u^3.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BOP  outp vss V = 1.2 + 2.5*v(in) - 200*v(in)*v(in)*v(in)
BON  outn vss V = 1.2 - 2.5*v(in) + 50*v(in)*v(in)*v(in)
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
