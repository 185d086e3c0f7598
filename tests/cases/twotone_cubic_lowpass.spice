* Known-answer fixture for benches/twotone.spice: a compressive cubic behind a low pass.
* Run by tests/test_benches.py with tests/cases/known.toml (the rig as it is).
*
* IN:   a noiseless 20 mS (VCCS) to VSS: each tone at IN is the EMF x Z(f)/Rs, Z from IN to
*       VSS with Rs, 20 mS, RP and the choke (|Z/Rs| = 0.4986 at 1.0 GHz, 0.4988 at 1.1).
* Y = 5 u - 200 u^3, u = v(IN); YF = Y through 1 kohm and 159.15 fF (1 GHz low pass);
* OUTP = 1.2 + YF/2, OUTN = 1.2 - YF/2, so V(OUTP) - V(OUTN) = YF.  BLD = 1.2 V.
*
* Hand answer. For u = Re(u1 e^ja + u2 e^jb), u^3 has u1 (3/4 |u1|^2 + 3/2 |u2|^2) at a
* and 3/4 u1^2 u2* at 2a - b (and so with 1 and 2 swapped), exactly: no higher terms.
* Each bin is then scaled by the low pass at its frequency, and
*   IIP3 = Pin + 10log10(|bin 1.0| / |bin 0.9|) (low side), the same with 1.1 and 1.2.
* The low pass favours 0.9 over 1.0 GHz and 1.1 over 1.2 GHz, so the low side is lower:
*   -40 dBm: low -4.967, high -4.535 dBm;  -46 dBm: low -4.964, high -4.532 dBm.
* The fundamental compresses, so the upper level is the lower IIP3:
*   iip3_upper_dbm = iip3_dbm = -4.967,  iip3_lower_dbm = -4.964.
* IM3 goes as u^3 exactly: im3_slope = floor_slope = 3, floor_margin_db = 30.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 200*v(in)*v(in)*v(in)
RF   y yf 1k
CF   yf vss 159.15f
EOP  outp n1 yf vss 0.5
VOP  n1 vss 1.2
EON  outn n2 yf vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
