# RAJAH-BALUN review table

The design review of the plan found R1-R12; each serious finding has a test or a recorded run
here, with its figure and status. Figures: `signoff run signoff/rajah_balun.toml` on the
schematic view (five xschem leaves, hand-written core with estimated wire loads), ngspice-45,
all five corners unless named; no layout exists yet, so no figure here is extracted.
A second review of the plan is in `doc/design_review.rst`.

| Finding | Test or run | Figure | Status |
|---|---|---|---|
| R1 sp ports pull the outputs to ground at DC | `sp` bench: each port behind a 1 uF DC block; prints `vout_dc`, compared with the `ac` bench's | sp minus ac: +0.58 mV (tt: sp 1.4068 V, ac 1.4062 V), +0.63 (ss_hot), +0.45 (ss_hot_rlow), +0.74 (ss_cold), +0.75 mV (ff_cold); limit 10 mV | met |
| R2 choke DC drop starves the CG | `ac` bench: `imbalance_db` at DCR 2 ohm, `imbalance_dcr0p5_db`, `imbalance_dcr4_db` | tt: 0.114 / 0.113 / 0.306 dB at 0.5 / 2 / 4 ohm; spread 0.19 dB (0.30 at ss_hot, 0.28 at ss_hot_rlow, 0.27 at ff_cold) | open: spread above the 0.1 dB trigger; the CG's own bias tap (its replica carrying the drop) is not built yet (`signoff/pending`: review_r2) |
| R3 balance condition without the coupling divider | `ac` bench prints `alpha` = \|V(GCS)/V(IN)\| at 1 GHz; `imbalance` row at every corner | alpha 0.925-0.942; imbalance 0.060-0.462 dB (ss_hot_rlow), limit 1.0 | met |
| R4 split cascodes on different drains | `tran` bench prints `bld_outn_mv`; `ac` bench prints it at the operating point, also over the 30 mismatch samples; BLD returns through a third R_L | 0 (solver precision) at every corner; -10.7 to +7.8 mV (sigma 4.8 mV) over 30 mismatch samples at tt (`signoff sim signoff/rajah_balun.toml ac --corner tt`) | met on the schematic; extraction pending |
| R5 corners had the resistor's temperature coefficient backwards | corners locked as ss_hot (res high) and ss_hot_rlow (res low); recorded make target at ff, 1.89 V, -40 C, res and cap low | not run yet | open (`signoff/pending`: review_r5) |
| R6 gate-resistor noise at 0.1 GHz | `noise` bench prints `nf_0p1g_db` and `nf_1p2g_db`; R_BS (C_c + C_in,CS)^2 = 86.5 kohm x (about 13 pF)^2, about 1.5e-17 ohm F^2 (R_BS from a 1 MHz ac run of the resistor alone) | tt: 4.900 / 4.253 dB at 0.1 / 1.2 GHz; R_BS's share of the output noise at 0.1 GHz 0.14 % (a plain ngspice .noise of the same netlists at tt, outside signoff) | met for R_BS; the NF row itself is open at ss_hot and ss_hot_rlow (flicker noise, design note 1) |
| R7 NF budget left terms out | `noise` bench: the ten largest contributors at 1 GHz, `contrib:` lines | tt: source 40.3 %, M_CS 33.3, M_L 7.9, M_B 3.7, R_L segments 2.4-2.6 each, M_CG 1.6, M_CGC 1.0 %; ss_hot_rlow: M_CS 33.1, source 32.8, M_L 9.5, R_L segments 3.4-3.6 each, M_B 3.5, M_CG 2.5, M_CGC 1.5 % | recorded |
| R8 two-tone bench could not measure its products | `twotone` bench: nfreqs 15 on the 100 MHz grid, maxstep 2 ps, reltol 1e-5, Hann window over two whole periods; `iip3_dbm` printed only when `im3_slope` is 3 +/- 0.3 on both sides | im3_slope 2.88 (tt), 3.18 (ss_hot), 3.29 (ss_hot_rlow), 3.25 (ss_cold), 2.91 (ff_cold); IIP3 -0.86 dBm at worst (ss_hot), +3.5 at tt; a tighter run (0.5 ps, reltol 1e-6) moved IIP3 by 0.001 dB on the first sizing | met, with 0.01 of the slope's window left at ss_hot_rlow (design note 7); the IIP3 sweep against the CS bias at ss_hot and ff_cold is not made yet |
| R9 stretch power had no margin | `power` and `power_stretch` rows (`tran` bench, vdd x average I(VDD) over whole periods) | 8.14 mW at tt (limit 23, stretch 12) | met |
| R10 outputs drawn differently | C(OUTP) - C(OUTN) on the extracted core | no layout yet | open (`signoff/pending`: review_r10) |
| R11 rb_wires could not load X and DCG | X and DCG are ports of rb_cs and rb_cg; rb_wires loads both | in the netlist | handled |
| R12 power counted IREF twice | the rig feeds IREF from the VDD node; power = vdd x I(VDD) once | in the rig | handled |
