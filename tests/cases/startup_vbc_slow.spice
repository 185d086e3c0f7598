* Known-answer fixture for benches/startup.spice, the other order from startup_outn_slow.spice:
* VBC the slowest of the five nodes, OUTN fast, and VBN better damped.
* Run by tests/test_benches.py with tests/cases/known.toml (rb_iref an ideal 100 uA).
*
* VBN:  0.5 V + 3 kohm x I(IREF), through a series R-L and a shunt C: f_n 1 MHz, zeta 0.7,
*       overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 4.599 %.
* VBC = 0.8 V(VDD), VBS = 0.4 V(VDD), OUTP = 0.7 V(VDD), OUTN = 0.6 V(VDD), each through a
*       first-order low pass: tau 1.6, 0.3, 0.8 and 0.5 us.
*
* Hand answers: settle_ns VBC's, about tau ln(100 (tau/T)(e^(T/tau) - 1)) with tau 1.6 us,
* 7.89 us; vbn_final_v 0.8; step_overshoot_pct 4.599; step_settle_ns 0.95 us.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
VIR  iref vss 0
HVB  vraw n0 VIR 3000
VB0  n0 vss 0.5
RVB  vraw m1 1.4k
LVB  m1 vbn 159.155u
CVB  vbn vss 159.155p
EVC  c0 vss vdd vss 0.8
RVC  c0 vbc 1k
CVC  vbc vss 1.6n
EVS  s0 vss vdd vss 0.4
RVS  s0 vbs 1k
CVS  vbs vss 300p
EOP  p0 vss vdd vss 0.7
ROP  p0 p1 1k
COP  p1 vss 800p
EOO  outp vss p1 vss 1
EON  n0a vss vdd vss 0.6
RON  n0a n1 1k
CON  n1 vss 500p
EOM  outn vss n1 vss 1
EBL  bld vss outn vss 1
.ends rajah_balun
