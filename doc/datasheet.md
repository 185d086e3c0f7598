# RAJAH-BALUN datasheet

RAJAH-BALUN is a wideband balun LNA hard macro for SKY130 (1.8 V devices only). It takes a
single-ended 50 ohm input from 0.1 to 1.2 GHz and gives a balanced differential output with
about 22 dB of gain at tt, meant to drive the switches of a passive mixer directly. It needs
no trimming.

The input pin IN feeds two paths. A common-gate device (M_CG) matches the 50 ohm source, since
its (gm + gmb) is set to 1/Rs, and drives OUTP through its cascode. A common-source device
(M_CS), coupled to IN through C_c (17 pF), amplifies the same signal with the opposite sign.
Its drain current is split equally by two identical cascodes, one to OUTN and one to BLD,
which returns to VDD through a third load. So OUTP, OUTN and BLD each see one load resistor
R_L of about 390 ohm and one identical cascode, and the two outputs carry equal parasitics and
equal poles. The split halves the CS's signal current, so the balance holds when
alpha gm_CS / 2 = (gm + gmb)_CG, with alpha = C_c / (C_c + C_in,CS) about 0.95. The CG
device's channel noise and distortion appear in phase on OUTP and OUTN and cancel in
OUTP - OUTN, so the matching device adds little noise of its own and no inductor is needed
on chip. Both input devices and the cascodes are of the kit's low-Vt flavour (nfet_01v8_lvt),
whose flicker noise is about a third of the standard device's, so NF stays flat down to
0.1 GHz. M_CG is at L 0.15 and M_CS at L 0.16, so that the share of signal current each loses
into its own drain conductance is the same at every corner, and the balance holds over
process and temperature.

The bias comes from one 100 uA reference on IREF. A wide-swing cascode mirror makes the CG's
and the CS's gate bias from replicas of each, hung from one pfet diode, so that the two input
currents track each other and both outputs sit at the same DC level (about 1.6 mA in each
load). A start-up device lifts the mirror when every leg is dead, and it carries only
femtoamperes in operation.

![The drawn core](layout.png)

The picture is drawn from the GDS by `make layout-png`. C_c's two MIM units are on the left,
the bypass capacitors on the right and the mirror's pfet block in the middle, with the input
devices, cascodes and the three loads between them. The core measures 55,947 um^2
(`rajah_balun.area_um2` from `signoff run signoff/rajah_balun_core.toml`). The area is
reported and is not a requirement.

## Pins

DC levels are those of the ac bench at tt on the extracted core (`signoff run
signoff/rajah_balun.toml`), except IN, which is I_CG times the choke's nominal 2 ohm.

| Pin | Direction | DC level at tt | Connects to |
|---|---|---|---|
| IN | input | about 3.3 mV | The 50 ohm RF source and the off-chip 470 nH choke to ground, which carries the CG's DC current |
| OUTP | output | 1.177 V | One mixer input (in phase with IN) |
| OUTN | output | 1.183 V | The other mixer input (inverted) |
| IREF | input | 0.827 V | A 100 uA reference current sourced from VDD |
| VDD | supply | 1.8 V | Supply |
| VSS | ground | 0 V | Ground, also the substrate tap |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Reference current into IREF | 100 uA, from a source referred to VDD |
| Source impedance | 50 ohm, single-ended |
| Input choke (off chip) | 470 nH, Q 30 at 100 MHz (8.86 kohm across it), DCR 2 ohm nominal |
| Load on each output | one passive-mixer input, about 150 fF (two off nfet_01v8 switches of W 150 um) |
| Supply power at tt | 11.79 mW, the reference current included (extracted, `tran` bench) |

Every bench (`benches/rig.spice`) surrounds the core with these: the source, the choke with
its DCR in series and its loss across it, one mixer input on each output pin as the two
switches held off, and a pfet mirror off VDD that feeds IREF, as a reference block on the chip
would. Nothing else is loaded: the benches see the macro's pins only.

