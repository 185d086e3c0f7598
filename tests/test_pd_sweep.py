"""Known-answer tests of scripts/pd_sweep.py: the lines it adds to the twotone and ac decks,
run through `signoff sim` on ideal fixtures, and its own reading, patching and choosing.

The hand-written inputs are in tests/cases/pd_sweep/. The deck runs need signoff, ngspice
and the SKY130 kit; the rest is plain Python.
"""
import importlib.util
import pathlib
import shutil

import pytest
from test_benches import sim, twotone_hand
from test_mismatch_corners import drop_line, edit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pd_sweep"
DECKS = ROOT / "build" / "tests" / "pd_sweep-decks"

spec = importlib.util.spec_from_file_location("pd_sweep", ROOT / "scripts" / "pd_sweep.py")
pd_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pd_sweep)
Failure = pd_sweep.Failure


# ---------------------------------------------------------------- the decks on fixtures

def write_decks():
    DECKS.mkdir(parents=True, exist_ok=True)
    bench = ROOT / "benches" / "twotone.spice"
    (DECKS / "twotone.spice").write_text(pd_sweep.twotone_deck(bench.read_text(), bench.parent))
    bench = ROOT / "benches" / "ac.spice"
    (DECKS / "ac.spice").write_text(pd_sweep.ac_deck(bench.read_text(), bench.parent, "xpd"))


def own(terms):
    """(own IIP3, larger IM3 in dBV) at the upper level for y = sum terms[n] u^n."""
    _, lev, _ = twotone_hand(terms)
    iip3, _, _, im3_low, im3_high = lev["upper"]
    return iip3, max(im3_low, im3_high)


def test_single_ended_lines_on_split_cubics():
    """twotone_split.spice: OUTP = 2.5 u - 200 u^3, OUTN = -2.5 u + 50 u^3. Each output's own
    IIP3 and IM3 against the hand answer, OUTP's 6.0 dB under OUTN's; the bench's own
    iip3_dbm still that of the difference, 5 u - 250 u^3; IN linear."""
    write_decks()
    run = sim(str(CASES / "twotone_split.spice"), "twotone", config="pd_sweep/known")
    assert run.rc == 0, run.stdout
    found = pd_sweep.read_twotone(run.out / "spec" / "twotone" / "tt" / "run.log")
    outp, outn = own({1: 2.5, 3: -200}), own({1: -2.5, 3: 50})
    assert found["nodes"]["outp"]["iip3"] == pytest.approx(outp[0], abs=0.01)
    assert found["nodes"]["outp"]["im3"] == pytest.approx(outp[1], abs=0.01)
    assert found["nodes"]["outn"]["iip3"] == pytest.approx(outn[0], abs=0.01)
    assert found["nodes"]["outn"]["im3"] == pytest.approx(outn[1], abs=0.01)
    assert outn[0] - outp[0] == pytest.approx(6.02, abs=0.05)
    assert pd_sweep.limiting(found["nodes"]) == ("OUTP", pytest.approx(outn[0] - outp[0], abs=0.02))
    assert found["nodes"]["in"]["im3"] < -150
    want, _, _ = twotone_hand({1: 5, 3: -250})
    assert found["iip3_dbm"] == pytest.approx(want["iip3_dbm"], abs=0.01)


def test_ac_deck_reads_the_device_current():
    """The elements of ac_lag.spice with pd_probe as xpd: M_A carries an ideal 40 uA, so
    pd_ma_ua reads 40, and the bench's own figures still come out (a_x = 1.5)."""
    write_decks()
    lag = (ROOT / "tests" / "cases" / "ac_lag.spice").read_text()
    fixture = DECKS / "ac_pd_fixture.spice"
    fixture.write_text(lag.replace(".ends rajah_balun", "xpd  vdd vss  pd_probe\n.ends rajah_balun")
                       + (CASES / "pd_probe.spice").read_text())
    run = sim(str(fixture), "ac", config="pd_sweep/known")
    assert run.rc == 0, run.stdout
    found = pd_sweep.read_figures(run.out / "spec" / "ac" / "tt" / "run.log",
                                  pd_sweep.AC_NAMES + pd_sweep.PD_NAMES)
    assert found["pd_ma_ua"] == pytest.approx(40.0, abs=0.01)
    assert found["a_x"] == pytest.approx(1.5, abs=1e-6)


