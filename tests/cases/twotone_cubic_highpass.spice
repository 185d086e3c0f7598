* Known-answer fixture for benches/twotone.spice: the other order from
* twotone_cubic_lowpass.spice: an expansive cubic behind a high pass.
* Run by tests/test_benches.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u + 200 u^3, u = v(IN); YF = Y through 159.15 fF into 1 kohm (1 GHz high pass);
* OUTP = 1.2 + YF/2, OUTN = 1.2 - YF/2.  BLD = 1.2 V.
*
* Hand answer as in twotone_cubic_lowpass.spice: the high pass favours 1.0 over 0.9 GHz
* and 1.2 over 1.1 GHz, so the high side is lower:
*   -40 dBm: low -4.502, high -4.905 dBm;  -46 dBm: low -4.505, high -4.908 dBm.
* The fundamental expands, so the lower level is the lower IIP3:
*   iip3_upper_dbm = -4.905,  iip3_lower_dbm = iip3_dbm = -4.908,
*   im3_slope = floor_slope = 3, floor_margin_db = 30.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) + 200*v(in)*v(in)*v(in)
CF   y yf 159.15f
RF   yf vss 1k
EOP  outp n1 yf vss 0.5
VOP  n1 vss 1.2
EON  outn n2 yf vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
