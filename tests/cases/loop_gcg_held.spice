* Fixture for benches/loop.spice that must give no figure: loop_one_pole.spice with GCG held
* at 0.5 V by an ideal source in place of R_B, so the series injection cannot move it and T_v
* has no value.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   gcg vss 0.5
EA   a vss gcg vss -3.3
R1   a p1 1k
C1   p1 vss 79.577f
EX   x vss p1 vss 1
CF   x gcf 1n
RG   gcf gcg 100
.ends rajah_balun
