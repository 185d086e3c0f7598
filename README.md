# RAJAH-BALUN

A wideband noise-cancelling balun LNA hard macro on SKY130: 0.1 to 1.2 GHz from a
single-ended 50 ohm pin to a balanced differential output, at least 13 dB of gain, for a
sub-GHz receiver whose next stage is a passive mixer. All devices are 1.8 V (nfet_01v8_lvt for
the input devices, the cascodes and their replicas, nfet_01v8 and pfet_01v8 in the bias
mirror, res_high_po, cap_mim_m3_1); supply 1.71-1.89 V, -40 to 85 C; the balance is untrimmed.

Its technique is the current-bleeding split cascode. The common-gate device matches the input
((gm + gmb)_CG = 1/Rs) and drives OUTP; the common-source device, coupled through C_c, has
alpha x gm_CS / 2 = (gm + gmb)_CG, and its drain current divides equally between a load cascode
(to OUTN) and a bleed cascode returned to VDD through a third equal resistor (BLD). Both
outputs carry equal loads R_L and identical cascodes, so their parasitics and poles match, and
the CG device's noise and distortion cancel in OUTP - OUTN.

A second macro with the same pins, RAJAH-BALUN-LF, adds local-feedback gm boosting and
post-distortion to cut the CG's current (its own section below).

```
   VDD ────────┬─────────────────┬─────────────────┐
             R_L (rb_load)      R_L               R_L   bleed return BLD (equal third load)
               │ OUTP             │ OUTN              │ BLD
 GCAS ──── M_CGC                 M_L               M_B      identical cascodes, gates on GCAS
               │ DCG              └────────┬────────┘
 GCG  ──── M_CG  (rb_cg)                   X
               │                        M_CS (gate GCS)  (rb_cs)
 IN ───────────┴──── C_c ── GCS      rb_bias: R_b from VBN to GCG and from VBS to GCS, C_c,
  │                                           bypass C on GCG and GCAS, R from VBC to GCAS
 470 nH choke (off chip)             rb_mirror: IREF 100 uA -> VBN (CG replica), VBS (CS
                                              replica), VBC (cascodes)
```

| Cell | File | Ports |
|---|---|---|
| `rb_cg` | `xschem/rb_cg.sch` | IN GCG GCAS OUTP DCG VSS |
| `rb_cs` | `xschem/rb_cs.sch` | GCS GCAS OUTN BLD X VSS |
| `rb_mirror` | `xschem/rb_mirror.sch` | IREF VBN VBC VBS VDD VSS |
| `rb_bias` | `xschem/rb_bias.sch` | IN VBN VBC VBS GCG GCS GCAS VSS |
| `rb_load` | `xschem/rb_load.sch` | VDD OUTP OUTN BLD VSS |
| `rajah_balun` | `spice/rajah_balun.spice`, drawn by `layout/rajah_balun.tcl` | IN OUTP OUTN IREF VDD VSS |

The CG and the CS run at equal currents (about 1.6 mA each on OUTP and OUTN), so both outputs
sit at the same DC level for the mixer's switches. The CS runs at a lower current density than
the CG, set by a replica of its own (VBS), because the balance asks alpha x gm_CS / 2 =
(gm + gmb)_CG. Both replicas hang from one pfet diode, so the reference path's mismatch moves
the two input currents together. The input devices and the cascodes are of the kit's low-Vt
flavour, whose flicker noise is about a third of the standard device's. A bounded search over
the sizes that set NF's band edges chose it (`make nf-search`, design note 26). M_CG is at
L 0.15 and M_CS one step longer, at L 0.16. Each input device loses some signal current into
its own drain conductance against its cascodes, and with M_CS's two cascodes against M_CG's
one, those losses track over process and temperature only at that pairing of lengths (design
note 28). The mirror is a wide-swing cascode mirror whose cascode bias comes from legs of its
own. The VBR leg has a resistor of its own and runs at 100 uA, so that VBN answers a step of
the reference without overshoot (design note 29). IREF sits near 0.85 V, at least 0.83 V under
VDD, and a start-up device lifts the bias when every leg is dead. The schematic view of the core adds `rb_wires`,
estimated wire capacitance on IN, GCS, X, DCG, OUTP, OUTN and BLD. The drawn core drops it, and
the extraction's own capacitance takes its place.

