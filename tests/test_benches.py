"""Known-answer tests of the arithmetic in the bench decks (benches/*.spice).

Each case runs one real deck, unchanged, through `signoff sim` at tt, with the core
`rajah_balun` replaced by a hand-written fixture of ideal elements (tests/cases/*.spice,
each with its hand answer and derivation in its comments); tests/cases/known.toml keeps
the rig's passive-mixer loads, tests/cases/known_load.toml replaces them too. The hand
answers below are those derivations in code: the rig's Rs, choke (470 nH, 2 ohm DCR,
8.86 kohm across) and the fixture's element values, nothing measured by a deck. The
exception is the headroom deck: each device's Vdsat, and the gm, gmbs, gds and Id of
XMCG and XML, are read by a separate operating point (tests/cases/headroom_probe.spice),
and the deck with scripts/headroom.py must combine them with the hand Vds and R_L.

Needs signoff, ngspice, the SKY130 kit and the leaves' netlists in build/xschem/ (`make
netlist`), which the decks include; python3 with pytest and numpy. Run from anywhere:
    python3 -m pytest tests/test_benches.py
Each run's deck and log stay in build/tests/NAME/ (emptied by the next run of that case).
"""
import functools
import importlib.util
import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OUT = ROOT / "build" / "tests"

# The rig (benches/rig.spice) and the run's conditions
RS = 50.0          # source resistor, ohm
VDD = 1.8          # supply at tt, V
LCH = 470e-9       # choke, H
DCR = 2.0          # choke DC resistance, ohm (the rig's default)
RP = 8.86e3        # resistor across the choke, ohm
T = 300.15         # circuit temperature at tt (27 C), K: the noise temperature of the
                   # choke's resistors and of the fixtures' noisy resistors
T0 = 290.0         # noise-figure reference, K
CB = 1e-6          # sp deck's port DC blocks, F


# ---------------------------------------------------------------- running a deck