## Integration notes

**Output DC levels.** Both outputs sit at the same level for the mixer's switches.
On the extraction (ac bench, `signoff run signoff/rajah_balun.toml`), V(OUTP) is 0.985 V
(ss_hot) to 1.210 V (ff_cold), and V(OUTP) - V(OUTN) is -11.4 mV (ss_hot) to -0.4 mV
(ff_cold). Over the 30 fixed-seed mismatch samples at tt, V(OUTP) - V(OUTN) spreads from
-62 to +38 mV with a sigma of 23 mV, so the mixer should not rely on a tighter match than
that.

**Reference input.** IREF is the gate of a diode-connected replica, so it sits near 0.83 V
and the source feeding it must work with its output at that level. The ac bench prints the
room it has, V(VDD) - V(IREF) (`viref_margin_v`): 0.83 V at worst (ss_cold, extracted) and
at least 0.97 V over the mismatch samples at tt. A pfet mirror copy off VDD, as in the
benches, needs about 0.2 V of it.

**Choke DCR.** The CG's DC current drops across the choke's DCR and lifts IN, which the
mirror does not see, so I_CG falls a little against I_CS as the DCR grows. The ac bench
repeats its band at 0.5 and 4 ohm, and the table gives the worst imbalance over the band at
each DCR. The worst is 0.36 dB (0.5 ohm at ss_hot_rlow), within the 1 dB limit,
so keep the DCR between 0.5 and 4 ohm. A bias tap that follows the choke's drop was not built
(design note 15).

<!-- choke DCR table: written by scripts/datasheet.py -->

Written by `make datasheet` (scripts/datasheet.py) from the ac bench at every corner (`signoff sim signoff/rajah_balun.toml ac`, extracted). Do not edit by hand.

| Corner | DCR 0.5 ohm | DCR 2 ohm | DCR 4 ohm | Spread |
|---|---|---|---|---|
| tt | 0.264 | 0.127 | 0.077 | 0.187 |
| ss_hot | 0.312 | 0.198 | 0.056 | 0.256 |
| ss_hot_rlow | 0.358 | 0.249 | 0.113 | 0.244 |
| ss_cold | 0.132 | 0.123 | 0.305 | 0.182 |
| ff_cold | 0.186 | 0.062 | 0.246 | 0.185 |

<!-- end of choke DCR table -->

**BLD is internal.** The third load and the bleed cascode's drain (BLD) are inside the
macro and are not brought out, so nothing needs to be connected to them. The benches load the
pins only, so BLD carries its own 38 to 44 fF against about 190 fF on each output. Its pole
lies far above the band, and the split into M_L and M_B stays even: V(BLD) - V(OUTN) is
under 1 uV at every corner (ac bench, extracted).

**Mixer load.** The outputs are designed for about 150 fF each; the ac bench measures one
mixer input at 139 fF (ff_cold) to 165 fF (ss_hot) at its operating V(OUTN). The output pole
with this load lies near 2.1 GHz. A heavier load lowers the gain at the top of the band, and
unequal loads on OUTP and OUTN show up directly as imbalance and phase error, because the
balance rests on equal poles. On the extraction, C(OUTP) - C(OUTN) is -0.56 to +1.55 fF over
the corners.

## Results

Each figure is the worst over the band (0.1 to 1.2 GHz unless the row says otherwise) and
over the five corners: tt (1.8 V, 27 C); ss_hot (1.71 V, 85 C, resistors and capacitors
high); ss_hot_rlow (the same with them low); ss_cold (1.71 V, -40 C); ff_cold (1.89 V,
-40 C). The mismatch row takes the worst of 30 fixed-seed samples at tt. The tag after each
figure says which view made it: *extracted* is Magic's extraction of the drawn core,
*schematic* the xschem leaves with the core's estimated wire loads, and *model* the Python
model. The model column gives the model's own band figures, worst over the corners, on the
operating points that the `model` bench takes from the extraction.

<!-- results table: written by scripts/datasheet.py -->

