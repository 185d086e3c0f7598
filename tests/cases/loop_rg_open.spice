* Fixture for benches/loop.spice that must give no figure: loop_one_pole.spice with 1 pF in
* place of R_G, so GCF has no DC path and R_G cannot be measured.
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
CG   gcf gcg 1p
.ends rajah_balun
