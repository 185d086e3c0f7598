"""Local mismatch at one operating point: Pelgrom draws, propagated to first order.

Every device draws its threshold shift dV (for a pfet, the shift of |Vth|); each resistor
segment and MIM unit draws its relative shift. The bias chain of rb_mirror moves the input
devices' overdrive, and the split cascodes share M_CS's current:

    mirror diode    dI_PD / I_PD = (gm/id)_N (dV_R - dV_N)              (0 without m_n, m_r)
    pfet copies     dI_G / I_G = (gm/id)_PG [dV_PD - dV_PG + (dI_PD / I_PD) / (gm/id)_PD]
                    dI_S / I_S = (gm/id)_PS [dV_PD - dV_PS + (dI_PD / I_PD) / (gm/id)_PD]
    input devices   dVov_CG = (dV_G - dV_CG) + dI_G / gm_G
                    dVov_CS = (dV_S - dV_CS) + dI_S / gm_S
    CG cascode      dVov_CGC = gm_CG dVov_CG / gm_CGC
    split cascodes  dVov_L = gm_CS dVov_CS / (gm_L + gm_B) - (dV_L - dV_B) / 2
                    dVov_B = gm_CS dVov_CS / (gm_L + gm_B) + (dV_L - dV_B) / 2

A higher |Vth| of the diode M_PD raises the gate line and every pfet copy's current; a higher
|Vth| of a copy lowers its own. A replica with a higher threshold (M_G, M_S) needs more Vgs
for its current and hands it to the device it biases. With equal gm_c, the split sends
I_CS / 2 -+ gm_c (dV_L - dV_B) / 2 to M_L and M_B.

Each signal-path device then moves as

    gm' = gm + (dgm/dVgs) dVov,   id' = id + gm dVov,
    gmb' = gmb gm'/gm,   sid' = sid gm'/gm (channel noise),   gds' = gds id'/id.

Without the bias devices in the file, the input devices' gates are held and only the
signal-path devices and the passives draw (dVov = -dV).
"""
from __future__ import annotations

import dataclasses

import numpy as np

from .figures import PICKS, band_picks, least
from .lna import BAND, DeviceValues, Values, solve
from .opfile import BIAS, SIGNAL_PATH, OperatingPoint

# Pelgrom coefficients, sigma = A / sqrt(W L), W the instance's total width, in um:
# SKY130 PDK model library, global parameters, "Matching constants"
A_VTH = {("nfet", "01v8"): 3.356e-3, ("nfet", "01v8_lvt"): 5.456e-3,   # V um
         ("pfet", "01v8"): 5.856e-3, ("pfet", "01v8_lvt"): 1.389e-2}
A_RES_HIGH_PO = 2.06e-2                           # relative, um
A_MIM = 4.7e-3                                    # relative, um

# rb_load: each R_L is two res_high_po_2p85 segments in parallel
LOAD_NODES = ("OUTP", "OUTN", "BLD")
LOAD_SEGMENTS = 2
LOAD_SEGMENT_W_UM, LOAD_SEGMENT_L_UM = 2.85, 5.675

# rb_bias: C_c is two 65 x 65 um MIM units
CC_UNITS = 2
CC_UNIT_W_UM, CC_UNIT_L_UM = 65.0, 65.0

DEVICES = SIGNAL_PATH + BIAS
CHUNK = 100


@dataclasses.dataclass
class Draw:
    """One set of mismatch samples: threshold shifts in V, relative passive shifts."""
    dvth: dict[str, np.ndarray]
    load: dict[str, np.ndarray]     # relative conductance shift of each R_L
    c_c: np.ndarray                 # relative shift of C_c


def draw(op: OperatingPoint, samples: int, rng: np.random.Generator) -> Draw:
    """Draw in a fixed order, so a seed gives the same devices the same shifts."""
    z_devices = rng.standard_normal((len(DEVICES), samples))
    z_loads = rng.standard_normal((len(LOAD_NODES), LOAD_SEGMENTS, samples))
    z_c_c = rng.standard_normal((CC_UNITS, samples))

    dvth = {}
    for name, z in zip(DEVICES, z_devices):
        t = op.transistors.get(name)
        if t is not None:
            dvth[name] = A_VTH[t.kind, t.flavour] / np.sqrt(t.w_um * t.l_um) * z

    # parallel segments: dg/g = -mean(dR/R)
    sigma_segment = A_RES_HIGH_PO / np.sqrt(LOAD_SEGMENT_W_UM * LOAD_SEGMENT_L_UM)
    load = {node: -sigma_segment * z.mean(axis=0) for node, z in zip(LOAD_NODES, z_loads)}

    sigma_unit = A_MIM / np.sqrt(CC_UNIT_W_UM * CC_UNIT_L_UM)
    return Draw(dvth, load, sigma_unit * z_c_c.mean(axis=0))