## Results

Each figure is the worst over the band and the five corners (tt; ss_hot 1.71 V 85 C res/cap
high; ss_hot_rlow 1.71 V 85 C res/cap low; ss_cold 1.71 V -40 C; ff_cold 1.89 V -40 C), and
the mismatch row is the worst of 30 fixed-seed samples at tt. Extracted figures come from
`signoff run signoff/rajah_balun.toml` (Magic's extraction of the drawn core), schematic
figures from `signoff run config/schematic.toml --only spec` (the xschem leaves with junction
areas and the core's estimated wire loads), both with signoff 1.6c and ngspice-45. Model
figures are the Python model's own (`model/`, `doc/model.md`) on the operating points that the
`model` bench takes from the extraction at each corner (`make datasheet`). The model rows
compare the model with the view named in the column head. The two supply rows are the ac
bench's own figures in the logs of the same extracted run, printed at every corner and held
to no limit.

| Row | Limit | Extracted | Schematic | Model | Status |
|---|---|---|---|---|---|
| function_tt (tran gain, 1 GHz tone at -30 dBm, tt) | >= 13 dB | 23.80 dB | 23.70 dB | | met |
| function (the same at every corner) | >= 13 dB | 21.54 dB, ss_hot_rlow | 21.51 dB, ss_hot_rlow | | met |
| gain (0.1-1.2 GHz) | >= 13 dB | 21.19 dB, ss_hot_rlow | 21.19 dB, ss_hot_rlow | 21.44 dB, ss_hot_rlow | met |
| phase_error | <= 6 deg | 3.33 deg, ss_hot_rlow | 1.66 deg, ss_hot_rlow | 3.29 deg, ss_hot_rlow | met |
| imbalance | <= 1.0 dB | 0.249 dB, ss_hot_rlow | 0.245 dB, ss_cold | 0.271 dB, ss_hot_rlow | met |
| imbalance_mismatch (tt) | <= 1.0 dB | 0.583 dB, sample 16 of 30 | 0.438 dB, sample 1 of 30 | 0.821 dB, largest of 1,000 | met |
| s11 | <= -8 dB | -12.39 dB, ss_cold | -13.71 dB, ss_cold | -12.08 dB, ss_cold | met |
| nf (.noise, 0.1-1.2 GHz) | <= 5.0 dB | 4.920 dB, ss_hot_rlow | 4.720 dB, ss_hot_rlow | 4.816 dB, ss_hot_rlow | met |
| iip3 (1.0 and 1.1 GHz) | >= -10 dBm | 1.52 dBm, ss_cold | 2.01 dBm, ss_cold | | met |
| power (tt) | <= 23 mW | 11.79 mW | 11.80 mW | | met |
| k_factor (10 MHz-10 GHz) | >= 1 | 74.9, ff_cold | 75.9, ff_cold | | met |
| delta (10 MHz-10 GHz) | <= 1 | 0.648, ss_hot | 0.595, ff_cold | | met |
| model_nf (model against .noise at 1 GHz) | <= 0.5 dB | 0.094 dB, ss_hot_rlow | 0.067 dB, ss_hot_rlow | | met |
| model_imbalance (own row, tt) | <= 1.0 dB | | | 0.151 dB | met |
| bias_startup (own row) | <= 10 us | 7.91 us, ss_cold | 7.37 us, ss_cold | | met |
| bias_step_overshoot (own row) | <= 20 % | 13.5 %, ff_cold | 4.7 %, ff_cold | | met |
| power_stretch (gates nothing) | <= 12 mW | 11.79 mW | 11.80 mW | | met |
| nf_stretch (gates nothing) | <= 3.8 dB | 4.920 dB, ss_hot_rlow | 4.720 dB, ss_hot_rlow | | missed |
| reverse_isolation (own row, S12, 0.1-1.2 GHz) | <= -30 dB | -55.3 dB, ff_cold | -55.4 dB, ff_cold | | met |
| p1db (own row, 1 GHz, from the available power) | >= -20 dBm | -11.58 dBm, ss_hot | -11.67 dBm, ss_hot | | met |
| iip2_stretch (tt, gates nothing) | >= 20 dBm | 3.40 dBm | 3.50 dBm | | missed |
| Supply, differential (ac, gates nothing) | | -27.3 dB, ff_cold | | | |
| Supply, common mode (ac, gates nothing) | | -0.35 dB, ff_cold | | | |

Every binding row is met on the extraction at every corner, and `signoff run
signoff/rajah_balun.toml` ends SIGNOFF PASS. NF is 4.920 dB at worst (ss_hot_rlow, 1.2 GHz)
and 4.02 dB at tt. The nominal imbalance stays within 0.25 dB at every corner and within
0.24 dB at the six crossings of the specification's ranges (`make crossings`), and IIP3 is
+1.52 dBm at its worst corner (ss_cold), all on the extraction. The model's NF at 1 GHz agrees
with `.noise` on the extraction within 0.04 to 0.09 dB over the corners. Its mismatch sweep of
10,000 samples at each corner gives mean + 3 sigma of 0.68 to 0.80 dB, set beside the SPICE
samples in `doc/datasheet.md`. The drawn core's own configuration, `signoff run
signoff/rajah_balun_core.toml`, ends SIGNOFF PASS: DRC clean in the kit's KLayout deck and in
Magic's full rules, LVS matched, and its imbalance row met on the extraction. The core
measures 55,947 um^2 (`rajah_balun.area_um2`, reported and not binding). C(OUTP) - C(OUTN) on
the extraction is -0.56 to +1.55 fF over the corners.

The datasheet, `doc/datasheet.md`, has the pins, operating conditions, integration notes,
the same table with its sources, the imbalance against the choke's DCR at every corner, and
the main curves (gain, imbalance, phase error, S11 and NF against frequency, IIP3 against
level, and the model's mismatch histogram), and the model's mismatch tail at every corner,
all written by `make datasheet`. Its receiver views give S12, supply rejection, P1dB and
IIP2 at every corner they run at, the supply rejection over the band, IIP2's histogram over
30 mismatch samples, and gain and NF against temperature. IIP2 is +3.4 dBm at tt (iip2
bench, `signoff run signoff/rajah_balun.toml`, extracted), about as low as IIP3: M_CS's own
second-order current reaches OUTN uncancelled (design note 32).

![The drawn core](doc/layout.png)

`doc/layout.png` is drawn from the GDS by `make layout-png` (scripts/layout_png.py). C_c's two
MIM units are on the left, the bypass capacitors on the right, the pfet block of the mirror in
the middle, and the input devices, cascodes and loads between them.

Not met or not built yet, with reasons, is in `signoff/pending`, which CI prints. The design
review's findings and their runs are in `doc/design_review.rst`, and the failures met in
design, with cause and fix, in `doc/design-notes.md`. The records on the extraction are
`doc/crossings.md` (`make crossings`: the ac, noise and tran benches at the crossings of the
specification's ranges), `doc/iip3-sweep.md` (`make iip3-sweep`: IIP3 and the IM3 slope
against level at tt, ss_hot and ss_hot_rlow), `doc/mismatch-corners.md` (`make
mismatch-corners`: the ac bench's 30 fixed-seed mismatch samples at tt, ss_hot_rlow, ss_cold
and ff_cold), `doc/iip2-mismatch.md` (`make iip2-mismatch`: the iip2 bench's 30 fixed-seed
mismatch samples at tt) and `doc/temperature.md` (`make temperature`: the ac and noise
benches from -40 to 85 C at typical and slow process). The records on the schematic view are `doc/headroom.md` and `doc/headroom-lf.md` (`make headroom`:
Vds - Vdsat of every device at every corner, and gm_CG/g_L', for each macro), `doc/lf-budgets.md` (`make lf-budgets`: the LF's budgets against the base, both macros' rows in one go), `doc/pd-sweep.md` (`make pd-sweep`: the LF's IIP3 against the bias of its post-distortion device, at tt, ss_hot and ss_cold) and `doc/nf-search.md` (`make nf-search`: every
point of the search over the sizes that set NF's band edges, misses too, taken on the leaves
before the work of design notes 28 to 30, whose later changes the search undoes in each
point's leaves).

## RAJAH-BALUN-LF, the second macro

RAJAH-BALUN-LF (`spice/rajah_balun_lf.spice`) is the specification's later work: the same
balun with local-feedback gm boosting, from the reference "A Low Power Wideband Balun-LNA
Employing Local Feedback, Modified Current-Bleeding Technique and Balanced Loads" (Section
III). It has the base macro's pins and reuses its CS stage (`rb_cs`) and loads (`rb_load`)
unchanged. X, the CS drain, drives the CG gate through C_F, so the CG's transconductance is
boosted by 1 + A beta, with A = |V(X)/V(IN)| about 2.24 and beta = |V(GCG)/V(X)| about 0.86
at tt. The match then needs gm_CG (1 + A beta) + gmb_CG = alpha gm_CS / 2, so M_CG is ten of
the base's 32 fingers at the same density and draws about 0.47 mA against 1.58 mA. The CG's
noise still cancels once the outputs balance, since the boosted CG current is still the
current that the source delivers into IN.

```
   VDD ────────┬─────────────────┬─────────────────┐
             R_L (rb_load)      R_L               R_L
               │ OUTP             │ OUTN              │ BLD
 GCAS ──── M_CGC (short)         M_L               M_B      rb_cs, as in the base macro
   M_DUM (off) ┤ DCG              └────────┬────────┘
 GCG ───── M_CG (10 fingers)               X ───────── C_F ── GCF ── R_G ──┐
   │           │ (rb_cg_lf)             M_CS (gate GCS)                     │
   R_B         │                                                           │
   │ VBN       │                                                           │
 IN ───────────┴──── C_c ── GCS                       GCG ─────────────────┘
 470 nH choke (off chip)         rb_bias_lf: R_B, C_F, R_G, and the base's R_BS, C_c,
                                             R_BC, C_CAS (no bypass capacitor on GCG)
                                 rb_mirror_lf: the base's mirror with its own VBN leg
                                 rb_pd: M_A at X, gate coupled from X, biased from a leg off NP
```

| Cell | File | Ports |
|---|---|---|
| `rb_cg_lf` | `xschem/rb_cg_lf.sch` | IN GCG GCAS OUTP DCG VSS |
| `rb_bias_lf` | `xschem/rb_bias_lf.sch` | IN X VBN VBC VBS GCF GCG GCS GCAS VSS |
| `rb_mirror_lf` | `xschem/rb_mirror_lf.sch` | IREF VBN VBC VBS NP VDD VSS |
| `rb_pd` | `xschem/rb_pd.sch` | X NP VDD VSS |
| `rb_cs`, `rb_load` | the base macro's | as above |
| `rajah_balun_lf` | `spice/rajah_balun_lf.spice` (schematic view, with `rb_wires_lf`) | IN OUTP OUTN IREF VDD VSS |

M_CGC is short (L 0.15, four 4 um fingers) with no capacitor on DCG, so DCG's pole lies well
above X's, and an off device M_DUM hangs its drain on OUTP to return the capacitance that the
narrow cascode takes off it. C(OUTP) - C(OUTN) then stays within 5 fF at every corner. VBN is
the LF's own, from a replica of five M_CG fingers under a cascode in `rb_mirror_lf`. R_B (about
40 kohm) biases the gate, and R_G (four short segments in parallel, about 20 ohm) in series
with it gives the loop bench a series branch to inject across. R_G is as short as the kit
allows, since with the gate's capacitance it lags beta and so OUTP (design note 34). M_A, the
reference's post-distortion device (its Section III-D), hangs on X with its gate coupled
from X and a fixed 40 uA from a leg off the mirror's pfet diode.

Note the pins. OUTP carries I_CG and OUTN I_CS/2, so OUTP sits about 0.42 V above OUTN at tt
(0.38 to 0.50 V over the corners).
The LF macro is therefore for a mixer that is AC-coupled to its outputs. The local loop (X to
GCG to IN to GCS to X) is a feedback amplifier, and its stability is the `loop` bench's modulus
margin, the least |1 + T| over 10 MHz to 10 GHz with the 50 ohm source and with the pin open
on the choke alone.

The LF's configuration, `signoff/rajah_balun_lf.toml`, holds every row of the specification
on its schematic view (its core is not drawn yet), with the base's benches and own rows and
the loop bench. The decks instantiate the macro as `rajah_balun`, and that configuration
puts the LF in its place (`build/lf/rajah_balun.spice`, written by `make netlist`), so the
same decks serve both macros. Its planted fault, `tests/faults/lf_feedback_from_outn.patch`,
wires C_F from OUTN instead of X and is caught by the imbalance row (6.3 to 10.3 dB).

Its results beside the base macro's follow, each the worst over the band and the five
corners unless stated. The LF column comes from `signoff run signoff/rajah_balun_lf.toml`
(schematic view), the base's from `signoff run signoff/rajah_balun.toml` (extracted) and
`signoff run config/schematic.toml --only spec` (schematic). Compare the LF with the base's
schematic column, since the LF core is not drawn yet.

| Figure | Base, extracted | Base, schematic | LF, schematic |
|---|---|---|---|
| Power at tt (tran) | 11.79 mW | 11.80 mW | 8.93 mW |
| NF at 0.1 GHz, worst corner (noise) | 4.504 dB, ss_hot_rlow | 4.498 dB, ss_hot_rlow | 4.646 dB, ss_hot_rlow |
| NF at 1.2 GHz, worst corner (noise) | 4.920 dB, ss_hot_rlow | 4.720 dB, ss_hot_rlow | 4.798 dB, ss_hot_rlow |
| NF at 1.2 GHz, tt (noise) | 4.017 dB | 3.881 dB | 3.815 dB |
| IIP3, worst corner (twotone) | 1.52 dBm, ss_cold | 2.01 dBm, ss_cold | -5.13 dBm, ss_cold |
| IIP3 at tt (twotone) | 3.90 dBm | 4.50 dBm | -3.28 dBm |
| Phase error, worst over band and corners (ac) | 3.33 deg, ss_hot_rlow | 1.66 deg, ss_hot_rlow | 2.45 deg, ss_hot_rlow |
| Phase error at 1.2 GHz, tt (ac) | 1.77 deg | 0.70 deg | 1.26 deg |
| Imbalance, worst corner (ac) | 0.249 dB, ss_hot_rlow | 0.245 dB, ss_cold | 0.420 dB, ss_cold |
| Imbalance, spread over the corners (ac) | 0.187 dB | 0.206 dB | 0.275 dB |
| Imbalance, worst of 30 samples at tt (ac) | 0.583 dB | 0.438 dB | 0.757 dB |
| Loop modulus margin, worst corner (loop) | | | 0.911, ss_hot |

The LF's imbalance and phase error are taken with the rig's mixer switches DC-coupled to OUTP
and OUTN. OUTP's higher level gives its switches less junction capacitance, which offsets part
of the LF's own imbalance and phase error, so both figures are expected to be larger with the
AC-coupled mixer that the LF needs. No run of the LF with an AC-coupled mixer has been made.

Every binding row of the specification is met on the LF's schematic at every corner, with
gain 20.47 dB at worst (ss_hot_rlow), S11 -17.8 dB, K 55.9 and Delta 0.577, and `signoff run
signoff/rajah_balun_lf.toml` ends SIGNOFF OPEN: its model_nf row waits for the model's
feedback stamp. The boost saves 2.87 mW at tt, more than the 2.1 mW budget, because the
LF's VBN replica also runs at 235 uA against the base's 834 uA. NF at 1.2 GHz is lower than
the base's at tt and at both cold corners, and 0.04 and 0.08 dB higher at ss_hot and
ss_hot_rlow, where M_A costs about 0.07 dB.
IIP3 is 7 to 8 dB under the base's. It is set by the boosted CG's own cubic term at IN, which
the post-distortion device M_A at X barely reaches (design note 36, `make pd-sweep`). The
phase error at 1.2 GHz and the imbalance's spread are wider than the base's (design notes 33
and 34). `make lf-budgets` writes the budgets' comparison to `doc/lf-budgets.md`, and every
missed budget stands in `signoff/pending`.

## Benches

Every bench is a plain ngspice deck in `benches/` around the rig `benches/rig.spice`: a 50 ohm
source, the 470 nH choke with 2 ohm of DCR and 8.86 kohm across it, a passive-mixer switch
input of about 150 fF on each of OUTP and OUTN, and 100 uA into IREF from a pfet mirror off VDD
(`rb_iref`). The rig loads the macro's pins only, so the inner node BLD carries its own
capacitance alone. These decks probe nets only, so they run on the extraction as on the schematic. The
headroom deck (`make headroom`) reads device parameters and runs on the schematic alone.

| Bench | Figure | Meaning |
|---|---|---|
| ac | `gain_db` | least 20log10 \|V(OUTP) - V(OUTN)\| / \|V(IN)\| over 0.1-1.2 GHz, from the input pin |
| | `phase_error_deg` | largest 180 - \|arg(V(OUTP)/V(OUTN))\| |
| | `imbalance_db` | largest \|20log10 \|V(OUTP)/V(OUTN)\|\| |
| | `s11_db` | largest 20log10 \|S11\|, S11 = 2 V(IN)/V(SRC) - 1 behind the 50 ohm source |
| | `vout_dc`, `voutn_dc`, `vout_diff_mv` | operating-point V(OUTP), V(OUTN), and 1000 (V(OUTP) - V(OUTN)) |
| | `viref_margin_v` | operating-point V(VDD) - V(IREF), the reference source's room |
| | `bld_outn_mv` | operating-point V(BLD) - V(OUTN), the split's DC error |
| | `c_load_ff` | one mixer input at 1 GHz, biased at V(OUTN) |
| | `alpha` | \|V(GCS)/V(IN)\| at 1 GHz, the coupling divider |
| | `a_x`, `beta` | \|V(X)/V(IN)\| and \|V(GCG)/V(X)\| at 1 GHz, the local loop's two factors (beta near zero in the base macro, whose GCG sits on C_G) |
| | `c_outp_ff`, `c_outn_ff`, `c_bld_ff`, `c_outp_outn_ff` | each node's capacitance to ground at 1 GHz, Im(Y)/omega, and C(OUTP) - C(OUTN) |
| | `imbalance_dcr0p5_db`, `imbalance_dcr4_db` | imbalance with the choke's DCR at 0.5 and 4 ohm |
| | `supply_diff_db`, `supply_cm_db` | largest 20log10 \|V(OUTP) - V(OUTN)\| and 20log10 \|(V(OUTP) + V(OUTN))/2\| over 0.1-1.2 GHz with 1 V ac on VDD and the source quiet, so in dB relative to the ripple |
| noise | `nf_db` | largest NF over 0.1-1.2 GHz, referred to 290 K with the source's own noise removed |
| | `nf_0p1g_db`, `nf_1g_db`, `nf_1p2g_db` | NF at 0.1, 1 and 1.2 GHz; the log also lists the ten largest contributors at 1 GHz |
| sp | `k_min`, `delta_max` | least K and largest \|Delta\| of the input-to-differential two-port, 10 MHz-10 GHz |
| | `vout_dc` | V(OUTP) with the DC-blocked ports in place |
| | `s12_db` | largest \|S_1d\| over 0.1-1.2 GHz, the reverse isolation |
| | `s21d_db` | \|S_d1\| at 1 GHz |
| tran | `gain_db` | 1 GHz differential gain from the pin, tone at -30 dBm, over whole periods |
| | `power_mw` | VDD x average I(VDD), the reference current included |
| | `bld_outn_mv`, `vout_dc` | average V(BLD) - V(OUTN) and V(OUTP) |
| twotone | `iip3_upper_dbm`, `iip3_lower_dbm` | IIP3 at -40 and -46 dBm per tone, the lower of its two sides |
| | `im3_slope`, `floor_slope` | IM3 slope between the two levels, and from the lower level to a floor level 10 dB down |
| | `floor_margin_db` | how far the run's numerical floor lies under the lower level's IM3 |
| | `iip3_dbm` | the lower IIP3, printed only when both slopes and the floor hold |
| p1db | `gain_ss_db` | 1 GHz gain from the available source power, V(SRC)/2, at -50 dBm, printed only when -40 dBm agrees within 0.02 dB |
| | `p1db_dbm` | available power at which that gain has fallen 1 dB, from a staircase of 1 dB steps up to -2 dBm in one transient, interpolated in power between the two levels around it |
| iip2 | `iip2_upper_0p1g_dbm`, `iip2_upper_1p1g_dbm`, `iip2_lower_0p1g_dbm`, `iip2_lower_1p1g_dbm` | IIP2 at -40 and -46 dBm per tone (0.5 and 0.6 GHz), from the 0.1 GHz product against the 0.5 GHz tone and the 1.1 GHz product against the 0.6 GHz tone |
| | `im2_slope`, `floor_slope`, `floor_margin_db` | IM2 slope between the two levels and to a floor level at -56 dBm, and the floor's margin |
| | `iip2_dbm` | the least of the four, printed only when both slopes and the floor hold |
| startup | `settle_ns` | from a 1 us supply ramp until VBN, VBC, VBS, OUTP and OUTN stay within 1 % |
| | `vbn_final_v` | VBN after start-up |
| | `step_overshoot_pct`, `step_settle_ns` | VBN's overshoot and settling after a 5 % step of I_REF |
| loop (LF only) | `modulus_margin` | least \|1 + T\| over 10 MHz-10 GHz, the lesser of the 50 ohm source and the open pin, with T from Middlebrook's double injection at the CG gate, across R_G |
| | `margin_source`, `f_source_mhz`, `margin_open`, `f_open_mhz` | each condition's least \|1 + T\| and its frequency; `loop_t.txt` in the run folder has T over frequency |
| | `rg_ohm` | R_G at the corner, measured in place at DC |
| model | `nf_sim_db` | NF at 1 GHz from `.noise` on the core, as the noise bench forms it |
| | `nf_model_db`, `nf_error_db` | the model's NF at 1 GHz, and its distance from `nf_sim_db` |
| | `imbalance_db`, `model_gain_db`, `model_phase_error_deg` | the model's band figures |

## Use

The project needs the machine's EDA tools on PATH: `signoff`, ngspice, xschem, Magic, netgen
and KLayout, and the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`). `signoff` is the
project's sign-off command, installed on the machine. The last line of `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that every failure stands
in `signoff/pending`).

