# RAJAH-BALUN design notes

Each design failure met, with its cause and fix. Figures are schematic-view simulations
(ngspice-45, SKY130 models through `signoff`), with the run that made them named.

## 1. The first cut's NF at 0.1 GHz was 6.4 dB: flicker noise

*Seen:* first cut, every device at L = 0.15 um (CG 14 units of 8 um, CS 37 units, cascodes
W 48 um), R_L 265 ohm: NF 6.45 dB at 0.1 GHz, 4.46 dB at 1 GHz, tt (a sizing deck on the hand
netlists, before the benches existed; the `noise` bench on the same sizes: 6.24 dB).
*Cause:* flicker noise of M_CS and of the split cascodes M_L and M_B, whose corners lie at
0.2-0.5 GHz at L = 0.15 um in this kit (fnoimod = 1: drain flicker noise goes as I_D/L^2). At
0.1 GHz the flicker terms added about 1.2 to F - 1. The plan's NF budget had no flicker term.
The CG device's own noise is cancelled and stays near 1 % of the output noise.
*Fix:* the input devices at L = 0.18 um (flicker 1.4x lower for 1.4x the gate capacitance; L
0.25 and 0.3 were tried and cost S11, -12 and -10.5 dB at 1.2 GHz, and NF at the top of the
band), the three cascodes at L = 0.5 um and narrow (W 32 um, gm about 5 mS): about half of each
cascode's channel noise reaches OUTN, and its flicker noise falls as 1/L^2; R_L raised to
334 ohm (load term 2 Rs/R_L). NF at 0.1 GHz, tt: 6.45 -> 4.90 dB (`signoff run
signoff/rajah_balun.toml`, tt; 4.18 dB at 1 GHz).

Three recorded attempts at the NF row at 0.1 GHz, tt, on the sizing deck (`nf` at 0.1 GHz;
that deck reads about 0.14 dB high since its source resistor made noise at 317 K, see 6):

| Attempt | Change | NF 0.1 / 0.65 / 1.2 GHz (dB) | S11 at 1.2 GHz |
|---|---|---|---|
| 1 | cascodes L 0.3, W 32 um | 5.85 / 4.56 / 4.51 | -17.0 dB |
| 2 | cascodes L 0.5, W 24 um; inputs L 0.2 and 0.3 | 5.16-5.21 / 4.44-4.80 / 4.58-5.22 | -14.2 to -10.5 dB |
| 3 | inputs L 0.18 (6 um fingers), cascodes L 0.5 W 20-24 um, R_L 334 ohm | 4.79 / 4.11 / 4.30 | -12.8 dB |

The row is met at tt, ss_cold and ff_cold and still missed at ss_hot (5.12 dB) and ss_hot_rlow
(5.51 dB), both at 0.1 GHz: it stays in `signoff/pending` for the corners stage. Runs at
all five corners on copies of the final sizing (`signoff run --only spec`), NF at ss_hot_rlow:
R_M 8.0 um 5.50 dB; R_L about 315 ohm 5.55; cascodes W 40 um 5.58; inputs at L 0.2 5.57;
cascodes at L 0.4 5.60: none reaches 5.0 there. What is left
at ss_hot_rlow, 1 GHz (noise bench, R7): M_CS 33 % of the output noise, M_L 10 %, the four
output R_L segments 14 %, M_B 3.5 %, the source 33 %.

## 2. ngspice ignores MF on the kit's MIM capacitor

*Seen:* the first hand netlist wrote the bypass capacitors as `MF=6`; the simulated C_G was
1.8 pF, not 10.9 pF. *Cause:* `sky130_fd_pr__cap_mim_m3_1` has no MF parameter and ngspice
drops it without a word; only `m` multiplies. *Fix:* the xschem symbol writes `MF=@MF m=@MF`,
so the schematics give 10.9 pF (C_G), 5.5 pF (C_CAS) and 12 pF (C_c). Found by comparing the
xschem netlists with the hand ones.

## 3. A 7 um nfet of two fingers carries a fifth of the current

*Seen:* the first mirror replica (nfet_01v8, W 7 um, nf 2, L 0.15) set VBN 0.13 V too high and
the LNA drew 14 mA. *Cause:* in this kit's model bins, W = 6-7 um with nf = 2 gives 1.0-2.7
uA/um where every other layout of the same finger width gives 14.5 uA/um (a sweep of finger
width 2-7 um against nf 1-32). *Fix:* every device has nf >= 2 and a total W of 8 um or more,
or nf = 1 (the cascode replica); the replica and the input devices share one finger (6 um,
L 0.18), and the same sweep at L 0.18 gives equal density for W 12/nf 2, 144/24 and 468/78.

## 4. The coupling divider fell to 0.85

*Seen:* with the CS at L 0.18 the ac bench printed alpha = 0.846 with C_c = 6 pF.
*Cause:* C_in,CS (Cgs plus Miller Cgd) grew to about 1.1 pF, so C_c < 10 C_in,CS (review R3).
*Fix:* C_c doubled to two 55 x 55 um MIM units (12 pF), M_CS re-sized for the balance at the
new alpha (33 units): alpha 0.93 at tt, 0.923-0.941 over the corners.

## 5. The CS lost its headroom at ss_hot_rlow: 1.77 dB of imbalance

*Seen:* `signoff run`, first corners: imbalance 1.77 dB at ss_hot_rlow, M_CS 39 mV from triode
(X = 0.20 V), every other corner under 0.4 dB. *Cause:* the cascode gates sit I_REF R_M above
VBN; at res low R_M is 14 % short while the slow, hot cascodes need more Vgs, so X falls; the
CS's output conductance then takes a larger share of its signal current against the narrow
cascodes (2 gm_c / (2 gm_c + gds_CS) fell from 0.85 to 0.80). *Fix:* R_M from 7.0 to 7.3 um and the cascodes from W 24 to 32 um (less Vgs, more gm against
gds_CS), M_CS re-balanced (33 units): imbalance at ss_hot_rlow 1.77 -> 0.46 dB (`signoff run`).
R_M then went to 7.6 um and M_CS to W 390 um, 65 fingers, for the two-tone slope (note 7).
Final figures (`signoff run`): imbalance 0.46 dB at ss_hot_rlow, headroom 167 mV there (M_CS)
and 140 mV at ss_hot (M_L). Left for the corners stage: X still follows R_M rather than a
device's Vgs, so the window between M_CS's and the cascodes' saturation edges moves with the
resistor corner.

## 6. The source resistor's noise temperature

*Seen:* the noise bench's check line: the rig's Rs, written with `temp=16.85`, makes the noise
of 317 K at every corner under signoff (ngspice-45, ngbehavior=hsa). *Fix:* the noise deck
removes Rs's own noise and refers F to T0 = 290 K itself:
F = 1 + (N_out - N_Rs) / (G^2 4 k T0 Rs).

## 7. The two-tone slope at the first sizing