def test_ac_deck_without_the_instance_gives_no_current():
    """The plain ac_lag fixture has no xpd, so the added line fails and no pd_ma_ua comes out."""
    write_decks()
    run = sim("ac_lag.spice", "ac", config="pd_sweep/known")
    log = run.out / "spec" / "ac" / "tt" / "run.log"
    with pytest.raises(Failure):
        pd_sweep.read_figures(log, pd_sweep.PD_NAMES)


# ---------------------------------------------------------------- reading a twotone log

def copy_log(tmp_path):
    log = tmp_path / "run.log"
    shutil.copy(CASES / "twotone_run.log", log)
    return log


def test_twotone_log_known_answer(tmp_path):
    """The upper level's lines, each node's lower side and larger IM3."""
    found = pd_sweep.read_twotone(copy_log(tmp_path))
    assert found["iip3_dbm"] == -3.3997 and found["im3_slope"] == 3.0033
    assert found["nodes"] == {"outp": {"iip3": -8.78, "im3": -95.50},
                              "outn": {"iip3": -9.62, "im3": -93.67},
                              "in": {"iip3": -8.35, "im3": -113.46}}


def test_twotone_log_held_back(tmp_path):
    log = copy_log(tmp_path)
    edit(log, "iip3_dbm = -3.3997", "iip3_dbm not printed: needs the IM3 slope within 3")
    assert pd_sweep.read_twotone(log)["iip3_dbm"] is None


@pytest.mark.parametrize("change, reason", [
    (lambda log: drop_line(log, "single-ended outn at -40"), "no single-ended line of outn"),
    (lambda log: edit(log, "single-ended in at -40", "single-ended outp at -40"), "outp printed twice"),
    (lambda log: edit(log, "IM3 -95.50, -95.60", "IM3 nan, -95.60"), "not a number"),
    (lambda log: drop_line(log, "at -56 dBm"), "2 levels"),
    (lambda log: drop_line(log, "iip3_dbm = "), "iip3_dbm printed 0 times"),
    (lambda log: log.write_text(""), "printed 0 times"),
    (lambda log: log.unlink(), "no run.log"),
])
def test_twotone_log_garbled(tmp_path, change, reason):
    log = copy_log(tmp_path)
    change(log)
    with pytest.raises(Failure, match=reason):
        pd_sweep.read_twotone(log)


# ---------------------------------------------------------------- netlists and decks

def test_leg_scaled_alone():
    leaf = (CASES / "rb_pd.spice").read_text()
    assert pd_sweep.leg_width(leaf) == 64
    scaled = pd_sweep.scaled_leaf(leaf, 0.25)
    assert pd_sweep.leg_width(scaled) == 16
    lines = {line.split()[0]: line for line in scaled.splitlines() if line.startswith("X")}
    assert " W=64 " in lines["XMA"] and " W=48 " in lines["XMAR"]
    assert "nrd='0.29 / W'" in lines["XMPA"]


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("XMPA ", "XMPB "), "0 lines of XMPA"),
    (lambda text: text.replace("XMAR ", "XMPA "), "2 lines of XMPA"),
    (lambda text: text.replace("L=0.5 W=64", "L=0.5"), "no single W="),
])
def test_leg_garbled(change, reason):
    with pytest.raises(Failure, match=reason):
        pd_sweep.leg_width(change((CASES / "rb_pd.spice").read_text()))


def body(text):
    lines = text.splitlines()
    return lines[lines.index(".subckt rajah_balun IN OUTP OUTN IREF VDD VSS") + 1:
                 lines.index(".ends rajah_balun")]


def test_core_adds_the_instance():
    text = (CASES / "core.spice").read_text()
    with_pd, name = pd_sweep.core(text, True)
    assert name == "xpd" and body(with_pd)[-1] == pd_sweep.INSTANCE
    without, _ = pd_sweep.core(text, False)
    assert without == text
    assert ".subckt rb_wires_lf X VSS" in with_pd


def test_core_keeps_the_netlists_own_instance():
    text = (CASES / "core_with.spice").read_text()
    with_pd, name = pd_sweep.core(text, True)
    line = next(line for line in body(text) if line.startswith("xpost"))
    assert name == "xpost" and body(with_pd).count(line) == 1
    without, _ = pd_sweep.core(text, False)
    assert not any(line.endswith("rb_pd") for line in body(without)) and len(body(without)) == 2


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace(".subckt rajah_balun ", ".subckt rajah_balun_lf "), "no subcircuit"),
    (lambda text: text.replace(".ends rajah_balun\n", ".ends\n", 1), "no subcircuit"),
    (lambda text: text.replace("xcs ", "xpd2  X NP VDD VSS rb_pd\nxcs "), "more than one"),
])
def test_core_garbled(change, reason):
    with pytest.raises(Failure, match=reason):
        pd_sweep.core(change((CASES / "core_with.spice").read_text()), True)