- Main job: `make` netlists the leaves of both macros from xschem into `build/xschem/`, draws the core
  into `build/layout/` and runs every bench once at the typical corner on the extraction, then
  every bench of RAJAH-BALUN-LF at the typical corner on its schematic.
- Tests: `make test` builds from source, makes the Python venv (`build/venv`, the packages
  of `requirements.txt` from PyPI: numpy, scipy, scikit-rf, matplotlib and pytest), runs the
  known-answer tests in `tests/`, then `signoff run` on every configuration in `signoff/`,
  and prints `signoff/pending`. CI (`.ci/run`) installs the Debian packages that are missing
  and calls it.

The model runs from the command line on any operating-point file that the `model` bench
writes (`op.toml` in its run folder, for example after `signoff sim signoff/rajah_balun.toml
model --corner tt --out build/model`):

    build/venv/bin/python -m model figures build/model/spec/model/tt/op.toml
    build/venv/bin/python -m model sweep build/model/spec/model/tt/op.toml --samples 1000

The records, each a make target on the machine's tools and not run in CI: `make datasheet`
(the curves and tables of `doc/datasheet.md`), `make headroom`, `make crossings`,
`make iip3-sweep`, `make mismatch-corners`, `make iip2-mismatch`, `make temperature`,
`make nf-search`, `make lf-budgets`, `make pd-sweep` and `make layout-png`. `make datasheet` reads the data of `make
iip3-sweep`, `make mismatch-corners`, `make iip2-mismatch` and `make temperature`, and the
values files of both views' signoff runs, so those run first.

