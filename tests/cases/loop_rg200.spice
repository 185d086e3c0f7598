* Known-answer fixture for benches/loop.spice: the three-pole loop of loop_mid_band.spice with
* R_G 200 ohm and R_B 300 ohm. Run by tests/test_loop.py with tests/cases/loop.toml.
*
* The bench must find R_G in place: it takes the series injection as a current v/R_G, and
* T_v = R_G/v(GCG) - 1 scales with the R_G it uses.
*   T = 3.3/(1 + jf/fp)^3 x R_B/(R_B + R_G + 1/(jwC_F))  (about 1.98/(1 + jf/fp)^3)
* Hand answers: rg_ohm 200, margin_source = margin_open = modulus_margin = 0.60391 at
* 602.56 MHz. The same two runs read with R_G taken as 100 ohm would give 0.40829 (at
* 575.44 MHz), and with 400 ohm 0.76469 (at 630.96 MHz).
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   vb vss 0.5
RB   gcg vb 300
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
RG   gcf gcg 200
.ends rajah_balun
