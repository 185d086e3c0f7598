* Known-answer fixture for benches/startup.spice: ideal elements in place of the core, with
* OUTN the slowest of the five nodes and VBN a damped second-order follower of the reference.
* Run by tests/test_benches.py with tests/cases/known.toml (rb_iref an ideal 100 uA).
*
* The deck ramps VDD from 0 to 1.8 V in 1 us and adds 5 uA into IREF at 30 us.
* VBN:  0.5 V + 3 kohm x I(IREF) (0.8 V, then 0.815 V), through a series R-L and a shunt C:
*       f_n 1 MHz, zeta 0.5, so the step overshoots by exp(-pi zeta / sqrt(1 - zeta^2)),
*       16.303 %. The reference current flows from t = 0, so VBN starts settled.
* VBC = 0.8 V(VDD), VBS = 0.4 V(VDD), OUTP = 0.7 V(VDD), OUTN = 0.6 V(VDD), each through a
*       first-order low pass: tau 0.5, 0.3, 0.8 and 2.0 us. IN: 20 mS. BLD follows OUTN.
*
* Hand answers (tests/test_benches.py works them from the same formulas):
*   settle_ns      OUTN's: a ramp of length T through tau reaches y(t) = A [1 - (tau/T)
*                  (e^(T/tau) - 1) e^(-t/tau)] for t > T; the last time it is 1 % off its value
*                  at 29.9 us: about tau ln(100 (tau/T)(e^(T/tau) - 1)) = 9.73 us (to a sample)
*   vbn_final_v    0.8
*   step_overshoot_pct  16.303
*   step_settle_ns the last time the second-order step response is 2 % off 1, 1.28 us
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
VIR  iref vss 0
HVB  vraw n0 VIR 3000
VB0  n0 vss 0.5
RVB  vraw m1 1k
LVB  m1 vbn 159.155u
CVB  vbn vss 159.155p
EVC  c0 vss vdd vss 0.8
RVC  c0 vbc 1k
CVC  vbc vss 500p
EVS  s0 vss vdd vss 0.4
RVS  s0 vbs 1k
CVS  vbs vss 300p
EOP  p0 vss vdd vss 0.7
ROP  p0 p1 1k
COP  p1 vss 800p
EOO  outp vss p1 vss 1
EON  n0a vss vdd vss 0.6
RON  n0a n1 1k
CON  n1 vss 2n
EOM  outn vss n1 vss 1
EBL  bld vss outn vss 1
.ends rajah_balun
