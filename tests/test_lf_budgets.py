"""scripts/lf_budgets.py on hand-made run folders: each budget's figure and verdict, in both
orders, and folders with a file missing or garbled, which must fail."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lf_budgets", ROOT / "scripts" / "lf_budgets.py")
lf_budgets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lf_budgets)

CORNERS = lf_budgets.CORNERS
BAND_HEAD = " frequency         gain_v            imb_signed_v      phase_v           s11_v\n"


def write_run(folder, power, corners):
    """corners: {corner: dict(nf_db, nf_1p2g_db, iip3_dbm, imbalance_db, phase_1p2g_deg)}"""
    spec = folder / "spec"
    (spec / "tran/tt").mkdir(parents=True)
    (spec / "tran/tt/run.log").write_text(f"gain_db = 23.0\npower_mw = {power}\n")
    for corner, f in corners.items():
        for bench in ("noise", "twotone", "ac"):
            (spec / bench / corner).mkdir(parents=True)
        (spec / "noise" / corner / "run.log").write_text(
            f"nf_db = {f['nf_db']}\nnf_0p1g_db = 3.0\nnf_1p2g_db = {f['nf_1p2g_db']}\n")
        (spec / "twotone" / corner / "run.log").write_text(f"iip3_dbm = {f['iip3_dbm']}\n")
        (spec / "ac" / corner / "run.log").write_text(
            f"gain_db = 22.0\nphase_error_deg = {f['phase_1p2g_deg'] + 0.5}\n"
            f"imbalance_db = {f['imbalance_db']}\n")
        (spec / "ac" / corner / "ac_band.txt").write_text(
            BAND_HEAD + " 1.0000000000e+08  2.2e+01  1.0e-01  9.0e+00 -1.5e+01\n"
            f" 1.2000000000e+09  2.2e+01  1.0e-01  {f['phase_1p2g_deg']:.6e} -1.5e+01\n")
    return folder


def figures(nf, nf12, iip3, imb, phase):
    return {c: dict(nf_db=nf[i], nf_1p2g_db=nf12[i], iip3_dbm=iip3[i], imbalance_db=imb[i],
                    phase_1p2g_deg=phase[i]) for i, c in enumerate(CORNERS)}


BASE = figures(nf=[3.9, 4.5, 4.7, 3.1, 3.0], nf12=[3.88, 4.50, 4.72, 3.10, 2.96],
               iip3=[4.5, 3.0, 3.3, 2.0, 3.0], imb=[0.04, 0.11, 0.12, 0.24, 0.17],
               phase=[0.7, 0.3, 1.6, 0.2, 0.3])
# The LF: lower NF at 1.2 GHz at three corners only, IIP3 higher at two, phase under the
# base's, a narrower spread (0.10 against 0.20)
LF = figures(nf=[3.8, 4.6, 5.2, 3.0, 2.9], nf12=[3.76, 4.55, 4.70, 3.00, 2.99],
             iip3=[5.0, 2.0, 3.3, 2.5, 1.0], imb=[0.10, 0.15, 0.20, 0.12, 0.11],
             phase=[0.5, 4.0, 4.0, 4.0, 4.0])


def verdicts(base_dir, lf_dir):
    rows = lf_budgets.budgets(lf_budgets.read(base_dir), lf_budgets.read(lf_dir))
    return {name: (round(b, 6), round(l, 6), met) for name, b, l, met in rows}


def test_known_answer(tmp_path):
    rows = verdicts(write_run(tmp_path / "base", 11.8, BASE), write_run(tmp_path / "lf", 9.7, LF))
    assert rows["Power at tt (mW), at most the base's less 2.1"] == (11.8, 9.7, True)
    assert rows["NF over the band at ss_hot_rlow (dB), at most 5.0"] == (4.7, 5.2, False)
    assert rows["NF over the band at tt (dB), at most 5.0"][2] is True
    assert [rows[f"NF at 1.2 GHz at {c} (dB), under the base's"][2] for c in CORNERS] == \
        [True, False, True, True, False]
    assert [rows[f"IIP3 at {c} (dBm), no worse than the base's"][2] for c in CORNERS] == \
        [True, False, True, True, False]
    assert rows["Phase error at 1.2 GHz at tt (deg), under the base's"] == (0.7, 0.5, True)
    assert rows["Imbalance's spread over the corners (dB), no wider than the base's"] == \
        (0.2, 0.1, True)


def test_other_order(tmp_path):
    """The two macros swapped: every strict comparison turns, the spread too."""
    rows = verdicts(write_run(tmp_path / "base", 9.7, LF), write_run(tmp_path / "lf", 11.8, BASE))
    assert rows["Power at tt (mW), at most the base's less 2.1"][2] is False
    assert [rows[f"NF at 1.2 GHz at {c} (dB), under the base's"][2] for c in CORNERS] == \
        [False, True, False, False, True]
    assert rows["Phase error at 1.2 GHz at tt (deg), under the base's"][2] is False
    assert rows["Imbalance's spread over the corners (dB), no wider than the base's"] == \
        (0.1, 0.2, False)


def test_power_at_the_saving_exactly(tmp_path):
    """2.1 mW less is met; 2.0 mW less is not."""
    at = verdicts(write_run(tmp_path / "b1", 11.8, BASE), write_run(tmp_path / "l1", 9.7, LF))
    short = verdicts(write_run(tmp_path / "b2", 11.8, BASE), write_run(tmp_path / "l2", 9.8, LF))
    key = "Power at tt (mW), at most the base's less 2.1"
    assert at[key][2] is True and short[key][2] is False


def test_document_and_exit(tmp_path):
    base, lf = write_run(tmp_path / "base", 11.8, BASE), write_run(tmp_path / "lf", 9.7, LF)
    target = tmp_path / "budgets.md"
    assert lf_budgets.main([str(base), str(lf), str(target), "--tools", "tools"]) == 0
    text = target.read_text()
    assert "Do not edit by hand" in text and "| Power at tt (mW)" in text
    assert text.count("| missed |") == 5 and "13 of 18 budgets are met" in text


@pytest.mark.parametrize("damage", ["no_noise_log", "garbled_iip3", "iip3_held", "band_short",
                                    "band_garbled", "power_twice"])
def test_damaged_folder_fails(tmp_path, damage):
    base, lf = write_run(tmp_path / "base", 11.8, BASE), write_run(tmp_path / "lf", 9.7, LF)
    spec = lf / "spec"
    if damage == "no_noise_log":
        (spec / "noise/ss_cold/run.log").unlink()
    elif damage == "garbled_iip3":
        (spec / "twotone/tt/run.log").write_text("iip3_dbm = n/a\n")
    elif damage == "iip3_held":
        (spec / "twotone/ss_hot/run.log").write_text("iip3_upper_dbm = -3.0\n")
    elif damage == "band_short":
        path = spec / "ac/ff_cold/ac_band.txt"
        path.write_text(path.read_text().replace("1.2000000000e+09", "1.1000000000e+09"))
    elif damage == "band_garbled":
        path = spec / "ac/tt/ac_band.txt"
        path.write_text(path.read_text().replace("-1.5e+01\n", "x\n"))
    elif damage == "power_twice":
        (spec / "tran/tt/run.log").write_text("power_mw = 9.7\npower_mw = 9.8\n")
    target = tmp_path / "budgets.md"
    assert lf_budgets.main([str(base), str(lf), str(target), "--tools", "tools"]) == 1
    assert not target.exists()
