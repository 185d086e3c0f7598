# Small-signal model

The model (`model/`, Python with numpy, scipy and scikit-rf) solves the LNA's small-signal
equivalent at one corner and gives gain, imbalance, phase error, S11 and NF over 0.1-1.2 GHz,
with a thousand mismatch samples in about a second. It takes the device and block values from
an operating-point file that the `model` bench writes at each corner, so every figure it prints
is a model figure of that corner's operating point.

## The circuit

We keep the core's twelve nodes (IN, GCS, GCG, GCAS, DCG, X, OUTP, OUTN, BLD, VBN, VBC, VBS);
VDD, VSS and any net the file does not carry are AC ground. Each signal-path transistor (M_CG,
M_CGC, M_CS, M_L, M_B) is a hybrid-pi with its bulk at ground: gm from gate-source, gmb from
bulk-source, gds, and the capacitances cgs, cgd, cgb, cdb and csb, with its channel noise sid
between drain and source. Every other block is a set of branches y = g + j w c, lumped at the
file's frequency: the passives of rb_bias, rb_load and rb_cg, the mixer inputs, the extracted
wiring, and the mirror's Norton outputs at VBN, VBC and VBS. The source is Rs with the choke,
(j w L + DCR) in parallel with Rp, at IN.

KCL at the twelve nodes gives Y V = I. The source drives IN with the Norton current V_src/Rs.
Each noise generator is a unit current between its two nodes, and its transfer to V(OUTP) -
V(OUTN) comes from the adjoint system Y^T z = u_OUTP - u_OUTN, so one extra solve gives every
generator's share. numpy solves all frequencies and samples in one batched call.

The input is matched and the outputs balanced when

    alpha gm_CS / 2 = (gm + gmb)_CG = 1 / Rs,      alpha = C_c / (C_c + C_in,CS)

and then M_CG's drain noise cancels at the differential output: a noise current i_n in M_CG sets
V(IN) = i_n Rs / 2 and draws i_n / 2 from OUTP, while M_CS turns the same V(IN) into i_n at X,
of which M_L draws i_n / 2 from OUTN. In the ideal case (no capacitance or gds, alpha = 1,
gm_CG Rs = 1, x = gm_CS Rs / 2) the noise factor is

    F = 1 + Rs [S_CG (x - 1)^2 + S_CS + S_L + S_B + 8 S_RL] / (4 k T0 (1 + x)^2),   S_RL = 4 k T / R_L

because half of M_CS's and of each split cascode's noise current reaches OUTN, the loads on OUTP
and OUTN add theirs whole, and M_CGC adds none while gds_CG = 0.

## Figures

| Figure | Definition | Band figure |
|---|---|---|
| `gain_db` | 20 log10 \|V(OUTP) - V(OUTN)\| / \|V(IN)\| | least |
| `imbalance_db` | 20 log10 \|V(OUTP) / V(OUTN)\|, signed | largest magnitude |
| `phase_error_deg` | 180 - \|arg(V(OUTP) / V(OUTN))\| | largest |
| `s11_db` | S11 = 2 V(IN) / V_src - 1, behind Rs | largest |
| `nf_db` | 1 + (N_out - N_Rs) / (\|V(OUTP) - V(OUTN)\| / V_src)^2 / (4 k T0 Rs) | largest |
| `nf_1g_db` | the same at 1 GHz | |

These are the ac and noise benches' definitions. Rs makes its noise at T0 = 290 K. Every other
passive branch makes 4 k T g at the corner's temperature, transistors make their sid, and the
mirror's branches the density in their `noise_a2_per_hz`. `model.response(op, f)` returns the
arrays and each generator's share of the output noise, and `model.band_figures(op)` the band
figures. The input port is also a scikit-rf one-port (`Response.input_port()`).

## The operating-point file

One TOML file per corner, every number in SI units with the unit in its key. It holds
`[corner]`, `[source]` (Rs and the choke), one `[transistor.NAME]` table per device and one
`[[branch]]` per block admittance. The five signal-path devices carry every field. The bias
devices (m_g, m_s, m_pg, m_ps, m_pd, and m_n, m_r where present) carry their kind, size, id_a,
gm_s and gm_vgs_s_per_v, and sit on node 0. `model.read_op` refuses, with an `OpFileError`
naming the file and the key, a file that is empty or does not parse, a missing table or key, a
value that is not a number, a node outside the list, a zero or negative w_um, l_um, id_a or gm_s
and a negative noise density. Branch values may have either sign. A branch with a negative
conductance is taken as noiseless. `choke_h` and `choke_rp_ohm` may be `inf` (an open choke).

A transistor may carry `sid_flicker_a2`, the K of sid(f) = sid + K (1/f - 1/f_op) with f_op
the file's frequency, so that its drain noise rises as 1/f toward the bottom of the band (0 when
absent). Under mismatch the spectrum keeps its shape.