class Run:
    """One `signoff sim` of one or more benches at tt."""

    def __init__(self, cmd, proc, out):
        self.cmd = " ".join(cmd)
        self.rc = proc.returncode
        self.stdout = proc.stdout + proc.stderr
        self.out = out

    def line(self, bench):
        """signoff's summary line for a bench ('BENCH tt: ...'), or ''."""
        for ln in self.stdout.splitlines():
            if ln.startswith(f"{bench} tt: "):
                return ln[len(bench) + 5:]
        return ""

    def log(self, bench):
        path = self.out / "spec" / bench / "tt" / "run.log"
        return path.read_text(errors="replace") if path.exists() else ""

    def figures(self, bench):
        """Every `name = number` that signoff judged, at the log's full precision."""
        names = re.findall(r"(?:^|, )([A-Za-z_]\w*)=", self.line(bench))
        full = dict(re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", self.log(bench), re.M))
        return {n: float(full[n]) for n in names if n in full}


@functools.lru_cache(maxsize=None)
def sim(fixture, benches, config="known", mixer=None):
    """Runs `signoff sim tests/cases/CONFIG.toml BENCHES --corner tt` on a fixture
    (a file name in tests/cases, or an absolute path)."""
    path = pathlib.Path(fixture)
    if not path.is_absolute():
        path = CASES / fixture
    tag = f"{config}.{path.stem}.{'_'.join(benches.split())}" + (f".{mixer}" if mixer else "")
    out = OUT / tag
    cmd = ["signoff", "sim", f"tests/cases/{config}.toml", *benches.split(), "--corner", "tt",
           "-D", f"fixture={path}", "--out", str(out)]
    if mixer:
        cmd += ["-D", f"mixer={CASES / mixer}.spice"]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return Run(cmd, proc, out)


def compare(run, bench, want, tol):
    """Every figure in `want` against the deck's, within tol[name] (absolute); also that
    the deck printed no figure beyond those expected. Fails with the whole table."""
    got = run.figures(bench)
    rows, bad = [], False
    for name, value in want.items():
        g = got.get(name)
        ok = value is not None and g is not None and abs(g - value) <= tol[name]
        ok = ok or (value is None and g is None)
        bad |= not ok
        rows.append(f"  {'ok ' if ok else 'BAD'} {name:22s} hand {value!s:>22s}  deck {g!s:>22s}"
                    f"  tol {tol.get(name)}")
    extra = sorted(set(got) - set(want))
    if extra:
        bad = True
        rows.append(f"  BAD figures not expected: {extra}")
    print(f"{run.cmd}\n" + "\n".join(rows))
    assert run.rc == 0 and not bad, (f"{run.cmd}\nrc={run.rc}\n{run.stdout}\n" + "\n".join(rows))
    return got


def assert_no_figure(run, bench, reason):
    """A garbled input must end in an error or print no figure, never a number."""
    got = run.figures(bench)
    print(f"{run.cmd}\nrc={run.rc}\n{run.stdout}")
    assert run.rc != 0 or not got, (f"{reason}: the run gave figures {got}\n{run.cmd}\n"
                                    f"{run.stdout}")
    assert not got, f"{reason}: figures printed despite the error: {got}\n{run.stdout}"


# ---------------------------------------------------------------- hand formulas

BAND = np.linspace(100e6, 1.2e9, 111)            # ac and noise decks: lin 111 100e6 1.2e9
SP_BAND = 10e6 * 10 ** (np.arange(151) / 50)     # sp deck: dec 50 10e6 10e9


def db(x):
    return 20 * np.log10(np.abs(x))


def y_choke(f, dcr=DCR):
    return 1 / (dcr + 2j * np.pi * f * LCH)


def y_pin(f, g, c=0.0, dcr=DCR):
    """Admittance at IN that the source sees: fixture (g, c) and the rig's choke and RP."""
    return g + 2j * np.pi * f * c + 1 / RP + y_choke(f, dcr)


def z_node(f, g, c=0.0, dcr=DCR):
    """Impedance from IN to VSS with the source's Rs in place (SRC at ac ground)."""
    return 1 / (1 / RS + y_pin(f, g, c, dcr))


def s11_db(f, g, c=0.0):
    zin = 1 / y_pin(f, g, c)
    return db((zin - RS) / (zin + RS))


def v_in_dc(i0, g, dcr):
    """IN's DC level with i0 pushed into IN: Rs (SRC at 0 V), the fixture's g, RP, DCR."""
    return i0 / (1 / RS + g + 1 / RP + 1 / dcr)


def lowpass(f, fp):
    return 1 / (1 + 1j * f / fp)


def highpass(f, fp):
    return (1j * f / fp) / (1 + 1j * f / fp)


# ---------------------------------------------------------------- ac

def ac_hand(outp, outn, i0, g, c_in, alpha, bld_mv, outp_dc, outn_dc, mixer_c, viref, c_fix,
            supply, a_x, beta):
    """outp(f, v0) and outn(f) give each output over v(IN) at IN's DC level v0 (OUTP's
    gain may depend on it), i0 the DC pushed into IN, g and c_in the fixture at IN, viref
    the fixture's V(IREF), c_fix its own capacitance on OUTP, OUTN and BLD (F), supply(f)
    each output over the ripple on VDD (a pair). The rig loads the two output pins with a
    mixer input each, and BLD, an inner node, with none."""
    want = {}
    vdc = {d: v_in_dc(i0, g, d) for d in (DCR, 0.5, 4.0)}
    v0 = vdc[DCR]
    want["vout_dc"] = outp_dc(v0)
    want["voutn_dc"] = outn_dc(v0)
    want["vout_diff_mv"] = 1e3 * (want["vout_dc"] - want["voutn_dc"])
    want["viref_margin_v"] = VDD - viref
    want["bld_outn_mv"] = bld_mv
    p, n = outp(BAND, v0), outn(BAND)
    r = p / n
    want["gain_db"] = db(p - n).min()
    want["phase_error_deg"] = (180 - np.abs(np.degrees(np.angle(r)))).max()
    want["imbalance_db"] = np.abs(db(r)).max()
    want["s11_db"] = s11_db(BAND, g, c_in).max()
    want["c_load_ff"] = mixer_c(want["voutn_dc"])
    want["alpha"] = alpha
    want["a_x"] = a_x
    want["beta"] = beta
    for name, c, v in zip(("c_outp_ff", "c_outn_ff"), c_fix, (want["vout_dc"], want["voutn_dc"])):
        want[name] = 1e15 * c + mixer_c(v)
    want["c_bld_ff"] = 1e15 * c_fix[2]
    want["c_outp_outn_ff"] = want["c_outp_ff"] - want["c_outn_ff"]
    sp, sn = supply(BAND)
    want["supply_diff_db"] = db(sp - sn).max()
    want["supply_cm_db"] = db((sp + sn) / 2).max()
    want["imbalance_dcr0p5_db"] = np.abs(db(outp(BAND, vdc[0.5]) / n)).max()
    want["imbalance_dcr4_db"] = np.abs(db(outp(BAND, vdc[4.0]) / n)).max()
    return {k: float(v) for k, v in want.items()}


def mixer_cv(v):
    """tests/cases/mixer_cv.spice: C(V) = 100 fF (1 + V / 2.5 V), in fF."""
    return 100 * (1 + v / 2.5)


AC_TOL = {"vout_dc": 1e-5, "voutn_dc": 1e-5, "vout_diff_mv": 1e-2, "viref_margin_v": 1e-5,
          "bld_outn_mv": 1e-3, "gain_db": 2e-3, "phase_error_deg": 2e-3, "imbalance_db": 2e-3,
          "s11_db": 2e-3, "c_load_ff": 0.01, "alpha": 1e-5, "a_x": 1e-5, "beta": 1e-5, "c_outp_ff": 0.01,
          "c_outn_ff": 0.01, "c_bld_ff": 0.01, "c_outp_outn_ff": 0.01,
          "imbalance_dcr0p5_db": 2e-3, "imbalance_dcr4_db": 2e-3, "supply_diff_db": 2e-3,
          "supply_cm_db": 2e-3}

# The fixtures' supply paths: 1 kohm with 265.26 fF
F_SUPPLY = 1 / (2 * np.pi * 1e3 * 265.26e-15)


def test_ac_lag_on_outn():
    """ac_lag.spice: OUTP = 1.2 + 4 v + 50 v^2, OUTN = 1.25 - 2 v / (1 + j f/fp) with
    10 deg at 1.2 GHz, 10 mA into IN (so A moves with the DCR), GCS = 0.25 v(IN), IREF at
    0.9 V, 40/10/25 fF of the fixture's own on OUTP/OUTN/BLD (OUTP the larger); the
    supply's ripple on OUTP through a 600 MHz high pass, on OUTN flat, both positive."""
    fp = 1.2e9 / math.tan(math.radians(10))
    want = ac_hand(outp=lambda f, v0: (4 + 100 * v0) * np.ones_like(f),
                   outn=lambda f: -2 * lowpass(f, fp),
                   i0=10e-3, g=20e-3, c_in=0.0, alpha=0.25, bld_mv=7.0,
                   outp_dc=lambda v0: 1.2 + 4 * v0 + 50 * v0 ** 2,
                   outn_dc=lambda v0: 1.25 - 2 * v0, mixer_c=mixer_cv, viref=0.9,
                   c_fix=(40e-15, 10e-15, 25e-15),
                   supply=lambda f: (0.5 * highpass(f, F_SUPPLY), 0.2 * np.ones_like(f)),
                   a_x=1.5, beta=0.6)
    # the figures this case stands on, as a guard on the hand formulas themselves
    assert abs(want["phase_error_deg"] - 10) < 1e-9
    assert abs(want["supply_diff_db"] - db(0.2 + 0.2j)) < 1e-4
    assert abs(want["supply_cm_db"] + 10) < 1e-4
    assert want["imbalance_dcr0p5_db"] < want["imbalance_db"] < want["imbalance_dcr4_db"]
    assert want["c_outp_outn_ff"] > 30 and want["vout_diff_mv"] > 0
    run = sim("ac_lag.spice", "ac", config="known_load", mixer="mixer_cv")
    compare(run, "ac", want, AC_TOL)


def test_ac_lead_on_outp():
    """ac_lead.spice: the other order: OUTP = 1.2 + 2 v jf/fp / (1 + jf/fp) with 20 deg lead
    at 0.1 GHz, OUTN = 0.9 - 4 v, 1.5 pF at IN (S11 worst at 1.2 GHz), GCS = -0.5 v(IN),
    BLD 7 mV below OUTN, no DC into IN (the DCR moves nothing), IREF at 1.4 V, 10/40/25 fF
    of the fixture's own on OUTP/OUTN/BLD (OUTN the larger); the supply's ripple on OUTP
    through a 600 MHz low pass, on OUTN flat and negative (largest at 0.1 GHz)."""
    fp = 0.1e9 / math.tan(math.radians(70))
    want = ac_hand(outp=lambda f, v0: 2 * highpass(f, fp),
                   outn=lambda f: -4 * np.ones_like(f),
                   i0=0.0, g=20e-3, c_in=1.5e-12, alpha=0.5, bld_mv=-7.0,
                   outp_dc=lambda v0: 1.2, outn_dc=lambda v0: 0.9, mixer_c=mixer_cv,
                   viref=1.4, c_fix=(10e-15, 40e-15, 25e-15),
                   supply=lambda f: (0.3 * lowpass(f, F_SUPPLY), -0.1 * np.ones_like(f)),
                   a_x=0.5, beta=2.0)
    assert abs(want["phase_error_deg"] - 20) < 1e-9
    assert want["c_outp_outn_ff"] < -15 and want["viref_margin_v"] < 0.5
    run = sim("ac_lead.spice", "ac", config="known_load", mixer="mixer_cv")
    got = compare(run, "ac", want, AC_TOL)
    # worst points at the other band edge from test_ac_lag_on_outn
    assert got["gain_db"] < float(db(2 * highpass(1.2e9, fp) + 4)) - 0.1
    assert got["s11_db"] > float(s11_db(100e6, 20e-3, 1.5e-12)) + 1


# ---------------------------------------------------------------- noise

def nf_hand(f, r2, shape):
    """NF in dB: noiseless 50 ohm at IN (a VCCS); sensed node IN + v(m), where m is R2 (at
    T) against C or L to VSS, so that R2's noise reaches the output through `shape`; the
    rig's RP and DCR make noise at T; Rs's own noise is removed by the deck.
    F = 1 + [(|Z|^2/RP + DCR |Z Ych|^2) + R2 |shape|^2] T / (|Z/Rs|^2 T0 Rs), Z = IN to
    VSS with Rs, Ych the choke branch's admittance."""
    z = z_node(f, 20e-3)
    n = T * (np.abs(z) ** 2 / RP + DCR * np.abs(z * y_choke(f)) ** 2 + r2 * np.abs(shape) ** 2)
    return 10 * np.log10(1 + n / (np.abs(z / RS) ** 2 * T0 * RS))


NOISE_TOL = {k: 2e-3 for k in ("nf_db", "nf_0p1g_db", "nf_1g_db", "nf_1p2g_db")}


def noise_want(shape_fn):
    nf = nf_hand(BAND, 10.0, shape_fn(BAND))
    return {"nf_db": float(nf.max()), "nf_0p1g_db": float(nf[0]),
            "nf_1p2g_db": float(nf[-1]),
            "nf_1g_db": float(nf_hand(1e9, 10.0, shape_fn(1e9)))}


def source_temperature(run):
    m = re.search(r"check: source resistor noise temperature in \.noise (\S+) K", run.log("noise"))
    return float(m.group(1)) if m else None


def noise_case(fixture, want):
    """Run the noise deck on a fixture, compare its NF figures, and return the run and Rs's
    simulated noise temperature. The deck's echo of that temperature is read, not judged:
    it must be a temperature, whatever ngspice makes of temp=16.85."""
    run = sim(fixture, "noise")
    compare(run, "noise", want, NOISE_TOL)
    trs = source_temperature(run)
    assert trs is not None and 250 < trs < 350, run.log("noise")[-2000:]
    return run, trs


def contributions(run):
    """The deck's 'contrib: NAME SHARE %' lines (text, not figures)."""
    return {n: float(v) for n, v in re.findall(r"^contrib: (\S+) (\S+) %$", run.log("noise"),
                                                re.M)}


def shares_hand(shape, trs):
    """Shares (%) of the output noise at 1 GHz, Rs simulated at trs kelvin."""
    z = z_node(1e9, 20e-3)
    n = {"xrig.rs": trs * abs(z) ** 2 / RS, "xrig.rp": T * abs(z) ** 2 / RP,
         "xrig.rdcr": T * DCR * abs(z * y_choke(1e9)) ** 2,
         "xdut.r2": T * 10.0 * abs(shape) ** 2}
    total = sum(n.values())
    return {k: 100 * v / total for k, v in n.items()}


def test_noise_lowpass_worst_at_0p1g():
    """noise_lowpass.spice: 10 ohm's noise through a 300 MHz low pass: NF worst at 0.1 GHz;
    the deck's contributor lines at 1 GHz give each generator's share."""
    want = noise_want(lambda f: lowpass(f, 300e6))
    assert want["nf_db"] == want["nf_0p1g_db"] > want["nf_1p2g_db"] + 1
    run, trs = noise_case("noise_lowpass.spice", want)
    got = contributions(run)
    hand = shares_hand(lowpass(1e9, 300e6), trs)
    print("shares at 1 GHz, hand:", {k: round(v, 2) for k, v in hand.items()}, "deck:", got)
    assert list(got)[:3] == sorted(hand, key=hand.get, reverse=True)[:3]
    for name, share in hand.items():
        assert abs(got[name] - share) <= 0.051, (name, got, hand)
    assert all(v == 0 for k, v in got.items() if k not in hand)


def test_noise_highpass_worst_at_1p2g():
    """noise_highpass.spice: the same through a 300 MHz high pass: NF worst at 1.2 GHz."""
    want = noise_want(lambda f: highpass(f, 300e6))
    assert want["nf_db"] == want["nf_1p2g_db"] > want["nf_0p1g_db"] + 1
    noise_case("noise_highpass.spice", want)


# ---------------------------------------------------------------- sp

def sp_hand(a, b, ro, gr, fr=None, c_in=0.0, f=SP_BAND):
    """Mixed-mode two-port (port 1 on IN, 50 ohm; port d = OUTP - OUTN, 100 ohm) of a
    fixture with a noiseless 20 mS (and c_in) at IN, OUTP = +a v(IN) and OUTN = -b v(IN)
    each behind ro, and gr (v(OUTP) - v(OUTN)) (through a low pass at fr if given) pushed
    into IN; the rig's choke and RP at IN; the deck's 1 uF blocks in series with each port. The
    common mode does not reach port 1 or d, so the d block stands alone:
    Y = [[Yin, -gr H], [-(a+b)/(2 ro), 1/(2 ro)]], blocks added in Z (2 in series on d),
    S = R^-1/2 (Z - R)(Z + R)^-1 R^1/2 with R = diag(50, 100). Returns K, |Delta|, S_d1
    and S_1d."""
    ks, ds, sd1, s1d = [], [], [], []
    for fi in np.atleast_1d(f):
        w = 2 * np.pi * fi
        h = 1 if fr is None else 1 / (1 + 1j * fi / fr)
        y = np.array([[y_pin(fi, 20e-3, c_in), -gr * h],
                      [-(a + b) / (2 * ro), 1 / (2 * ro)]], dtype=complex)
        z = np.linalg.inv(y) + np.diag([1, 2]) / (1j * w * CB)
        r = np.diag([50.0, 100.0])
        rh, rih = np.sqrt(r), np.diag(1 / np.sqrt([50.0, 100.0]))
        s = rih @ (z - r) @ np.linalg.inv(z + r) @ rh
        d = np.linalg.det(s)
        # Rollett K from the two-port's Y (normalised), which is the same number as the
        # S form the deck uses: K = (2 Re y11 Re y22 - Re y12 y21) / |y12 y21|
        yn = np.linalg.inv(z) * np.sqrt(np.outer([50.0, 100.0], [50.0, 100.0]))
        p = yn[0, 1] * yn[1, 0]
        ks.append((2 * yn[0, 0].real * yn[1, 1].real - p.real) / abs(p))
        ds.append(abs(d))
        sd1.append(s[1, 0])
        s1d.append(s[0, 1])
    return np.array(ks), np.array(ds), np.array(sd1), np.array(s1d)


SP_TOL_REL = 1e-3


def sp_case(fixture, a, b, ro, gr, fr=None, c_in=0.0):
    k, d, _, _ = sp_hand(a, b, ro, gr, fr, c_in)
    _, _, sd1, _ = sp_hand(a, b, ro, gr, fr, c_in, f=1e9)
    _, _, _, s1d = sp_hand(a, b, ro, gr, fr, c_in, f=BAND)
    want = {"vout_dc": 1.2, "k_min": float(k.min()), "delta_max": float(d.max()),
            "s12_db": float(db(s1d).max()), "s21d_db": float(db(sd1[0]))}
    tol = {"vout_dc": 1e-6, "k_min": SP_TOL_REL * want["k_min"],
           "delta_max": SP_TOL_REL * want["delta_max"], "s12_db": 2e-3, "s21d_db": 2e-3}
    run = sim(fixture, "sp", config="known_load", mixer="mixer_open")
    compare(run, "sp", want, tol)
    return k, d


def test_sp_k_below_one():
    """sp_k_below_1.spice: a = 3, b = 1, ro = 100, gr = +6 mS: K least at 10 GHz, below 1
    (paper: K = Re y11 / p - 1, y11 = 50 (20 mS + 1/RP) = 1.00564, p = 100 gr = 0.6:
    0.6761); |Delta| largest at 10 MHz, where the choke mismatches port 1."""
    k, d = sp_case("sp_k_below_1.spice", 3, 1, 100, 6e-3)
    assert k.argmin() == len(k) - 1 and d.argmax() == 0 and k.min() < 1
    assert abs(k[-1] - ((50 * (20e-3 + 1 / RP)) / 0.6 - 1)) < 1e-4


def test_sp_reverse_lowpass():
    """sp_reverse_lowpass.spice: the other sign and order: a = b = 2, gr = -8 mS through a
    30 MHz low pass, 1 pF at IN: K least near 16 MHz and above 1, far above it at 10 GHz;
    |Delta| largest at 10 GHz, where the 1 pF mismatches port 1."""
    k, d = sp_case("sp_reverse_lowpass.spice", 2, 2, 100, -8e-3, fr=30e6, c_in=1e-12)
    assert k.argmin() < 20 and k.min() > 1 and k[-1] > 100 * k.min()
    assert d.argmax() == len(d) - 1 and d.max() > d[0] + 0.05


# ---------------------------------------------------------------- tran

def tran_amp_in():
    """Amplitude of v(IN) at 1 GHz: EMF sqrt(8 x 50 x 1 uW) = 20 mV over Rs and the
    fixture's noiseless 20 mS with the choke and RP."""
    return 20e-3 * abs(z_node(1e9, 20e-3)) / RS


def operating_point(fixture):
    """The fixture's operating point as tests/cases/vdsat_probe.spice reads it: each
    device's Vds and Vdsat and IN's DC level (V_IN,dc, set by XMCG's drain current)."""
    run = sim(fixture, "vdsat")
    probe = run.figures("vdsat")
    assert run.rc == 0 and len(probe) == 11, run.stdout
    return probe


def tran_case(fixture, gain, i_vdd_dc, outp_dc, bld_mv):
    vin_dc = operating_point(fixture)["vin_dc"]
    run = sim(fixture, "tran")
    want = {"gain_db": gain, "power_mw": 1e3 * 1.8 * (i_vdd_dc(vin_dc) + 100e-6),
            "bld_outn_mv": bld_mv, "vout_dc": outp_dc(vin_dc)}
    tol = {"gain_db": 2e-3, "power_mw": 1e-3, "bld_outn_mv": 1e-3, "vout_dc": 1e-5}
    compare(run, "tran", want, tol)
    m = re.search(r"1 GHz amplitude at IN: (\S+) mV", run.log("tran"))
    assert m and abs(float(m.group(1)) - 1e3 * tran_amp_in()) < 0.01, run.log("tran")[-1500:]


def test_tran_lagging_outn():
    """tran_xmb_triode.spice: gain |4 + 2/(1 + j tan 30 deg)| = |5.5 - j0.866|, VDD drawing
    5 mA + 0.1 S v(IN), BLD 7 mV above OUTN."""
    tran_case("tran_xmb_triode.spice", gain=20 * math.log10(abs(5.5 - 0.5j * math.sqrt(3))),
              i_vdd_dc=lambda vdc: 5e-3 + 0.1 * vdc, outp_dc=lambda vdc: 1.2 + 4 * vdc,
              bld_mv=7.0)


def test_tran_lagging_outp():
    """tran_xmcg_limits.spice: the other way round: OUTP lags, gain |2/(1 + j) + 4| =
    |5 - j|, VDD drawing 3 mA - 0.05 S v(IN), BLD 7 mV below OUTN."""
    tran_case("tran_xmcg_limits.spice", gain=20 * math.log10(abs(5 - 1j)),
              i_vdd_dc=lambda vdc: 3e-3 - 0.05 * vdc, outp_dc=lambda vdc: 1.2 + 2 * vdc,
              bld_mv=-7.0)


# ---------------------------------------------------------------- twotone

LEVELS = {"upper": -40.0, "lower": -46.0, "floor": -56.0}   # the deck's default levels, dBm


def power_bin(x1, x2, n, m1, m2):
    """Phasor of x^n at m1 a + m2 b, x = Re(x1 e^ja + x2 e^jb), by the multinomial sum over
    x = (x1 e^ja + x1* e^-ja + x2 e^jb + x2* e^-jb) / 2. For n = 3 it gives 3/4 x1^2 x2* at
    2a - b and x1 (3/4 |x1|^2 + 3/2 |x2|^2) at a."""
    total = 0j
    for p in range(n + 1):
        q = p - m1
        for r in range(n + 1):
            s = r - m2
            if q < 0 or s < 0 or p + q + r + s != n:
                continue
            ways = math.factorial(n) // (math.factorial(p) * math.factorial(q)
                                         * math.factorial(r) * math.factorial(s))
            total += ways * x1 ** p * np.conj(x1) ** q * x2 ** r * np.conj(x2) ** s
    return 2 * total / 2 ** n


