* Known-answer fixture for benches/sp.spice: the other sign and order from
* sp_k_below_1.spice: K above 1 and least near 16 MHz, |Delta| largest at 10 GHz.
* Run by tests/test_benches.py with tests/cases/known_load.toml and mixer_open.spice.
*
* IN:   a noiseless 20 mS (VCCS) and 1 pF to VSS, and -8 mS x v(R2) pushed into IN,
*       where R2 is v(OUTP) - v(OUTN) through 1 kohm and 5.3052 pF (a 30 MHz low pass).
* OUTP: 1.2 + 2 v(IN) behind 100 ohm.  OUTN: 1.2 - 2 v(IN) behind 100 ohm.  BLD = 1.2 V.
* As in sp_k_below_1.spice, with y12 = -gr H(f) x sqrt(5000), H = 1/(1 + jf/30 MHz):
*   p = y12 y21 = -0.8 H(f): negative at low frequency, so K = (Re y11 + 0.8 Re H)/(0.8|H|)
*   is above 1 everywhere; Re y11 is 1.12 at 10 MHz (the choke's 2 ohm) and falls, and
*   |H| falls, so K is least at 15.85 MHz: 2.3703 (2.4241 at 10 MHz, 419 at 10 GHz);
*   the 1 pF at IN moves only Im y11, so K is the same without it.
* |Delta| = |det S|: largest at 10 GHz, 0.28145, where the 1 pF (15.9 ohm) mismatches
* port 1 (0.18687 at 10 MHz).  s21d_db at 1 GHz: -0.6227 dB.
* S_1d over 0.1-1.2 GHz falls with the 30 MHz low pass: s12_db = -19.603 dB at 0.1 GHz,
* the other end from sp_k_below_1.spice (-40.67 dB at 1.2 GHz).
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
CIN  in vss 1p
ERA  ra vss outp outn 1
RRA  ra r2 1k
CRA  r2 vss 5.3052p
GR   vss in r2 vss -8m
EOP  op n1 in vss 2
VOP  n1 vss 1.2
ROP  op outp 100
EON  on n2 in vss -2
VON  n2 vss 1.2
RON  on outn 100
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
