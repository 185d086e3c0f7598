"""Known-answer tests of benches/iip2.spice on ideal fixtures (tests/cases/iip2_*.spice).

Each case runs the real deck through `signoff sim tests/cases/known.toml iip2 --corner tt`
with the fixture in place of the core, as tests/test_benches.py does for the other decks.
The hand answers are the fixtures' Volterra terms in code, on the rig's Rs and choke.
"""
import math

from test_benches import (RS, assert_no_figure, compare, db, garbled, highpass, lowpass,
                          power_bin, sim, z_node)

LEVELS = {"upper": -40.0, "lower": -46.0, "floor": -56.0}   # the deck's default levels, dBm
F1, F2 = 0.5e9, 0.6e9

# Each bin's frequency and its multiple of the two tones
BINS = {0.1e9: (-1, 1), 0.5e9: (1, 0), 0.6e9: (0, 1), 1.1e9: (1, 1)}


def iip2_hand(terms, branch=None, post=None, branch_post=None, inject=None):
    """The deck's figures for y = sum a_n u^n through `post`, plus z = sum b_n u^n through
    `branch_post`, plus an injected k sin(2 pi f t) (inject = (f, k)), with u = v(IN), for
    two tones of equal EMF A sin(2 pi f t) (phasor -j A) at each level of LEVELS. The
    0.1 GHz side takes the 0.5 GHz tone, the 1.1 GHz side the 0.6 GHz tone. Also returns
    each level's (IIP2 at 0.1 GHz, at 1.1 GHz, IM2 at 0.1 GHz dBV, at 1.1 GHz dBV) and the
    slopes (0.1 GHz, 1.1 GHz, floor 0.1 GHz, floor 1.1 GHz)."""
    post = post or (lambda f: 1.0)
    branch_post = branch_post or (lambda f: 1.0)
    lev = {}
    for role, pin in LEVELS.items():
        emf = -1j * math.sqrt(400e-3 * 10 ** (pin / 10))
        u1, u2 = z_node(F1, 20e-3) / RS * emf, z_node(F2, 20e-3) / RS * emf
        bins = {}
        for f, (m1, m2) in BINS.items():
            y = sum(a * power_bin(u1, u2, n, m1, m2) for n, a in terms.items()) * post(f)
            z = sum(b * power_bin(u1, u2, n, m1, m2) for n, b in (branch or {}).items())
            bins[f] = y + z * branch_post(f)
        if inject:
            bins[inject[0]] += -1j * inject[1]
        a01, a05, a06, a11 = (abs(bins[f]) for f in (0.1e9, 0.5e9, 0.6e9, 1.1e9))
        lev[role] = (pin + db(a05 / a01), pin + db(a06 / a11), db(a01), db(a11))

    step = LEVELS["upper"] - LEVELS["lower"]
    floor_step = LEVELS["lower"] - LEVELS["floor"]
    slo = (lev["upper"][2] - lev["lower"][2]) / step
    shi = (lev["upper"][3] - lev["lower"][3]) / step
    flo = (lev["lower"][2] - lev["floor"][2]) / floor_step
    fhi = (lev["lower"][3] - lev["floor"][3]) / floor_step
    want = {"iip2_upper_0p1g_dbm": lev["upper"][0], "iip2_upper_1p1g_dbm": lev["upper"][1],
            "iip2_lower_0p1g_dbm": lev["lower"][0], "iip2_lower_1p1g_dbm": lev["lower"][1],
            "im2_slope": shi if abs(shi - 2) > abs(slo - 2) else slo,
            "floor_slope": fhi if abs(fhi - 2) > abs(flo - 2) else flo}
    floor_shown = abs(flo - 2) <= 0.05 and abs(fhi - 2) <= 0.05
    want["floor_margin_db"] = min(flo, fhi) * floor_step if floor_shown else None
    gate = abs(slo - 2) <= 0.2 and abs(shi - 2) <= 0.2 and floor_shown
    want["iip2_dbm"] = min(lev["upper"][:2] + lev["lower"][:2]) if gate else None
    return {k: (None if v is None else float(v)) for k, v in want.items()}, lev, \
        (slo, shi, flo, fhi)


TOL = {"iip2_upper_0p1g_dbm": 0.01, "iip2_upper_1p1g_dbm": 0.01, "iip2_lower_0p1g_dbm": 0.01,
       "iip2_lower_1p1g_dbm": 0.01, "im2_slope": 0.005, "floor_slope": 0.003,
       "floor_margin_db": 0.03, "iip2_dbm": 0.01}

QUADRATIC = {1: 5, 2: 20}


def iip2_case(fixture, want):
    return compare(sim(fixture, "iip2"), "iip2", want, TOL)


# ---------------------------------------------------------------- figures

def test_iip2_compressive_lowpass():
    """iip2_quadratic_lowpass.spice: y = 5 u + 20 u^2 - 3000 u^3 through a 1 GHz low pass:
    the 0.1 GHz side is the lower; the fundamental compresses, so the upper level is."""
    want, lev, _ = iip2_hand({1: 5, 2: 20, 3: -3000}, post=lambda f: lowpass(f, 1e9))
    assert lev["upper"][0] < lev["upper"][1] - 2 and lev["upper"][0] < lev["lower"][0] - 0.05
    assert want["iip2_dbm"] == want["iip2_upper_0p1g_dbm"]
    assert abs(want["floor_margin_db"] - 20) < 1e-9 and abs(want["im2_slope"] - 2) < 1e-9
    iip2_case("iip2_quadratic_lowpass.spice", want)