While working, `signoff sim signoff/rajah_balun.toml BENCH --corner tt` runs one bench at one
corner on the extraction, and `signoff sim config/schematic.toml BENCH --corner tt` on the
schematic.

## Layout of the repository

- `xschem/` the leaves, `spice/` the core, `layout/` the core's Magic script, `benches/` the rig
  and the decks
- `signoff/` the three configurations (`rajah_balun.toml`, every row on the extraction,
  `rajah_balun_core.toml`, the drawn core's DRC, LVS and own row, and `rajah_balun_lf.toml`,
  every row of the LF macro on its schematic), the locked limits (copies, unchanged) and the
  pending list
- `config/` the benches and the project's own rows shared by both macros and views (`project.toml`), and the schematic-view
  configurations for the records (not run in CI)
- `model/` the Python model (`doc/model.md`), and `benches/model.py` with `benches/model/` the
  bench that writes its operating points
- `scripts/` the generators of the records in `doc/`, of the datasheet's curves and tables,
  and of the layout picture
- `tests/test_benches.py` and `tests/cases/`: each bench deck, unchanged, run through
  `signoff sim` on hand-written ideal cores whose figures are worked out on paper (both orders
  where a deck picks a worst, and missing or garbled cores, which must give no figure), and
  the record scripts' readers
