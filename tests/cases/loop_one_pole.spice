* Known-answer fixture for benches/loop.spice: a one-pole loop, T0 = 3, least |1 + T| at 10 GHz.
* Run by tests/test_loop.py with tests/cases/loop.toml (the rig as it is).
*
* Loop: GCG -> X = -3.3 v(GCG) through one pole (1 kohm with 79.577 fF, fp = 2.0000 GHz),
*       X -> C_F 1 nF -> GCF -> R_G 100 ohm -> GCG, and R_B 1 kohm from GCG to a 0.5 V bias.
*       Nothing in the loop touches IN, so both source conditions give the same T.
* X is an ideal source, so the break at R_G's GCG end sees Z_s = R_G + 1/(jwC_F) behind
* it and Z_L = R_B in front, and
*   T = 3.3/(1 + jf/fp) x R_B/(R_B + R_G + 1/(jwC_F)),
* which is 3/(1 + jf/fp) once C_F's corner (145 kHz with 1.1 kohm) lies far below:
*   |1 + T|^2 = (16 + (f/fp)^2)/(1 + (f/fp)^2), falling with f, least at 10 GHz (f/fp = 5):
*   sqrt(41/26) = 1.2558.
* Hand answers: rg_ohm 100, margin_source = margin_open = modulus_margin = 1.25576,
* f_source_mhz = f_open_mhz = 10000.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   vb vss 0.5
RB   gcg vb 1k
EA   a vss gcg vss -3.3
R1   a p1 1k
C1   p1 vss 79.577f
EX   x vss p1 vss 1
CF   x gcf 1n
RG   gcf gcg 100
.ends rajah_balun
