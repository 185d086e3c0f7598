* Known-answer fixture for benches/loop.spice: a loop through the pin's voltage, least |1 + T|
* with the pin open. Run by tests/test_loop.py with tests/cases/loop.toml (the rig as it is).
*
* Loop: GCG -> a current gm (v(GCG) - v(IN)) into IN, gm = 20 mS, as M_CG's -> X = -7 v(IN)
*       through three buffered poles (1 kohm with 318.31 fF, fp = 500.00 MHz) -> C_F 1 nF
*       -> GCF -> R_G 100 ohm -> GCG, R_B 1 kohm from GCG to a 0.5 V bias.
* IN also carries the rig: v(IN)/v(GCG) = gm/(gm + Y), with
*   Y = 1/Rs + 1/RP + 1/(DCR + jwL)   (50 ohm source)
*   Y = 1/RP + 1/(DCR + jwL)          (pin open; the bench leaves 1e-12 S of Rs)
* and RP 8.86 kohm, L 470 nH, DCR 2 ohm, so that mid-band gm/(gm + Y) is near 1/2 with the
* source and near 1 without it:
*   T = 7 gm/(gm + Y)/(1 + jf/fp)^3 x R_B/(R_B + R_G + 1/(jwC_F)).
* The open pin doubles |T| where its phase nears -180 deg (0.79 against 0.40 at 866 MHz).
* Hand answers: rg_ohm 100; margin_source 0.44060 at 660.69 MHz, margin_open 0.13986 at
* 794.33 MHz, modulus_margin 0.13986 (the open pin's).
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   vb vss 0.5
RB   gcg vb 1k
GF   vss in gcg in 20m
EA   a vss in vss -7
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