def twotone_hand(u_terms, w_terms=None, post=None, w=None, inject=None):
    """The deck's figures for y = sum a_n u^n + sum b_n w^n (then the post filter), plus an
    injected tone k sin(2 pi f t) on the output difference (inject = (f, k)), with u = v(IN)
    and w = w(f) v(IN), for two tones of equal EMF A sin(2 pi f t) (phasor -j A) at the
    levels of LEVELS. u_terms and w_terms map an order n to its coefficient. Also returns
    each level's (IIP3, low side, high side, IM3 low dBV, IM3 high dBV) and the slopes
    (low, high, floor low, floor high)."""
    f1, f2 = 1.0e9, 1.1e9
    post = post or (lambda f: 1.0)
    w = w or (lambda f: 1.0)
    lev = {}
    for role, pin in LEVELS.items():
        emf = -1j * math.sqrt(400e-3 * 10 ** (pin / 10))
        u1, u2 = z_node(f1, 20e-3) / RS * emf, z_node(f2, 20e-3) / RS * emf
        w1, w2 = w(f1) * u1, w(f2) * u2
        bins = {}
        for f, (m1, m2) in {0.9e9: (2, -1), 1.0e9: (1, 0), 1.1e9: (0, 1), 1.2e9: (-1, 2)}.items():
            y = sum(a * power_bin(u1, u2, n, m1, m2) for n, a in u_terms.items())
            y += sum(b * power_bin(w1, w2, n, m1, m2) for n, b in (w_terms or {}).items())
            bins[f] = y * post(f)
        if inject:
            bins[inject[0]] += -1j * inject[1]
        a09, a10, a11, a12 = (abs(bins[f]) for f in (0.9e9, 1.0e9, 1.1e9, 1.2e9))
        lo, hi = pin + 10 * math.log10(a10 / a09), pin + 10 * math.log10(a11 / a12)
        lev[role] = (min(lo, hi), lo, hi, db(a09), db(a12))
    step = LEVELS["upper"] - LEVELS["lower"]
    floor_step = LEVELS["lower"] - LEVELS["floor"]
    slo = (lev["upper"][3] - lev["lower"][3]) / step
    shi = (lev["upper"][4] - lev["lower"][4]) / step
    flo = (lev["lower"][3] - lev["floor"][3]) / floor_step
    fhi = (lev["lower"][4] - lev["floor"][4]) / floor_step
    want = {"iip3_upper_dbm": lev["upper"][0], "iip3_lower_dbm": lev["lower"][0],
            "im3_slope": shi if abs(shi - 3) > abs(slo - 3) else slo,
            "floor_slope": fhi if abs(fhi - 3) > abs(flo - 3) else flo}
    floor_shown = abs(flo - 3) <= 0.05 and abs(fhi - 3) <= 0.05
    margin = min(flo, fhi) * floor_step
    want["floor_margin_db"] = margin if floor_shown else None
    iip3 = min(lev["upper"][0], lev["lower"][0])
    gate = (abs(slo - 3) <= 0.3 and abs(shi - 3) <= 0.3 and floor_shown and margin >= 20
            and iip3 - LEVELS["upper"] >= 30)
    want["iip3_dbm"] = iip3 if gate else None
    return {k: (None if v is None else float(v)) for k, v in want.items()}, lev, \
        (slo, shi, flo, fhi)


