"""Known-answer tests of the Python model (model/), on hand-written operating points in
tests/cases/model_*.toml. Run from anywhere: python3 -m pytest tests/test_model.py
"""
import dataclasses
import pathlib
import subprocess
import sys
import types

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model.figures import band_picks  # noqa: E402
from model.mismatch import Sweep  # noqa: E402

T0 = 290.0
BAND = model.BAND.f


def ideal(gm_cs_scale=1.0):
    """The ideal case, with gm_CS (and its channel noise) scaled."""
    op = model.read_op(CASES / "model_ideal.toml")
    cs = op.transistors["m_cs"]
    cs = dataclasses.replace(cs, gm_s=cs.gm_s * gm_cs_scale,
                             sid_a2_per_hz=cs.sid_a2_per_hz * gm_cs_scale)
    return dataclasses.replace(op, transistors=op.transistors | {"m_cs": cs})


def closed_form_f(op):
    """F of the ideal case: gm_CG Rs = 1, x = gm_CS Rs / 2, alpha = 1, no gds, no C.

    Per unit noise current, the output V(OUTP) - V(OUTN) takes R_L (x - 1) / 2 from M_CG,
    R_L / 2 from M_CS, M_L and M_B (half of each reaches OUTN), R_L from the loads on OUTP
    and OUTN, none from M_CGC; the source gives R_L (1 + x) / 2 per unit of its current:
        F = 1 + Rs [S_CG (x-1)^2 + S_CS + S_L + S_B + 8 S_RL] / (4 k T0 (1 + x)^2)
    """
    t = op.transistors
    rs = op.source.rs_ohm
    x = t["m_cs"].gm_s * rs / 2
    load = next(b for b in op.branches if b.name == "r_outp")
    s_rl = 4 * BOLTZMANN * op.corner.temp_k * load.g_s
    s = (t["m_cg"].sid_a2_per_hz * (x - 1) ** 2 + t["m_cs"].sid_a2_per_hz
         + t["m_l"].sid_a2_per_hz + t["m_b"].sid_a2_per_hz + 8 * s_rl)
    return 1 + rs * s / (4 * BOLTZMANN * T0 * (1 + x) ** 2)


# ---------------------------------------------------------------- cancellation

def test_balanced_case_cancels_cg_noise():
    op = ideal()
    assert op.transistors["m_cg"].gm_s * op.source.rs_ohm == pytest.approx(1)
    r = model.response(op, BAND)
    assert np.all(r.noise["m_cg"] <= 1e-20 * r.noise_out)
    assert np.all(r.noise["m_cg"] >= 0)


def test_unbalanced_case_leaves_cg_noise():
    """gm_CS 2 % high: M_CG's share is R_L^2 S_CG (x - 1)^2 / 4, here about 1e-4 of F."""
    op = ideal(1.02)
    r = model.response(op, BAND)
    r_l = 1 / next(b for b in op.branches if b.name == "r_outp").g_s
    expected = r_l ** 2 * op.transistors["m_cg"].sid_a2_per_hz * 0.02 ** 2 / 4
    assert np.all(r.noise["m_cg"] > 1e-6 * r.noise_out)
    np.testing.assert_allclose(r.noise["m_cg"], expected, rtol=1e-9)


# ---------------------------------------------------------------- NF against gm_CS

def test_doubling_gm_cs_moves_nf_as_its_equation():
    single, double = ideal(1.0), ideal(2.0)
    f_single = 10 ** (model.response(single, BAND).nf_db / 10)
    f_double = 10 ** (model.response(double, BAND).nf_db / 10)

    np.testing.assert_allclose(f_single, closed_form_f(single), rtol=1e-6)
    np.testing.assert_allclose(f_double, closed_form_f(double), rtol=1e-6)

    change = 10 * np.log10(f_double / f_single)
    expected = 10 * np.log10(closed_form_f(double) / closed_form_f(single))
    np.testing.assert_allclose(change, expected, rtol=1e-6)
    assert abs(expected) > 0.1


# ---------------------------------------------------------------- worst-case picks

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["forward", "reverse"])
def test_band_picks_hold_in_either_order(order):
    r = types.SimpleNamespace(
        gain_db=np.array([21.5, 19.25, 20.0])[order],
        imbalance_db=np.array([0.3, -0.45, 0.4])[order],
        phase_error_deg=np.array([1.0, 2.5, 0.5])[order],
        s11_db=np.array([-14.0, -11.0, -20.0])[order],
        nf_db=np.array([4.1, 4.6, 3.9])[order])
    picks = band_picks(r)
    assert picks == {"gain_db": 19.25, "imbalance_db": 0.45, "phase_error_deg": 2.5,
                     "s11_db": -11.0, "nf_db": 4.6}