@pytest.mark.parametrize("text, count", [("a\nb\n", 0), ("a\nprint x\nprint x\n", 2)])
def test_anchor_must_be_there_once(text, count):
    with pytest.raises(Failure, match=f"{count} lines"):
        pd_sweep.inserted(text, "print x", "y\n", False)


def test_anchor_before_and_after():
    assert pd_sweep.inserted("a\nprint x\nb\n", "print x", "y\n", True) == "a\ny\nprint x\nb\n"
    assert pd_sweep.inserted("a\nprint x\nb\n", "print x", "y\n", False) == "a\nprint x\ny\nb\n"


def test_includes_made_absolute():
    text = ".include ../spice/a.spice\n.include /x/b.spice\n* .include c\n"
    fixed = pd_sweep.absolute_includes(text, ROOT / "benches")
    assert fixed.splitlines() == [f".include {ROOT / 'spice' / 'a.spice'}", ".include /x/b.spice",
                                  "* .include c"]


# ---------------------------------------------------------------- configurations

def test_setup_follows_the_includes():
    found = pd_sweep.setup("tests/cases/pd_sweep/config/lf.toml")
    assert found["limits"] == "tests/cases/pd_sweep/config/lf.limits.toml"
    assert found["spice"] == {"options": "reltol=1e-4"}
    assert found["cells"] == ["rb_cs", "rb_pd"] and found["pattern"] == "build/xschem/{cell}.spice"
    assert found["cell"] == {"rajah_balun": "build/lf/rajah_balun.spice"}
    assert found["bench"] == {"ac": "benches/ac.spice", "noise": "benches/noise.spice",
                              "twotone": "benches/twotone.spice", "loop": "benches/loop.spice"}


@pytest.mark.parametrize("change, reason", [
    (lambda d: edit(d / "project.toml", 'name = "noise"', 'name = "noise2"'), "no noise bench"),
    (lambda d: edit(d / "lf.toml", "lf.limits.toml", "project.toml"), "included twice"),
    (lambda d: edit(d / "lf.toml", "lf.limits.toml", "missing.limits.toml"), "missing.limits.toml"),
    (lambda d: edit(d / "lf.toml", '["rb_cs", "rb_pd"]', '["rb_cs", "rb_pd"'), "lf.toml"),
])
def test_setup_garbled(tmp_path, change, reason):
    folder = ROOT / "build" / "tests" / "pd_sweep-config"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(CASES / "config", folder)
    for path in folder.iterdir():
        path.write_text(path.read_text().replace("tests/cases/pd_sweep/config", str(folder.relative_to(ROOT))))
    change(folder)
    with pytest.raises(Failure, match=reason):
        pd_sweep.setup(str((folder / "lf.toml").relative_to(ROOT)))


# ---------------------------------------------------------------- choosing

def points(*rows):
    return [(f"p{n}", scale, dict(zip(pd_sweep.SWEPT, values)))
            for n, (scale, values) in enumerate(rows)]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_the_best_least(order):
    rows = [(0.5, (-3.0, -3.9, -5.5)), (1.0, (-3.5, -3.8, -5.2)), (2.0, (-2.0, -3.7, -6.0))]
    found = points(*rows[::order])
    assert dict((s, l) for l, s, _ in found)[1.0] == pd_sweep.choose(found)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_the_lower_current_within_a_tenth(order):
    found = points(*[(1.0, (-3.0, -4.0, -5.0)), (2.0, (-3.0, -4.0, -4.92)),
                     (4.0, (-3.0, -4.0, -4.99))][::order])
    assert dict((s, l) for l, s, _ in found)[1.0] == pd_sweep.choose(found)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_the_higher_current_past_a_tenth(order):
    found = points(*[(1.0, (-3.0, -4.0, -5.0)), (2.0, (-3.0, -4.0, -4.85))][::order])
    assert dict((s, l) for l, s, _ in found)[2.0] == pd_sweep.choose(found)


def test_choose_skips_a_point_held_back():
    found = points((1.0, (-3.0, None, -4.0)), (2.0, (-3.0, -4.5, -5.0)))
    assert pd_sweep.choose(found) == "p1"
    with pytest.raises(Failure, match="no bias point"):
        pd_sweep.choose(points((1.0, (-3.0, None, -4.0))))