Written by `make datasheet` (scripts/datasheet.py) from `build/signoff/rajah_balun/spec/values.csv` (`signoff run signoff/rajah_balun.toml`, extracted), `build/signoff/rajah_balun-schematic/spec/values.csv` (`signoff run config/schematic.toml --only spec`, schematic) and the model bench at every corner (`signoff sim signoff/rajah_balun.toml model`, model). Do not edit by hand.

| Row | Limit | `signoff run signoff/rajah_balun.toml` | `signoff run config/schematic.toml --only spec` | `python -m model` on the model bench's operating points | Status |
|---|---|---|---|---|---|
| `function_tt`: Whole LNA in a transient, 1 GHz tone, differential gain from the input pin, typical | >= 13 dB | 23.80 dB, tt (extracted) | 23.70 dB, tt (schematic) |  | met |
| `function`: Whole LNA in a transient, 1 GHz tone, differential gain from the input pin | >= 13 dB | 21.54 dB, ss_hot_rlow (extracted) | 21.51 dB, ss_hot_rlow (schematic) |  | met |
| `gain`: Differential gain from the input pin, least over 0.1-1.2 GHz | >= 13 dB | 21.19 dB, ss_hot_rlow (extracted) | 21.19 dB, ss_hot_rlow (schematic) | 21.44 dB, ss_hot_rlow (model) | met |
| `phase_error`: Phase error from 180 degrees between the outputs, largest over 0.1-1.2 GHz | <= 6 deg | 3.335 deg, ss_hot_rlow (extracted) | 1.661 deg, ss_hot_rlow (schematic) | 3.287 deg, ss_hot_rlow (model) | met |
| `imbalance`: Gain imbalance between the outputs, largest over 0.1-1.2 GHz | <= 1 dB | 0.2487 dB, ss_hot_rlow (extracted) | 0.2448 dB, ss_cold (schematic) | 0.2707 dB, ss_hot_rlow (model) | met |
| `imbalance_mismatch`: Gain imbalance, largest over 0.1-1.2 GHz, every sample of a fixed-seed mismatch run at typical | <= 1 dB | 0.5834 dB, tt sample 16 (extracted) | 0.4376 dB, tt sample 1 (schematic) | 0.8207 dB, largest of 1000 samples at tt (model) | met |
| `s11`: Input reflection S11, largest over 0.1-1.2 GHz | <= -8 dB | -12.39 dB, ss_cold (extracted) | -13.71 dB, ss_cold (schematic) | -12.08 dB, ss_cold (model) | met |
| `nf`: Noise figure from .noise, largest over 0.1-1.2 GHz | <= 5 dB | 4.920 dB, ss_hot_rlow (extracted) | 4.720 dB, ss_hot_rlow (schematic) | 4.816 dB, ss_hot_rlow (model) | met |
| `iip3`: Input third-order intercept, two tones at 1.0 and 1.1 GHz | >= -10 dBm | 1.518 dBm, ss_cold (extracted) | 2.015 dBm, ss_cold (schematic) |  | met |
| `power`: Supply power at typical, the reference current included | <= 23 mW | 11.79 mW, tt (extracted) | 11.80 mW, tt (schematic) |  | met |
| `k_factor`: Rollett factor K of the input-to-differential-output two-port, least over 10 MHz-10 GHz | >= 1 | 74.86, ff_cold (extracted) | 75.87, ff_cold (schematic) |  | met |
| `delta`: \|Delta\| of the input-to-differential-output two-port, largest over 10 MHz-10 GHz | <= 1 | 0.6476, ss_hot (extracted) | 0.5954, ff_cold (schematic) |  | met |
| `model_nf`: Model NF at 1 GHz against .noise on the same netlist, absolute difference | <= 0.5 dB | 0.09410 dB, ss_hot_rlow (model) | 0.06680 dB, ss_hot_rlow (model) |  | met |
| `power_stretch` | <= 12 mW | 11.79 mW, tt (extracted) | 11.80 mW, tt (schematic) |  | met (stretch, gates nothing) |
| `nf_stretch` | <= 3.8 dB | 4.920 dB, ss_hot_rlow (extracted) | 4.720 dB, ss_hot_rlow (schematic) |  | missed (stretch, gates nothing) |
| `bias_startup`: Bias and outputs within 1 % of their final values, from the start of a 1 us supply ramp | <= 10000 ns | 7907 ns, ss_cold (extracted) | 7366 ns, ss_cold (schematic) |  | met |
| `bias_step_overshoot`: VBN's overshoot after a 5 % step of the reference current, in percent of its final change | <= 20 % | 13.54 %, ff_cold (extracted) | 4.720 %, ff_cold (schematic) |  | met |
| `reverse_isolation`: Reverse isolation S12 from the differential output to the input pin, largest over 0.1-1.2 GHz | <= -30 dB | -55.33 dB, ff_cold (extracted) | -55.39 dB, ff_cold (schematic) |  | met |
| `p1db`: Input 1 dB compression at 1 GHz, gain referred to the available source power | >= -20 dBm | -11.58 dBm, ss_hot (extracted) | -11.67 dBm, ss_hot (schematic) |  | met |
| `iip2_stretch`: Input second-order intercept, two tones at 0.5 and 0.6 GHz, products at 0.1 and 1.1 GHz | >= 20 dBm | 3.398 dBm, tt (extracted) | 3.502 dBm, tt (schematic) |  | missed (stretch, gates nothing) |
| `model_imbalance`: Model gain imbalance, largest over 0.1-1.2 GHz, at the specification's imbalance limit | <= 1 dB | 0.1507 dB, tt (model) | no such row |  | met |

