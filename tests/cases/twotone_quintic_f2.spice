* Known-answer fixture for benches/twotone.spice: IM3 slope off 3 on the high side only,
* so im3_slope is the high side's and iip3_dbm must not be printed.
* Run by tests/test_benches.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* W = v(IN) through 50 ohm into 0.72343n || 28.937p to VSS (resonant at 1.1 GHz,
*     Q = 10): the 1.1 GHz tone passes whole, the other at 0.464 and shifted.
* Y = 5 u - 200 u^3 - 1.6e7 w^5, u = v(IN), w = v(W);  OUTP - OUTN = Y.  BLD = 1.2 V.
*
* Hand answer: the cubic terms as in twotone_cubic_lowpass.spice, and w^5 adds
*   at a:      w1 (5/8 |w1|^4 + 15/4 |w1|^2 |w2|^2 + 15/8 |w2|^4)
*   at 2a - b: w1^2 w2* (5/4 |w1|^2 + 15/8 |w2|^2)
* (complex: the resonator's phase counts). The fifth-order part is strong at
* 2f2 - f1 = 1.2 GHz and weak at 0.9 GHz, so over the 6 dB step the IM3 slope is 3.488 on
* the high side (outside 3 +/- 0.3) and 2.820 on the low side (inside). From the lower
* to the floor level the high side is still 3.082, off the floor window too:
*   im3_slope = 3.488, iip3_upper_dbm = -6.669, iip3_lower_dbm = -5.200,
*   floor_slope = 3.082, and neither floor_margin_db nor iip3_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
EWA  wa vss in vss 1
RW   wa w 50
LW   w vss 0.72343n
CW   w vss 28.937p
BY   y vss V = 5*v(in) - 200*v(in)*v(in)*v(in) - 1.6e7*v(w)*v(w)*v(w)*v(w)*v(w)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
