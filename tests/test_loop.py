"""Known-answer tests of benches/loop.spice, the local loop's modulus margin.

Each case runs the real deck through `signoff sim tests/cases/loop.toml loop` at tt with the
core replaced by a fixture of ideal elements (tests/cases/loop_*.spice, with the hand answer
in its comments). In every fixture an ideal source X drives C_F, R_G joins GCF to GCG, and
R_B loads GCG, so that the break at R_G's GCG end has Z_s = R_G + 1/(jwC_F) behind it and
Z_L = R_B in front, with X = -A v(GCG). Then
    T = A Z_L/(Z_s + Z_L),  T_v = A + Z_s/Z_L,  T_i = (1 + A) Z_L/Z_s,
and the fixtures differ in A (poles, and whether it passes through the pin and the rig).
The deck's 1 Tohm leaks on GCF and GCG move T by about 1e-9 and are left out.
"""
import math
import subprocess

import numpy as np
import pytest

from test_benches import OUT, ROOT, RS, Run, assert_no_figure, compare, sim, y_pin

F = 10e6 * 10 ** (np.arange(151) / 50)      # the deck's grid: dec 50 10e6 10e9
RS_OPEN = 1e12                              # the deck's Rs with the pin open
R_POLE = 1e3                                # the fixtures' pole sections

TOL = {"rg_ohm": 1e-3, "margin_source": 1e-4, "margin_open": 1e-4, "modulus_margin": 1e-4,
       "f_source_mhz": 0.01, "f_open_mhz": 0.01}


# ---------------------------------------------------------------- hand answers

def poles(f, c, n):
    """n buffered sections of 1 kohm with c to VSS."""
    return 1 / (1 + 2j * np.pi * f * R_POLE * c) ** n


def y_rig(f, source):
    """The rig's admittance at IN: Rs (or the open pin's 1 Tohm), RP and the choke."""
    return 1 / (RS if source else RS_OPEN) + y_pin(f, 0.0)


def at_gate(gain, c, n):
    """X = -gain v(GCG) through the poles: the source does not matter."""
    return lambda f, source: gain * poles(f, c, n)


def through_pin_voltage(gain, gm, c, n):
    """gm (v(GCG) - v(IN)) into IN, X = -gain v(IN) through the poles."""
    return lambda f, source: gain * gm / (gm + y_rig(f, source)) * poles(f, c, n)


def through_pin_current(rm, rf, c, n):
    """v(GCG) behind rf into IN, X = -rm i through the poles."""
    return lambda f, source: rm / (rf + 1 / y_rig(f, source)) * poles(f, c, n)


def loop_hand(forward, source, rg=100.0, rb=1e3, cf=1e-9, f=F):
    """T, T_v and T_i over the grid."""
    a = forward(f, source)
    zs = rg + 1 / (2j * np.pi * f * cf)
    zl = rb
    return a * zl / (zs + zl), a + zs / zl, (1 + a) * zl / zs


