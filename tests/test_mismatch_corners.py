"""Known-answer tests of scripts/mismatch_corners.py's own arithmetic: no SPICE.

The run folders in tests/cases/mismatch_corners/ are written by hand in the layout of
signoff sim's spec/ac, with three draws a corner. At tt the nominal run and the draws print
imbalance 0.25; 0.5, 1.0, 1.5 dB (mean 1.0, sigma 0.5) and phase error 1.0; 7.0, 3.0,
5.0 deg (mean 5.0, sigma 2.0). At ss_cold they print imbalance -0.4; -1.75, 1.0, 0.25 dB
(OUTN louder in two runs; by magnitude mean 1.0, sigma 0.75) and phase error 2.0; 4.0, 2.0,
6.0 deg (mean 4.0, sigma 2.0).
"""
import importlib.util
import itertools
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch_corners"

spec = importlib.util.spec_from_file_location("mismatch_corners",
                                              ROOT / "scripts" / "mismatch_corners.py")
corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners)

LIMITS = {"imbalance_db": 1.0, "phase_error_deg": 6.0}
VERSIONS = "signoff 1.6c, ngspice-45"


def runs():
    return {c: corners.read_corner(CASES / c / "spec" / "ac", c, 3) for c in ("tt", "ss_cold")}


def fields(line):
    return [field.strip() for field in line.strip().strip("|").split("|")]


# ---------------------------------------------------------------- reading

def test_corner_reads_the_nominal_run_then_the_draws():
    found = corners.read_corner(CASES / "tt" / "spec" / "ac", "tt", 3)
    assert [f["imbalance_db"] for f in found] == [0.25, 0.5, 1.0, 1.5]
    assert [f["phase_error_deg"] for f in found] == [1.0, 7.0, 3.0, 5.0]
    assert [f["gain_db"] for f in found] == [22.0, 21.9, 22.1, 22.0]


def test_limits_come_from_the_specification():
    assert corners.limits() == LIMITS


def test_limits_without_the_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "phase_error"\nfigure = "ac.phase_error_deg"\nmax = 6\n')
    with pytest.raises(corners.Failure, match="no row imbalance_mismatch"):
        corners.limits(path)


# ---------------------------------------------------------------- statistics

def test_spread_known_answer():
    found = runs()
    tt = corners.spread([f["imbalance_db"] for f in found["tt"]], 1.0)
    assert tt == {"nominal": 0.25, "mean": 1.0, "sigma": 0.5, "largest": (1.5, 3), "over": 1,
                  "count": 3}
    phase = corners.spread([f["phase_error_deg"] for f in found["tt"]], 6.0)
    assert phase == {"nominal": 1.0, "mean": 5.0, "sigma": 2.0, "largest": (7.0, 1),
                     "over": 1, "count": 3}


def test_negative_imbalance_counts_by_its_magnitude():
    found = runs()
    cold = corners.spread([f["imbalance_db"] for f in found["ss_cold"]], 1.0)
    assert cold == {"nominal": 0.4, "mean": 1.0, "sigma": 0.75, "largest": (1.75, 1),
                    "over": 1, "count": 3}


@pytest.mark.parametrize("draws", list(itertools.permutations([0.5, -1.5, 1.0, 0.25])))
def test_largest_is_found_in_any_order(draws):
    found = corners.spread([0.1, *draws], 1.0)
    assert found["largest"] == (1.5, draws.index(-1.5) + 1)
    assert found["over"] == 1


def test_over_is_strictly_beyond_the_limit():
    assert corners.spread([0.0, 1.0, 1.0, 0.999, 1.001, -2.0], 1.0)["over"] == 2


def test_one_draw_has_no_sigma():
    with pytest.raises(corners.Failure, match="no sigma"):
        corners.spread([0.2, 0.4], 1.0)


# ---------------------------------------------------------------- the record

def test_document_tables_and_worst_corners():
    text = corners.document(runs(), LIMITS, VERSIONS)
    lines = text.splitlines()
    assert lines[0] == "# Mismatch at the corners"
    assert "Do not edit by hand" in text and VERSIONS in text and "--samples 3" in text
    assert "extraction" in text
    rows = [fields(line) for line in lines if line.startswith(("| tt ", "| ss_cold "))]
    assert rows == [["tt", "0.250", "1.000", "0.500", "1.500", "3", "1 of 3"],
                    ["ss_cold", "0.400", "1.000", "0.750", "1.750", "1", "1 of 3"],
                    ["tt", "1.000", "5.000", "2.000", "7.000", "1", "1 of 3"],
                    ["ss_cold", "2.000", "4.000", "2.000", "6.000", "3", "0 of 3"]]
    assert "Imbalance is worst at ss_cold, where sample 1 reaches 1.750 dB. 2 of the 6 draws " \
        "go beyond 1 dB." in text
    assert "Phase error is worst at tt, where sample 1 reaches 7.000 deg. 1 of the 6 draws " \
        "goes beyond 6 deg." in text


def test_document_in_the_other_corner_order():
    found = runs()
    text = corners.document({"ss_cold": found["ss_cold"], "tt": found["tt"]}, LIMITS, VERSIONS)
    assert "Imbalance is worst at ss_cold, where sample 1 reaches 1.750 dB." in text
    assert "Phase error is worst at tt, where sample 1 reaches 7.000 deg." in text


