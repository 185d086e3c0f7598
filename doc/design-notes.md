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

## 8. Open: the reference input sits above VDD at the slow corners

*Seen:* the ac bench's `viref_dc` (`signoff sim signoff/rajah_balun.toml ac --corner C`):
V(IREF) = 1.634 V at tt, 1.742 V at ss_hot and 1.738 V at ss_cold (VDD 1.71 V), 1.507 V at
ss_hot_rlow, 1.762 V at ff_cold (VDD 1.89 V). The bench's ideal 100 uA source follows it; a
real reference current from VDD cannot. *Cause:* IREF enters at the cascode-gate line, VBC =
VBN + I_REF R_M, and the narrow L 0.5 cascodes (chosen for NF, note 1) need about 1.2-1.3 V of
Vgs above X. *Not fixed yet:* the fix trades against NF and the two-tone window (wider
cascodes, or a VBC made by a second branch referred to VDD through a replica of R_L); it stands
in `signoff/pending` (iref_compliance) for the corners stage.

## 9. The ac bench gave figures for a core without BLD

*Seen:* a known-answer case of `tests/test_benches.py`: a core with no node BLD still printed
every ac figure. *Cause:* the rig is wired to `xdut.bld`; with no such node in the core, ngspice
makes a new floating top-level node of that name, held near 0 V by the dummy mixer's junctions.
A first fix, stopping the run when V(BLD) - V(OUTN) exceeded 200 mV, voided the runs under the
planted fault bleed_double (its real split error is larger), so the fault was no longer caught.
*Fix:* the deck stops with an error when V(xdut.bld) is under a quarter of VDD (the core's BLD
hangs from VDD through R_L, about 1.2 V at tt); the case passes and the fault is caught again.

## 10. Dummy fingers with their gates on VSS failed LVS

*Seen:* the first drawn core, `signoff extract signoff/rajah_balun_core.toml rajah_balun`:
11 nfet_01v8 in the layout against 7 in the schematic, with extra source/drain terminals on IN,
DCG and X. *Cause:* every multi-finger device has a dummy finger at each end that shares the
device's outer diffusion. With its gate on VSS, a dummy beside a signal diffusion (IN for M_CG,
DCG and X for the cascodes, X at one end of M_CS) is an off transistor between that net and
itself, and the LVS keeps it. Only the dummies whose terminals were all on VSS were dropped.
*Fix:* each dummy's gate is tied in first metal to the diffusion it shares, round the end of the
outer column, so gate, source and drain are one net (Vgs = 0 holds it off). LVS then matches
with the dummies dropped.

## 11. R_BS was drawn 2 um short

*Seen:* LVS: XRBS is L 86 um in the schematic and L 84 um in the layout. *Cause:* R_BS is drawn
as four straight segments in series, and the layout script divided 86 by 4 in Tcl's integer
arithmetic, giving 21 um segments. The finger width W/nf had the same flaw, hidden only because
today's widths divide evenly. *Fix:* both divisions are done in floating point; LVS matches
(series segments merged to L 86 um).