*Seen:* twotone at tt, sizing with C_c 12 pF and W 24 cascodes: im3_slope 3.37 on both sides
between -31 and -25 dBm per tone, so iip3_dbm was withheld and the row failed, though the
extrapolated IIP3 was +0.6 to +1.7 dBm. *Cause* (runs on a copy at tt, multi-level two-tone and
devices replaced one at a time by their linear small-signal model at the same operating point):
the slope was 3.01 from -49 to -37 dBm and rose above it, so the excess is real higher-order
distortion, not numerical floor. M_CS's stack dominates: with M_CS linear IIP3 rose from +2.2 to
+5.3 dBm and the slope fell to 3.05; M_CG's distortion is cancelled at the differential output.
The term is not M_CS's own gm3 (it sits just below its gm3 null, gm3/gm about +16 /V^2) but its
drain node X: the narrow cascodes present about 85 ohm there, X swung 59 mV per tone at -25 dBm,
and with only 0.33 V of Vds M_CS's Vds-dependent current compresses faster than cubic
(gm3/gm of the stack about -139 /V^2, its fifth-order term of the same sign); the cascodes'
smaller cubic of the opposite sign offsets part of it at low level. *Fix:* more Vds for M_CS
and a lower impedance at X: the cascodes at W 32 um and R_M at 7.6 um (note 5), M_CS W 390 um.
The slope is now 2.88 (tt), 3.18 (ss_hot), 3.29 (ss_hot_rlow), 3.25 (ss_cold), 2.91 (ff_cold),
IIP3 -0.86 dBm at worst (`signoff run`). The window is thin at ss_hot_rlow (0.01 to the gate
of 3.3): R_M from 7.3 to 8.0 um, R_L about 315 ohm, cascodes W 40 um or inputs at L 0.2 all left it
at 3.24-3.30 there while moving the other corners both ways (ss_cold 3.35 at R_M 8.0). Wider
cascodes cost NF (half of each one's channel noise reaches OUTN); that trade is for the corners
stage.

## 8. The reference input sat above VDD at the slow corners

*Seen:* the ac bench's `viref_dc` (`signoff sim signoff/rajah_balun.toml ac --corner C`):
V(IREF) = 1.634 V at tt, 1.742 V at ss_hot and 1.738 V at ss_cold (VDD 1.71 V), 1.507 V at
ss_hot_rlow, 1.762 V at ff_cold (VDD 1.89 V). The bench's ideal 100 uA source follows it; a
real reference current from VDD cannot. *Cause:* IREF entered at the cascode-gate line, VBC =
VBN + I_REF R_M, and the narrow L 0.5 cascodes (chosen for NF, note 1) need about 1.2-1.3 V of
Vgs above X. *Fix:* a wide-swing mirror with its own VBC leg (note 10). IREF is now the
reference leg's diode node and sits at VBN; the rig feeds it from a pfet_01v8 mirror off VDD.

## 9. The ac bench gave figures for a core without BLD

*Seen:* a known-answer case of `tests/test_benches.py`: a core with no node BLD still printed
every ac figure. *Cause:* the rig is wired to `xdut.bld`; with no such node in the core, ngspice
makes a new floating top-level node of that name, held near 0 V by the dummy mixer's junctions.
A first fix, stopping the run when V(BLD) - V(OUTN) exceeded 200 mV, voided the runs under the
planted fault bleed_double (its real split error is larger), so the fault was no longer caught.
*Fix:* the deck stops with an error when V(xdut.bld) is under a quarter of VDD (the core's BLD
hangs from VDD through R_L, about 1.2 V at tt); the case passes and the fault is caught again.

## 10. The new mirror: VBC under VDD, and a dead state at ss_cold

The mirror is a wide-swing cascode mirror. IREF drives M_R (two fingers of M_CG) through its
cascode M_RC, and M_R's gate is IREF itself, so V(IREF) = VBN. An nfet copy M_N feeds a pfet
diode, whose copies feed three legs: VBC (M_BC, a replica of M_L at its density, on R_C), VBR
(M_BR on the same R_C, the gate line of the replica cascodes) and VBS (M_S, two fingers of
M_CS, under its cascode M_SC). X and DCG sit at NB, the top of R_C.

*Seen:* the first cut took the cascode gates of the reference legs from VBC and set R_C for the
old X of 0.46-0.61 V. VBC = X + Vgs(M_L) was then 1.64-1.80 V, above VDD at ss_hot, where the
VBC leg's pfet had nothing left, and M_RC, a copy of M_L, needed 0.35-0.46 V between VBN
(0.83 V) and X and was 110 mV into triode at ss_hot. A later cut came up at ss_cold in a
second operating point, every leg at about 1 uA and IREF at VDD.
*Cause:* M_L and M_B are narrow for NF (gm about 5 mS), so their Vgs at 1.4 mA is 1.14-1.19 V,
and a VBC fed from VDD must stay a pfet Vdsat plus 50 mV under VDD: at ss_hot that caps X at
about 0.38 V. R_C also tracks R_L, so X is highest at ss_hot, where VBC has least room. The
dead state: M_N is cascoded from VBR so that it copies I_REF exactly, and with VBR at 0 V no
leg carries current.
*Fix:* R_C 3.78 um (NB 0.33 V at tt), the most that leaves M_PC 60 mV of headroom at ss_hot,
with the pfets at about 0.3 uA/um (80 um fingers) so that M_PC needs little. The replica
cascodes M_RC, M_NC and M_SC run at 2 uA/um from VBR = NB + Vgs(M_BR), so they need about
0.1 V and still hold NR, NN and NS at NB. The start-up device M_SU, an nfet diode from IREF to
VBR, conducts only while IREF is a threshold above VBR, that is with every leg dead, and then
I_REF lifts VBR; in operation it leaks about 9 fA (ss_hot, `make headroom`). Final figures (`signoff sim
signoff/rajah_balun.toml ac noise sp tran twotone startup --corner tt,ss_hot,ss_hot_rlow,ss_cold,ff_cold`,
schematic view): X 0.31-0.38 V, V(IREF) = VBN = 0.83-0.88 V, `viref_margin_v` 0.83 V at worst
(ss_cold), the least headroom of a mirror device 60 mV (M_PC at ss_hot, an operating-point
run of every device), start-up within 1 % in 3.5-5.5 us (`settle_ns`), VBN's overshoot after
a 5 % step of I_REF 6.2 % at ff_cold and under 0.1 % elsewhere. The mirror draws about
340 uA (IREF, the copy and the three legs), over the plan's 0.2 mA: power is 8.3 mW at tt.

## 11. Equal output levels (D6): the CS at the lower density

*Seen:* V(OUTP) - V(OUTN) = 145 mV at tt and 167 mV at ss_hot on the first circuit, since M_L
and M_B carried I_CS/2 = 1.61 mA against the CG's 1.18 mA.
*Choice:* I_CS/2 = I_CG by running M_CS at a lower current density than M_CG, from a VBS leg
of its own. M_CS's width is held by S11 (its gate capacitance is most of IN's), so the CG
takes the higher density: 29 fingers of 3.6 um at 13.9 uA/um (two of them are M_R), against
M_CS's 75 fingers of 6 um at 6.25 uA/um. I_CG went from 1.18 to 1.41 mA and I_CS from 3.23
to 2.85 mA. The other way, the CG at the CS side's current and density, cannot balance: its
(gm + gmb) is then (1 + eta)/2 of M_CS's gm, while balance allows alpha f of it (f = 0.43 is
the share of M_CS's signal that M_L passes), so OUTP is about 1.3 times louder once the CG's
own output loss is counted. A run with the CG at 192 um and 8.3 uA/um (copies of the leaves,
ac and noise benches at every corner) gave:

| Way | Imbalance, worst | NF at ss_hot_rlow | V(OUTP) - V(OUTN) | I_CG, I_CS (tt) |
|---|---|---|---|---|
| CS at the lower density (taken) | 0.30 dB (ss_hot_rlow) | 5.37 dB | -9.2 to +9.7 mV | 1.41, 2.85 mA |
| CG at the CS side's current | 2.28 dB (ss_hot_rlow) | 5.42 dB | +21 to +39 mV | 1.62, 3.25 mA |

The gm ratio of the two densities drifts with temperature as expected: the imbalance is
0.07 dB at tt and 0.30 dB at ss_hot_rlow, where OUTP is the louder; over the 30
mismatch samples at tt it reaches 0.63 dB. V(OUTP) - V(OUTN) has a sigma of 28 mV over those
samples (the replicas M_R and M_S are 7.2 and 12 um wide).

## 12. NF at the hot corners (D1): three attempts

What limits NF at ss_hot_rlow and 1 GHz is, in F - 1 of about 2.3: M_CS about 1.0 (this kit's
excess noise factor at L 0.18 is 1.9-2.0 at these densities), M_L and M_B about 0.45 (X's
capacitance and M_CS's output conductance make each pass more than half its channel noise),
the four R_L segments on OUTP and OUTN about 0.5. At 0.1 GHz flicker noise of M_CS and the
cascodes adds about 0.3. The attempts, each at all five corners with the noise and ac benches
(schematic view; attempts 1-3 on copies of the leaves with their sizes, the last row the
final run of note 10); NF in dB at 0.1 / 1 / 1.2 GHz, contributors as shares of the output
noise at 1 GHz and ss_hot_rlow:

| Circuit | ss_hot_rlow | tt | ss_hot, ss_cold, ff_cold (worst) | Imbalance, S11 (worst) | Contributors at 1 GHz |
|---|---|---|---|---|---|
| First circuit | 5.51 / 5.11 / 5.23 | 4.90 / 4.18 / 4.25 | 5.12, 4.32, 4.47 | 0.46, -13.7 dB | M_CS 33.1, Rs 32.8, M_L 9.5, R_L 3.4-3.6 each, M_B 3.5 % |
| 1: new mirror, equal currents (CS 385 um), R_L 334 to 400 ohm (output pole at 2.0 GHz), C_D | 5.45 / 5.11 / 5.25 | 4.80 / 4.16 / 4.25 | 5.11, 4.23, 4.33 | 0.37, -12.3 dB | Rs 32.7, M_CS 31.8, M_L 11.5, M_B 3.5, R_L 3.3-3.4 each % |
| 2: M_CS 492 um at 5.6 uA/um, C_D 114 fF | 5.32 / 5.13 / 5.31 | 4.68 / 4.21 / 4.34 | 5.04, 4.09, 4.16 | 0.16, -12.3 dB | M_CS 32.7, Rs 32.6, M_L 10.5, M_B 3.5, R_L 3.2-3.3 each % |
| 3: both input devices at L 0.15 (CS 583 um) | 5.08 / 4.88 / 5.08 | 4.58 / 4.05 / 4.20 | 4.74, 3.98, 4.25 | 0.88, -11.2 dB | Rs 34.5, M_CS 29.0, M_L 12.5, R_L 3.2-3.4 each, M_CGC 3.2 % |
| Final: 2 at 6.25 uA/um (note 13), R_BS 43 um (note 14) | 5.37 / 5.10 / 5.25 | 4.75 / 4.21 / 4.32 | 5.07, 4.15, 4.23 | 0.30, -12.8 dB | M_CS 33.1, Rs 32.9, M_L 10.2, M_B 3.6, R_L 3.1-3.3 each % |

R_L could not go higher: the output pole, with the mixer input and M_CGC's drain (198 fF at
tt), is at 2.0 GHz. A wider M_CS at lower density cuts its flicker noise and excess noise but
moves the worst point to 1.2 GHz through IN's and X's capacitance. Attempt 3 comes closest,
but at L 0.15 and X near 0.3 V M_CS's output conductance varies from 2.7 to 7.1 mS over the
corners, so the share of its signal that reaches OUTN drifts, and the imbalance reaches
0.88 dB before mismatch; L 0.16 and 0.17 gave 5.19 and 5.29 dB with 0.84 and 0.47 dB. Wider
cascodes (W 48, lifting X by 0.1 V under the same VBC) and shorter ones (L 0.35) cost 0.1-0.15
dB; narrower ones (W 24) lower X and the headroom, and lose balance over the corners. NF
stays above 5.0 dB at ss_hot_rlow (5.37) and ss_hot (5.07), so the row stays pending; the
4.8 dB budget is not reached at any hot corner.

## 13. The two-tone slope with the lower X