def test_document_names_a_sample_largest_everywhere():
    found = runs()
    text = corners.document(found, LIMITS, VERSIONS)
    assert "is the largest at every corner" not in text
    found["tt"][3], found["tt"][1] = found["tt"][1], found["tt"][3]
    text = corners.document(found, LIMITS, VERSIONS)
    assert "2 of the 6 draws go beyond 1 dB. Sample 1 is the largest at every corner." in text
    assert "goes beyond 6 deg. Sample 3 is the largest at every corner." in text


def test_document_with_no_draw_beyond_the_limit():
    text = corners.document({"ss_cold": runs()["ss_cold"]}, LIMITS, VERSIONS)
    assert "No draw at any corner goes beyond 6 deg." in text


def test_data_lines_hold_the_nominal_run_as_sample_zero():
    lines = corners.data_lines(runs())
    assert corners.DATA_COLUMNS == ["corner", "sample", "imbalance_db", "phase_error_deg",
                                    "gain_db"]
    assert lines == [["tt", 0, 0.25, 1.0, 22.0], ["tt", 1, 0.5, 7.0, 21.9],
                     ["tt", 2, 1.0, 3.0, 22.1], ["tt", 3, 1.5, 5.0, 22.0],
                     ["ss_cold", 0, -0.4, 2.0, 21.0], ["ss_cold", 1, -1.75, 4.0, 20.9],
                     ["ss_cold", 2, 1.0, 2.0, 21.1], ["ss_cold", 3, 0.25, 6.0, 21.0]]


# ---------------------------------------------------------------- broken runs

def log(folder, name="tt_sample_2"):
    return folder / "spec" / "ac" / name / "run.log"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_line(path, start):
    text = path.read_text()
    assert any(line.startswith(start) for line in text.splitlines())
    path.write_text("".join(line for line in text.splitlines(True) if not line.startswith(start)))


def rename(folder, old, new):
    (folder / "spec" / "ac" / old).rename(folder / "spec" / "ac" / new)


@pytest.mark.parametrize("change, reason", [
    (lambda f: log(f).unlink(), "no run.log in .*tt_sample_2"),
    (lambda f: log(f, "tt").unlink(), "no run.log in .*ac/tt$"),
    (lambda f: drop_line(log(f), "imbalance_db ="), "imbalance_db printed 0 times"),
    (lambda f: drop_line(log(f), "gain_db ="), "gain_db printed 0 times"),
    (lambda f: edit(log(f), "imbalance_db = 1.0000000000e+00", "imbalance_db = 1.0e+0.0"),
     "imbalance_db = 1.0e\\+0.0 is not a number"),
    (lambda f: edit(log(f), "phase_error_deg = 3.0000000000e+00", "phase_error_deg = nan"),
     "phase_error_deg = nan is not a number"),
    (lambda f: edit(log(f), "imbalance_db = 1.0", "imbalance_db = 0.1\nimbalance_db = 1.0"),
     "imbalance_db printed 2 times"),
    (lambda f: shutil.rmtree(f / "spec" / "ac" / "tt_sample_3"), "2 samples at tt in .*, not 3"),
    (lambda f: shutil.copytree(f / "spec" / "ac" / "tt_sample_3",
                               f / "spec" / "ac" / "tt_sample_4"), "4 samples at tt"),
    (lambda f: rename(f, "tt_sample_2", "tt_sample_5"), "no sample 2 at tt"),
    (lambda f: rename(f, "tt_sample_2", "tt_sample_2b"), "not a sample of tt"),
    (lambda f: shutil.rmtree(f / "spec" / "ac"), "no runs at tt"),
    (lambda f: [shutil.rmtree(d) for d in (f / "spec" / "ac").iterdir()], "no runs at tt"),
])
def test_broken_runs_fail(tmp_path, change, reason):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "tt", folder)
    change(folder)
    with pytest.raises(corners.Failure, match=reason):
        corners.read_corner(folder / "spec" / "ac", "tt", 3)


def test_another_count_fails():
    with pytest.raises(corners.Failure, match="3 samples at tt in .*, not 30"):
        corners.read_corner(CASES / "tt" / "spec" / "ac", "tt", 30)


# ---------------------------------------------------------------- the command

@pytest.fixture
def record(tmp_path, monkeypatch):
    """main() on a copy of the cases with --reuse, three draws at tt and ss_cold."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import runinfo
    monkeypatch.setattr(runinfo, "versions", lambda: VERSIONS)
    monkeypatch.setattr(corners, "CORNERS", ["tt", "ss_cold"])
    monkeypatch.setattr(corners, "SAMPLES", 3)
    out, target = tmp_path / "out", tmp_path / "mismatch-corners.md"
    shutil.copytree(CASES, out)
    monkeypatch.setattr(sys, "argv", ["mismatch_corners.py", "--reuse", str(out), str(target)])
    return out, target


def test_command_writes_the_record_and_the_data(record):
    out, target = record
    assert corners.main() == 0
    assert target.read_text() == corners.document(runs(), LIMITS, VERSIONS)
    lines = (out / corners.DATA).read_text().splitlines()
    assert lines[0] == "corner,sample,imbalance_db,phase_error_deg,gain_db"
    assert lines[1:] == [",".join(str(x) for x in line) for line in corners.data_lines(runs())]


def test_command_fails_in_one_line(record, capsys):
    out, target = record
    log(out / "ss_cold", "ss_cold_sample_3").unlink()
    assert corners.main() == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("mismatch-corners: no run.log in ")
    assert not target.exists() and not (out / corners.DATA).exists()
