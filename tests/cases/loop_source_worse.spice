* Known-answer fixture for benches/loop.spice: a loop through the pin's current, least |1 + T|
* with the 50 ohm source. Run by tests/test_loop.py with tests/cases/loop.toml (the rig as
* it is).
*
* Loop: GCG -> v(GCG) behind 50 ohm into IN; the current i into IN -> X = -330 ohm x i
*       through three buffered poles (1 kohm with 318.31 fF, fp = 500.00 MHz) -> C_F 1 nF
*       -> GCF -> R_G 100 ohm -> GCG, R_B 1 kohm from GCG to a 0.5 V bias.
* i/v(GCG) = 1/(50 + Z), Z the rig at IN: 1/Z = 1/Rs + 1/RP + 1/(DCR + jwL) with the 50 ohm
* source, 1/RP + 1/(DCR + jwL) with the pin open (RP 8.86 kohm, L 470 nH, DCR 2 ohm).
* Mid-band, Z is near 50 ohm with the source and near RP || jwL without it, so the open pin
* starves the loop above the choke's corner (about 17 MHz):
*   T = 330/(50 + Z)/(1 + jf/fp)^3 x R_B/(R_B + R_G + 1/(jwC_F)).
* Hand answers: rg_ohm 100; margin_source 0.44677 at 660.69 MHz, margin_open 0.69949 at
* 199.53 MHz, modulus_margin 0.44677 (the source's).
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   vb vss 0.5
RB   gcg vb 1k
EF   f vss gcg vss 1
RF   f fs 50
VSN  fs in 0
HA   a vss VSN -330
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