*Seen:* attempt 2's sizes (note 12) with the existing two-tone deck (-25 and -31 dBm per tone):
`im3_slope` 3.36 at tt, so `iip3_dbm` was withheld. *Cause:* X fell from 0.46 to about 0.31 V
at tt (note 10), and M_CS at 5.6 uA/um sits further from its gm3 null, so the fifth-order
term of X's swing is a larger share of IM3. A higher X helped tt (3.16 with X 0.1 V higher)
but is capped at ss_hot by VBC's room, and at ss_hot a better IIP3 raised the slope (3.37 with
W 40 cascodes). *Fix:* M_CS at 6.25 uA/um (the VBS leg's 75 uA into two 6 um fingers) and
M_PC at a lower density, which lifts X by 35 mV: slope 3.28 (tt), 3.28 (ss_hot), 3.25
(ss_hot_rlow), 3.24 (ss_cold), 2.88 (ff_cold), IIP3 -1.46 dBm at worst (ss_hot), at a cost of
0.05 dB of NF at ss_hot_rlow. The window is thin at tt and ss_hot (0.02); these levels lie
above the cubic region (review D3).

## 14. Start-up took 10 us

*Seen:* the startup bench's first run: 6.0-10.0 us to 1 % (`settle_ns`), 9.97 us at ss_hot.
*Cause:* OUTN waits for GCS, charged from VBS through R_BS (86 um, 87 kohm) into C_c, about
1.1 us, and OUTN is within 1 % only once GCS is within about 0.6 mV. *Fix:* R_BS 43 um
(44 kohm at tt): 3.5-5.5 us. R_BS (C_c + C_in,CS)^2 is still about 7e-18 ohm F^2, seven times
review R6's bound, and NF at 0.1 GHz rose by 0.01 dB.

## 15. Choke DC resistance (R2)

The ac bench's imbalance at DCR 0.5, 2 and 4 ohm (final run of note 10):

| Corner | 0.5 ohm | 2 ohm | 4 ohm | Spread |
|---|---|---|---|---|
| tt | 0.091 | 0.068 | 0.201 | 0.13 dB |
| ss_hot | 0.333 | 0.250 | 0.145 | 0.19 dB |
| ss_hot_rlow | 0.377 | 0.304 | 0.210 | 0.17 dB |
| ss_cold | 0.189 | 0.067 | 0.144 | 0.12 dB |
| ff_cold | 0.046 | 0.116 | 0.285 | 0.24 dB |

The spread is above the 0.1 dB trigger at every corner. A bias tap of the CG's own, with the
drop in its replica, was not built: the replica's source would have to sit on IN to see the
choke's actual drop, so its current (50-100 uA) would flow through the choke and its pfet
copy's noise current into the input pin (about 0.06 in F - 1), while a fixed on-chip
resistor in the replica only moves the curve and leaves the spread.

## 16. IIP3 was taken above the cubic region

*Seen:* the twotone bench at -25 and -31 dBm per tone gave an IM3 slope of 3.29 at
ss_hot_rlow and 3.25 at ss_cold, 0.01 from its gate, while the same circuit gave 3.01 between
-49 and -37 dBm. The IIP3 then mixed fifth-order terms into a third-order figure.
*Cause:* the levels sat only 24 to 26 dB under the IIP3 (-0.86 dBm at worst), where M_CS's
stack already compresses faster than a cubic (note 7).
*Fix:* the bench measures at -40 and -46 dBm, 30 dB under the specification's least IIP3,
and adds a floor level 10 dB lower whose IM3 must still lie on a slope of 3 +/- 0.05. That
shows the numerical floor at least `floor_margin_db` under the lower level's IM3, and the
bench prints `iip3_dbm` only with the floor shown, the slope at 3 +/- 0.3 and the upper level
30 dB under the IIP3. At the five corners (`signoff sim config/schematic.toml twotone`) the
slope is 2.996 to 3.016, `floor_margin_db` 29.93 to 30.00 dB and the IIP3 -0.15 dBm at worst
(ss_hot, was -0.86) and +3.41 dBm at tt. `make iip3-sweep` records the slope against level:
it stays within 3 +/- 0.1 up to an upper level of -27 dBm at tt and -30 dBm at ss_hot_rlow
(on the final circuit of note 23, -30 dBm at both).

## 17. The two-tone's numerical error at ss_hot with 2 ps steps

*Seen:* at the new levels with 2 ps steps, ss_hot's IIP3 jumped by up to 0.5 dB between
neighbouring levels (-38 to -46 dBm) and its IM5 bins held an erratic product near -135 dBV.
The other four corners were smooth to 0.03 dB.
*Cause:* numerical. The product changes with the time step (1 ps still shows it at -38 dBm)
and not with the window or the interpolation (a DFT on the raw time points gave the same
figures). reltol 1e-6, the gear method and xmu did not remove it, and vntol 1e-9 raised the
floor at every corner to about -155 dBV.
*Fix:* steps of at most 0.5 ps, vntol left at 1e-7. The IIP3 at ss_hot then stays within
0.03 dB from -34 to -61 dBm and within 0.02 dB of a 0.25 ps run, and one corner takes about
20 s. Note that the floor level alone would not have caught this product, because it fell
faster than the IM3 toward the low levels. The step halving is the check for it, and it is
worth repeating after a change of sizes.

## 18. The old mirror's cascode ran in triode; the start-up device in the headroom check

*Seen:* the first `make headroom` (on the first circuit's mirror) found XMRC 23 to 140 mV
under its Vdsat at four corners, the case of design review D2. On the wide-swing mirror of
note 10 every device meets Vds >= Vdsat + 50 mV at every corner, the least being M_PC at
ss_hot (59.6 mV), but the check flagged M_SU by 232 to 350 mV at every corner.
*Cause:* M_SU is the start-up device. It is reverse biased in operation (Vds about -0.25 V)
and meant to carry nothing, so the saturation budget does not apply to it.
*Fix:* the headroom bench also reads each device's Id, and the script holds M_SU to staying
off (|Id| at most 1 uA, 1 % of I_REF) instead of to the budget. It carries 0.03 aA to 8.6 fA
over the corners (`make headroom`, doc/headroom.md). A core without M_SU stops the script.

## 19. NF misses at two crossings

*Seen:* `make crossings` on the final circuit (doc/crossings.md, schematic view): NF 5.33 dB
at ff, 1.71 V, 85 C with the passives low and 5.03 dB with them high, both at 0.1 GHz. Every
other row of the ac, noise and tran benches is met at all seven crossings, and V(IREF) stays
at least 0.83 V under VDD. The run at ff, 1.89 V, -40 C with the passives low (review R5)
meets every row (ac gain 22.1 dB, tran gain 22.4 dB, NF 4.34 dB).
*Cause:* as at the locked hot corners (note 12). Hot devices are 1.23 times noisier, and at
1.71 V the loads and the CS carry less current headroom than at 1.8 V.
*Not fixed* on that circuit: the cases stood in `signoff/pending` with the NF row of the
locked corners until the low-Vt devices of note 26 met NF at every crossing (4.43 dB at worst,
ff, 1.71 V, 85 C, passives low; note 27).

## 20. Dummy fingers with their gates on VSS failed LVS

*Seen:* the first drawn core, `signoff extract signoff/rajah_balun_core.toml rajah_balun`:
11 nfet_01v8 in the layout against 7 in the schematic, with extra source/drain terminals on IN,
DCG and X. *Cause:* every multi-finger device has a dummy finger at each end that shares the
device's outer diffusion. With its gate on VSS, a dummy beside a signal diffusion (IN for M_CG,
DCG and X for the cascodes, X at one end of M_CS) is an off transistor between that net and
itself, and the LVS keeps it. Only the dummies whose terminals were all on VSS were dropped.
*Fix:* each dummy's gate is tied in first metal to the diffusion it shares, round the end of the
outer column, so gate, source and drain are one net (Vgs = 0 holds it off). LVS then matches
with the dummies dropped.

## 21. R_BS was drawn 2 um short

*Seen:* LVS: XRBS is L 86 um in the schematic and L 84 um in the layout. *Cause:* R_BS is drawn
as four straight segments in series, and the layout script divided 86 by 4 in Tcl's integer
arithmetic, giving 21 um segments. The finger width W/nf had the same flaw, hidden only because
today's widths divide evenly. *Fix:* both divisions are done in floating point; LVS matches
(series segments merged to L 86 um).

## 22. The mirror's 1 um fingers left no room for a via

*Seen:* Magic's DRC on the first drawing of the wide-swing mirror: via1 narrower than 0.26 um
on M_BC (W 1.07 um) and M_SU (W 1 um). *Cause:* every MOSFET carries its source on a
second-metal band over the lower half of its fingers and its drain on one over the upper half;
a 1 um finger leaves each band under 0.2 um. *Fix:* a device with fingers under 1.6 um is drawn
as a single finger (an error stops the script otherwise) with its source pad on the left and
its drain pad on the right, side by side, each over its dummy's diffusion as well. DRC and LVS
are then clean, with the same script for every other device.

## 23. Imbalance over mismatch on the extracted core

*Seen:* once every row ran on Magic's extraction, `imbalance_mismatch` failed at tt: 1.117 dB
at sample 2, three of the 30 samples above 1.0 dB and 0.446 dB on average (`signoff sim
signoff/rajah_balun.toml ac --corner tt`). The same seeds gave at most 0.627 dB on the
schematic view (`signoff sim config/schematic.toml ac --corner tt`). From sample to sample the
imbalance follows V(OUTP) - V(OUTN), so what moves is the ratio I_CS/I_CG.
*Cause:* that ratio rested on small replicas. M_CG took its gate from VBN, which was the
reference diode M_R's own node, while M_CS copied M_S, whose current came from M_N (a copy of
M_R on VBN) through the pfet diode M_PD and its copy M_PS. M_R drops out of I_CS/I_CG, but M_N
against M_CG, M_S against M_CS and M_PS against M_PD do not. M_N and M_S had two fingers each
(7.2 and 12 um, 3.0 and 2.3 mV of Vth sigma), and at the input devices' gm/Id each of them
moved its input device's current by 3 to 4 %.
The extraction splits every device into fingers with a draw each, which is statistically the
same as the schematic's one instance: 80 draws of a 12 um device as nf 2 against two 6 um
fingers gave 7.2 and 7.9 % of current spread. The rest of the gap between the views lies in
the 30 fixed seeds. With operating-point copies of the ac deck on the new mirror below, the
same seeds give a sigma of V(OUTP) - V(OUTN) of 18.5 mV on the schematic and 32.5 mV on the
extraction under signoff's ngspice (HSPICE compatibility mode), but 28.7 and 24.8 mV in plain
ngspice. Over 100 samples the two views are closer (table).
*Fix:* both input devices' replicas now hang from M_PD. A new VBN leg has M_PG (eight 80 um
fingers, 200 uA) feeding M_G, four M_CG fingers (14.4 um) under a cascode of its own, M_GC on
VBR, and VBN is M_G's gate at the top of M_GC, as IREF is in the reference leg. M_S is four M_CS
fingers (24 um) at 150 uA, fed by M_PS of six fingers, under M_SC (72 um). Both cascodes run at
M_BR's 2.1 uA/um, so NG and NS sit at NB like DCG and X. M_R and M_N now only set the level of
every leg, M_N takes its gate from IREF, and R_F is gone. I_CS/I_CG then rests on M_G, M_S and
the two pfet copies alone, and each replica's Vth sigma is 1/sqrt(2) of what it was (2.1 and
1.6 mV). In the layout M_G and M_S sit in the input row beside M_CG and M_CS, with the same
finger, L and orientation, and M_R and M_N move to the mirror row; DRC and LVS are clean
(`signoff run signoff/rajah_balun_core.toml`: SIGNOFF PASS).