TT_TOL = {"iip3_upper_dbm": 0.01, "iip3_lower_dbm": 0.01, "im3_slope": 0.005,
          "floor_slope": 0.003, "floor_margin_db": 0.03, "iip3_dbm": 0.01}


def resonator(f0, q=10, r=50.0):
    """R from a copy of v(IN) into L || C to VSS, resonant at f0 with Q = r / (w0 L)."""
    w0 = 2 * math.pi * f0
    lr = r / (q * w0)
    cr = 1 / (w0 ** 2 * lr)
    return lambda f: 1 / (1 + r * (1 / (2j * math.pi * f * lr) + 2j * math.pi * f * cr))


CUBIC = {1: 5, 3: -200}


def twotone_case(fixture, want):
    compare(sim(fixture, "twotone"), "twotone", want, TT_TOL)


def test_twotone_compressive_lowpass():
    """twotone_cubic_lowpass.spice: y = 5 u - 200 u^3 through a 1 GHz low pass: the low
    side (1.0 with 0.9 GHz) is the lower; the fundamental compresses, so the upper level
    is the lower; every slope is 3 and iip3_dbm is printed."""
    want, lev, _ = twotone_hand(CUBIC, post=lambda f: lowpass(f, 1e9))
    assert lev["upper"][1] < lev["upper"][2] - 0.3 and want["iip3_dbm"] == want["iip3_upper_dbm"]
    assert abs(want["floor_margin_db"] - 30) < 1e-9
    twotone_case("twotone_cubic_lowpass.spice", want)


def test_twotone_expansive_highpass():
    """twotone_cubic_highpass.spice: the other order: y = 5 u + 200 u^3 through a 1 GHz
    high pass: the high side and the lower level are the lower."""
    want, lev, _ = twotone_hand({1: 5, 3: 200}, post=lambda f: highpass(f, 1e9))
    assert lev["lower"][2] < lev["lower"][1] - 0.3 and want["iip3_dbm"] == want["iip3_lower_dbm"]
    twotone_case("twotone_cubic_highpass.spice", want)


def test_twotone_iip3_too_close_to_the_levels():
    """twotone_cubic_strong.spice: y = 5 u - 2000 u^3: slopes of 3 and the floor shown,
    but the IIP3 lies only 25 dB above the upper level, so iip3_dbm is held back."""
    want, _, _ = twotone_hand({1: 5, 3: -2000}, post=lambda f: lowpass(f, 1e9))
    assert want["iip3_dbm"] is None and want["floor_margin_db"] is not None
    assert 20 < want["iip3_upper_dbm"] - LEVELS["upper"] < 30
    twotone_case("twotone_cubic_strong.spice", want)


def test_twotone_quintic_low_side_off():
    """twotone_quintic_f1.spice: y = 5 u - 200 u^3 - 1.6e7 w^5, w = v(IN) through a Q = 10
    resonator at 1.0 GHz: the low side's slope leaves 3 +/- 0.3, the high side's stays
    in: im3_slope is the low side's, and iip3_dbm is not printed."""
    want, _, (slo, shi, _, _) = twotone_hand(CUBIC, {5: -1.6e7}, w=resonator(1.0e9))
    assert abs(slo - 3) > 0.4 and abs(shi - 3) < 0.25 and want["iip3_dbm"] is None
    twotone_case("twotone_quintic_f1.spice", want)


def test_twotone_quintic_high_side_off():
    """twotone_quintic_f2.spice: the mirror image, resonator at 1.1 GHz: the high side's
    slope is off, im3_slope is the high side's, iip3_dbm is not printed."""
    want, _, (slo, shi, _, _) = twotone_hand(CUBIC, {5: -1.6e7}, w=resonator(1.1e9))
    assert abs(shi - 3) > 0.4 and abs(slo - 3) < 0.25 and want["iip3_dbm"] is None
    twotone_case("twotone_quintic_f2.spice", want)


def test_twotone_slope_gate_alone():
    """twotone_order7_f1.spice: a seventh-order term through the 1.0 GHz resonator bends
    the slope between the two levels (3.44) and has died out at the floor level (floor
    shown): only the slope gate holds iip3_dbm back."""
    want, _, (slo, shi, flo, fhi) = twotone_hand(CUBIC, {7: -6e11}, w=resonator(1.0e9))
    assert abs(slo - 3) > 0.4 and abs(shi - 3) < 0.3 and want["iip3_dbm"] is None
    assert abs(flo - 3) < 0.03 and abs(fhi - 3) < 0.03 and want["floor_margin_db"] > 29
    twotone_case("twotone_order7_f1.spice", want)


def test_twotone_floor_on_the_high_side():
    """twotone_floor_high.spice: a fixed 0.7 nV tone in the 1.2 GHz bin, adding to the
    IM3: the floor slope and margin are the high side's, still inside the floor window."""
    want, _, (_, _, flo, fhi) = twotone_hand(CUBIC, inject=(1.2e9, -7e-10))
    assert abs(flo - 3) < 1e-9 and 0.02 < 3 - fhi < 0.04 and want["iip3_dbm"] is not None
    assert want["floor_margin_db"] < 30 - 0.2
    twotone_case("twotone_floor_high.spice", want)


