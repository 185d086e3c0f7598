"""Small-signal equivalent of the LNA at one operating point, against frequency.

The core is the CG stage M_CG (source IN, gate GCG) under its cascode M_CGC (drain OUTP), and
the CS stage M_CS (gate GCS, drain X) whose current splits between the load cascode M_L (to
OUTN) and the bleed cascode M_B (to BLD), each drain loaded by R_L. The source is Rs with the
choke (j w L + DCR in parallel with Rp) at IN. The input is matched and the two outputs
balanced when

    alpha * gm_CS / 2 = (gm + gmb)_CG = 1 / Rs,      alpha = C_c / (C_c + C_in,CS)

and then the CG device's drain noise cancels in V(OUTP) - V(OUTN): a noise current i_n from
DCG to IN makes V(IN) = i_n Rs / 2 and draws i_n / 2 from OUTP, while M_CS turns the same
V(IN) into alpha gm_CS V(IN) = i_n at X, of which M_L draws i_n / 2 from OUTN.

KCL at the twelve nodes gives Y V = I, solved for all frequencies and mismatch samples at
once (numpy's batched solve). The source is the Norton current V_src / Rs into IN, with
V_src = 1. Each noise generator is a unit current between its two nodes; its transfer to
V(OUTP) - V(OUTN) comes from the adjoint system Y^T z = e, e = u_OUTP - u_OUTN.
"""
from __future__ import annotations

import dataclasses

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

from .opfile import GROUND, NODES, SIGNAL_PATH, Branch, OperatingPoint, Transistor

T0 = 290.0
BAND = skrf.Frequency(0.1, 1.2, 111, unit="GHz")

# Ground is one more row and column, dropped before the solve.
INDEX = {node: i for i, node in enumerate(NODES)} | {GROUND: len(NODES)}
N = len(NODES)


@dataclasses.dataclass
class DeviceValues:
    """Small-signal values of one transistor, one entry per mismatch sample."""
    gm: np.ndarray
    gmb: np.ndarray
    gds: np.ndarray
    sid: np.ndarray


@dataclasses.dataclass
class Values:
    """Every element's value that mismatch moves, one row per sample."""
    devices: dict[str, DeviceValues]
    branch_g: np.ndarray        # (samples, branches)
    branch_c: np.ndarray

    @property
    def samples(self) -> int:
        return self.branch_g.shape[0]


def nominal(op: OperatingPoint) -> Values:
    """The operating point's own values, as one sample."""
    one = np.ones(1)
    devices = {name: DeviceValues(t.gm_s * one, t.gmb_s * one, t.gds_s * one,
                                  t.sid_a2_per_hz * one)
               for name, t in op.transistors.items()}
    branch_g = np.array([[b.g_s for b in op.branches]])
    branch_c = np.array([[b.c_f for b in op.branches]])
    return Values(devices, branch_g, branch_c)


# ---------------------------------------------------------------- stamps

class Stamps:
    """Conductance and capacitance matrices, ground included as the last node."""

    def __init__(self, samples: int):
        self.g = np.zeros((samples, N + 1, N + 1))
        self.c = np.zeros((samples, N + 1, N + 1))

    @staticmethod
    def _branch(matrix, a, b, value):
        i, j = INDEX[a], INDEX[b]
        matrix[:, i, i] += value
        matrix[:, j, j] += value
        matrix[:, i, j] -= value
        matrix[:, j, i] -= value

    def conductance(self, a: str, b: str, g):
        self._branch(self.g, a, b, g)

    def capacitance(self, a: str, b: str, c):
        self._branch(self.c, a, b, c)

    def transconductance(self, out_p: str, out_n: str, in_p: str, in_n: str, gm):
        """Current gm (V(in_p) - V(in_n)) from out_p to out_n through the element."""
        p, n, cp, cn = INDEX[out_p], INDEX[out_n], INDEX[in_p], INDEX[in_n]
        self.g[:, p, cp] += gm
        self.g[:, p, cn] -= gm
        self.g[:, n, cp] -= gm
        self.g[:, n, cn] += gm

    def transistor(self, t: Transistor, v: DeviceValues):
        """Hybrid-pi with the bulk at VSS (AC ground).

        c_intrinsic_f, where given, holds dQ_i/dV_j of the intrinsic charges (rows and
        columns gate, drain, source; cgg cgd cgs / cdg cdd cds / csg csd css as ngspice's
        BSIM4 reports them, signs kept); cgs_f and cgd_f still hold intrinsic plus overlap.
        """
        d, g, s = t.drain, t.gate, t.source
        self.transconductance(d, s, g, s, v.gm)
        self.transconductance(d, s, GROUND, s, v.gmb)
        self.conductance(d, s, v.gds)
        self.capacitance(g, s, t.cgs_f)
        self.capacitance(g, d, t.cgd_f)
        self.capacitance(g, GROUND, t.cgb_f)
        self.capacitance(d, GROUND, t.cdb_f)
        self.capacitance(s, GROUND, t.csb_f)

        # BSIM4's drain and source charges are not reciprocal with the gate's (the
        # transcapacitances): when the file gives the intrinsic matrix, add the difference
        # between its drain and source rows and the branches above. The bulk column is
        # left out, since the bulk is at AC ground.
        if t.c_intrinsic_f is not None:
            (_, cgd, cgs), (cdg, cdd, cds), (csg, csd, css) = t.c_intrinsic_f
            for row, column, value in ((d, g, cdg - cgd), (d, d, cdd + cgd), (d, s, cds),
                                       (s, g, csg - cgs), (s, d, csd), (s, s, css + cgs)):
                self.c[:, INDEX[row], INDEX[column]] += value