@pytest.mark.parametrize("outp, outn, want", [(-8.9, -9.2, ("OUTN", 0.3)), (-9.2, -8.9, ("OUTP", 0.3))])
def test_limiting_output_either_way(outp, outn, want):
    name, margin = pd_sweep.limiting({"outp": {"iip3": outp}, "outn": {"iip3": outn}})
    assert name == want[0] and margin == pytest.approx(want[1])


# ---------------------------------------------------------------- the record

def hand_runs(iip3, current=None, noise=True):
    nodes = {"in": {"iip3": -8.0, "im3": -113.0}, "outp": {"iip3": -9.0, "im3": -95.0},
             "outn": {"iip3": -9.5, "im3": -94.0}}
    runs = {"twotone": {c: {"iip3_dbm": v, "im3_slope": 3.0, "nodes": nodes}
                        for c, v in iip3.items()},
            "ac": {"tt": {"gain_db": 23.0, "a_x": 2.3, "imbalance_db": 0.2, "s11_db": -20.0,
                          "pd_ma_ua": current}}}
    if noise:
        runs["noise"] = {"nf_db": 4.5, "nf_1g_db": 3.9}
    return runs


def record(tmp_path, base, chosen_iip3):
    five = dict(zip(pd_sweep.CORNERS, chosen_iip3))
    swept = {c: five[c] - 1.0 for c in pd_sweep.SWEPT}
    found = [("pd_1", 1.0, 80.0, hand_runs(five, 40.0)), ("pd_2", 2.0, 160.0, hand_runs(swept, 80.0))]
    target = tmp_path / "pd-sweep.md"
    pd_sweep.write_doc(target, "python3 scripts/pd_sweep.py OUT TARGET", "signoff 1.6c, ngspice-45",
                       found, "pd_1", hand_runs(dict(zip(pd_sweep.CORNERS, base)), noise=False),
                       hand_runs(dict(zip(pd_sweep.CORNERS, [-4.0] * 5))))
    return target.read_text()


def test_record_names_the_corners_under_the_base(tmp_path):
    text = record(tmp_path, [3.9, 2.2, 1.5, 3.5, 2.5], [4.0, 2.0, 1.6, 3.4, 2.6])
    assert "under the base macro's at 2 of 5 corners (ss_hot, ss_hot_rlow)" in text
    assert "| LF with M_A, 1 x drawn (chosen) | 80 | 40.0 | 4.00 | 2.00 | 1.60 | 3.40 | 2.60 | 1.60 |" in text
    assert "| LF with M_A, 2 x drawn | 160 | 80.0 | 3.00 | 1.00 | 0.60 |  |  | 0.60 |" in text
    assert "Do not edit by hand." in text


def test_record_with_no_corner_under_the_base(tmp_path):
    text = record(tmp_path, [3.9, 2.2, 1.5, 3.5, 2.5], [4.0, 2.3, 1.6, 3.6, 2.6])
    assert "There no corner is under the base macro's." in text
    assert "OUTN's own IIP3 is the lower, by 0.50 dB" in text
    assert "M_PA at its drawn width (80 um)" in text


def test_frozen_copies_and_fails_on_a_missing_netlist(tmp_path):
    found = {"cells": ["rb_pd"], "pattern": "tests/cases/pd_sweep/{cell}.spice",
             "cell": {"rajah_balun": "tests/cases/pd_sweep/core.spice"}}
    copy = pd_sweep.frozen(found, tmp_path)
    assert (tmp_path / "rb_pd.spice").read_text() == (CASES / "rb_pd.spice").read_text()
    assert copy["pattern"] == str(tmp_path / "{cell}.spice")
    assert copy["cell"]["rajah_balun"].read_text() == (CASES / "core.spice").read_text()
    with pytest.raises(Failure, match="no netlist of rb_gone"):
        pd_sweep.frozen(dict(found, cells=["rb_gone"]), tmp_path)
    with pytest.raises(Failure, match="no netlist of rajah_balun"):
        pd_sweep.frozen(dict(found, cell={"rajah_balun": "tests/cases/pd_sweep/gone.spice"}),
                        tmp_path)
    again = pd_sweep.frozen(dict(found, pattern="tests/cases/pd_sweep/gone/{cell}.spice"),
                            tmp_path, copy=False)
    assert again["cell"]["rajah_balun"] == copy["cell"]["rajah_balun"]
    with pytest.raises(Failure, match="from an earlier run"):
        pd_sweep.frozen(found, tmp_path / "empty", copy=False)
