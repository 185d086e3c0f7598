* Fixture for benches/loop.spice that must give no figure: loop_one_pole.spice cut off
* inside the subcircuit, as a truncated netlist would be.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
VIR  iref vss 0.9
ROP  outp vss 1k
RON  outn vss 1k
VB   vb vss 0.5
RB   gcg vb 1k
EA   a vss gcg vss -3.3
R1   a p1 1k
C1   p1 vss 79.577f
EX   x vss p1