def test_iip2_expansive_highpass():
    """iip2_quadratic_highpass.spice: the other order: y = 5 u - 20 u^2 + 3000 u^3 through a
    1 GHz high pass: the 1.1 GHz side and the lower level are the lower."""
    want, lev, _ = iip2_hand({1: 5, 2: -20, 3: 3000}, post=lambda f: highpass(f, 1e9))
    assert lev["lower"][1] < lev["lower"][0] - 10 and lev["lower"][1] < lev["upper"][1] - 0.05
    assert want["iip2_dbm"] == want["iip2_lower_1p1g_dbm"]
    iip2_case("iip2_quadratic_highpass.spice", want)


def test_iip2_slope_off_on_the_high_side():
    """iip2_order8_high.spice: an eighth-order term behind a high pass bends the 1.1 GHz
    slope out of 2 +/- 0.2 and the 0.1 GHz slope stays in; the floor is shown, so only
    the slope gate holds iip2_dbm back."""
    want, _, (slo, shi, flo, fhi) = iip2_hand(QUADRATIC, {8: 1e15},
                                              branch_post=lambda f: highpass(f, 1e9))
    assert abs(shi - 2) > 0.5 and abs(slo - 2) < 0.1 and want["im2_slope"] == shi
    assert want["floor_margin_db"] is not None and want["iip2_dbm"] is None
    assert flo < fhi and want["floor_slope"] == fhi
    iip2_case("iip2_order8_high.spice", want)


def test_iip2_slope_off_on_the_low_side():
    """iip2_order8_low.spice: the mirror image, behind a 0.2 GHz low pass: the 0.1 GHz
    slope is off, and im2_slope, floor_slope and floor_margin_db are its side's."""
    want, _, (slo, shi, flo, fhi) = iip2_hand(QUADRATIC, {8: -3e14},
                                              branch_post=lambda f: lowpass(f, 0.2e9))
    assert abs(slo - 2) > 0.5 and abs(shi - 2) < 0.1 and want["im2_slope"] == slo
    assert want["floor_slope"] == flo and abs(want["floor_margin_db"] - 10 * flo) < 1e-9
    assert want["iip2_dbm"] is None
    iip2_case("iip2_order8_low.spice", want)


def test_iip2_floor_on_the_high_side():
    """iip2_floor_high.spice: a fixed 1 uV tone in the 1.1 GHz bin: the floor slope and
    margin are the 1.1 GHz side's, still inside the floor window, so iip2_dbm comes out."""
    want, _, (_, _, flo, fhi) = iip2_hand(QUADRATIC, inject=(1.1e9, -1e-6))
    assert abs(flo - 2) < 1e-9 and 0.008 < 2 - fhi < 0.02
    assert want["floor_margin_db"] < 20 - 0.08 and want["iip2_dbm"] is not None
    iip2_case("iip2_floor_high.spice", want)


def test_iip2_floor_not_shown():
    """iip2_floor_lost.spice: a 3 uV tone in the 0.1 GHz bin takes the floor level's IM2 off
    the slope of 2, so neither floor_margin_db nor iip2_dbm comes out, though the slopes
    between the two measuring levels are inside 2 +/- 0.2."""
    want, _, (slo, shi, flo, fhi) = iip2_hand(QUADRATIC, inject=(0.1e9, 3e-6))
    assert abs(slo - 2) < 0.01 and abs(shi - 2) < 0.01 and abs(flo - 2) > 0.1
    assert want["floor_margin_db"] is None and want["iip2_dbm"] is None
    iip2_case("iip2_floor_lost.spice", want)


# ---------------------------------------------------------------- no figure

def test_iip2_cubic_core_gives_no_iip2():
    """iip2_cubic_only.spice: y = 5 u - 3000 u^3 puts nothing into the IM2 bins, whose
    floor does not grow as u^2: no iip2_dbm, and a slope far from 2."""
    run = sim("iip2_cubic_only.spice", "iip2")
    got = run.figures("iip2")
    print(f"{run.cmd}\nrc={run.rc}\n{run.stdout}")
    assert "iip2_dbm" not in got, got
    assert run.rc != 0 or abs(got["im2_slope"] - 2) > 0.2, got


def test_iip2_linear_core_gives_no_iip2():
    """iip2_linear.spice: y = 5 u: the floor level's IM2 is the simulator's floor, so
    neither floor_margin_db nor iip2_dbm may come out."""
    run = sim("iip2_linear.spice", "iip2")
    got = run.figures("iip2")
    print(f"{run.cmd}\nrc={run.rc}\n{run.stdout}")
    assert "iip2_dbm" not in got and "floor_margin_db" not in got, got
    assert run.rc != 0 or abs(got["floor_slope"] - 2) > 0.05, got


def test_iip2_missing_outn_port(tmp_path):
    """The core without its OUTN port: the run must stop, with no figure."""
    path = garbled(tmp_path, "iip2_quadratic_lowpass.spice", "iip2_no_outn.spice",
                   subst=[(".subckt rajah_balun IN OUTP OUTN IREF VDD VSS",
                           ".subckt rajah_balun IN OUTP IREF VDD VSS")])
    assert_no_figure(sim(str(path), "iip2"), "iip2", "core without OUTN")


def test_iip2_outputs_without_signal(tmp_path):
    """Outputs that do not follow IN: every bin is zero, and no figure may come out."""
    path = garbled(tmp_path, "iip2_quadratic_lowpass.spice", "iip2_dead.spice",
                   subst=[("EOP  outp n1 yf vss 0.5", "EOP  outp n1 yf vss 0"),
                          ("EON  outn n2 yf vss -0.5", "EON  outn n2 yf vss 0")])
    assert_no_figure(sim(str(path), "iip2"), "iip2", "outputs without signal")