@pytest.mark.parametrize("values", [[0.2, 0.7, 0.4], [0.4, 0.7, 0.2], [0.7, 0.4, 0.2],
                                    [0.2, 0.4, 0.7]])
def test_sweep_worst_sample_holds_in_either_order(values):
    values = np.array(values)
    gain = 22 - values
    result = Sweep("none", len(values), 1, True, {"imbalance_db": values, "gain_db": gain})
    assert result.worst_sample() == int(np.argmax(values))
    assert result.worst_sample("gain_db") == int(np.argmax(values))
    assert result.statistics("imbalance_db")["worst"] == 0.7


# ---------------------------------------------------------------- garbled files

@pytest.mark.parametrize("case, named", [
    ("model_missing_field", "transistor.m_cs.gm_s"),
    ("model_not_a_number", "transistor.m_l.gds_s"),
    ("model_truncated", "not valid TOML"),
    ("model_empty", "empty file"),
])
def test_garbled_file_fails(case, named):
    path = CASES / f"{case}.toml"
    with pytest.raises(model.OpFileError) as error:
        model.read_op(path)
    assert str(path) in str(error.value)
    assert named in str(error.value)


@pytest.mark.parametrize("change, named", [
    (('drain = "X"', 'drain = "XX"'), "transistor.m_cs.drain"),
    (("w_um = 450.0", "w_um = 0.0"), "transistor.m_cs.w_um"),
    (("sid_a2_per_hz = 8e-22", "sid_a2_per_hz = -8e-22"), "transistor.m_cs.sid_a2_per_hz"),
    (("sid_a2_per_hz = 8e-22", "sid_a2_per_hz = 8e-22, sid_flicker_a2 = -1e-14"),
     "transistor.m_cs.sid_flicker_a2"),
    (("gm_s = 0.04,", "gm_s = nan,"), "transistor.m_cs.gm_s"),
    (("w_um = 450.0", 'flavour = "01v8_fast", w_um = 450.0'), "transistor.m_cs.flavour"),
    (("gm_s = 0.04,", "gm_s = 0.04, c_intrinsic_f = [[1.0, 2.0], [3.0, 4.0]],"),
     "transistor.m_cs.c_intrinsic_f"),
])
def test_bad_value_fails(tmp_path, change, named):
    text = (CASES / "model_ideal.toml").read_text()
    assert change[0] in text
    path = tmp_path / "op.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(model.OpFileError, match=named):
        model.read_op(path)


