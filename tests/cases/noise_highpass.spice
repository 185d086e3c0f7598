* Known-answer fixture for benches/noise.spice: NF worst at 1.2 GHz, the other order from
* noise_lowpass.spice. Run by tests/test_benches.py with tests/cases/known.toml.
*
* As noise_lowpass.spice, with 5.3052 nH in place of the 53.052 pF across R2 (10 ohm):
* v(M) is R2's noise through a 300 MHz high pass, and OUTP = 1.2 + S, OUTN = 1.25 - 3 S.
*   F = 1 + T/T0 [ |Z|^2/RP + DCR |Z/(DCR + jwL)|^2 + R2 (f/fc)^2/(1 + (f/fc)^2) ] / (|H|^2 Rs)
* with fc = 300 MHz, gives
*   nf_0p1g_db = 0.3782 dB,  nf_1g_db = 2.4793 dB,  nf_1p2g_db = nf_db = 2.5275 dB.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
R2   m vss 10
L2   m vss 5.3052n
ES1  s x1 in vss 1
ES2  x1 vss m vss 1
EOP  outp n1 s vss 1
VOP  n1 vss 1.2
EON  outn n2 s vss -3
VON  n2 vss 1.25
VBL  bld vss 1.25
VIR  iref vss 0
.ends rajah_balun
