* Known-answer fixture for benches/twotone.spice: a cubic so strong that its IIP3 lies
* less than 30 dB above the upper level, so iip3_dbm must not be printed.
* Run by tests/test_benches.py with tests/cases/known.toml.
*
* As twotone_cubic_lowpass.spice with Y = 5 u - 2000 u^3: every IM3 is 20 dB up and the
* slopes stay 3 exactly, but IIP3 = -15.002 dBm at -40 dBm and -14.973 dBm at -46 dBm,
* 25 dB above the upper level:
*   iip3_upper_dbm = -15.002,  iip3_lower_dbm = -14.973,  im3_slope = floor_slope = 3,
*   floor_margin_db = 30, and no iip3_dbm.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 2000*v(in)*v(in)*v(in)
RF   y yf 1k
CF   yf vss 159.15f
EOP  outp n1 yf vss 0.5
VOP  n1 vss 1.2
EON  outn n2 yf vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