<!-- end of results table -->

Every binding row is met at every corner on the extraction. NF peaks at 1.2 GHz, at
4.92 dB at ss_hot_rlow, where the limit leaves 0.08 dB. The stretch row for NF (3.8 dB) is
missed at the hot corners, as the design review expected (R7).

## Curves

The band curves come from the ac and noise benches on the extracted core at tt and at the
corner where each row is worst (`make datasheet`). The footer of each plot names the run.

![Gain](gain.png)

The gain from the input pin falls by about 1.3 dB across the band as the output pole at
about 2.1 GHz approaches. At ss_hot_rlow, where the resistors are low and the devices slow, it
stays more than 8 dB above the limit.

![Imbalance](imbalance.png)

The imbalance is signed here, positive where OUTP is the louder output. It stays within
0.25 dB at every corner. The curves are tt and the worst corner, ss_hot_rlow, where OUTP is
the louder. At ss_cold, which is not drawn, the CS side is the louder by up to 0.12 dB. Both input devices lose part of their signal current
into their own drain conductance, and M_CS at L 0.16 against M_CG's 0.15 keeps those losses
equal over process and temperature, at the crossings of the ranges too (at most 0.24 dB,
`make crossings`, design note 28).

![Phase error](phase_error.png)

The phase error from 180 degrees grows toward 1.2 GHz, where the small differences between
the CG and CS paths' poles matter most.

![S11](s11.png)

