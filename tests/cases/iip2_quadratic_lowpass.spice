* Known-answer fixture for benches/iip2.spice: a quadratic with a compressive cubic behind a
* low pass. Run by tests/test_iip2.py with tests/cases/known.toml (the rig as it is).
*
* IN:   a noiseless 20 mS (VCCS) to VSS: each tone at IN is the EMF x Z(f)/Rs, Z from IN to
*       VSS with Rs, 20 mS, RP and the choke (|Z/Rs| = 0.49851 at 0.5 GHz, 0.49854 at 0.6).
* Y = 5 u + 20 u^2 - 3000 u^3, u = v(IN); YF = Y through 1 kohm and 159.15 fF (1 GHz low
* pass); OUTP = 1.2 + YF/2, OUTN = 1.2 - YF/2, so V(OUTP) - V(OUTN) = YF.
*
* Hand answer. For u = Re(u1 e^ja + u2 e^jb), u^2 has u1* u2 at b - a and u1 u2 at a + b,
* and u^3 has u1 (3/4 |u1|^2 + 3/2 |u2|^2) at a; no other term reaches these bins. Each
* bin is then scaled by the low pass at its frequency, and
*   IIP2 = Pin + 20log10(|bin 0.5| / |bin 0.1|) (0.1 GHz side), and 0.6 with 1.1.
* The low pass favours 0.1 over 0.5 GHz and 0.6 over 1.1 GHz, so the 0.1 GHz side is lower:
*   -40 dBm: -3.059 and -0.024 dBm;  -46 dBm: -2.971 and +0.064 dBm.
* The fundamental compresses, so the upper level is the lower: iip2_dbm = -3.059.
* IM2 goes as u^2 exactly: im2_slope = floor_slope = 2, floor_margin_db = 20.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) + 20*v(in)*v(in) - 3000*v(in)*v(in)*v(in)
RF   y yf 1k
CF   yf vss 159.15f
EOP  outp n1 yf vss 0.5
VOP  n1 vss 1.2
EON  outn n2 yf vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
