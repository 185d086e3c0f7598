* Known-answer fixture for benches/loop.spice: three poles, T0 = 3, least |1 + T| mid-band.
* Run by tests/test_loop.py with tests/cases/loop.toml (the rig as it is).
*
* Loop: GCG -> X = -3.3 v(GCG) through three buffered poles (1 kohm with 318.31 fF each,
*       fp = 500.00 MHz), X -> C_F 1 nF -> GCF -> R_G 100 ohm -> GCG, R_B 1 kohm from GCG
*       to a 0.5 V bias. Nothing in the loop touches IN.
*   T = 3.3/(1 + jf/fp)^3 x R_B/(R_B + R_G + 1/(jwC_F))  (about 3/(1 + jf/fp)^3)
* |1 + T| is 4 at the bottom of the band, 1 at the top, and dips between: T's phase passes
* -180 deg at sqrt(3) fp = 866 MHz with |T| = 3/8, and |1 + T| is least a little below,
* where |T| is larger and the phase near -160 deg: 0.45467 at 660.69 MHz on the
* bench's grid.
* Hand answers: rg_ohm 100, margin_source = margin_open = modulus_margin = 0.45467,
* f_source_mhz = f_open_mhz = 660.69.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   vb vss 0.5
RB   gcg vb 1k
EA   a vss gcg vss -3.3
R1   a p1 1k
C1   p1 vss 318.31f
E2   b vss p1 vss 1
R2   b p2 1k
C2   p2 vss 318.31f
E3   c vss p2 vss 1
R3   c p3 1k
C3   p3 vss 318.31f
EX   x vss p3 vss 1
CF   x gcf 1n
RG   gcf gcg 100
.ends rajah_balun
