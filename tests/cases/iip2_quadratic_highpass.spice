* Known-answer fixture for benches/iip2.spice: the other order from
* iip2_quadratic_lowpass.spice: the quadratic's sign turned and an expansive cubic, behind
* a high pass. Run by tests/test_iip2.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u - 20 u^2 + 3000 u^3, u = v(IN); YF = Y through 159.15 fF into 1 kohm (1 GHz high
* pass); OUTP = 1.2 + YF/2, OUTN = 1.2 - YF/2.
*
* Hand answer as in iip2_quadratic_lowpass.spice: the high pass favours 0.5 over 0.1 GHz
* and 1.1 over 0.6 GHz, so the 1.1 GHz side is lower:
*   -40 dBm: +11.154 and -5.056 dBm;  -46 dBm: +11.067 and -5.142 dBm.
* The fundamental expands, so the lower level is the lower: iip2_dbm = -5.142.
* im2_slope = floor_slope = 2, floor_margin_db = 20.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 20*v(in)*v(in) + 3000*v(in)*v(in)*v(in)
CF   y yf 159.15f
RF   yf vss 1k
EOP  outp n1 yf vss 0.5
VOP  n1 vss 1.2
EON  outn n2 yf vss -0.5
VON  n2 vss 1.2
VIR  iref vss 0
.ends rajah_balun