- `tests/test_model.py`: the model on hand-written operating points. A perfectly balanced
  case cancels M_CG's noise exactly, doubling gm_CS moves the NF by the closed form's amount,
  the worst-case picks hold in either input order, and garbled files (a missing field, a
  non-number, a truncated file, an empty file) are refused. `tests/test_model_bench.py`,
  `tests/test_datasheet.py` and `tests/test_nf_search.py` test the model bench's, the datasheet
  script's and the NF search's own arithmetic. `tests/test_p1db.py` and `tests/test_iip2.py`
  run the p1db and iip2 decks on ideal cores in the same way (a core whose input conductance
  moves with level checks that P1dB is referred to the source), and
  `tests/test_iip2_mismatch.py`, `tests/test_temperature.py` and
  `tests/test_mismatch_corners.py` test those records' readers. `tests/test_loop.py` runs the
  loop deck on ideal loops whose |1 + T| is worked out by hand (the open pin the worse in one
  case, the source in another, and R_G at another value), `tests/test_lf_budgets.py` the
  budgets record on hand-made run folders, and `tests/test_pd_sweep.py` the post-distortion
  sweep's readers and netlist edits.
- `tests/faults/` planted faults, applied by signoff to a copy: `bleed_double` (M_B drawn with
  twice M_L's width in the schematic and the layout, caught by the imbalance row at 2.32 dB),
  `bleed_to_outn` (M_B's drain strap on OUTN, caught by LVS) and `cs_one_unit` (M_CS drawn as
  one CG unit in the schematic and the layout, caught by the model's imbalance at 10.8 dB), and
  in the LF macro `lf_feedback_from_outn` (C_F wired from OUTN, caught by the imbalance row at
  6.3 to 10.3 dB)
- `doc/` the datasheet and its curves, the model's description, design notes, the review
  table, the records and the layout picture