Imbalance at tt, worst and mean over the samples, and the sigma of V(OUTP) - V(OUTN)
(`signoff sim ... ac --corner tt`, with `--samples 100` for the longer runs):

| View, samples | Before | After |
|---|---|---|
| Schematic, 30 | 0.627 / 0.215 dB | 0.390 / 0.185 dB |
| Extracted, 30 | 1.117 / 0.446 dB, three above 1.0 | 0.583 / 0.239 dB |
| Schematic, 100 | 0.792 / 0.254 dB, 33.7 mV | 0.550 / 0.194 dB, 24.0 mV |
| Extracted, 100 | 1.117 / 0.365 dB, three above 1.0, 45.6 mV | 0.851 / 0.232 dB, 29.4 mV |

The mirror draws 625 uA instead of 350 uA, so power at tt is 8.79 mW against 8.31 mW (tran
bench, extracted). Eight fingers in each replica would take another sqrt(2) off their spread for
about 0.6 mW more. VBN is now a cascoded diode node of its own, and it rings a little after the
step of I_REF: the loop through M_GC has a time constant at NG not far below VBN's own.
The overshoot is 13.8 % at ff_cold extracted and 10.7 % on the schematic, against 8.8 % before
(extracted) and the row's 20 %. A probe copy of the startup deck shows IREF, the same kind of
node, overshooting by 25 to 40 % while NP, VBR and GCG do not overshoot at all.

The whole set after the change, at all five corners. On the schematic (`signoff sim
config/schematic.toml ac noise sp tran twotone startup --corner
tt,ss_hot,ss_hot_rlow,ss_cold,ff_cold`) V(OUTP) - V(OUTN) is +6.4 (ss_hot_rlow) to +14.6 mV
(ss_cold), V(VDD) - V(IREF) at least 0.83 V (ss_cold), start-up 3.4 to 5.5 us, imbalance
0.30 dB at worst (ss_hot_rlow), and NF is unchanged (5.373 dB at ss_hot_rlow). `make headroom`
gives the same least headroom as before (M_PC, 59.6 mV at ss_hot), M_G 132.9 mV at ss_hot_rlow
as the least of the new devices, and M_SU off (8.6 fA at most). On the extraction (`signoff run
signoff/rajah_balun.toml --out ...`) every row is met except the pending nf (5.603 dB at
ss_hot_rlow, 1.2 GHz, 5.597 dB before) and model_nf.

## 24. The model's NF read low on the extraction: junctions the leaves do not have

*Seen:* the model bench's first op file took each device from its leaf and added the
extraction's capacitors (the `Cw` lines) as wiring. The model's NF at 1 GHz then read low
against `.noise` on the extraction by 0.14 dB at tt, 0.24 dB at ss_hot and ss_hot_rlow,
0.14 dB at ss_cold and 0.07 dB at ff_cold. The shortfall was in the cascodes' noise (M_L 25.8
against 29.6 % of the source's noise at tt, M_CGC 5.3 against 8.3 %), which reaches the output
through the capacitance at X and DCG.
*Cause:* Magic gives the drawn devices far more source and drain diffusion than the
schematics' area formulas. Summed over the devices on each net, the extraction has 178 um^2 and
1252 um of junction on X against 80 um^2 and 578 um in the leaves, 53 against 23 um^2 on DCG
and 34 against 16 um^2 on IN. The extraction counts the whole drawn diffusion of each net, the
dummy fingers beside it included (gate, source and drain on that net, note 20), where the
schematics' formula counts 0.29 um per strip. This capacitance sits in the extraction's
transistors, not in its capacitors, so the wiring step missed it.
*Fix:* the core deck reads `capbd` and `capbs` of every extracted device on a model node, the
leaf deck reads the same for the leaves, and the difference is added to that node's wiring
capacitance to ground (148 fF on X, 49 fF on DCG, 31 fF on IN at tt). The model's error is
then 0.055, 0.104, 0.106, 0.066 and 0.021 dB at tt, ss_hot, ss_hot_rlow, ss_cold and ff_cold
(`signoff sim signoff/rajah_balun.toml model --corner C`).

What is left is mostly gain. The op file carries BSIM4's own gm, which does not include the
kit's source and drain series resistances, and at the terminals M_CG's transconductance is
2.8 % lower (16.39 against 16.86 mS at tt). The model's gain from the source is therefore
0.6 % high on the extraction and 1.3 % high on the schematic, and each device's and resistor's
noise, taken against the source's, reads a few percent low. The schematic view (`config/schematic.toml` with the model bench added) gives 0.072 dB
at tt and 0.086 dB at ss_hot_rlow.

## 25. The model's NF at 0.1 GHz read 0.8 dB low: sid taken as white

*Seen:* at tt the model gave 3.90 dB at 0.1 GHz against 4.73 dB from `.noise` on the
extraction, while agreeing within 0.06 dB at 1 GHz. The model's band figure (`nf_db`, the
largest over the band) then fell at 1.2 GHz instead of at 0.1 GHz, as the transistors' does.
*Cause:* the bench measured each device's drain noise at 1 GHz only, and the model took it as
white. The kit's devices still carry 1/f noise there (about a tenth of M_CG's density at
1 GHz), and at 0.1 GHz it is about half of the white part.
*Fix:* the bench measures each signal device's density at 0.1 GHz too and writes the 1/f
coefficient through the two points (`sid_flicker_a2`); the model adds K (1/f - 1/f_op) to
sid. At tt the model now gives 4.69 dB at 0.1 GHz and 4.47 dB at 1.2 GHz against 4.73 and
4.54 dB on the extraction (`signoff sim signoff/rajah_balun.toml model noise --corner tt`),
and its NF at 1 GHz is unchanged.

