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
*   -25 dBm: low -4.384, high -4.788 dBm;  -31 dBm: low -4.475, high -4.879 dBm.
* The fundamental expands, so -31 dBm is the lower level:
*   iip3_m25_dbm = -4.788,  iip3_m31_dbm = iip3_dbm = -4.879,  im3_slope = 3.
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