A transistor may also carry `c_intrinsic_f`, three rows of three numbers: dQ_i/dV_j of the
intrinsic charges for gate, drain and source, signs kept, as ngspice's BSIM4 reports them (cgg
cgd cgs, cdg cdd cds, csg csd css). BSIM4's drain and source charges are not reciprocal with
the gate's. M_CS's cdg is about -120 fF against a cgd near zero, which alone delays the CS
path by about 1 degree at 1.2 GHz, and the CG device's own terms take back part of it. Without
the matrices the model's phase error is off by about half a degree at the top of the band. On
the schematic at tt the model gave 1.23 degrees against the ac bench's 0.78 (`signoff sim
config/schematic.toml ac --corner tt`), and 0.79 with the five devices' matrices added to the
same file.

## Mismatch

`model.sweep(op, samples, seed)` draws local mismatch at the operating point and returns the
band figures of each sample. The coefficients are the kit's, applied as sigma = A / sqrt(W L)
with W the device's total width. A transistor of the low-Vt flavour carries `flavour = "01v8_lvt"` in the op file and takes its own coefficient:

| Device | A | Source |
|---|---|---|
| nfet_01v8 threshold | 3.356 mV um | SKY130 PDK model library, global parameters, "Matching constants" |
| nfet_01v8_lvt threshold | 5.456 mV um | the same |
| pfet_01v8 threshold | 5.856 mV um | the same |
| res_high_po resistance | 2.06 % um | the same |
| cap_mim_m3_1 capacitance | 0.47 % um | the same |

Each R_L is two res_high_po_2p85 segments in parallel (W 2.85 um, L 5.675 um), so its
conductance moves by minus the mean of the segments' shifts. C_c is two 65 x 65 um MIM units.
Each device draws its threshold shift dV (for a pfet, the shift of |Vth|), and the bias chain
moves the input devices' overdrive to first order:

    dI_PD / I_PD = (gm/id)_N (dV_R - dV_N)
    dI_G / I_G   = (gm/id)_PG [dV_PD - dV_PG + (dI_PD / I_PD) / (gm/id)_PD]    (M_S, M_PS likewise)
    dVov_CG      = (dV_G - dV_CG) + dI_G / gm_G                              (M_CS likewise)
    dVov_CGC     = gm_CG dVov_CG / gm_CGC
    dVov_L, B    = gm_CS dVov_CS / (gm_L + gm_B) -+ (dV_L - dV_B) / 2

A higher |Vth| of the diode M_PD raises every pfet copy's current, and a replica with a higher
threshold hands a larger Vgs to the device it biases. Each signal-path device then takes
gm + (dgm/dVgs) dVov and id + gm dVov, with gmb and sid scaled as gm and gds as id. A file
without the bias devices draws the signal-path devices and the passives alone, and the sweep
says so. The draws come in a fixed order, so one seed gives each device the same shift
whichever devices the file holds.

## What the model leaves out

- The drain noise's spectrum other than white plus 1/f. The bench measures each device's
  density at 1 GHz and at 0.1 GHz and writes the 1/f coefficient through the two
  (`sid_flicker_a2`), so the model's NF at the bottom of the band follows the transistors':
  4.69 dB at 0.1 GHz against 4.73 dB on the extraction at tt, where it was 3.90 dB with sid
  taken as white (`signoff sim signoff/rajah_balun.toml model noise --corner tt`, on the
  circuit before the low-Vt devices, design note 25).
- The frequency dependence of each branch, lumped at 1 GHz.
- Gate-induced noise and its correlation with sid, the devices' body-resistance networks, and
  every node of the mirror other than its three outputs.
- Large-signal behaviour, and what mismatch does to the DC levels and headroom.
- Under mismatch, the capacitances and the mirror's cascodes stay at their nominal values.

## Command line

    python -m model figures OP.toml [--s1p FILE.s1p]
    python -m model sweep OP.toml --samples 1000 --seed 1 [--histogram FILE.png]

`figures` prints the band figures as `name = value` lines and can write the input port's S11
over the band as Touchstone. `sweep` prints the mean, sigma and worst over the samples of each
sample's worst imbalance, phase error and NF, and the worst sample's index. Its histogram is
the per-sample worst imbalance, footed with the command that made it. Either command exits 1
with a one-line message on stderr when the file is missing or refused. On the hand-written
case `tests/cases/model_typical.toml`, for example, `sweep --samples 1000 --seed 1` gives a
worst imbalance of 0.41 dB mean and 0.12 dB sigma (model), and takes under 2 s.

## Tests

`tests/test_model.py` (pytest, about 1 s) runs on hand-written files in
`tests/cases/model_*.toml`. It shows that the ideal balanced case leaves M_CG no share of the
output noise (below 1e-20 of it) and that a 2 % imbalance leaves the share its equation gives;
that the ideal case's NF at x = 1 and x = 2 and the change between them agree with the closed
form above to 1e-6; that the band picks and the sweep's worst sample hold in either input order;
that the four garbled files (a missing field, a non-number, a truncated file, an empty file),
and a bad node, size, noise density, matrix and flavour, are refused with the key or the file named,
and that the command line exits non-zero on them. It also checks the low-frequency gain of the
typical case against the first-order hand formula, a transcapacitance against its phase, the
input port against the ac bench's S11, that a sweep repeats with its seed, and that a low-Vt
replica draws its threshold shift larger by exactly the ratio of the two coefficients.
