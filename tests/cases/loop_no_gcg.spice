* Fixture for benches/loop.spice that must give no figure: loop_one_pole.spice with its gate
* node named GG, so the macro has GCF and no GCG.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   vb vss 0.5
RB   gg vb 1k
EA   a vss gg vss -3.3
R1   a p1 1k
C1   p1 vss 79.577f
EX   x vss p1 vss 1
CF   x gcf 1n
RG   gcf gg 100
.ends rajah_balun
