* Known-answer fixture for benches/noise.spice: NF worst at 0.1 GHz.
* Run by tests/test_benches.py with tests/cases/known.toml (the rig as it is).
*
* IN:   a noiseless 20 mS (VCCS) to VSS. The outputs see S = v(IN) + v(M); M is 10 ohm
*       (a noisy resistor, at the circuit's 300.15 K) with 53.052 pF across it, both to
*       VSS, and nothing else: v(M) is the resistor's noise through a 300 MHz low pass.
* OUTP = 1.2 + 3 S,  OUTN = 1.25 - S (unequal on purpose: F does not depend on them).
* BLD  = 1.25 V.  IREF: its 100 uA to VSS through 0 V.  Only E, G and V elements
*       besides R2, so R2 and the rig's RP and DCR are the only noise besides Rs.
*
* Hand answer: with Z the impedance from IN to VSS (Rs, 20 mS, RP, choke 470 nH + 2 ohm)
* and H = Z/Rs the gain from the EMF to IN,
*   F = 1 + T/T0 [ |Z|^2/RP + DCR |Z/(DCR + jwL)|^2 + R2/(1 + (f/300 MHz)^2) ] / (|H|^2 Rs)
* (T = 300.15 K, T0 = 290 K; Rs's own noise is the deck's to remove), which gives
*   nf_0p1g_db = nf_db = 2.4616 dB,  nf_1g_db = 0.3125 dB,  nf_1p2g_db = 0.2318 dB.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
R2   m vss 10
C2   m vss 53.052p
ES1  s x1 in vss 1
ES2  x1 vss m vss 1
EOP  outp n1 s vss 3
VOP  n1 vss 1.2
EON  outn n2 s vss -1
VON  n2 vss 1.25
VBL  bld vss 1.25
VIR  iref vss 0
.ends rajah_balun
