* Known-answer fixture for benches/p1db.spice: an input conductance that rises with the
* level, so the gain from the source compresses well before the gain from the pin.
* Run by tests/test_p1db.py with tests/cases/known.toml (the rig as it is).
*
* IN:   i = 20m u + 0.3 u^3 (u = v(IN)) to VSS, beside a series 10 nH and 0.28145 pF to VSS
*       that resonates at 3 GHz. The trap takes the cubic's third harmonic, so v(IN) stays a
*       1 GHz sine U cos(wt). At 1 GHz the trap adds j1.989 mS.
* Y = 5 u - 30 u^3; OUTP = 1.2 + Y/2, OUTN = 1.2 - Y/2.  BLD = 1.2 V.
*
* Hand answer. The input current's fundamental is (20m + 0.225 U^2) u, so with
* a = 1/Rs + 20 mS + 1/RP + Y_choke + Y_trap = 40.113 + j1.651 mS at 1 GHz,
*   u (a + 0.225 U^2) = EMF/Rs,
* and x = U^2 is the positive root of 0.050625 x^3 + 0.45 Re(a) x^2 + |a|^2 x - (EMF/Rs)^2.
* The gain from the pin is 5 - 22.5 U^2, and from the source 2 U (5 - 22.5 U^2) / EMF.
*   level               -50 dBm   -40 dBm   -9 dBm    -8 dBm
*   U                   0.9963    3.1505    105.26    116.56 mV
*   from the source     13.9474   13.9467   12.9804   12.7626 dB
*   from the pin        13.9794   13.9790   13.5352   13.4314 dB
*   gain_ss_db   13.9474 dB (the check level 0.0008 dB lower)
*   p1db_dbm     -8.831 dBm, the deck's interpolation between -9 and -8 dBm
* From the pin the gain falls 1 dB only between -6 and -5 dBm (-5.032 dBm), so a deck that
* took the pin's gain would be 3.8 dB off.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
BIN  in vss I = 20m*v(in) + 0.3*v(in)*v(in)*v(in)
LT   in nt 10n
CT   nt vss 0.28145p
BY   y vss V = 5*v(in) - 30*v(in)*v(in)*v(in)
EOP  outp n1 y vss 0.5
VOP  n1 vss 1.2
EON  outn n2 y vss -0.5
VON  n2 vss 1.2
VBL  bld vss 1.2
VIR  iref vss 0
.ends rajah_balun
