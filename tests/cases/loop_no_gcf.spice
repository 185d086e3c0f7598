* Fixture for benches/loop.spice that must give no figure: loop_one_pole.spice with its GCF
* node named GF, so the macro has GCG and no GCF, as the base macro has. The bench's test
* current then meets a node of its own, held only by its 1 Tohm leak.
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
CF   x gf 1n
RG   gf gcg 100
.ends rajah_balun