S11 is best near 0.2 GHz. Below it the choke's reactance shunts the match, and above it IN's
capacitance (mostly M_CS's gate) does, so the worst point is at 1.2 GHz.

![Noise figure](nf.png)

NF is referred to 290 K with the source resistor's own noise removed. The low-Vt devices'
flicker noise lifts the bottom of the band by only about 0.04 dB. The capacitance at IN and
X raises the top, so the worst point is 1.2 GHz, where ss_hot_rlow stays 0.08 dB under the
limit.

![IIP3 against level](iip3.png)

IIP3 against the upper level of the two-tone test, on the extraction at tt, ss_hot and
ss_hot_rlow (`make iip3-sweep`). The bench measures at -40 and -46 dBm per tone, deep in the
cubic region where the curve is flat. Above -30 dBm per tone (-24 dBm at tt), higher-order
terms take over and the bench withholds its figure (the dots mark the levels where it prints
one). ss_hot, where the outputs sit lowest, reads +2.2 dBm, and the row's worst corner is
ss_cold at +1.5 dBm.

## Receiver views

These are the figures that a receiver designer checks before placing the LNA, beyond the
specification's rows. The table gives them at every corner on the extraction. S12 is the
largest over 0.1-1.2 GHz from the differential output back to the input pin (`sp` bench).
The supply figures are the largest output over the band, differential and common mode, in dB
relative to a ripple on VDD with the source quiet (`ac` bench). P1dB is the available source
power at which the 1 GHz gain has fallen 1 dB under its small-signal value (`p1db` bench), and
IIP2 takes two tones at 0.5 and 0.6 GHz with their products at 0.1 and 1.1 GHz (`iip2` bench,
run at tt only).

<!-- receiver views table: written by scripts/datasheet.py -->

Written by `make datasheet` (scripts/datasheet.py) from the ac bench at every corner (`signoff sim signoff/rajah_balun.toml ac`, extracted) and `build/signoff/rajah_balun/spec/values.csv` (`signoff run signoff/rajah_balun.toml`, extracted). Do not edit by hand.

| Corner | Supply, differential (dB) | Supply, common mode (dB) | S12 (dB) | P1dB (dBm) | IIP2 (dBm) |
|---|---|---|---|---|---|
| tt | -31.89 | -0.23 | -58.20 | -9.57 | 3.40 |
| ss_hot | -31.45 | -0.26 | -56.43 | -11.58 | not run |
| ss_hot_rlow | -34.33 | -0.19 | -58.92 | -10.28 | not run |
| ss_cold | -31.22 | -0.22 | -60.30 | -10.85 | not run |
| ff_cold | -27.29 | -0.35 | -55.33 | -9.68 | not run |

<!-- end of receiver views table -->

The cascodes isolate the input well: S12 stays under -55 dB at every corner (sp bench,
`signoff run signoff/rajah_balun.toml`, extracted), far inside
the 30 dB that keeps a passive mixer's LO leakage off the antenna (row `reverse_isolation`).

![Supply rejection](supply.png)

The three loads tie both outputs to VDD, so a ripple on VDD reaches the outputs almost whole
in common mode (-0.2 to -0.35 dB). The mixer's differential input rejects that, and the
differential output sees the ripple 27 dB down at worst (ff_cold), falling by about 4 dB
across the band (ac bench at every corner in `make datasheet`, extracted). We therefore feed VDD from a supply that is clean at RF.

P1dB lies between -11.6 dBm (ss_hot) and -9.6 dBm (tt) (p1db bench, `signoff run
signoff/rajah_balun.toml`, extracted). The gain is referred to the source's
available power and not to the pin: M_CG's input conductance falls as it compresses, so the
pin's voltage rises against EMF/2, and a pin-referred gain would put P1dB 1.1 to 1.3 dB lower
at tt, ss_cold and ff_cold (the pin gains that the p1db bench echoes, `signoff sim
signoff/rajah_balun.toml p1db`, extracted; review D22). P1dB sits 2.6 to 4.2 dB under IIP3 - 9.6 dB at the
same corner, so the stage compresses more steeply than a pure cubic would. The `p1db` row holds it at -20 dBm, the P1dB that the
specification's least IIP3 implies.

![IIP2 under mismatch](iip2_mismatch.png)

IIP2 is +3.4 dBm at tt (iip2 bench, `signoff run signoff/rajah_balun.toml`, extracted),
about as low as IIP3. The noise cancelling removes M_CG's
second-order current from OUTP - OUTN along with its noise, but M_CS's own reaches OUTN
with nothing on OUTP to answer it (design note 32). Mismatch therefore moves IIP2 little,
from +2.7 to +4.1 dBm over the 30 samples at tt (`make iip2-mismatch`), and the customary
+20 dBm of the stretch row `iip2_stretch` is missed. Two strong blockers whose sum or
difference falls in the band set the receiver's second-order budget here.

![Gain and NF against temperature](temperature.png)

From -40 to 85 C the least gain falls by 2.2 dB and the largest NF rises by about 1.5 dB,
at typical and slow process alike (`make temperature`, extracted, `doc/temperature.md`). The 100 uA
reference is fixed, so the input devices keep their currents while their gm falls with
mobility as the die heats. Slow process at 1.71 V sits only about 0.2 dB below typical at
every temperature, so temperature, not process, sets the spread.

The records on the extraction are summed up below, each with the make target that wrote it.
Imbalance and phase error over mismatch at the two extreme corners come from `make
mismatch-corners` (`doc/mismatch-corners.md`), where the worst draw stays well inside the
1 dB and 6 deg that the rows hold at tt and at the nominal corners.

<!-- records table: written by scripts/datasheet.py -->

Written by `make datasheet` (scripts/datasheet.py) from `build/iip2-mismatch/iip2_mismatch.csv`, `build/temperature/temperature.csv` and `build/mismatch-corners/mismatch_corners.csv` (extracted). Do not edit by hand.

| View | Figure | Tag | Run |
|---|---|---|---|
| IIP2 over 30 mismatch samples, tt | least 2.70 dBm (sample 5), median 3.46 dBm, nominal 3.40 dBm, 0 held back by the bench | extracted | `make iip2-mismatch` |
| Least gain over the band, tt, 1.8 V, -40 to 85 C | 24.70 to 22.46 dB, spread 2.24 dB | extracted | `make temperature` |
| Largest NF over the band, tt, 1.8 V, -40 to 85 C | 3.19 to 4.71 dB, spread 1.53 dB | extracted | `make temperature` |
| Least gain over the band, ss, 1.71 V, -40 to 85 C | 24.50 to 22.25 dB, spread 2.24 dB | extracted | `make temperature` |
| Largest NF over the band, ss, 1.71 V, -40 to 85 C | 3.25 to 4.79 dB, spread 1.54 dB | extracted | `make temperature` |
| Imbalance over 30 mismatch samples, ss_hot_rlow | largest 0.612 dB (sample 16), nominal 0.249 dB | extracted | `make mismatch-corners` |
| Phase error over 30 mismatch samples, ss_hot_rlow | largest 3.923 deg (sample 16), nominal 3.335 deg | extracted | `make mismatch-corners` |
| Imbalance over 30 mismatch samples, ff_cold | largest 0.574 dB (sample 16), nominal 0.062 dB | extracted | `make mismatch-corners` |
| Phase error over 30 mismatch samples, ff_cold | largest 1.315 deg (sample 16), nominal 0.766 deg | extracted | `make mismatch-corners` |

<!-- end of records table -->

## Model

A Python model (`model/`, described in `doc/model.md`) gives the same band figures without
SPICE, for system work over many mismatch samples. At each corner the `model` bench simulates
the five leaves alone at the extracted core's operating point, adds the extraction's wiring
and junction capacitance, and writes an operating-point file (`op.toml` in the bench's run
folder). The model solves the small-signal circuit from that file. Its NF at 1 GHz is held
within 0.5 dB of `.noise` on the extraction at every corner (row `model_nf`), and its
imbalance at tt is held to the specification's 1 dB (row `model_imbalance`), so that a slip
which moves the model is caught. The model column of the results table is the model's own
band figure at every corner.

For example, on the operating point of tt:

    build/venv/bin/python -m model figures OP.toml
    build/venv/bin/python -m model sweep OP.toml --samples 1000 --seed 1 --histogram imbalance.png

![Imbalance under mismatch](model_mismatch.png)

The model draws the kit's local mismatch (threshold, resistor and MIM coefficients, and the
bias chain from the reference through the replicas) over 1,000 samples at tt, in about two
seconds. The histogram sets its worst imbalance over the band per sample beside the 30
fixed-seed samples of the SPICE mismatch run on the extraction.

