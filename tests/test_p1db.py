"""Known-answer tests of benches/p1db.spice, the input 1 dB compression bench.

Each case runs the real deck through `signoff sim tests/cases/known.toml p1db` at tt with the
core replaced by a fixture of ideal elements (tests/cases/p1db_*.spice, with the hand answer
in its comments). The hand answers come from the rig's elements and the fixtures' values:
every fixture's nonlinearity is a polynomial in v(IN), and v(IN) stays a pure 1 GHz sine, so
each level's fundamental is a describing-function sum in closed form.
"""
import math
import re

import numpy as np
import pytest

from test_benches import RS, assert_no_figure, compare, garbled, sim, y_pin

F0 = 1e9
# The deck's ladder: the small-signal level, its check level, then 1 dB steps
LEVELS = [-50.0, -40.0] + [-24.0 + k for k in range(23)]
SMALL_BOUND = 0.02         # dB between the first two levels' gains
TOL = {"gain_ss_db": 2e-3, "p1db_dbm": 0.01}
LEVEL_TOL = 2e-3           # dB, each level's echoed gains


def emf(level):
    """EMF amplitude (V) for an available power in dBm into 50 ohm: sqrt(8 x 50 x P)."""
    return math.sqrt(400e-3 * 10 ** (level / 10))


def pin_amplitude(level, g1=20e-3, g3=0.0, y_extra=0.0):
    """|v(IN)| at 1 GHz when IN holds i = g1 u + g3 u^3 beside the rig (and y_extra), with
    every harmonic of u shorted. The cubic's fundamental is 3/4 g3 U^2 u, so
    u (a + b U^2) = EMF/Rs with a = 1/Rs + Y, b = 3/4 g3: x = U^2 is the positive root of
    b^2 x^3 + 2 Re(a) b x^2 + |a|^2 x - (EMF/Rs)^2."""
    a = 1 / RS + y_pin(F0, g1) + y_extra
    b = 0.75 * g3
    rhs = (emf(level) / RS) ** 2
    if b == 0:
        return math.sqrt(rhs) / abs(a)
    roots = np.roots([b * b, 2 * a.real * b, abs(a) ** 2, -rhs])
    x = [r.real for r in roots if abs(r.imag) < 1e-9 * abs(r) and r.real > 0]
    assert len(x) == 1, roots
    return math.sqrt(x[0])


def trap(f, l=10e-9, c=0.28145e-12):
    """Admittance of a series L C to VSS (the fixture's resonates at 3 GHz)."""
    w = 2 * math.pi * f
    return 1 / (1j * w * l + 1 / (1j * w * c))