## 26. NF at the hot corners closed by a search: the low-Vt devices

*Seen:* after the three attempts of note 12, NF was 5.603 dB at ss_hot_rlow and 5.358 dB at
ss_hot on the extraction (1.2 GHz), and 5.373 and 5.073 dB on the schematic (0.1 GHz). At
ss_hot_rlow the band's least was 4.91 dB (0.4 GHz, extracted), so each edge held about half a
decibel: flicker noise at 0.1 GHz and X's capacitance at 1.2 GHz.
*Search:* `make nf-search` (doc/nf-search.md) varied the sizes that set the two edges. These
were M_CS's fingers, L and flavour, the three cascodes' W, L and flavour, M_CG's flavour, the
current of both input devices, a trim of I_CS, R_L, C_c and C_D. It ran 302 points at the two
hot corners with the noise, ac and headroom benches, and its finalists ran at all five corners.
Each point was held to S11, phase error, imbalance, output offset and headroom.
*Cause:* the flavour is the lever. In this kit's models nfet_01v8_lvt has a flicker coefficient
(noia) of 9.0e41 against 2.5e42 for nfet_01v8, so the 0.1 GHz edge nearly vanishes. At
ss_hot_rlow it fell from 0.50 dB to 0.05 dB above the band's least on the schematic. The lower
threshold also gives the stack room. The cascodes can then be shorter (L 0.35) at the same
VBC, which lowers X's capacitance, and R_L can be 10 % higher. A low-Vt M_CS against a
standard M_CG lost the balance over temperature (1.17 and 1.27 dB at ss_cold for p285 and
p258). With both input devices low-Vt the gm ratio tracks. M_CS at L 0.15 runs at a higher Vds
than its replica, so I_CS came out 5 % high and the outputs 25 to 53 mV apart, and I_CS is
trimmed by 4 % (M_PS).
*Fix:* the search's best point p301. Both input devices and the three cascodes (with their
replica M_BC) are low-Vt. M_CS is at L 0.15, the cascodes at L 0.35, R_L 6.45 um, C_c two
65 um units, C_D 5 um. Both input currents are 1.15 times higher, and I_CS is trimmed by 0.96.
The low-Vt threshold spread is 5.456 mV um against 3.356. The replicas M_S and M_G were
drawn with eight fingers instead of four, with their cascodes and pfet copies doubled. This
took the schematic's imbalance over the 30 mismatch samples from 0.651 to 0.483 dB, for
0.71 mW. M_CG and M_G were then moved to L 0.17 for the crossings (note 27).

| View, run | NF ss_hot_rlow | NF ss_hot | Imbalance, worst corner | Mismatch, 30 at tt | Power at tt |
|---|---|---|---|---|---|
| Before, extracted (`signoff run signoff/rajah_balun.toml`) | 5.603 | 5.358 | 0.448 | 0.583 | 8.79 mW |
| p301 in the search, schematic, estimated wires | 4.521 | 4.238 | 0.77 (ss_cold) | 0.651 | 10.07 mW |
| p301 in the search, schematic, extracted loads | 4.714 | 4.418 | | | |
| Drawn with M_CG at L 0.17 (note 27), schematic (`signoff run config/schematic.toml --only spec`) | 4.523 | 4.243 | 0.585 (ss_cold) | 0.490 | 10.79 mW |
| The same, extracted (`signoff run signoff/rajah_balun.toml`) | 4.750 | 4.461 | 0.458 (ff_cold) | 0.706 | 10.79 mW |

The extracted NF is 3.850 (tt), 4.461 (ss_hot), 4.750 (ss_hot_rlow), 3.054 (ss_cold) and
2.937 dB (ff_cold), each at 1.2 GHz, so the row is met at every corner and leaves
`signoff/pending`. IIP3 fell from -0.08 to -3.98 dBm at ss_hot, still 6 dB above the limit.
The imbalance over the 30 mismatch samples at tt rose from 0.583 to 0.706 dB on the
extraction, because the low-Vt devices' threshold spread is 1.6 times larger.
The wire estimates of `rb_wires` read low against the extraction (review D13). The search's
extracted loads put the start point at 5.549 dB (extracted 5.603) and p301 at 4.714 dB
(drawn, 4.750), so the finalists were ranked on those loads.

## 27. The crossings after the search: imbalance at ff, hot, low supply

*Seen:* `make crossings` on the search's best point (note 26): imbalance 1.154 dB at ff,
1.71 V, 85 C with the passives high, and 0.922 dB with them low, OUTP the louder over the
whole band. Before the search the same crossings gave at most 0.19 dB. NF now met at every
crossing, where two had missed before (note 19).
*Cause:* M_CS is at L 0.15 and M_CG at L 0.18. The two gm move apart with temperature and
process, with OUTN the louder at ss_cold (0.76 dB) and OUTP at ff and 85 C. Copies of the
leaves with M_CG and its replica M_G at L 0.15 took the crossing to 0.39 dB and ss_cold to
0.55 dB. But the row `bias_step_overshoot` then failed at ff_cold (37 % against 20 %). After a
step of I_REF, VBN answers within 10 ns, while NB, and with it VBR and M_G's drain NG, follow
about 200 ns later behind VBC's bypass. At L 0.15 M_G's DIBL turns NG's 17 mV rise into a
fall of VBN, so VBN first overshoots its final value by a third. A capacitor on VBN or on VBR
made it no better, because it does not change which node is late.
*Fix:* M_CG and M_G at L 0.17. On the schematic (`signoff sim` on copies of the leaves, ac,
noise and startup) the crossing reads 0.943 dB, ss_cold 0.585 dB and the overshoot 14.2 % at
ff_cold, with NF unchanged (4.522 dB at ss_hot_rlow). L 0.16 gave 0.74 dB and 20.8 %.

## 28. The balance over process and temperature: M_CS one step longer than M_CG

*Seen:* after note 27 the nominal imbalance on the extraction was 0.17 dB at tt and ss_hot,
-0.46 dB at ss_cold (OUTN the louder) and +0.46 dB at ff_cold (OUTP the louder), and the
crossing ff, 1.71 V, 85 C read 0.94 dB on the schematic. The model's 10,000-sample sweep on
the extracted operating points (`python -m model sweep OP --samples 10000 --seed 7`) put
mean + 3 sigma at 0.81 dB at tt and 1.28 and 1.29 dB at the two cold corners. The design
review's targets are 0.3 dB at each corner, 0.5 dB at each crossing, and 1.0 dB for the
model's mean + 3 sigma (D24, D27, D29).

*Attempts:* each on copies of the leaves through `signoff sim`, ac at the five corners and
the six crossings, spread being the largest minus the least signed imbalance over the band
and all eleven corners (schematic view; a centring trim moves every corner alike, so half
the spread is what a design can reach).

