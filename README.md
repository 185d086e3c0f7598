# RAJAH-BALUN

A wideband noise-cancelling balun LNA hard macro on SKY130: 0.1 to 1.2 GHz from a
single-ended 50 ohm pin to a balanced differential output, at least 13 dB of gain, for a
sub-GHz receiver whose next stage is a passive mixer. All devices are 1.8 V (nfet_01v8,
res_high_po, cap_mim_m3_1); supply 1.71-1.89 V, -40 to 85 C; the balance is untrimmed.

Its technique is the current-bleeding split cascode. The common-gate device matches the input
((gm + gmb)_CG = 1/Rs) and drives OUTP; the common-source device, coupled through C_c, has
alpha x gm_CS / 2 = (gm + gmb)_CG, and its drain current divides equally between a load cascode
(to OUTN) and a bleed cascode returned to VDD through a third equal resistor (BLD). Both
outputs carry equal loads R_L and identical cascodes, so their parasitics and poles match, and
the CG device's noise and distortion cancel in OUTP - OUTN.

```
   VDD ────────┬─────────────────┬─────────────────┐
             R_L (rb_load)      R_L               R_L   bleed return BLD (equal third load)
               │ OUTP             │ OUTN              │ BLD
 GCAS ──── M_CGC                 M_L               M_B      identical cascodes, gates on GCAS
               │ DCG              └────────┬────────┘
 GCG  ──── M_CG  (rb_cg)                   X
               │                        M_CS (gate GCS)  (rb_cs)
 IN ───────────┴──── C_c ── GCS      rb_bias: R_b from VBN to GCG and GCS, C_c, bypass C on
  │                                           GCG and GCAS, R from VBC to GCAS
 470 nH choke (off chip)             rb_mirror: IREF 100 uA -> VBN (input gates), VBC (cascodes)
```

| Cell | File | Ports |
|---|---|---|
| `rb_cg` | `xschem/rb_cg.sch` | IN GCG GCAS OUTP DCG VSS |
| `rb_cs` | `xschem/rb_cs.sch` | GCS GCAS OUTN BLD X VSS |
| `rb_mirror` | `xschem/rb_mirror.sch` | IREF VBN VBC VDD VSS |
| `rb_bias` | `xschem/rb_bias.sch` | IN VBN VBC GCG GCS GCAS VSS |
| `rb_load` | `xschem/rb_load.sch` | VDD OUTP OUTN BLD VSS |
| `rajah_balun` | `spice/rajah_balun.spice` | IN OUTP OUTN IREF VDD VSS (with `rb_wires`, the estimated wire loads of the schematic view) |

## Results

Every row of the specification, worst over its band and over the five corners (tt; ss_hot
1.71 V 85 C res/cap high; ss_hot_rlow 1.71 V 85 C res/cap low; ss_cold 1.71 V -40 C; ff_cold
1.89 V -40 C), and the mismatch row over 30 fixed-seed samples at tt. Run:
`signoff run signoff/rajah_balun.toml` (signoff 1.6c, ngspice-45), on the schematic view:
the five xschem leaves with junction areas and the core's estimated wire loads. Nothing here
is extracted yet; the core is not drawn.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| function_tt: tran gain, 1 GHz tone at -30 dBm | >= 13 dB | 21.64 dB | tt | schematic | met |
| function: the same at every corner | >= 13 dB | 19.02 dB | ss_hot_rlow | schematic | met |
| gain (ac, 0.1-1.2 GHz) | >= 13 dB | 18.73 dB | ss_hot_rlow | schematic | met |
| phase_error | <= 6 deg | 1.85 deg | ss_hot | schematic | met |
| imbalance | <= 1.0 dB | 0.462 dB | ss_hot_rlow | schematic | met |
| imbalance_mismatch (30 samples) | <= 1.0 dB | 0.317 dB | tt, sample 5 | schematic | met |
| s11 | <= -8 dB | -13.73 dB | ss_hot_rlow | schematic | met |
| nf (.noise, 0.1-1.2 GHz) | <= 5.0 dB | 5.506 dB (4.900 at tt) | ss_hot_rlow, 0.1 GHz | schematic | pending |
| iip3 (1.0 and 1.1 GHz) | >= -10 dBm | -0.86 dBm | ss_hot | schematic | met |
| power (tt) | <= 23 mW | 8.14 mW | tt | schematic | met |
| k_factor (10 MHz-10 GHz) | >= 1 | 173.0 | ss_hot | schematic | met |
| delta (10 MHz-10 GHz) | <= 1 | 0.579 | ss_hot | schematic | met |
| model_nf | <= 0.5 dB | not built | | model | pending |
| power_stretch (gates nothing) | <= 12 mW | 8.14 mW | tt | schematic | met |
| nf_stretch (gates nothing) | <= 3.8 dB | 5.506 dB | ss_hot_rlow | schematic | missed |

What is not met or not built yet, with reasons, is in `signoff/pending`, which CI prints. The
design review's findings and their runs are in `docs/review.md` and `doc/design_review.rst`;
the failures met in design, with cause and fix, in `docs/design-notes.md`.

## Use

Needs the machine's EDA tools on PATH: `signoff`, ngspice, xschem, and the SKY130 kit under
`PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off command, installed on the
machine: the last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off
(`SIGNOFF OPEN` means that every failure stands in `signoff/pending`).

- Main job: `make` netlists the five leaves from xschem into `build/xschem/` and runs every
  bench once at the typical corner, printing its figures.
- Tests: `make test` builds from source, runs the known-answer tests of the benches' own
  arithmetic (`tests/test_benches.py`, pytest and numpy), then `signoff run` on every
  configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) installs what is
  missing (Debian packages, and pytest and numpy in a venv under `build/`) and calls it.

While working: `signoff sim signoff/rajah_balun.toml BENCH --corner tt` runs one bench at one
corner (benches: ac, noise, sp, tran, twotone in `benches/`, around the rig `benches/rig.spice`:
50 ohm source, 470 nH choke with 2 ohm DCR and 8.86 kohm across it, passive-mixer switch inputs
of about 150 fF on OUTP, OUTN and BLD, 100 uA into IREF from VDD).

## Layout of the repository

- `xschem/` the leaves; `spice/` the core; `benches/` the rig and the decks
- `signoff/` the configuration, the locked limits (a copy, unchanged) and the pending list
- `tests/test_benches.py` and `tests/cases/`: each bench deck, unchanged, run through
  `signoff sim` on hand-written ideal cores whose figures are worked out on paper (both orders
  where a deck picks a worst, and missing or garbled cores, which must give no figure)
- `tests/faults/` planted faults, applied by signoff to a copy (`bleed_double`: M_B drawn with
  twice M_L's width; the imbalance row catches it, 2.69 dB at ss_hot_rlow)
- `docs/`, `doc/` review tables and design notes