def choke_admittance(op: OperatingPoint, omega: np.ndarray) -> np.ndarray:
    """(j w L + DCR) in parallel with Rp; an infinite L or Rp is an open circuit."""
    source = op.source
    y = np.zeros(omega.shape, complex)
    if np.isfinite(source.choke_h):
        y += 1 / (source.choke_dcr_ohm + 1j * omega * source.choke_h)
    if np.isfinite(source.choke_rp_ohm):
        y += 1 / source.choke_rp_ohm
    return y


@dataclasses.dataclass
class Generator:
    label: str
    a: str
    b: str
    density: np.ndarray         # A^2/Hz, (samples, 1) or (1, frequencies)
    flicker_hz: float = 0.0     # 1/f part: density (1 + flicker_hz (1/f - 1/f_op))


def circuit(op: OperatingPoint, values: Values):
    """Stamp every element; return the G and C matrices and the noise generators."""
    kt = BOLTZMANN * op.corner.temp_k
    stamps = Stamps(values.samples)
    generators = []

    # CG stage: M_CG from IN to DCG under M_CGC to OUTP; CS stage: M_CS into X, split
    # between M_L to OUTN and M_B to BLD; then any other device the file places on a node
    others = [name for name, t in op.transistors.items()
              if name not in SIGNAL_PATH and {t.drain, t.gate, t.source} != {GROUND}]
    for name in SIGNAL_PATH + tuple(others):
        t, v = op.transistors[name], values.devices[name]
        stamps.transistor(t, v)
        flicker_hz = t.sid_flicker_a2 / t.sid_a2_per_hz if t.sid_a2_per_hz > 0 else 0.0
        generators.append(Generator(name, t.drain, t.source, v.sid[:, None], flicker_hz))

    # passive blocks, mixer inputs, wiring, the mirror's outputs
    for index, branch in enumerate(op.branches):
        g = values.branch_g[:, index]
        stamps.conductance(branch.a, branch.b, g)
        stamps.capacitance(branch.a, branch.b, values.branch_c[:, index])
        generators.append(Generator(branch.label, branch.a, branch.b,
                                    branch_noise(branch, g, kt)[:, None]))
    return stamps, generators


def branch_noise(branch: Branch, g: np.ndarray, kt: float) -> np.ndarray:
    """4 k T g for a passive branch, or the active block's own Norton noise.

    A branch measured with a slightly negative conductance is taken as noiseless.
    """
    if branch.noise_a2_per_hz is not None:
        return np.full(g.shape, branch.noise_a2_per_hz)
    return 4 * kt * np.clip(g, 0, None)


# ---------------------------------------------------------------- solve