| Attempt | Spread | ss_cold | ff, 1.71 V, 85 C |
|---|---|---|---|
| Before (M_CG at L 0.17, M_CS at 0.15) | 1.53 dB | -0.59 dB | +0.94 dB |
| 1: one L, M_CG and M_G at 0.15 | 0.94 dB | -0.55 dB | +0.39 dB |
| 2: the same with R_L 14 % shorter and a V_GS/R trim stealing 15 % of the VBS leg | 0.83 dB | -0.59 dB | +0.18 dB |
| 3: as 2 without the trim, M_CS and M_S at L 0.17 against M_CG at 0.15 | 0.36 dB | -0.58 dB | -0.59 dB |

The trim of attempt 2 (a res_high_po from VBS to VSS, whose current rises cold and at ss)
moves process and temperature the right way, but adds the resistor's own corner: ss_cold
with the passives high read -0.47 dB at 0.1 GHz against -0.23 dB with them low.

*Cause:* each input device loses part of its signal current into its own drain conductance,
against its cascodes' input impedance: i = (gm + gmb) v / (1 + gds Z), with Z_X = 1 / 2gm_c
on M_CS's drain and Z_D = 1 / gm_c on M_CG's. From the operating points, gds Z is 0.19 on
M_CS at ss_cold and 0.32 at ff_cold, against 0.13 to 0.15 on M_CG, so OUTN alone swings
by about 0.9 dB over process. At these short L the drain conductance follows DIBL and so
scales with gm. The two losses then track only if gm_CS Z_X = gm_CG Z_D, and identical
cascodes leave M_CS's side about 1.3 times larger. At one L the process part therefore stays.
One step more L on M_CS lowers its DIBL by about that factor, after which both losses move
together over process and temperature. The cold-side trim was not needed after this.

*Fix:* M_CG and its replica M_G at L 0.15, M_CS and M_S at L 0.16 (L 0.17 tracks as well but
costs 0.09 dB of NF at ss_hot_rlow), with M_CG at 32 fingers to centre the balance at the
same current. Because the search's wire estimates read low (D13), the final choice was made
with the extraction's own loads in rb_wires (the model bench's wiring at tt), which put the
old core within 0.05 dB of its extraction. The replicas grew to 16 fingers each (M_S 2.1,
M_G 1.8 times their area), R_L is 12 % shorter and the cascodes are at L 0.25 (note 30).

| Extracted (`signoff run signoff/rajah_balun.toml`) | tt | ss_hot | ss_hot_rlow | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Imbalance before, 0.1 / 1.2 GHz (dB, signed) | +0.17 / +0.09 | +0.17 / -0.13 | +0.07 / +0.09 | -0.29 / -0.46 | +0.46 / +0.32 |
| Imbalance now, 0.1 / 1.2 GHz (dB, signed) | +0.13 / +0.09 | +0.20 / +0.09 | +0.21 / +0.25 | -0.03 / -0.12 | +0.03 / -0.06 |
| Model mean + 3 sigma, 10,000 samples, seed 7 (dB) | 0.68 | 0.73 | 0.80 | 0.69 | 0.73 |

The crossings on the extraction (`make crossings`) read at most 0.237 dB (ff, 1.71 V, 85 C,
passives low), and the 30 SPICE samples at four corners (`make mismatch-corners`) at most
0.612 dB (ss_hot_rlow).

## 29. VBN's step answer with M_G at L 0.15

*Seen:* with M_G at L 0.15 (note 28) the row `bias_step_overshoot` read 40 % at ff_cold on
the schematic, as in note 27. Giving the VBR leg a resistor of its own, so that VBR no longer
waits 200 ns behind VBC's filter, took every corner under 8 % and the settling from 240 to
25 ns, but left 35 % at ff_cold.
*Cause:* a 5 % step of I_REF moves VBN by only 1.5 mV at ff_cold, because M_G's drain NG
rises 15 mV with VBR and M_G's DIBL takes most of VBN's change back. VBN answers in about
3 ns and VBR in about 10 ns (the cascode gates on it), so VBN first reaches 2.0 mV. A lead of
half a millivolt is a third of a change that small.
*Fix:* the VBR leg at 100 uA instead of 25 (M_PR four fingers, M_BR eight, R_R 2.835 um),
which makes VBR about as fast as VBN: 8.3 % on the schematic and 13.5 % on the extraction at
ff_cold, under 0.01 % at the other corners, for 0.14 mW. Two times the current gave 18.6 %.

## 30. The outputs' room at ss_hot

*Seen:* IIP3 at ss_hot was -3.98 dBm on the extraction, the outputs at 0.88 V under 1.71 V
and the cascodes 99 mV from triode (D25).
*Cause and attempts:* at ss_hot R_L is at its highest and VDD at its lowest, while R_C, also
high, lifts X. Lowering X instead (R_C 15 and 30 % shorter, with R_L 8 % shorter) gave the
cascodes room but took it from M_CS, whose own IM3 then set IIP3 at ss_hot_rlow (-0.05 and
-2.3 dBm). R_L 14 % shorter gave +0.65 dBm at ss_hot with NF 4.78 dB at ss_hot_rlow
(schematic, L 0.17 for M_CS).
*Fix:* R_L 12 % shorter (5.675 um segments, about 390 ohm) and the three cascodes with their
replica M_BC at L 0.25, whose lower Vdsat and smaller drain capacitance give back both room
and NF. On the extraction IIP3 is now +2.21 dBm at ss_hot and +1.52 dBm at worst (ss_cold),
and NF 4.920 dB at ss_hot_rlow (4.750 before), 0.08 dB inside the specification's 5.0 dB.
The cascodes' Vds - Vdsat at ss_hot rose from 151 to 327 mV (`make headroom`, schematic).
Power at tt rose from 10.79 to 11.79 mW, of which the replicas take 0.85 mW and the VBR leg
0.14 mW.

## 31. A short single-finger device has its gate pad on one side

*Seen:* with M_BC at L 0.25 the layout script stopped: no gate link on the lower side.
After that was mended, DRC flagged M_BC's gate via to the bias channel (via2 enclosure).
*Cause:* for one short finger the kit's generator draws the gate contact at the top only, so
the script's joiner was one row high and the via sat on its edge.
*Fix:* `mos` returns an empty link for a side without pads, and `gate_drop` centres the via
on a joiner shorter than 0.9 um. DRC and LVS are clean (`signoff run
signoff/rajah_balun_core.toml`).

## 32. IIP2 is the CS device's own, not the balance's

*Seen:* the iip2 bench reads +3.40 dBm at tt on the extraction, about as low as IIP3, and
the 30 mismatch samples span only 2.70 to 4.06 dBm (`make iip2-mismatch`). We had expected
a balun's IIP2 to follow its imbalance and to sit far above IIP3.
*Cause:* noise cancelling removes M_CG's second-order current from OUTP - OUTN along with
its noise, but M_CS's own second-order current flows into OUTN (and BLD) and nothing on
OUTP answers it. At -40 dBm per tone, OUTN's 0.1 GHz product is 11 dB above OUTP's (iip2
bench, `signoff sim config/schematic.toml iip2 --corner tt`, schematic), and the product at
IN is far too small to account for it. The figure is therefore set by M_CS's square-law term
against its gm, and mismatch moves it by well under 1 dB.
*Fix:* none in this macro. Cancelling it needs a second-order term of the opposite sign
in the CS path, for example a complementary nMOS/pMOS CS stage, which was not tried. The
figure is printed against the customary +20 dBm by the stretch row `iip2_stretch`, which
gates nothing.

