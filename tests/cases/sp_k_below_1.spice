* Known-answer fixture for benches/sp.spice: K below 1, least at 10 GHz; |Delta| largest
* at 10 MHz. Run by tests/test_benches.py with tests/cases/known_load.toml and the rig's
* mixer inputs replaced by nothing (tests/cases/mixer_open.spice).
*
* IN:   a noiseless 20 mS (VCCS) to VSS, and GR = 6 mS x (v(OUTP) - v(OUTN)) pushed into
*       IN: the reverse transmission.
* OUTP: 1.2 + 3 v(IN) behind 100 ohm.  OUTN: 1.2 - 1 v(IN) behind 100 ohm (equal DC, so
*       GR carries none and vout_dc = 1.2 V exactly).  BLD = 1.2 V.  IREF to VSS.
* The common mode neither reaches port 1 nor the differential port d, so the deck's
* mixed-mode two-port (port 1: 50 ohm; port d = OUTP - OUTN: 100 ohm) is
*   Y = [[Yin, -gr], [-(a + b)/(2 ro), 1/(2 ro)]],  Yin = 20 mS + 1/RP + 1/(DCR + jwL),
* with the deck's 1 uF blocks in series (one on port 1, two on port d).
* Rollett K = (2 Re y11 Re y22 - Re y12 y21)/|y12 y21| on y normalised to 50 and 100 ohm:
*   y22 = 100/200 = 0.5,  y12 y21 = p = gr (a + b) x 5000/200 = 6m x 4 x 25 = 0.6,
*   y11 = 50 Yin -> 1.005643 at 10 GHz (the choke's real part vanishes; series blocks
*   leave K alone), so K = (1.005643 - 0.6)/0.6 = 0.67607 at 10 GHz, the least
*   (Re y11 falls with frequency).
* |Delta| = |det S| from the same two-port with the blocks: 0.29625 at 10 MHz, the most
* (the choke, 29.5 ohm there, mismatches port 1), 0.25029 at 10 GHz, the least.
* S_d1 at 1 GHz: s21d_db = 1.3955 dB.
* S_1d over 0.1-1.2 GHz from the same two-port: s12_db = -9.0619 dB, the largest at 1.2 GHz
* (-9.1156 at 0.1 GHz; the choke's admittance falls and y11 approaches 50 ohm's).
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
GIN  in vss in vss 20m
GR   vss in outp outn 6m
EOP  op n1 in vss 3
VOP  n1 vss 1.2
ROP  op outp 100
EON  on n2 in vss -1
VON  n2 vss 1.2
RON  on outn 100
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