def test_twotone_floor_on_the_low_side():
    """twotone_floor_low.spice: the same tone in the 0.9 GHz bin: the low side's."""
    want, _, (_, _, flo, fhi) = twotone_hand(CUBIC, inject=(0.9e9, -7e-10))
    assert abs(fhi - 3) < 1e-9 and 0.02 < 3 - flo < 0.04 and want["iip3_dbm"] is not None
    twotone_case("twotone_floor_low.spice", want)


def test_twotone_floor_not_shown():
    """twotone_floor_lost.spice: a 5 nV tone against the 1.2 GHz IM3: the floor level's
    IM3 leaves the slope of 3, so neither floor_margin_db nor iip3_dbm comes out, though
    the slope between the two measuring levels is inside 3 +/- 0.3."""
    want, _, (slo, shi, flo, fhi) = twotone_hand(CUBIC, inject=(1.2e9, 5e-9))
    assert abs(slo - 3) < 0.05 and abs(shi - 3) < 0.05 and abs(fhi - 3) > 0.2
    assert want["floor_margin_db"] is None and want["iip3_dbm"] is None
    twotone_case("twotone_floor_lost.spice", want)

# ---------------------------------------------------------------- headroom

def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


HEADROOM = load_script("headroom")

SHOW = """headroom: operating point
m.xrig.xmop.xswi.msky130_fd_pr__nfet_01v8:
    model              = xrig.xmop.xswi:nshort_model.16
        vds               1.40618
      vdsat             0.0430297
         id           1e-15
m.xdut.xmir.xmr.msky130_fd_pr__nfet_01v8:
    model              = xdut.xmir.xmr:nshort_model.15
        vds              {mirror}
      vdsat             0.0927266
         id           9.9e-05
m.xdut.xmir.xmp.msky130_fd_pr__pfet_01v8:
    model              = xdut.xmir.xmp:pshort_model.3
        vds              0.5
      vdsat             0.25
         id           -5e-05
m.xdut.xmir.xmsu.msky130_fd_pr__nfet_01v8:
    model              = xdut.xmir.xmsu:nshort_model.29
        vds             -0.252276
      vdsat             0.0444301
         id           {startup}
m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8:
    model              = xdut.xcs.xmcs:nshort_model.15
        vds              0.457193
      vdsat             0.0927064
         id           0.0028
m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8:
    model              = xdut.xcg.xmcg:nshort_model.15
        vds              0.522909
      vdsat             0.0915503
         id           0.00145
headroom: end
gm_cg_ms = 8.0000000000e+00
gmb_cg_ms = 1.0000000000e+00
gm_ml_ms = 1.0000000000e+01
gmb_ml_ms = 1.5000000000e+00
gds_ml_ms = 5.0000000000e-01
rl_ohm = 4.0000000000e+02
gl_ms = 1.0000000000e+01
gm_cg_over_gl = 8.0000000000e-01
Note: Starting dynamic gmin stepping
tone: xdut.xcs.xmcs 0.459395 {tone_cs}
tone: xdut.xcg.xmcg 0.525088 0.503407
in_peak_mv = 9.8366117262e+00
"""


def show_log(mirror="0.470052", tone_cs="0.429202", startup="2.1e-16", edit=None):
    text = SHOW.format(mirror=mirror, tone_cs=tone_cs, startup=startup)
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    return text


def test_headroom_parser_reads_low_vt_devices():
    """M_CS as nfet_01v8_lvt: its block is read like any other device's, not dropped."""
    text = show_log(edit=("m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8:",
                          "m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8_lvt:"))
    points, _ = HEADROOM.parse_log(text)
    assert points["xdut.xcs.xmcs"] == pytest.approx((0.457193, 0.0927064, 0.0028))


def test_headroom_parser_known_answer():
    """A log in the deck's form: the rig's switch is left out, the core's four devices
    are read (a pfet's Vds and Vdsat as `show` gives them, both positive), and each
    headroom is Vds - Vdsat in mV; over the tone, less the fall of the nets' Vds from
    the operating point (21.681 mV for XMCG, 30.193 mV for XMCS)."""
    points, tone = HEADROOM.parse_log(show_log())
    assert sorted(points) == ["xdut.xcg.xmcg", "xdut.xcs.xmcs", "xdut.xmir.xmp", "xdut.xmir.xmr",
                              "xdut.xmir.xmsu"]
    rows = HEADROOM.headroom(points, tone)
    assert "xdut.xmir.xmsu" not in rows
    assert rows["xdut.xcg.xmcg"] == pytest.approx((431.3587, 409.6777), abs=1e-3)
    assert rows["xdut.xcs.xmcs"] == pytest.approx((364.4866, 334.2936), abs=1e-3)
    assert rows["xdut.xmir.xmr"] == pytest.approx((377.3254, None), abs=1e-3)
    assert rows["xdut.xmir.xmp"] == pytest.approx((250.0, None), abs=1e-3)
    assert HEADROOM.least(rows) == ("xdut.xmir.xmp", pytest.approx(250.0))
    assert HEADROOM.in_peak(show_log()) == pytest.approx(9.8366117262)


def test_headroom_least_in_both_orders():
    """The least headroom is found whichever device and figure holds it: the mirror's
    operating point (listed before the others), then the CS device's tone figure."""
    rows = HEADROOM.headroom(*HEADROOM.parse_log(show_log(mirror="0.12")))
    assert HEADROOM.least(rows) == ("xdut.xmir.xmr", pytest.approx(27.2734, abs=1e-3))
    rows = HEADROOM.headroom(*HEADROOM.parse_log(show_log(tone_cs="0.16")))
    assert HEADROOM.least(rows) == ("xdut.xcs.xmcs", pytest.approx(65.0916, abs=1e-3))


def test_headroom_startup_device_held_off():
    """The start-up device is held to |Id| <= 1 uA, not to the saturation budget: off at
    0.2 fA, on at 2 uA of either sign (a pfet's Id is negative in show)."""
    points, _ = HEADROOM.parse_log(show_log())
    assert HEADROOM.off_current(points)["xdut.xmir.xmsu"] == (pytest.approx(2.1e-10), True)
    for value in ("2e-06", "-2e-06"):
        points, _ = HEADROOM.parse_log(show_log(startup=value))
        assert HEADROOM.off_current(points)["xdut.xmir.xmsu"] == (pytest.approx(2.0), False)
    points, _ = HEADROOM.parse_log(show_log(startup="9e-07"))
    assert HEADROOM.off_current(points)["xdut.xmir.xmsu"][1] is True


DUMMY = """m.xdut.xcg.xmdum.msky130_fd_pr__nfet_01v8_lvt:
    model              = xdut.xcg.xmdum:nlowvt_model.6
        vds               1.59436
      vdsat              0.041901
         id           {id}
headroom: end
"""


def test_headroom_off_dummy():
    """The LF's dummy on OUTP (rb_cg_lf, gate at VSS) needs no tone line and has no
    headroom row. It is held to its current like the start-up device: off at 23 pA, on at
    3 uA."""
    points, tone = HEADROOM.parse_log(show_log(edit=("headroom: end\n", DUMMY.format(id="2.3e-11"))))
    assert "xdut.xcg.xmdum" in points and "xdut.xcg.xmdum" not in tone
    assert "xdut.xcg.xmdum" not in HEADROOM.headroom(points, tone)
    assert HEADROOM.off_current(points)["xdut.xcg.xmdum"] == (pytest.approx(2.3e-5), True)
    points, _ = HEADROOM.parse_log(show_log(edit=("headroom: end\n", DUMMY.format(id="3e-06"))))
    assert HEADROOM.off_current(points)["xdut.xcg.xmdum"] == (pytest.approx(3.0), False)


def test_headroom_balance_known_answer():
    """The deck's ratio and its parts as printed: g_L' = (10 + 1.5 + 0.5)/(1 + 0.5 mS x
    400 ohm) = 10 mS, gm_CG/g_L' = 8/10 = 0.8."""
    values = HEADROOM.balance(show_log())
    assert values == {"gm_cg_ms": 8.0, "gmb_cg_ms": 1.0, "gm_ml_ms": 10.0, "gmb_ml_ms": 1.5,
                      "gds_ml_ms": 0.5, "rl_ohm": 400.0, "gl_ms": 10.0, "gm_cg_over_gl": 0.8}