def overdrive_shifts(op: OperatingPoint, d: Draw) -> dict[str, np.ndarray]:
    """dVov of each signal-path device, by the equations above."""
    t = op.transistors
    dv = d.dvth

    if op.has_bias():
        diode = 0.0
        if "m_n" in t and "m_r" in t:
            diode = t["m_n"].gm_id * (dv["m_r"] - dv["m_n"])
        line = dv["m_pd"] + diode / t["m_pd"].gm_id
        current_g = t["m_pg"].gm_id * (line - dv["m_pg"]) * t["m_g"].id_a
        current_s = t["m_ps"].gm_id * (line - dv["m_ps"]) * t["m_s"].id_a
        cg = dv["m_g"] - dv["m_cg"] + current_g / t["m_g"].gm_s
        cs = dv["m_s"] - dv["m_cs"] + current_s / t["m_s"].gm_s
    else:
        cg = -dv["m_cg"]
        cs = -dv["m_cs"]

    split = t["m_cs"].gm_s * cs / (t["m_l"].gm_s + t["m_b"].gm_s)
    return {
        "m_cg": cg,
        "m_cgc": t["m_cg"].gm_s * cg / t["m_cgc"].gm_s,
        "m_cs": cs,
        "m_l": split - (dv["m_l"] - dv["m_b"]) / 2,
        "m_b": split + (dv["m_l"] - dv["m_b"]) / 2,
    }


def values(op: OperatingPoint, d: Draw) -> Values:
    shifts = overdrive_shifts(op, d)
    samples = len(d.c_c)
    devices = {}
    for name, t in op.transistors.items():
        dvov = shifts.get(name, np.zeros(samples))
        gm = t.gm_s + t.gm_vgs_s_per_v * dvov
        current = t.id_a + t.gm_s * dvov
        devices[name] = DeviceValues(gm=gm, gmb=t.gmb_s * gm / t.gm_s,
                                     gds=t.gds_s * current / t.id_a,
                                     sid=t.sid_a2_per_hz * gm / t.gm_s)

    branch_g = np.empty((samples, len(op.branches)))
    branch_c = np.empty((samples, len(op.branches)))
    for index, branch in enumerate(op.branches):
        g_scale = c_scale = 1.0
        if branch.block == "rb_load":
            nodes = {branch.a, branch.b}
            for node in LOAD_NODES:
                if nodes == {node, "0"}:
                    g_scale = 1 + d.load[node]
        if branch.block == "rb_bias" and {branch.a, branch.b} == {"IN", "GCS"}:
            c_scale = 1 + d.c_c
        branch_g[:, index] = branch.g_s * g_scale
        branch_c[:, index] = branch.c_f * c_scale
    return Values(devices, branch_g, branch_c)


@dataclasses.dataclass
class Sweep:
    """Band-wide figures of each mismatch sample (the worst of 0.1-1.2 GHz per sample)."""
    op_path: str
    samples: int
    seed: int
    bias_drawn: bool
    figures: dict[str, np.ndarray]

    def worst_sample(self, name: str = "imbalance_db") -> int:
        """The sample whose figure is worst, as the band pick judges it."""
        values = self.figures[name]
        if PICKS[name] is least:
            return int(np.argmin(values))
        return int(np.argmax(np.abs(values)))

    def statistics(self, name: str) -> dict[str, float]:
        values = self.figures[name]
        worst = values[self.worst_sample(name)]
        sigma = np.std(values, ddof=1) if len(values) > 1 else 0.0
        return {"mean": float(np.mean(values)), "sigma": float(sigma), "worst": float(worst)}


def sweep(op: OperatingPoint, samples: int, seed: int) -> Sweep:
    if samples < 1:
        raise ValueError(f"samples must be 1 or more, not {samples}")
    d = draw(op, samples, np.random.default_rng(seed))
    v = values(op, d)
    parts = []
    for start in range(0, samples, CHUNK):
        part = slice(start, min(start + CHUNK, samples))
        chunk = Values({name: DeviceValues(dv.gm[part], dv.gmb[part], dv.gds[part],
                                           dv.sid[part])
                        for name, dv in v.devices.items()},
                       v.branch_g[part], v.branch_c[part])
        parts.append(band_picks(solve(op, BAND.f, chunk)))
    figures = {name: np.concatenate([p[name] for p in parts]) for name in parts[0]}
    return Sweep(op.path, samples, seed, op.has_bias(), figures)