def describing(coefficients, amplitude):
    """Fundamental gain of y = sum a_n u^n for u = U cos(wt), odd n: a_n C(n, (n-1)/2) U^(n-1)
    / 2^(n-1)."""
    return sum(a * math.comb(n, (n - 1) // 2) * amplitude ** (n - 1) / 2 ** (n - 1)
               for n, a in coefficients.items())


def gains(coefficients, **input_network):
    """Each level's gain from the source (2|Y1|/EMF) and from the pin (|Y1|/|U|), dB."""
    source, pin = [], []
    for level in LEVELS:
        u = pin_amplitude(level, **input_network)
        g = abs(describing(coefficients, u))
        source.append(20 * math.log10(2 * g * u / emf(level)))
        pin.append(20 * math.log10(g))
    return source, pin


def deck_figures(gain):
    """The deck's figures from its levels' gains: gain_ss_db when the second level agrees
    with the first within SMALL_BOUND, and p1db_dbm between the first level at least 1 dB
    under it and the level before, with the gain's voltage ratio linear in power (mW)."""
    small = gain[0]
    if abs(gain[1] - small) > SMALL_BOUND:
        return {"gain_ss_db": None, "p1db_dbm": None}
    for k in range(1, len(LEVELS)):
        if gain[k] - small <= -1:
            ratio_low, ratio_high = (10 ** ((gain[i] - small) / 20) for i in (k - 1, k))
            power_low, power_high = (10 ** (LEVELS[i] / 10) for i in (k - 1, k))
            power = power_low + (power_high - power_low) * (
                (ratio_low - 10 ** (-1 / 20)) / (ratio_low - ratio_high))
            return {"gain_ss_db": small, "p1db_dbm": 10 * math.log10(power)}
    return {"gain_ss_db": small, "p1db_dbm": None}


def echoed_levels(run):
    """The deck's per-level lines: (level dBm, gain from the source, gain from the pin)."""
    rows = re.findall(r"^level (\S+) dBm: gain (\S+) dB from the source, (\S+) dB from the pin$",
                      run.log("p1db"), re.M)
    return [tuple(float(v) for v in row) for row in rows]


def compare_levels(run, source, pin):
    rows = echoed_levels(run)
    assert [r[0] for r in rows] == LEVELS, rows
    for (level, got_source, got_pin), want_source, want_pin in zip(rows, source, pin):
        assert abs(got_source - want_source) <= LEVEL_TOL, (level, got_source, want_source)
        assert abs(got_pin - want_pin) <= LEVEL_TOL, (level, got_pin, want_pin)


def run_case(fixture, want):
    run = sim(fixture, "p1db")
    compare(run, "p1db", want, TOL)
    return run


# ---------------------------------------------------------------- cases with a figure

CUBIC = {1: 5, 3: -60}


def test_p1db_compressive_cubic():
    """p1db_cubic.spice: y = 5 u - 60 u^3 behind a linear 20 mS: the gain from the source
    is 10 |Z/Rs| (1 - k P), linear in power, so the deck's interpolation is exact and the
    figure has a closed form, P = (1 - (1 - k P_small) 10^(-1/20)) / k."""
    z = pin_amplitude(0.0) / emf(0.0)                  # |Z/Rs|
    k = 0.75 * 60 / 5 * 0.4 * z * z                    # per mW
    p_small = 10 ** (LEVELS[0] / 10)
    closed = {"gain_ss_db": 20 * math.log10(10 * z * (1 - k * p_small)),
              "p1db_dbm": 10 * math.log10((1 - (1 - k * p_small) * 10 ** (-1 / 20)) / k)}
    source, pin = gains(CUBIC)
    want = deck_figures(source)
    assert want == pytest.approx(closed, abs=1e-9)
    assert -10 < want["p1db_dbm"] < -9
    run = run_case("p1db_cubic.spice", want)
    compare_levels(run, source, pin)


def test_p1db_cubic_near_the_row_limit(tmp_path):
    """The cubic ten times stronger (y = 5 u - 600 u^3): 1 dB down at -19.15 dBm, just above
    the p1db row's -20 dBm, where the small-signal check still passes (0.007 dB)."""
    path = garbled(tmp_path, "p1db_cubic.spice", "near_limit.spice",
                   subst=[("V = 5*v(in) - 60*v(in)*v(in)*v(in)",
                           "V = 5*v(in) - 600*v(in)*v(in)*v(in)")])
    source, pin = gains({1: 5, 3: -600})
    want = deck_figures(source)
    assert -20 < want["p1db_dbm"] < -19
    run = run_case(str(path), want)
    compare_levels(run, source, pin)


def test_p1db_referred_to_the_source_not_the_pin():
    """p1db_input_conductance.spice: IN holds 20 mS + 0.3 S/V^2 u^3 (a trap at 3 GHz keeps
    v(IN) a sine) and y = 5 u - 30 u^3. The rising input conductance compresses v(IN) under
    the EMF, so the gain from the source falls 1 dB near -8.8 dBm, while the gain from the
    pin would not fall 1 dB before -5.0 dBm."""
    network = {"g3": 0.3, "y_extra": trap(F0)}
    source, pin = gains({1: 5, 3: -30}, **network)
    want = deck_figures(source)
    from_pin = deck_figures(pin)["p1db_dbm"]
    assert from_pin - want["p1db_dbm"] > 3
    run = run_case("p1db_input_conductance.spice", want)
    compare_levels(run, source, pin)


def test_p1db_gain_expands_first():
    """p1db_expanding.spice: y = 5 u + 130 u^3 - 5000 u^5: the gain rises 1.2 dB before it
    falls, so the figure is where it falls 1 dB under the small-signal gain (near -4.5 dBm),
    not where it first moves 1 dB (near -10 dBm). The gain's ratio is quadratic in power
    here, and the deck's interpolation lands 0.05 dB under the exact crossing."""
    source, pin = gains({1: 5, 3: 130, 5: -5000})
    want = deck_figures(source)
    moves = [g - source[0] for g in source]
    first_move = next(LEVELS[k] for k, m in enumerate(moves) if abs(m) >= 1)
    assert max(moves) > 1.2 and moves[LEVELS.index(first_move)] > 0
    assert want["p1db_dbm"] - first_move > 5

    # The exact crossing: ratio 1 + b x - c x^2 with x = U^2, over its value at the first level
    z2 = (pin_amplitude(0.0) / emf(0.0)) ** 2
    b, c = 0.75 * 130 / 5, 0.625 * 5000 / 5
    x_small = 0.4 * 10 ** (LEVELS[0] / 10) * z2
    target = 10 ** (-1 / 20) * (1 + b * x_small - c * x_small ** 2)
    x = (b + math.sqrt(b * b + 4 * c * (1 - target))) / (2 * c)
    exact = 10 * math.log10(x / (0.4 * z2))
    assert 0.03 < exact - want["p1db_dbm"] < 0.07
    run = run_case("p1db_expanding.spice", want)
    compare_levels(run, source, pin)


# ---------------------------------------------------------------- no figure

def test_p1db_linear_core_gives_no_figure(tmp_path):
    """The cubic made linear (y = 5 u): the levels never fall 1 dB, so p1db_dbm must not
    come out, and the deck says why; the small-signal gain is 10 |Z/Rs|."""
    path = garbled(tmp_path, "p1db_cubic.spice", "linear.spice",
                   subst=[("V = 5*v(in) - 60*v(in)*v(in)*v(in)", "V = 5*v(in)")])
    source, pin = gains({1: 5})
    want = {"gain_ss_db": 20 * math.log10(10 * pin_amplitude(0.0) / emf(0.0)), "p1db_dbm": None}
    assert deck_figures(source) == pytest.approx(want)
    run = run_case(str(path), want)
    assert "p1db_dbm not printed: up to -2 dBm" in run.log("p1db")
    compare_levels(run, source, pin)


@pytest.mark.parametrize("a3", [-6000, 6000])
def test_p1db_first_level_not_small_signal(tmp_path, a3):
    """A cubic a hundred times stronger (y = 5 u -/+ 6000 u^3, 1 dB down near -29 dBm, or
    expanding): the check level's gain is 0.07 dB under or over the first level's, so
    neither figure may come out."""
    path = garbled(tmp_path, "p1db_cubic.spice", f"strong{a3:+d}.spice",
                   subst=[("V = 5*v(in) - 60*v(in)*v(in)*v(in)",
                           f"V = 5*v(in) + {a3}*v(in)*v(in)*v(in)")])
    source, _ = gains({1: 5, 3: a3})
    assert 0.05 < math.copysign(1, -a3) * (source[0] - source[1]) < 0.1
    run = run_case(str(path), {"gain_ss_db": None, "p1db_dbm": None})
    assert "the first level is not small-signal" in run.log("p1db")


def test_p1db_missing_outn_port(tmp_path):
    """The core without its OUTN port: the run must stop, with no figure."""
    path = garbled(tmp_path, "p1db_cubic.spice", "no_outn.spice",
                   subst=[(".subckt rajah_balun IN OUTP OUTN IREF VDD VSS",
                           ".subckt rajah_balun IN OUTP IREF VDD VSS")])
    assert_no_figure(sim(str(path), "p1db"), "p1db", "core without OUTN")


def test_p1db_outputs_without_gain(tmp_path):
    """A core whose outputs do not follow IN: the deck must stop rather than take a log of
    nothing."""
    path = garbled(tmp_path, "p1db_cubic.spice", "no_gain.spice",
                   subst=[("EOP  outp n1 y vss 0.5", "EOP  outp n1 y vss 0"),
                          ("EON  outn n2 y vss -0.5", "EON  outn n2 y vss 0")])
    assert_no_figure(sim(str(path), "p1db"), "p1db", "outputs without gain")