@pytest.mark.parametrize("edit, says", [
    (("gds_ml_ms = 5.0000000000e-01\n", ""), "gds_ml_ms printed 0 times"),
    (("rl_ohm = 4.0000000000e+02\n", "rl_ohm = 4.0000000000e+02\n" * 2), "rl_ohm printed 2"),
    (("rl_ohm = 4.0000000000e+02", "rl_ohm = nan"), "nan"),
    (("rl_ohm = 4.0000000000e+02", "rl_ohm = 4.0e+02x"), "not a number"),
    (("rl_ohm = 4.0000000000e+02", "rl_ohm = -4.0000000000e+02"), "must be positive"),
    (("gm_cg_ms = 8.0000000000e+00", "gm_cg_ms = 0"), "must be positive"),
    (("gl_ms = 1.0000000000e+01", "gl_ms = 1.2000000000e+01"), "gl_ms .* disagrees"),
    (("gm_cg_over_gl = 8.0000000000e-01", "gm_cg_over_gl = 1.2500000000e+00"),
     "gm_cg_over_gl .* disagrees"),
    (("gm_cg_over_gl = 8.0000000000e-01", "gm_cg_over_gl = 1.6000000000e+00"),
     "gm_cg_over_gl .* disagrees"),
])
def test_headroom_balance_garbled(edit, says):
    """A figure missing, printed twice, not a number, of the wrong sign, or out of step
    with its parts (g_L' without the 1 + gds R_L, the ratio inverted or doubled): each
    must stop."""
    with pytest.raises(HEADROOM.LogError, match=says):
        HEADROOM.balance(show_log(edit=edit))


def test_headroom_balance_spread_in_both_orders():
    """The least and greatest ratio are found whichever corner holds them: 0.7 and 0.9 are
    20 log(9/7) = 2.183 dB apart."""
    ratios = {"tt": 0.8, "ss_hot": 0.7, "ss_hot_rlow": 0.75, "ss_cold": 0.85, "ff_cold": 0.9}
    low, high, spread_db = HEADROOM.spread(ratios)
    assert low == ("ss_hot", 0.7) and high == ("ff_cold", 0.9)
    assert spread_db == pytest.approx(2.1829, abs=1e-4)
    swapped = {"tt": 0.8, "ss_hot": 0.9, "ss_hot_rlow": 0.75, "ss_cold": 0.85, "ff_cold": 0.7}
    low, high, spread_db = HEADROOM.spread(swapped)
    assert low == ("ff_cold", 0.7) and high == ("ss_hot", 0.9)
    assert spread_db == pytest.approx(2.1829, abs=1e-4)


def write_corner_logs(folder, scale):
    """A run folder with one log a corner, gm_CG scaled by scale[corner] (so the ratio is
    0.8 x scale)."""
    for corner in HEADROOM.CORNERS:
        gm = 8.0 * scale[corner]
        text = show_log(edit=("gm_cg_ms = 8.0000000000e+00", f"gm_cg_ms = {gm:.10e}"))
        text = text.replace("gm_cg_over_gl = 8.0000000000e-01",
                            f"gm_cg_over_gl = {gm / 10:.10e}")
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(text)