<!-- mismatch table: written by scripts/datasheet.py -->

Written by `make datasheet` (scripts/datasheet.py) from the model bench's operating point at tt (`python -m model sweep --samples 1000 --seed 1`, model) and the imbalance_mismatch samples of `signoff run signoff/rajah_balun.toml` (extracted). Do not edit by hand.

| Figure | Model | SPICE, extracted |
|---|---|---|
| Nominal imbalance (no mismatch) | 0.151 dB | 0.127 dB |
| Mean of the worst \|imbalance\| | 0.232 dB | 0.171 dB |
| Sigma | 0.150 dB | 0.140 dB |
| Largest | 0.821 dB of 1000 | 0.583 dB of 30 |
| Largest of 30, median over 33 groups of draws | 0.607 dB |  |

<!-- end of mismatch table -->

The model and the transistors agree on the shape of the spread and on what a 30-sample run
finds: the largest of 30 model draws is 0.61 dB in the median group, against 0.58 dB in the
SPICE run. The model's spread is a little wider, with a sigma of 0.150 dB against 0.140 dB. A
sigma taken from 30 samples is uncertain by about 13 %, and the model moves gm, gds, id and
the loads to first order but keeps every capacitance and the mirror's cascode legs at their
nominal values. The nominal imbalance at tt differs by 0.02 dB (0.151 dB model, 0.127 dB
extracted). For a system budget the model's tail is the better guide. Over 1,000 samples at
tt it reaches 0.82 dB at its largest.

