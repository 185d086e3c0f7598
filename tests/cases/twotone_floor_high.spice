* Known-answer fixture for benches/twotone.spice: a floor just inside its window on the
* high side, so floor_slope and floor_margin_db are the high side's and iip3_dbm is printed.
* Run by tests/test_benches.py with tests/cases/known.toml.
*
* IN:   a noiseless 20 mS (VCCS) to VSS.
* Y = 5 u - 200 u^3 - 7e-10 sin(2 pi 1.2 GHz t), u = v(IN);  OUTP - OUTN = Y.  BLD = 1.2 V.
* The injected tone stands for a numerical floor in the 1.2 GHz IM3 bin: a fixed
* amplitude, so it weighs most at the floor level.
*
* Hand answer: the cubic bins as in twotone_cubic_lowpass.spice (no filter here), plus
* -j x (-0.7 nV) in the 1.2 GHz bin (a sine's phasor is -j times its amplitude). The
* tone adds to the high side's IM3, by 0.32 dB at the floor level and 0.01 dB at the
* lower level, so:
*   iip3_upper_dbm = -4.751, iip3_lower_dbm = iip3_dbm = -4.753, im3_slope = 2.9985,
*   floor_slope = 2.969 (high side; low side 3), floor_margin_db = 29.69 (high side;
*   low side 30).
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
BY   y vss V = 5*v(in) - 200*v(in)*v(in)*v(in) - 7e-10*sin(2*pi*1.2e9*time)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