## 33. The boosted balance follows X's conductance, not gm_CG alone

*Seen:* the first cut of RAJAH-BALUN-LF (ten CG fingers, C_F 1 pF, the cascodes' own VBC)
read +1.67 dB of imbalance at ss_hot against +0.95 dB at ss_hot_rlow, a spread of 0.72 dB
over the corners, with gm_CG/(gm + gmb)_L within 5.6 % over the same corners (ac and an
operating-point deck, `signoff sim signoff/rajah_balun_lf.toml`, schematic).
*Cause:* about two thirds of OUTP comes through the boost, and the boost is A beta gm_CG with
A = alpha gm_CS / g_X. X sees the two split cascodes through their loads,
(gm + gmb + gds)/(1 + gds R_L) each, and at ss_hot OUTN sits at 0.99 V, so M_L's gds rises
and R_L is at its highest. g_X falls 10 % against ss_hot_rlow, and A rises with it.
*Tried:* the cascodes at L 0.35 and L 0.5 (with M_BC to match) widened the spread to 0.96
and 0.79 dB, since their gds at ss_hot still rises and their lower gm lifts A everywhere.
X lowered by 80 mV (R_C 3.5 um) gave M_L more room and a spread of 0.55 dB, but cost 0.15 dB
of NF at both hot corners.
*Fix:* the spread is held by centring instead. C_F and M_CG's fingers put the corners on
both sides of zero, -0.42 to +0.40 dB over the band with ss_hot the loudest OUTP
(`signoff run signoff/rajah_balun_lf.toml`, schematic). The row's figure then spreads by
0.275 dB over the corners against the base's 0.206 dB. M_CGC is four 4 um fingers:
narrower cascodes let M_CG's drain conductance take signal current, and W 6 um moved the
balance by 1.2 dB. The residual spread stands as a missed budget in
`signoff/pending`.

## 34. OUTP lags in the boosted macro, so a capacitor on DCG makes it worse

*Seen:* phase error 2.5 to 4.7 deg at 1.2 GHz on the LF against 0.2 to 1.7 deg on the
base (ac bench, `signoff sim signoff/rajah_balun_lf.toml` and `signoff run
config/schematic.toml --only spec`, schematic). On an early cut at tt, an operating-point and
ac deck on the same leaves found OUTP lagging IN by 43.2 deg and OUTN by 39.9 deg.
*Cause:* the CG's drain current follows v_g - v_in with v_g = beta V(X), so two thirds of it
carries X's lag (11.9 deg) and beta's own (4 deg, from M_CG's Cgs to IN), about 10.8 deg in
all. DCG's pole then adds 6 deg more. OUTN carries X's lag alone. The base's C_D, which slowed
DCG to match X, would be the wrong way here.
*Tried:* 25 and 45 fF on DCG raised the phase error to 4.1 and 5.7 deg at tt, as expected.
M_CGC at 6, 8 and 16 um moved it by under 0.5 deg. R_B at 100 kohm changed nothing at the
band's top (ac bench at tt, ss_hot and ff_cold on patched copies of the leaves, schematic).
The first R_G, a 0.35 um res_high_po of about 2.5 kohm, had given 40 deg of phase error and
4.9 dB of imbalance at tt, since with the gate's capacitance it made a pole near 1 GHz.
*Fix:* R_G, the series gate resistor across which the loop bench injects, lags beta with the
gate's capacitance. At 100 ohm it cost 1.7 deg at tt, so it is now four short segments in
parallel, about 20 ohm, and the phase error is 2.5 deg at worst. The rest needs DCG's pole
far above what a real cascode gives, so the budget, a phase error under the base's, stands
as missed in `signoff/pending`.

## 35. VBN overshoots when the replica's cascode sits on VBC

*Seen:* with M_GC a copy of M_CGC gated from VBC, so that M_G's Vds copies M_CG's exactly,
VBN overshot a 5 % step of the reference by 60 % at ff_cold and 27 % at tt, and the ac
bench's 30 mismatch samples at tt reached 1.55 dB of imbalance (`signoff run
signoff/rajah_balun_lf.toml`, schematic).
*Cause:* the same as note 29. VBC's leg lags the reference step by about 200 ns, M_G at
L 0.15 has a strong DIBL, and a late NG turns into VBN overshoot.
*Fix:* M_GC is gated from VBR like every other cascode of the mirror, at M_BR's 2.1 uA/um,
so NG sits at NB. Overshoot is 10 % at ff_cold and the worst mismatch sample 0.77 dB (the
same run). A ten-finger M_G bought only 0.07 dB more of mismatch margin for 0.42 mW, so M_G
stays at five fingers.

## 36. IIP3 of the boosted macro is the CG's, and post-distortion at X cannot reach it

*Seen:* without post-distortion the LF reads -3.0 to -5.4 dBm against +2.0 to +4.5 dBm for
the base (twotone, schematic). The IM3 at IN itself is 18 dB above the base's at ss_hot
(`make pd-sweep`).
*Cause:* the boosted CG's gate-source swing is 1 + A beta, about three times v_in, so its
third-order current grows by about the square of that against its gm, and it flows into IN.
It reaches both outputs and cancels in their difference only as far as the boosted input
conductance matches 1/Rs in phase as well, and that conductance carries X's lag (note 34).
The two outputs' IM3 sit about 24 deg apart at 1 GHz.
*Tried:* M_A, the reference's post-distortion device, at X with a fixed-current bias leg,
swept from 11 to 149 uA: IIP3 moved by -0.2 to +0.3 dB at every corner, since M_A's product
lies 60 to 120 deg away from the LF's residual. Less boost, with more CG fingers and a smaller
C_F: A beta near 1 (16 fingers, C_F 8 um) gave -0.2 dBm at tt and -2.2 dBm at ss_cold for
9.55 mW, and spread the balance to 0.61 dB. A beta near 0.2 (20 fingers) gave +2.5 and
+0.8 dBm but needed 10.0 mW, over the power budget, and still read under the base (ac,
twotone and tran, `signoff sim signoff/rajah_balun_lf.toml`, schematic).
*Fix:* none within the power budget, so IIP3 no worse than the base's stands as missed in
`signoff/pending`. M_A stays in at 40 uA (`rb_pd`), the least bias within 0.1 dB of its best,
where it lifts the cold corners by 0.2 to 0.3 dB and costs 0.3 dB of gain and 0.05 to 0.07 dB
of NF. Getting IIP3 back needs the CG side: less boost, or a boost path whose phase matches.

## 37. C(OUTP) - C(OUTN) passed 5 fF at ss_hot

*Seen:* with M_DUM at W 32 um, C(OUTP) - C(OUTN) read -6.5 fF at ss_hot and +1.3 fF at
ff_cold (ac bench's `c_outp_outn_ff`, `signoff run signoff/rajah_balun_lf.toml`, schematic).
*Cause:* the spread over the corners is about 8 fF, since M_CGC's and M_L's drain junctions
and overlaps move differently with the cap corner and with their own Vds, and the dummy had
been sized at tt.
*Fix:* M_DUM at W 38 um centres the spread: -4.8 to +3.0 fF over the corners (same run).
