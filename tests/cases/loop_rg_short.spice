* Fixture for benches/loop.spice that must give no figure: loop_one_pole.spice with R_G at
* 1 mohm, so GCF and GCG are one net and the series injection has nothing to act across.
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
RG   gcf gcg 1m
.ends rajah_balun