def test_cli_refuses_a_garbled_file():
    run = subprocess.run([sys.executable, "-m", "model", "figures",
                          str(CASES / "model_truncated.toml")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
    assert "model_truncated.toml" in run.stderr


def test_cli_refuses_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, "-m", "model", "sweep", str(tmp_path / "none.toml")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1


# ---------------------------------------------------------------- composition

def test_typical_gain_matches_hand_formula():
    """Gain from IN at 0.1 GHz against the first-order hand formula

        A = R_L [ g_CG + alpha gm_CS g_L / (g_L + g_B + gds_CS) ]

    with g = gm + gmb for each device driven at its source, g_CG the CG's current per volt
    at IN after its own gds against the cascode's source, (gm + gmb + gds)_CG /
    (1 + gds_CG / g_CGC), and alpha = C_c / (C_c + C_in,CS), C_in,CS = cgs + cgb +
    cgd (1 + A_X) + wiring, A_X = gm_CS / (g_L + g_B + gds_CS).
    """
    op = model.read_op(CASES / "model_typical.toml")
    t = op.transistors
    g = {name: t[name].gm_s + t[name].gmb_s for name in t}
    r_l = 1 / next(b for b in op.branches if b.name == "r_outn").g_s
    c_c = next(b for b in op.branches if b.name == "c_c").c_f
    c_wire = sum(b.c_f for b in op.branches if "GCS" in (b.a, b.b) and "0" in (b.a, b.b))

    cs = t["m_cs"]
    split = g["m_l"] + g["m_b"] + cs.gds_s
    c_in = cs.cgs_f + cs.cgb_f + cs.cgd_f * (1 + cs.gm_s / split) + c_wire
    alpha = c_c / (c_c + c_in)
    cg = t["m_cg"]
    g_cg = (g["m_cg"] + cg.gds_s) / (1 + cg.gds_s / g["m_cgc"])
    hand = r_l * (g_cg + alpha * cs.gm_s * g["m_l"] / split)

    r = model.response(op, [1e8])
    assert r.gain_db[0] == pytest.approx(20 * np.log10(hand), abs=0.5)
    assert r.alpha[0] == pytest.approx(alpha, rel=0.01)


def test_transcapacitance_delays_the_cs_path():
    """A drain-gate transcapacitance C_m on M_CS alone (cdg = -C_m) makes its
    transconductance gm - j w C_m, a lag: the phase error is atan(w C_m / gm_CS) and V(OUTN)
    grows by sqrt(1 + (w C_m / gm_CS)^2)."""
    op = ideal()
    c_m = 1e-13
    matrix = ((0.0, 0.0, 0.0), (-c_m, 0.0, 0.0), (0.0, 0.0, 0.0))
    cs = dataclasses.replace(op.transistors["m_cs"], c_intrinsic_f=matrix)
    op = dataclasses.replace(op, transistors=op.transistors | {"m_cs": cs})
    r = model.response(op, BAND)
    ratio = 2 * np.pi * BAND * c_m / cs.gm_s
    np.testing.assert_allclose(r.phase_error_deg, np.degrees(np.arctan(ratio)), rtol=1e-9)
    np.testing.assert_allclose(r.imbalance_db, -10 * np.log10(1 + ratio ** 2), rtol=1e-9)
    np.testing.assert_allclose(np.angle(-r.v_outn / r.v_in), -np.arctan(ratio), rtol=1e-9)


def test_input_port_gives_the_benches_s11():
    """scikit-rf's S11 of Z_in against Rs equals the ac bench's 2 V(IN) / V(SRC) - 1."""
    r = model.response(model.read_op(CASES / "model_typical.toml"), BAND)
    port = r.input_port()
    np.testing.assert_allclose(port.f, BAND)
    np.testing.assert_allclose(port.s_db[:, 0, 0], r.s11_db, atol=1e-9)
    assert -20 < r.s11_db.max() < -10


# ---------------------------------------------------------------- mismatch

def test_sweep_is_reproducible_and_draws_the_bias_chain():
    op = model.read_op(CASES / "model_typical.toml")
    first = model.sweep(op, 40, seed=3)
    again = model.sweep(op, 40, seed=3)
    np.testing.assert_array_equal(first.figures["imbalance_db"], again.figures["imbalance_db"])
    assert first.bias_drawn
    assert np.std(first.figures["imbalance_db"]) > 0.01

    signal_only = dataclasses.replace(op, transistors={
        name: t for name, t in op.transistors.items() if name in model.opfile.SIGNAL_PATH})
    alone = model.sweep(signal_only, 40, seed=3)
    assert not alone.bias_drawn
    assert not np.allclose(alone.figures["imbalance_db"], first.figures["imbalance_db"])


def test_low_vt_flavour_takes_its_own_threshold_spread():
    """M_S as nfet_01v8_lvt: with one seed every device draws the same normal deviate, so its
    threshold shift grows by exactly the coefficients' ratio 5.456 / 3.356 and no other
    device's moves."""
    from model.mismatch import draw
    op = model.read_op(CASES / "model_typical.toml")
    replica = op.transistors["m_s"]
    assert replica.flavour == "01v8"
    low = dataclasses.replace(op, transistors=op.transistors | {
        "m_s": dataclasses.replace(replica, flavour="01v8_lvt")})
    base = draw(op, 20, np.random.default_rng(5))
    moved = draw(low, 20, np.random.default_rng(5))
    np.testing.assert_allclose(moved.dvth["m_s"], base.dvth["m_s"] * 5.456 / 3.356, rtol=1e-12)
    for name in base.dvth:
        if name != "m_s":
            np.testing.assert_array_equal(moved.dvth[name], base.dvth[name])


# ---------------------------------------------------------------- 1/f part of sid


def test_flicker_raises_the_drain_noise_below_the_file_frequency():
    """sid_flicker_a2 = K makes M_CS's density sid + K (1/f - 1/f_op): at f_op nothing moves,
    and at f_op / 10 its share of the output grows by exactly 1 + 9 K / (sid f_op)."""
    op = model.read_op(CASES / "model_typical.toml")
    cs = op.transistors["m_cs"]
    f_op = op.corner.frequency_hz
    flicker = cs.sid_a2_per_hz * f_op / 3
    noisy = dataclasses.replace(op, transistors=op.transistors | {
        "m_cs": dataclasses.replace(cs, sid_flicker_a2=flicker)})
    f = np.array([f_op / 10, f_op])
    before, after = model.response(op, f), model.response(noisy, f)
    ratio = after.noise["m_cs"] / before.noise["m_cs"]
    assert ratio == pytest.approx([1 + 9 / 3, 1.0], rel=1e-9)
    assert after.noise["m_cg"] == pytest.approx(before.noise["m_cg"], rel=1e-12)
    assert after.nf_db[0] > before.nf_db[0] + 0.05