def test_headroom_record_tabulates_the_ratio(tmp_path):
    """The LF's record from five corners' logs: the ratio's row at each corner and its
    spread, 0.72 (ss_hot) to 0.88 (ff_cold), 22.2 % or 1.74 dB apart."""
    scale = {"tt": 1.0, "ss_hot": 0.9, "ss_hot_rlow": 0.95, "ss_cold": 1.05, "ff_cold": 1.1}
    write_corner_logs(tmp_path / "run", scale)
    target = tmp_path / "headroom-lf.md"
    assert HEADROOM.main(["headroom.py", "--macro", "lf", str(tmp_path / "run"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("# Headroom, RAJAH-BALUN-LF\n")
    assert "| tt | 8.000 | 1.000 | 10.000 | 1.500 | 0.500 | 400.0 | 10.000 | 0.8000 |" in text
    assert "| ss_hot | 7.200 | 1.000 | 10.000 | 1.500 | 0.500 | 400.0 | 10.000 | 0.7200 |" in text
    assert "from 0.7200 (ss_hot) to 0.8800 (ff_cold), 22.2 % or 1.74 dB apart" in text


def test_headroom_record_stops_without_the_ratio(tmp_path):
    """One corner's log without the ratio's lines (as when the deck cannot read M_L's
    parameters): the script fails and writes nothing."""
    write_corner_logs(tmp_path / "run", dict.fromkeys(HEADROOM.CORNERS, 1.0))
    log = tmp_path / "run" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("gm_cg_over_gl = 8.0000000000e-01\n", ""))
    target = tmp_path / "headroom.md"
    assert HEADROOM.main(["headroom.py", str(tmp_path / "run"), str(target)]) == 1
    assert not target.exists()


@pytest.mark.parametrize("edit, says", [
    (("m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8:", "m.xdut.xcs.xmcs.msky13:"), "cut or unknown"),
    (("      vdsat             0.0927266\n", ""), "needs vds, vdsat and id"),
    (("         id           0.0028\n", ""), "needs vds, vdsat and id"),
    (("        vds              0.5\n", "        vds              0.5\n        vds    0.6\n"),
     "given twice"),
    (("0.0927064", "nan"), "nan"),
    (("0.457193", "0.45x"), "not a number"),
    (("headroom: end\n", ""), "no operating-point table"),
    (("headroom: end\n", "index 3 out of range\nheadroom: end\n"), "not understood"),
    (("tone: xdut.xcs.xmcs", "tone: xdut.xcs.xmb"), "not a device of the core"),
    (("tone: xdut.xcg.xmcg 0.525088 0.503407\n", ""), "without a tone line"),
    (("tone: xdut.xcg.xmcg 0.525088 0.503407\n",
      "tone: xdut.xcg.xmcg 0.525088 0.503407\n" * 2), "twice"),
    (("tone: xdut.xcg.xmcg 0.525088 0.503407", "tone: xdut.xcg.xmcg 0.503407"),
     "not understood"),
])
def test_headroom_parser_garbled(edit, says):
    """A cut device name, a missing, repeated or unreadable value, a missing table, a
    stray line, or a tone line that does not match the devices: each must stop."""
    with pytest.raises(HEADROOM.LogError, match=says):
        HEADROOM.parse_log(show_log(edit=edit))


def headroom_probe(fixture):
    """An lvt fixture's operating point as tests/cases/headroom_probe.spice reads it."""
    run = sim(fixture, "headroom_probe", config="headroom_known")
    probe = run.figures("headroom_probe")
    assert run.rc == 0 and len(probe) == 17, run.stdout
    return probe


def headroom_case(fixture, heads):
    """Runs the headroom deck on a fixture; heads(vin_dc, amp) gives each signal-path
    device's least Vds by its nets (amp = 0: at the operating point). The device's own
    Vds and Vdsat come from the separate probe; the deck's log, parsed by
    scripts/headroom.py, must agree."""
    probe = headroom_probe(fixture)
    run = sim(fixture, "headroom", config="headroom_known")
    assert run.rc == 0, run.stdout
    points, tone = HEADROOM.parse_log(run.log("headroom"))
    HEADROOM.balance(run.log("headroom"))
    rows = HEADROOM.headroom(points, tone)
    vin_dc, amp = probe["vin_dc"], tran_amp_in()
    want = {}
    for device, level in heads(vin_dc, 0.0).items():
        operating = 1e3 * (probe[f"vds_{device}"] - probe[f"vdsat_{device}"])
        fall = 1e3 * (level - heads(vin_dc, amp)[device])
        want[f"xdut.{'xcg' if device.startswith('mcg') else 'xcs'}.x{device}"] = (
            operating, operating - fall)
    print(f"{run.cmd}\nhand {want}\ndeck {rows}")
    assert set(rows) == set(want)
    for path, value in want.items():
        assert rows[path] == pytest.approx(value, abs=0.05), (path, rows[path], value)
    assert HEADROOM.in_peak(run.log("headroom")) == pytest.approx(1e3 * amp, abs=0.01)
    return rows


def test_headroom_xmb_in_triode():
    """headroom_xmb_triode.spice: M_B pushed into triode, the last signal-path device: its
    headroom is negative at the operating point and over the tone."""
    cos30 = math.cos(math.radians(30))

    def heads(vdc, amp):
        lag = amp * cos30                  # OUTN's lagged copy of v(IN)
        return {"mcg": 0.8,                # DCG tracks IN + 0.8 V
                "mcgc": 0.4 + 3 * vdc - 3 * amp,        # OUTP - DCG = 0.4 + 3 v(IN)
                "mcs": 1.0,                               # X = 1.0 V
                "ml": 0.25 - 2 * vdc - 2 * lag,           # OUTN - X
                "mb": 0.257 - 2 * vdc - 2 * lag}          # BLD - X, BLD = OUTN + 7 mV
    rows = headroom_case("headroom_xmb_triode.spice", heads)
    assert HEADROOM.least(rows)[0] == "xdut.xcs.xmb" and rows["xdut.xcs.xmb"][1] < -50


def test_headroom_xmcg_limits():
    """headroom_xmcg_limits.spice: the other way round: XMCG, the first device, has the
    least headroom, positive."""
    def heads(vdc, amp):
        lag = amp * math.cos(math.radians(45))
        return {"mcg": 0.3 - vdc - amp,                    # DCG = 0.3 V, source at IN
                "mcgc": 0.9 + 2 * vdc - 2 * lag,           # OUTP - DCG, OUTP = 1.2 + 2 lag
                "mcs": 0.5,                                # X = 0.5 V
                "ml": 0.75 - 4 * vdc - 4 * amp,            # OUTN - X, OUTN = 1.25 - 4 v(IN)
                "mb": 0.743 - 4 * vdc - 4 * amp}           # BLD = OUTN - 7 mV
    rows = headroom_case("headroom_xmcg_limits.spice", heads)
    assert HEADROOM.least(rows)[0] == "xdut.xcg.xmcg" and rows["xdut.xcg.xmcg"][1] > 50


def test_headroom_missing_device_xmb(tmp_path):
    """The core without XMB: the deck's tone line for it names no device, so the log
    must not parse."""
    path = garbled(tmp_path, "headroom_xmb_triode.spice", "no_xmb.spice", drop=["XMB"])
    run = sim(str(path), "headroom", config="headroom_known")
    with pytest.raises(HEADROOM.LogError, match="xdut.xcs.xmb"):
        HEADROOM.parse_log(run.log("headroom"))


def test_headroom_new_device_needs_a_tone_line(tmp_path):
    """A device added to rb_cs later (here a second bleed cascode) shows up in the
    operating-point table without a tone line, so the log must not parse; one added
    outside rb_cg and rb_cs only gains a row."""
    path = garbled(tmp_path, "headroom_xmb_triode.spice", "extra_cs.spice", subst=[(
        "XMB  BLD  GB  X   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1\n",
        "XMB  BLD  GB  X   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1\n"
        "XMB2 BLD  GB  X   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1\n")])
    run = sim(str(path), "headroom", config="headroom_known")
    with pytest.raises(HEADROOM.LogError, match="xdut.xcs.xmb2"):
        HEADROOM.parse_log(run.log("headroom"))

    path = garbled(tmp_path, "headroom_xmb_triode.spice", "extra_bias.spice", subst=[(
        "VIR  iref vss 0\n",
        "VIR  iref vss 0\nXMD  x gcs vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1\n")])
    run = sim(str(path), "headroom", config="headroom_known")
    points, tone = HEADROOM.parse_log(run.log("headroom"))
    assert "xdut.xmd" in points and "xdut.xmd" not in tone


def test_headroom_balance_deck_known_answer():
    """headroom_balance.spice: XML drives OUTN through 1 kohm from VDD, so the deck's R_L is
    1 kohm (within the rig's leakage into OUTN), and its g_L' and ratio follow from the
    probe's gm, gmbs and gds: about 0.9945 mS and 2.324."""
    probe = headroom_probe("headroom_balance.spice")
    run = sim("headroom_balance.spice", "headroom", config="headroom_known")
    assert run.rc == 0, run.stdout
    values = HEADROOM.balance(run.log("headroom"))
    rl = 1e3
    gl = 1e3 * (probe["gm_ml"] + probe["gmbs_ml"] + probe["gds_ml"]) / (1 + probe["gds_ml"] * rl)
    want = {"gm_cg_ms": 1e3 * probe["gm_mcg"], "gmb_cg_ms": 1e3 * probe["gmbs_mcg"],
            "gm_ml_ms": 1e3 * probe["gm_ml"], "gmb_ml_ms": 1e3 * probe["gmbs_ml"],
            "gds_ml_ms": 1e3 * probe["gds_ml"], "rl_ohm": rl, "gl_ms": gl,
            "gm_cg_over_gl": 1e3 * probe["gm_mcg"] / gl}
    print(f"{run.cmd}\nhand {want}\ndeck {values}")
    assert values["rl_ohm"] == pytest.approx(rl, abs=0.01)
    for key, value in want.items():
        assert values[key] == pytest.approx(value, rel=1e-5), (key, values[key], value)
    assert 0.99 < gl < 1.0 and 2.3 < want["gm_cg_over_gl"] < 2.35


def test_headroom_balance_needs_lvt_cascode(tmp_path):
    """XML of the standard flavour: the deck cannot read M_L's parameters, so the run
    must give no ratio and the log must not parse."""
    path = garbled(tmp_path, "headroom_balance.spice", "ml_standard.spice", subst=[(
        "XML  OUTN GL  X   VSS sky130_fd_pr__nfet_01v8_lvt ",
        "XML  OUTN GL  X   VSS sky130_fd_pr__nfet_01v8 ")])
    run = sim(str(path), "headroom", config="headroom_known")
    print(f"{run.cmd}\nrc={run.rc}\n{run.stdout}")
    assert run.rc != 0 and "gm_cg_over_gl" not in run.figures("headroom")
    with pytest.raises(HEADROOM.LogError, match="printed 0 times"):
        HEADROOM.balance(run.log("headroom"))


# ---------------------------------------------------------------- records (make iip3-sweep, crossings)

SWEEP = load_script("iip3_sweep")
CROSSINGS = load_script("crossings")

SWEEP_LOG = """at -45 dBm per tone: IIP3 low side 3.40749, high side 3.92185 dBm; IM3 -130.329, -131.55 dBV; gain at 1 GHz 21.6397 dB
at -51 dBm per tone: IIP3 low side 3.40436, high side 3.91449 dBm; IM3 -148.322, -149.535 dBV; gain at 1 GHz 21.6401 dB
at -61 dBm per tone: IIP3 low side 3.39648, high side 3.9037 dBm; IM3 -178.307, -179.513 dBV; gain at 1 GHz 21.6402 dB
IM3 slope: low side 2.99883, high side 2.9975; to the floor level: low side 2.9985, high side 2.9978
iip3_upper_dbm = 3.4074900000e+00
im3_slope = 2.9975000000e+00
iip3_dbm = 3.4043600000e+00
"""


def test_sweep_reads_the_upper_level():
    """The sweep's row is the upper level's IIP3 on both sides, the four slopes and the
    printed iip3_dbm; a run at another level, or one cut short, must not be read."""
    run = SWEEP.read_run(SWEEP_LOG, -45)
    assert (run["low"], run["high"], run["iip3_dbm"]) == (3.40749, 3.92185, 3.40436)
    assert run["slopes"] == [2.99883, 2.9975, 2.9985, 2.9978]
    with pytest.raises(ValueError, match="ran at -45"):
        SWEEP.read_run(SWEEP_LOG, -42)
    with pytest.raises(ValueError, match="did not finish"):
        SWEEP.read_run(SWEEP_LOG.split("at -61")[0], -45)


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain from the input pin, least over 0.1-1.2 GHz | at least 13 | 20.04 | dB | tt_rlow | 20.04 | 20.04 | met on the schematic |
| Noise figure from .noise, largest over 0.1-1.2 GHz | at most 5 | 5.0163 | dB | tt_rlow | 5.0163 | 5.0163 | missed on the schematic |
"""
VALUES = """row,where,value,unit,netlist
gain,tt_rlow,20.04005292,dB,schematic
nf,tt_rlow,5.0163385407,dB,schematic
"""


def test_crossings_reads_signoffs_table():
    """Each of signoff's judged rows keeps its name, limit, value and verdict; a table and
    a values file that do not match row for row must not be read."""
    rows = CROSSINGS.judged_rows(TABLE, VALUES)
    assert rows == [("gain", "at least 13", "20.04", "dB", "met on the schematic"),
                    ("nf", "at most 5", "5.0163", "dB", "missed on the schematic")]
    swapped = VALUES.replace("gain,tt_rlow,20.04005292", "nf,tt_rlow,5.0163385407", 1)
    with pytest.raises(ValueError, match="disagree"):
        CROSSINGS.judged_rows(TABLE, swapped)
    with pytest.raises(ValueError, match="rows"):
        CROSSINGS.judged_rows(TABLE, VALUES.rsplit("nf,", 1)[0])


# ---------------------------------------------------------------- startup

T_RAMP = 1e-6      # startup deck: VDD ramp, s
T_REF = 29.9e-6    # its reference time for the final values, s
T_STEP = 30e-6     # its 5 uA step of the reference current, s


def ramp_lowpass_settle(tau):
    """Last time a ramp 0 -> A over T_RAMP through a first-order low pass tau is 1 % off its
    value at T_REF: for t > T_RAMP, y = A [1 - k e^(-t/tau)], k = (tau/T)(e^(T/tau) - 1)."""
    k = tau / T_RAMP * (math.exp(T_RAMP / tau) - 1)
    y_ref = 1 - k * math.exp(-T_REF / tau)
    # |y(t) - y_ref| = k (e^(-t/tau) - e^(-T_REF/tau)) = 0.01 y_ref
    return -tau * math.log(0.01 * y_ref / k + math.exp(-T_REF / tau))


def second_order_step(zeta, fn=1e6):
    """Overshoot (%) and 2 % settling time (s) of 1/(s^2/wn^2 + 2 zeta s/wn + 1)."""
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 20e-6, 2_000_001)
    y = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2)
                                       * np.sin(wd * t))
    late = t[np.abs(y - 1) > 0.02]
    return 100 * (y.max() - 1), float(late.max())


STARTUP_TOL = {"settle_ns": 12, "vbn_final_v": 1e-6, "step_overshoot_pct": 0.03,
               "step_settle_ns": 12}


def startup_case(fixture, taus, zeta):
    """taus: the first-order time constants of VBC, VBS, OUTP and OUTN (s); VBN starts
    settled (its reference current flows from t = 0) and follows the step through a second
    order at 1 MHz. The deck reports the last sample out of band, up to 10 ns early, and the
    step rises over 1 ns."""
    settle = {name: ramp_lowpass_settle(tau) for name, tau in taus.items()}
    overshoot, step_settle = second_order_step(zeta)
    want = {"settle_ns": 1e9 * max(settle.values()) - 5, "vbn_final_v": 0.8,
            "step_overshoot_pct": overshoot, "step_settle_ns": 1e9 * step_settle - 5}
    got = compare(sim(fixture, "startup"), "startup", want, STARTUP_TOL)
    return settle, got


def test_startup_outn_slowest():
    """startup_outn_slow.spice: OUTN (tau 2 us) sets the start-up time; VBN's step through a
    second order at zeta 0.5 overshoots by 16.3 %."""
    settle, _ = startup_case("startup_outn_slow.spice",
                             {"vbc": 0.5e-6, "vbs": 0.3e-6, "outp": 0.8e-6, "outn": 2.0e-6}, 0.5)
    assert max(settle, key=settle.get) == "outn"


def test_startup_vbc_slowest():
    """startup_vbc_slow.spice: the other order, VBC (tau 1.6 us) the slowest and OUTN fast;
    zeta 0.7, overshoot 4.6 %."""
    settle, _ = startup_case("startup_vbc_slow.spice",
                             {"vbc": 1.6e-6, "vbs": 0.3e-6, "outp": 0.8e-6, "outn": 0.5e-6}, 0.7)
    assert max(settle, key=settle.get) == "vbc"


# ---------------------------------------------------------------- missing or garbled input

def garbled(tmp_path, source, name, drop=(), subst=()):
    """A copy of a fixture with the lines starting with `drop` removed and `subst`
    (old, new) replacements made, written to tmp_path."""
    text = (CASES / source).read_text()
    lines = [ln for ln in text.splitlines() if not ln.startswith(tuple(drop))] if drop else \
        text.splitlines()
    text = "\n".join(lines) + "\n"
    for old, new in subst:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_missing_outn_port(tmp_path):
    """The core without its OUTN port: the run must stop, with no figure."""
    path = garbled(tmp_path, "ac_lag.spice", "no_outn.spice",
                   subst=[(".subckt rajah_balun IN OUTP OUTN IREF VDD VSS",
                           ".subckt rajah_balun IN OUTP IREF VDD VSS")])
    assert_no_figure(sim(str(path), "ac"), "ac", "core without OUTN")


def test_missing_x_node(tmp_path):
    """The core without the node X: ac's A and beta must not come out."""
    path = garbled(tmp_path, "ac_lag.spice", "no_x.spice", drop=["EXX", "EGG"])
    assert_no_figure(sim(str(path), "ac"), "ac", "core without X")


def test_missing_gcs_node(tmp_path):
    """The core without the node GCS: ac's alpha must not come out."""
    path = garbled(tmp_path, "ac_lag.spice", "no_gcs.spice", drop=["EGC"])
    assert_no_figure(sim(str(path), "ac"), "ac", "core without GCS")


def test_missing_bld_node(tmp_path):
    """The core without the node BLD: the split's figure must not come out."""
    path = garbled(tmp_path, "ac_lag.spice", "no_bld.spice", drop=["EBL", "VBL"])
    assert_no_figure(sim(str(path), "ac"), "ac", "core without BLD")


def test_outn_held_by_a_source(tmp_path):
    """OUTN driven by an ideal source, with no impedance: its capacitance is not defined, so
    the ac run must stop, with no figure."""
    path = garbled(tmp_path, "ac_lag.spice", "outn_ideal.spice",
                   subst=[("RON  on outn 1m", "VRON on outn 0")])
    assert_no_figure(sim(str(path), "ac", config="known_load", mixer="mixer_cv"), "ac",
                     "OUTN held by an ideal source")


def test_outputs_ignore_the_supply(tmp_path):
    """A core whose outputs take nothing from VDD: the supply run must stop, with no
    figure, rather than print the log of zero."""
    path = garbled(tmp_path, "ac_lag.spice", "no_supply.spice",
                   subst=[(" + 0.5*v(rph)", ""), ("ERN  n4 vss rp vss 0.2", "VRN  n4 vss 0")])
    assert_no_figure(sim(str(path), "ac"), "ac", "outputs deaf to VDD")


def test_iref_open(tmp_path):
    """The core's IREF connected to nothing: the reference current has no path, and no
    figure may come out (not a margin to a node pushed far above VDD)."""
    path = garbled(tmp_path, "ac_lag.spice", "iref_open.spice", drop=["VIR"])
    assert_no_figure(sim(str(path), "ac", config="known_load", mixer="mixer_cv"), "ac",
                     "IREF open")


def test_startup_vbn_ignores_the_reference(tmp_path):
    """A VBN that does not follow the reference current: the step's figures have nothing to
    measure, and the run must stop with no figure."""
    path = garbled(tmp_path, "startup_outn_slow.spice", "vbn_deaf.spice",
                   subst=[("HVB  vraw n0 VIR 3000", "HVB  vraw n0 VIR 0")])
    assert_no_figure(sim(str(path), "startup"), "startup", "VBN deaf to the reference")


def test_noise_outputs_without_gain(tmp_path):
    """A core whose outputs do not follow IN (gain 0): no NF may come out."""
    path = garbled(tmp_path, "noise_lowpass.spice", "no_gain.spice",
                   subst=[("EOP  outp n1 s vss 3", "EOP  outp n1 s vss 0"),
                          ("EON  outn n2 s vss -1", "EON  outn n2 s vss 0")])
    assert_no_figure(sim(str(path), "noise"), "noise", "outputs without gain")


def test_twotone_linear_core_gives_no_iip3(tmp_path):
    """A linear core (y = 5 u): IM3 is the simulator's floor, which does not grow as u^3,
    so iip3_dbm and floor_margin_db must not come out. The per-level figures and the
    slopes are printed whatever they are (they are not the row's figure)."""
    path = garbled(tmp_path, "twotone_cubic_lowpass.spice", "linear.spice",
                   subst=[("V = 5*v(in) - 200*v(in)*v(in)*v(in)", "V = 5*v(in)")])
    run = sim(str(path), "twotone")
    got = run.figures("twotone")
    print(f"{run.cmd}\nrc={run.rc}\n{run.stdout}")
    assert "iip3_dbm" not in got and "floor_margin_db" not in got, got
    assert run.rc != 0 or abs(got["im3_slope"] - 3) > 0.3, got


def test_twotone_missing_outn_port(tmp_path):
    """The two-tone core without its OUTN port: the run must stop, with no figure."""
    path = garbled(tmp_path, "twotone_cubic_lowpass.spice", "twotone_no_outn.spice",
                   subst=[(".subckt rajah_balun IN OUTP OUTN IREF VDD VSS",
                           ".subckt rajah_balun IN OUTP IREF VDD VSS")])
    assert_no_figure(sim(str(path), "twotone"), "twotone", "core without OUTN")


def test_broken_include(tmp_path):
    """A core whose netlist includes a file that is not there: no run, no figure."""
    path = garbled(tmp_path, "noise_lowpass.spice", "broken_include.spice",
                   subst=[(".subckt rajah_balun IN OUTP OUTN IREF VDD VSS",
                           ".subckt rajah_balun IN OUTP OUTN IREF VDD VSS\n"
                           ".include no_such_file.spice")])
    assert_no_figure(sim(str(path), "noise"), "noise", "broken include")
