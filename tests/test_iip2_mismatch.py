"""Known-answer tests of scripts/iip2_mismatch.py's own arithmetic: no SPICE.

The run folders in tests/cases/iip2_mismatch/ are written by hand in the layout of signoff
sim's spec/iip2, a nominal run and five samples. The nominal run prints iip2_dbm 3.39;
the samples print 3.10, none (IM2 slope 2.31), 2.80, none (floor slope 1.90) and 3.25
(the 1.1 GHz side), so the least is sample 3, the largest sample 5 and the median 3.10.
"""
import importlib.util
import itertools
import pathlib
import shutil
import struct
import sys

import pytest
from test_mismatch_corners import drop_line, edit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "iip2_mismatch"

spec = importlib.util.spec_from_file_location("iip2_mismatch",
                                              ROOT / "scripts" / "iip2_mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

VERSIONS = "signoff 1.6c, ngspice-45"


def runs(folder=CASES, count=5):
    return mismatch.read_runs(folder / "nominal" / "spec" / "iip2",
                              folder / "samples" / "spec" / "iip2", count)


def fields(line):
    return [field.strip() for field in line.strip().strip("|").split("|")]


# ---------------------------------------------------------------- reading

def test_runs_read_the_nominal_run_then_the_samples():
    found = runs()
    assert [f["iip2_dbm"] for f in found] == [3.39, 3.10, None, 2.80, None, 3.25]
    assert [f["im2_slope"] for f in found] == [1.999, 1.998, 2.31, 1.997, 1.995, 1.999]
    assert [f["floor_slope"] for f in found] == [2.0003, 2.0002, 2.001, 2.0002, 1.9, 2.0004]
    assert [f["floor_margin_db"] for f in found] == [19.999, 19.998, 20.0, 20.001, None, 20.0]
    assert [f["iip2_lower_1p1g_dbm"] for f in found] == [4.51, 4.28, 3.98, 3.88, 4.38, 3.25]
    assert [f["iip2_upper_0p1g_dbm"] for f in found] == [3.40, 3.12, 2.62, 2.82, 3.30, 3.60]


def test_held_back_names_the_failed_check():
    found = runs()
    assert [mismatch.held_back(f) for f in found] == [
        "", "", "IM2 slope 2.310", "", "floor not shown (floor slope 1.900)", ""]


# ---------------------------------------------------------------- statistics

def test_summary_known_answer():
    found = mismatch.summary(runs())
    assert found == {"count": 3, "held": [2, 4], "min": (2.80, 3), "max": (3.25, 5),
                     "median": 3.10}


@pytest.mark.parametrize("draws", list(itertools.permutations([3.1, None, 2.8, 3.25, None])))
def test_summary_in_any_order(draws):
    found = mismatch.summary([{"iip2_dbm": 9.0}] + [{"iip2_dbm": d} for d in draws])
    assert found["min"] == (2.8, draws.index(2.8) + 1)
    assert found["max"] == (3.25, draws.index(3.25) + 1)
    assert found["median"] == 3.1 and found["count"] == 3
    assert found["held"] == [n + 1 for n, d in enumerate(draws) if d is None]


def test_summary_leaves_the_nominal_run_out():
    found = mismatch.summary([{"iip2_dbm": -20.0}, {"iip2_dbm": 3.0}, {"iip2_dbm": 4.0}])
    assert found["min"] == (3.0, 1) and found["max"] == (4.0, 2) and found["median"] == 3.5


def test_summary_with_every_sample_held_back():
    found = mismatch.summary([{"iip2_dbm": 3.0}, {"iip2_dbm": None}, {"iip2_dbm": None}])
    assert found == {"count": 0, "held": [1, 2]}


# ---------------------------------------------------------------- the record

def test_document_summary_and_every_sample():
    text = mismatch.document(runs(), VERSIONS)
    lines = text.splitlines()
    assert lines[0] == "# IIP2 under mismatch"
    assert "Do not edit by hand" in text and VERSIONS in text and "--samples 5" in text
    assert "extraction" in text and "`make iip2-mismatch`" in text
    summary = [fields(line) for line in lines if line.startswith(("| Nominal", "| Least",
                                                                   "| Median", "| Largest",
                                                                   "| Held back by"))]
    assert summary == [["Nominal", "3.39", ""], ["Least", "2.80", "3"], ["Median", "3.10", ""],
                       ["Largest", "3.25", "5"], ["Held back by the bench", "2 of 5", "2, 4"]]
    rows = [fields(line) for line in lines if line.startswith(("| nominal", "| 1 ", "| 2 ",
                                                               "| 3 ", "| 4 ", "| 5 "))]
    assert rows == [
        ["nominal", "3.39", "3.40", "3.39", "4.52", "4.51", "1.999", "2.000", "20.0", ""],
        ["1", "3.10", "3.12", "3.10", "4.30", "4.28", "1.998", "2.000", "20.0", ""],
        ["2", "", "2.62", "2.50", "4.05", "3.98", "2.310", "2.001", "20.0", "IM2 slope 2.310"],
        ["3", "2.80", "2.82", "2.80", "3.90", "3.88", "1.997", "2.000", "20.0", ""],
        ["4", "", "3.30", "3.28", "4.40", "4.38", "1.995", "1.900", "",
         "floor not shown (floor slope 1.900)"],
        ["5", "3.25", "3.60", "3.58", "3.27", "3.25", "1.999", "2.000", "20.0", ""]]


def test_document_with_every_sample_held_back():
    found = runs()
    for figures in found:
        figures["iip2_dbm"] = None
    found[0]["im2_slope"] = 2.5
    text = mismatch.document(found, VERSIONS)
    assert "| Nominal | IM2 slope 2.500 | |" in text
    assert "| Held back by the bench | 5 of 5 | 1, 2, 3, 4, 5 |" in text
    assert "None of the 5 samples prints `iip2_dbm`." in text
    assert "| Least" not in text


def test_data_lines_hold_the_nominal_run_as_sample_zero():
    lines = mismatch.data_lines(runs())
    assert mismatch.DATA_COLUMNS == ["sample", "iip2_dbm", "iip2_upper_0p1g_dbm",
                                     "iip2_upper_1p1g_dbm", "iip2_lower_0p1g_dbm",
                                     "iip2_lower_1p1g_dbm", "im2_slope", "floor_slope",
                                     "floor_margin_db"]
    assert lines[0] == [0, 3.39, 3.40, 4.52, 3.39, 4.51, 1.999, 2.0003, 19.999]
    assert lines[2] == [2, "", 2.62, 4.05, 2.50, 3.98, 2.31, 2.001, 20.0]
    assert lines[4] == [4, "", 3.30, 4.40, 3.28, 4.38, 1.995, 1.9, ""]
    assert [line[0] for line in lines] == [0, 1, 2, 3, 4, 5]


# ---------------------------------------------------------------- broken runs

def log(folder, name="tt_sample_2"):
    if name == "tt":
        return folder / "nominal" / "spec" / "iip2" / "tt" / "run.log"
    return folder / "samples" / "spec" / "iip2" / name / "run.log"


def samples(folder):
    return folder / "samples" / "spec" / "iip2"


@pytest.mark.parametrize("change, reason", [
    (lambda f: log(f).unlink(), "no run.log in .*tt_sample_2"),
    (lambda f: log(f, "tt").unlink(), "no run.log in .*iip2/tt$"),
    (lambda f: drop_line(log(f, "tt_sample_1"), "im2_slope ="), "im2_slope printed 0 times"),
    (lambda f: drop_line(log(f, "tt_sample_1"), "iip2_lower_1p1g_dbm ="),
     "iip2_lower_1p1g_dbm printed 0 times"),
    (lambda f: drop_line(log(f, "tt_sample_1"), "iip2_dbm ="), "iip2_dbm printed 0 times"),
    (lambda f: drop_line(log(f), "iip2_dbm not printed"), "iip2_dbm printed 0 times"),
    (lambda f: drop_line(log(f, "tt_sample_4"), "floor_margin_db not printed"),
     "floor_margin_db printed 0 times"),
    (lambda f: edit(log(f, "tt_sample_3"), "iip2_dbm = 2.8000000000e+00", "iip2_dbm = 2.8e+0.0"),
     "iip2_dbm = 2.8e\\+0.0 is not a number"),
    (lambda f: edit(log(f), "im2_slope = 2.3100000000e+00", "im2_slope = nan"),
     "im2_slope = nan is not a number"),
    (lambda f: edit(log(f, "tt_sample_5"), "iip2_dbm = 3.25", "iip2_dbm = 1.0\niip2_dbm = 3.25"),
     "iip2_dbm printed 2 times"),
    (lambda f: shutil.rmtree(samples(f) / "tt_sample_3"), "4 samples at tt in .*, not 5"),
    (lambda f: shutil.copytree(samples(f) / "tt_sample_3", samples(f) / "tt_sample_6"),
     "6 samples at tt"),
    (lambda f: (samples(f) / "tt_sample_2").rename(samples(f) / "tt_sample_7"),
     "no sample 2 at tt"),
    (lambda f: (samples(f) / "tt_sample_2").rename(samples(f) / "tt_sample_2b"),
     "not a sample of tt"),
    (lambda f: shutil.rmtree(f / "samples"), "0 samples at tt"),
])
def test_broken_runs_fail(tmp_path, change, reason):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    change(folder)
    with pytest.raises(mismatch.Failure, match=reason):
        runs(folder)


def test_another_count_fails():
    with pytest.raises(mismatch.Failure, match="5 samples at tt in .*, not 30"):
        runs(CASES, 30)


# ---------------------------------------------------------------- the command

@pytest.fixture
def record(tmp_path, monkeypatch):
    """main() on a copy of the cases with --reuse, five samples."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import runinfo
    monkeypatch.setattr(runinfo, "versions", lambda: VERSIONS)
    monkeypatch.setattr(mismatch, "SAMPLES", 5)
    out, target = tmp_path / "out", tmp_path / "iip2-mismatch.md"
    shutil.copytree(CASES, out)
    monkeypatch.setattr(sys, "argv", ["iip2_mismatch.py", "--reuse", str(out), str(target)])
    return out, target


def test_command_writes_the_record_and_the_data(record):
    out, target = record
    assert mismatch.main() == 0
    assert target.read_text() == mismatch.document(runs(), VERSIONS)
    lines = (out / mismatch.DATA).read_text().splitlines()
    assert lines[0] == ",".join(mismatch.DATA_COLUMNS)
    assert lines[1:] == [",".join(str(x) for x in line) for line in mismatch.data_lines(runs())]
    assert lines[3] == "2,,2.62,4.05,2.5,3.98,2.31,2.001,20.0"


def test_command_fails_in_one_line(record, capsys):
    out, target = record
    log(out, "tt_sample_5").unlink()
    assert mismatch.main() == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("iip2-mismatch: no run.log in ")
    assert not target.exists() and not (out / mismatch.DATA).exists()


# ---------------------------------------------------------------- the histogram

def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.fixture
def data(record):
    out, _ = record
    assert mismatch.main() == 0
    return out / mismatch.DATA


def test_draw_reads_the_data_and_writes_a_small_png(data, tmp_path):
    assert mismatch.read_data(data) == [(0, 3.39), (1, 3.1), (2, None), (3, 2.8), (4, None),
                                        (5, 3.25)]
    png = tmp_path / "iip2_mismatch.png"
    mismatch.draw(data, png)
    assert png_size(png) == (500, 320)


@pytest.mark.parametrize("change, reason", [
    (lambda p: p.unlink(), "no IIP2 mismatch data"),
    (lambda p: edit(p, "sample,iip2_dbm", "sample,iip3_dbm"), "not the IIP2 mismatch data file"),
    (lambda p: p.write_text(""), "not the IIP2 mismatch data file"),
    (lambda p: edit(p, "\n3,2.8,", "\n3,2.8.0,"), "iip2_dbm = 2.8.0 is not a number"),
    (lambda p: edit(p, "\n3,2.8,", "\n3,inf,"), "iip2_dbm = inf is not a number"),
    (lambda p: edit(p, "\n3,2.8,", "\n3,2.8,1,"), "garbled line 3,2.8,1,"),
    (lambda p: drop_line(p, "4,"), "samples are not 0 \\(nominal\\) to N in order"),
    (lambda p: edit(p, "\n3,2.8,", "\nthree,2.8,"), "garbled line three"),
])
def test_draw_fails_on_a_broken_data_file(data, tmp_path, change, reason):
    change(data)
    png = tmp_path / "iip2_mismatch.png"
    with pytest.raises(mismatch.Failure, match=reason):
        mismatch.draw(data, png)
    assert not png.exists()


def test_draw_fails_when_every_sample_is_held_back(data, tmp_path):
    lines = data.read_text().splitlines()
    data.write_text("\n".join([lines[0], lines[1]] + [
        ",".join([line.split(",")[0], ""] + line.split(",")[2:]) for line in lines[2:]]) + "\n")
    with pytest.raises(mismatch.Failure, match="no sample printed iip2_dbm"):
        mismatch.draw(data, tmp_path / "iip2_mismatch.png")