@dataclasses.dataclass
class Response:
    """Node voltages for V_src = 1 and the figures derived from them.

    Arrays run over frequency, with a leading sample axis when solved for mismatch samples.
    """
    frequency_hz: np.ndarray
    v_in: np.ndarray
    v_outp: np.ndarray
    v_outn: np.ndarray
    v_gcs: np.ndarray
    noise: dict[str, np.ndarray]    # each generator's share of the output noise, V^2/Hz
    rs_ohm: float

    @property
    def v_diff(self):
        return self.v_outp - self.v_outn

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.v_diff / self.v_in))

    @property
    def imbalance_db(self):
        return 20 * np.log10(np.abs(self.v_outp / self.v_outn))

    @property
    def phase_error_deg(self):
        return 180 - np.abs(np.degrees(np.angle(self.v_outp / self.v_outn)))

    @property
    def s11(self):
        """V(IN) = V_src Z_in / (Rs + Z_in), so S11 = 2 V(IN) / V_src - 1."""
        return 2 * self.v_in - 1

    @property
    def s11_db(self):
        return 20 * np.log10(np.abs(self.s11))

    @property
    def alpha(self):
        return np.abs(self.v_gcs / self.v_in)

    @property
    def noise_out(self):
        return sum(self.noise.values())

    @property
    def nf_db(self):
        """F = 1 + (N_out - N_Rs) / (|V(OUTP) - V(OUTN)| / V_src)^2 / (4 k T0 Rs)."""
        reference = np.abs(self.v_diff) ** 2 * 4 * BOLTZMANN * T0 * self.rs_ohm
        return 10 * np.log10(1 + (self.noise_out - self.noise["rs"]) / reference)

    @property
    def z_in(self):
        """Impedance at IN behind Rs, choke included: V(IN) = V_src Z_in / (Rs + Z_in)."""
        return self.rs_ohm * self.v_in / (1 - self.v_in)

    def input_port(self) -> skrf.Network:
        """The input as a one-port referred to Rs (nominal responses only)."""
        if self.v_in.ndim != 1:
            raise ValueError("input_port takes a response without mismatch samples")
        frequency = skrf.Frequency.from_f(self.frequency_hz, unit="Hz")
        return skrf.Network.from_z(self.z_in.reshape(-1, 1, 1), frequency=frequency,
                                   z0=self.rs_ohm, name="IN")


def solve(op: OperatingPoint, frequency_hz, values: Values) -> Response:
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, float))
    omega = 2 * np.pi * frequency_hz
    rs = op.source.rs_ohm
    kt = BOLTZMANN * op.corner.temp_k
    stamps, generators = circuit(op, values)

    # Y = G + j w C, with Rs and the choke at IN
    g = stamps.g[:, :N, :N]
    c = stamps.c[:, :N, :N]
    y = g[:, None] + 1j * omega[None, :, None, None] * c[:, None]
    ins = INDEX["IN"]
    y_choke = choke_admittance(op, omega)
    y[:, :, ins, ins] += 1 / rs + y_choke

    # A node that no element touches (a bias net left out of the file) is held at 0 V.
    idle = ~(g.any(axis=(0, 2)) | c.any(axis=(0, 2)))
    idle[ins] = False
    y[:, :, idle, idle] = 1

    # V_src = 1 as the Norton current 1/Rs into IN
    source = np.zeros((N, 1))
    source[ins] = 1 / rs
    v = np.linalg.solve(y, source)[..., 0]

    # adjoint: a unit current from a to b moves V(OUTP) - V(OUTN) by z[a] - z[b]
    probe = np.zeros((N, 1))
    probe[INDEX["OUTP"]], probe[INDEX["OUTN"]] = 1, -1
    z = np.linalg.solve(np.swapaxes(y, -1, -2), probe)[..., 0]
    z = np.concatenate([z, np.zeros(z.shape[:-1] + (1,))], axis=-1)

    def share(a, b, density):
        return density * np.abs(z[..., INDEX[a]] - z[..., INDEX[b]]) ** 2

    # Rs at T0, the choke's resistances at the corner's temperature
    noise = {"rs": share("IN", GROUND, np.full((1, 1), 4 * BOLTZMANN * T0 / rs)),
             "choke": share("IN", GROUND, 4 * kt * np.clip(y_choke.real, 0, None)[None, :])}
    # sid is measured at the file's frequency; its 1/f part keeps its shape under mismatch
    for generator in generators:
        label = generator.label
        while label in noise:
            label += "'"
        spectrum = 1 + generator.flicker_hz * (1 / frequency_hz - 1 / op.corner.frequency_hz)
        noise[label] = share(generator.a, generator.b, generator.density * spectrum[None, :])

    return Response(frequency_hz, v[..., ins], v[..., INDEX["OUTP"]], v[..., INDEX["OUTN"]],
                    v[..., INDEX["GCS"]], noise, rs)


def response(op: OperatingPoint, frequency_hz) -> Response:
    """The operating point's own response, arrays over frequency."""
    r = solve(op, frequency_hz, nominal(op))
    squeeze = {field.name: getattr(r, field.name)[0]
               for field in dataclasses.fields(r) if field.name.startswith("v_")}
    noise = {label: density[0] for label, density in r.noise.items()}
    return dataclasses.replace(r, noise=noise, **squeeze)