def combine(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def least(t):
    """Least |1 + T| on the grid and its frequency in MHz."""
    m = np.abs(1 + t)
    return float(m.min()), float(F[m.argmin()] / 1e6)


def want_of(forward, **divider):
    want = {"rg_ohm": divider.get("rg", 100.0)}
    for name, source in (("source", True), ("open", False)):
        t, _, _ = loop_hand(forward, source, **divider)
        want[f"margin_{name}"], want[f"f_{name}_mhz"] = least(t)
    want["modulus_margin"] = min(want["margin_source"], want["margin_open"])
    return want


def read_as_if(tv, ti, r_used, rg):
    """T_v and T_i as a deck would read them from the same runs with R_G taken as r_used:
    1 + T_v = R_G/v(GCG) and the return current (v(GCF) - v(GCG))/R_G both scale."""
    tv_read = r_used / rg * (1 + tv) - 1
    ir = -ti / (1 + ti) * rg / r_used
    return tv_read, -ir / (ir + 1)


# ---------------------------------------------------------------- running the deck

def curves(run):
    """The deck's loop_t.txt: a header of names, then one row a frequency."""
    path = run.out / "spec" / "loop" / "tt" / "loop_t.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    assert rows.shape == (len(F), len(names)), (rows.shape, names)
    return {name: rows[:, k] for k, name in enumerate(names)}


def check_curves(run, forward, **divider):
    got = curves(run)
    assert np.allclose(got["frequency"], F, rtol=1e-9, atol=0)
    for name, source in (("source", True), ("open", False)):
        t, _, _ = loop_hand(forward, source, **divider)
        db = 20 * np.log10(np.abs(t))
        deg = np.degrees(np.unwrap(np.angle(t)))
        assert np.abs(got[f"t_{name}_db"] - db).max() < 1e-3, name
        assert np.abs(got[f"t_{name}_deg"] - deg).max() < 1e-2, name
        assert np.abs(got[f"modulus_{name}"] - np.abs(1 + t)).max() < 1e-4, name


def case(fixture, forward, **divider):
    want = want_of(forward, **divider)
    run = sim(fixture, "loop", config="loop")
    got = compare(run, "loop", want, TOL)
    check_curves(run, forward, **divider)
    return want, got


# ---------------------------------------------------------------- known answers

C_2G = 79.577e-15         # 2.0000 GHz with 1 kohm
C_500M = 318.31e-15       # 500.00 MHz with 1 kohm

ONE_POLE = at_gate(3.3, C_2G, 1)
MID_BAND = at_gate(3.3, C_500M, 3)
OPEN_WORSE = through_pin_voltage(7.0, 20e-3, C_500M, 3)
SOURCE_WORSE = through_pin_current(330.0, 50.0, C_500M, 3)


def test_one_pole_least_at_the_top_edge():
    """loop_one_pole.spice: T about 3/(1 + jf/2 GHz), so |1 + T| falls across the band to
    sqrt(41/26) at 10 GHz, in both source conditions."""
    want = want_of(ONE_POLE)
    assert abs(want["modulus_margin"] - math.sqrt(41 / 26)) < 2e-4
    assert want["f_source_mhz"] == want["f_open_mhz"] == 10000
    # a deck that reads T with the wrong sign finds about sqrt(29/26) at 10 GHz
    t, _, _ = loop_hand(ONE_POLE, True)
    assert least(-t)[0] < want["modulus_margin"] - 0.15
    case("loop_one_pole.spice", ONE_POLE)


def test_mid_band_minimum():
    """loop_mid_band.spice: three poles at 500 MHz, T0 = 3: |1 + T| is 4 at 10 MHz, 1 at
    10 GHz and least near 660 MHz, in both conditions."""
    want = want_of(MID_BAND)
    t, tv, ti = loop_hand(MID_BAND, True)
    m = np.abs(1 + t)
    assert m[0] > 3.9 and m[-1] > 0.95 and want["modulus_margin"] < 0.5
    assert 500 < want["f_source_mhz"] < 900
    # the single injections alone, and T with its sign swapped, are each far off
    assert least(tv)[0] > want["modulus_margin"] + 0.02
    assert least(ti)[0] > want["modulus_margin"] + 0.02
    assert least(-t)[0] > want["modulus_margin"] + 0.4
    assert np.allclose(combine(tv, ti), t, rtol=1e-12)
    case("loop_mid_band.spice", MID_BAND)


def test_open_pin_is_the_worse():
    """loop_open_worse.spice: the loop passes through v(IN), which the 50 ohm source halves,
    so the open pin gives the larger |T| and the lower margin."""
    want, got = case("loop_open_worse.spice", OPEN_WORSE)
    assert want["margin_open"] < want["margin_source"] - 0.2
    assert got["modulus_margin"] == got["margin_open"]


def test_source_is_the_worse():
    """loop_source_worse.spice: the loop passes through the pin's current, which the open
    pin starves, so the 50 ohm source gives the lower margin."""
    want, got = case("loop_source_worse.spice", SOURCE_WORSE)
    assert want["margin_source"] < want["margin_open"] - 0.2
    assert want["f_source_mhz"] != want["f_open_mhz"]
    assert got["modulus_margin"] == got["margin_source"]


def test_rg_is_measured_in_place():
    """loop_rg200.spice: the mid-band loop with R_G 200 ohm and R_B 300 ohm. The deck must
    read 200 ohm; with R_G taken at half or at twice that, the same runs would give margins
    far outside the tolerance."""
    divider = {"rg": 200.0, "rb": 300.0}
    want = want_of(MID_BAND, **divider)
    _, tv, ti = loop_hand(MID_BAND, True, **divider)
    for r_used in (100.0, 400.0):
        wrong = least(combine(*read_as_if(tv, ti, r_used, 200.0)))[0]
        assert abs(wrong - want["modulus_margin"]) > 0.1, (r_used, wrong)
    assert least(combine(*read_as_if(tv, ti, 200.0, 200.0)))[0] == pytest.approx(
        want["modulus_margin"], abs=1e-12)
    case("loop_rg200.spice", MID_BAND, **divider)


# ---------------------------------------------------------------- no figure

@pytest.mark.parametrize("fixture, reason", [
    ("loop_no_gcf.spice", "a macro with GCG and no GCF"),
    ("loop_no_gcg.spice", "a macro with GCF and no GCG"),
    ("loop_rg_short.spice", "GCF and GCG joined by 1 mohm"),
    ("loop_rg_open.spice", "GCF and GCG joined by a capacitor"),
    ("loop_gcg_held.spice", "GCG held by an ideal source"),
    ("loop_truncated.spice", "a fixture cut off inside its subcircuit"),
])
def test_no_figure(fixture, reason):
    run = sim(fixture, "loop", config="loop")
    assert_no_figure(run, "loop", reason)


def test_missing_fixture():
    """A fixture path with no file behind it."""
    path = ROOT / "tests" / "cases" / "loop_not_there.spice"
    assert not path.exists()
    assert_no_figure(sim(str(path), "loop", config="loop"), "loop", "no fixture file")


def test_base_macro_has_no_loop():
    """The base macro over its own leaves (tests/cases/loop_base.toml): GCG is bypassed and
    there is no GCF, so the deck must stop with an error."""
    out = OUT / "loop_base"
    cmd = ["signoff", "sim", "tests/cases/loop_base.toml", "loop", "--corner", "tt",
           "--out", str(out)]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=600)
    run = Run(cmd, proc, out)
    assert_no_figure(run, "loop", "the base macro")
    assert "not joined by R_G" in run.log("loop"), run.stdout