The table below repeats the model's sweep over 10,000 samples (seed 7) on the operating
point of each corner, so that the tail shows where it is longest. The budget for mismatch is
a mean plus three sigma of at most 1.0 dB, and the count gives the samples that go beyond the
limit. The SPICE columns hold the extraction's samples: the sign-off run's at tt and those of
`make mismatch-corners` at the other corners. A corner without a SPICE run is left empty.
Mean + 3 sigma stays within 0.68 to 0.80 dB, and 4 of the 50,000 model samples go beyond
1.0 dB, at ss_hot_rlow and ff_cold.

<!-- mismatch table at every corner: written by scripts/datasheet.py -->

Written by `make datasheet` (scripts/datasheet.py) from the model bench's operating point at every corner (`python -m model sweep --samples 10000 --seed 7`, model), the imbalance_mismatch samples of `signoff run signoff/rajah_balun.toml` at tt and `build/mismatch-corners/mismatch_corners.csv` (`make mismatch-corners`) at the other corners (extracted). Do not edit by hand.

| Corner | Model nominal (dB) | Model mean (dB) | Model sigma (dB) | Model mean + 3 sigma (dB) | Model largest (dB) | Model over 1 dB | SPICE nominal (dB) | SPICE mean (dB) | SPICE sigma (dB) | SPICE mean + 3 sigma (dB) | SPICE largest (dB) | SPICE over 1 dB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.151 | 0.230 | 0.150 | 0.680 | 0.991 | 0 of 10000 | 0.127 | 0.171 | 0.140 | 0.590 | 0.583 | 0 of 30 |
| ss_hot | 0.248 | 0.283 | 0.149 | 0.731 | 0.982 | 0 of 10000 |  |  |  |  |  |  |
| ss_hot_rlow | 0.271 | 0.285 | 0.171 | 0.798 | 1.020 | 1 of 10000 | 0.249 | 0.257 | 0.134 | 0.659 | 0.612 | 0 of 30 |
| ss_cold | 0.074 | 0.249 | 0.147 | 0.691 | 0.992 | 0 of 10000 | 0.123 | 0.219 | 0.129 | 0.607 | 0.529 | 0 of 30 |
| ff_cold | 0.085 | 0.257 | 0.158 | 0.730 | 1.070 | 3 of 10000 | 0.062 | 0.196 | 0.123 | 0.564 | 0.574 | 0 of 30 |

<!-- end of mismatch table at every corner -->
