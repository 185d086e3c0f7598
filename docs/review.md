# RAJAH-BALUN review table

The design review of the plan found R1-R12, and the review of the first circuit D1-D6; each
serious finding has a test or a recorded run here, with its figure and status. Figures:
`signoff sim signoff/rajah_balun.toml ac noise sp tran twotone startup --corner
tt,ss_hot,ss_hot_rlow,ss_cold,ff_cold` on the schematic view (five xschem leaves, hand-written
core with estimated wire loads), ngspice-45, all five corners unless named; no layout exists
yet, so no figure here is extracted.
A second review of the plan is in `doc/design_review.rst`.

| Finding | Test or run | Figure | Status |
|---|---|---|---|
| R1 sp ports pull the outputs to ground at DC | `sp` bench: each port behind a 1 uF DC block; prints `vout_dc`, compared with the `ac` bench's | sp minus ac: +0.8 mV (tt: sp 1.2295 V, ac 1.2287 V), +0.8 (ss_hot), +0.6 (ss_hot_rlow), +1.0 (ss_cold), +1.0 mV (ff_cold); limit 10 mV | met |
| R2 choke DC drop starves the CG | `ac` bench: `imbalance_db` at DCR 2 ohm, `imbalance_dcr0p5_db`, `imbalance_dcr4_db` | tt: 0.091 / 0.068 / 0.201 dB at 0.5 / 2 / 4 ohm; spread 0.13 dB (0.19 at ss_hot, 0.17 at ss_hot_rlow, 0.12 at ss_cold, 0.24 at ff_cold) | open: spread above the 0.1 dB trigger; the CG's own bias tap is not built, since its replica would have to sit on IN (design note 15; `signoff/pending`: review_r2) |
| R3 balance condition without the coupling divider | `ac` bench prints `alpha` = \|V(GCS)/V(IN)\| at 1 GHz; `imbalance` row at every corner | alpha 0.916-0.936; imbalance 0.067-0.304 dB (ss_hot_rlow), limit 1.0 | met |
| R4 split cascodes on different drains | `tran` bench prints `bld_outn_mv`; `ac` bench prints it at the operating point, also over the 30 mismatch samples; BLD returns through a third R_L | 0 (solver precision) at every corner; -8.7 to +9.5 mV (sigma 5.1 mV) over 30 mismatch samples at tt | met on the schematic; extraction pending |
| R5 corners had the resistor's temperature coefficient backwards | corners locked as ss_hot (res high) and ss_hot_rlow (res low); recorded make target at ff, 1.89 V, -40 C, res and cap low | not run yet | open (`signoff/pending`: review_r5) |
| R6 gate-resistor noise at 0.1 GHz | `noise` bench prints `nf_0p1g_db` and `nf_1p2g_db`; R_BS (C_c + C_in,CS)^2 = 44 kohm x (about 13 pF)^2, about 7.6e-18 ohm F^2 (R_BS from an operating point of the resistor alone) | tt: 4.746 / 4.320 dB at 0.1 / 1.2 GHz; halving R_BS for the start-up time raised NF at 0.1 GHz by 0.01 dB (design note 14) | met for R_BS; the NF row itself is open at ss_hot and ss_hot_rlow (design note 12) |
| R7 NF budget left terms out | `noise` bench: the ten largest contributors at 1 GHz, `contrib:` lines | tt: source 40.1 %, M_CS 32.5, M_L 9.1, M_B 3.8, R_L segments 2.3-2.4 each; ss_hot_rlow: M_CS 33.1, source 32.9, M_L 10.2, M_B 3.6, R_L segments 3.1-3.3 each | recorded |
| R8 two-tone bench could not measure its products | `twotone` bench: nfreqs 15 on the 100 MHz grid, maxstep 2 ps, reltol 1e-5, Hann window over two whole periods; `iip3_dbm` printed only when `im3_slope` is 3 +/- 0.3 on both sides | im3_slope 3.28 (tt), 3.28 (ss_hot), 3.25 (ss_hot_rlow), 3.24 (ss_cold), 2.88 (ff_cold); IIP3 -1.46 dBm at worst (ss_hot), +3.35 at tt | met, with 0.02 of the slope's window left at tt and ss_hot (design note 13); the IIP3 sweep against the CS bias at ss_hot and ff_cold is not made yet |
| R9 stretch power had no margin | `power` and `power_stretch` rows (`tran` bench, vdd x average I(VDD) over whole periods) | 8.31 mW at tt (limit 23, stretch 12) | met |
| R10 outputs drawn differently | `ac` bench prints `c_outp_ff`, `c_outn_ff`, `c_bld_ff` and `c_outp_outn_ff` at 1 GHz | schematic: C(OUTP) - C(OUTN) +1.6 (ff_cold) to +5.5 fF (ss_hot), M_CGC and M_L at different drain bias; limit 5 fF on the extracted core | open until the layout (`signoff/pending`: review_r10) |
| R11 rb_wires could not load X and DCG | X and DCG are ports of rb_cs and rb_cg; rb_wires loads both | in the netlist | handled |
| R12 power counted IREF twice | the rig's reference source (rb_iref) draws its ideal 100 uA from a VCVS copy of VDD, and its pfet copy feeds IREF from VDD; power = vdd x I(VDD) once | in the rig; the known-answer tran cases check power to 1e-3 mW with an ideal 100 uA in its place | handled |
| D1 NF misses at every hot corner | `noise` bench at every corner, three recorded attempts with their contributors (design note 12) | 5.373 dB at ss_hot_rlow, 5.069 at ss_hot (first circuit 5.506, 5.118); 4.746 at tt | open: the 4.8 dB budget and the 5.0 dB row missed at both hot corners (`signoff/pending`) |
| D2 the reference input sits above the supply | `ac` bench prints `viref_margin_v` = V(VDD) - V(IREF), fed by the rig's pfet source; `startup` bench: start-up from zero supply and a 5 % step of I_REF | margin 0.83 V at worst (ss_cold), limit 0.3 V; every mirror device 60 mV or more above its Vdsat at ss_hot (M_PC the least); start-up 5.5 us at worst (ss_hot), overshoot 6.2 % at worst (ff_cold) | met (rows bias_startup and bias_step_overshoot) |
| D6 the two outputs sit at different DC levels | `ac` bench prints `vout_diff_mv` = 1000 (V(OUTP) - V(OUTN)) | -9.2 (ss_cold) to +9.7 mV (ff_cold), limit 30 mV; sigma 28 mV over the 30 mismatch samples at tt | met at the corners (design note 11) |
