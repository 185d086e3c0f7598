"""Known-answer tests of scripts/temperature.py's own arithmetic: no SPICE.

tests/cases/temperature/temperature.toml and the limits file it includes hold typical at
-40 C (tt_m40) and 27 C (tt), slow at -40 C (ss_m40) and 27 C (ss_p27), and two corners the
record must pass over. The run folders in tests/cases/temperature/runs/ are written by hand
in the layout of signoff sim's, with these figures:

| Corner | Gain | Gain at 1 GHz | NF | NF 0.1 GHz | NF 1 GHz | NF 1.2 GHz |
|---|---|---|---|---|---|---|
| tt_m40 | 23.0 | 23.5 | 3.5 | 3.2 | 3.4 | 3.5 |
| tt | 22.0 | 22.75 | 4.0 | 3.6 | 3.9 | 4.0 |
| ss_m40 | 20.5 | 21.0 | 4.5 | 4.0 | 4.4 | 4.5 |
| ss_p27 | 21.0 | 21.25 | 4.25 | 3.75 | 4.125 | 4.25 |

Typical gain falls with temperature and slow gain rises, and NF the other way round, so
the spreads are taken in both orders: tt gain 22.0 at 27 C to 23.0 at -40 C (spread 1.0,
change -1.0), ss gain 20.5 at -40 C to 21.0 at 27 C (spread 0.5, change +0.5), tt NF 3.5 to
4.0 (+0.5), ss NF 4.5 at -40 C to 4.25 at 27 C (spread 0.25, change -0.25).
"""
import csv
import importlib.util
import itertools
import pathlib
import shutil
import sys

import pytest
from test_mismatch_corners import drop_line, edit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "temperature"
CONFIG = "tests/cases/temperature/temperature.toml"
TEMPERATURES = [-40, 27]
VERSIONS = "signoff 1.6c, ngspice-45"

spec = importlib.util.spec_from_file_location("temperature", ROOT / "scripts" / "temperature.py")
temperature = importlib.util.module_from_spec(spec)
spec.loader.exec_module(temperature)

KNOWN = {
    "tt_m40": ("tt", 1.8, -40, [23.0, 23.5, 3.5, 3.2, 3.4, 3.5]),
    "tt": ("tt", 1.8, 27, [22.0, 22.75, 4.0, 3.6, 3.9, 4.0]),
    "ss_m40": ("ss", 1.71, -40, [20.5, 21.0, 4.5, 4.0, 4.4, 4.5]),
    "ss_p27": ("ss", 1.71, 27, [21.0, 21.25, 4.25, 3.75, 4.125, 4.25]),
}


def known_rows():
    return [{"process": p, "vdd": v, "temp": t, "corner": c, **dict(zip(temperature.VALUES, f))}
            for c, (p, v, t, f) in KNOWN.items()]


def fields(line):
    return [field.strip() for field in line.strip().strip("|").split("|")]


# ---------------------------------------------------------------- the configuration

def test_corners_follow_the_include():
    found = temperature.configured_corners(CONFIG)
    assert [c["name"] for c in found] == ["tt", "ss_hot", "ss_cold", "tt_m40", "ss_m40",
                                          "ss_p27", "ss_p27_rlow", "tt_lowvdd"]


def test_series_takes_each_process_at_its_supply_with_nominal_passives():
    found = temperature.series(temperature.configured_corners(CONFIG), temperatures=TEMPERATURES)
    assert found == {"tt": [(-40, "tt_m40"), (27, "tt")], "ss": [(-40, "ss_m40"), (27, "ss_p27")]}


def test_project_configuration_covers_the_six_temperatures():
    found = temperature.series(temperature.configured_corners(temperature.CONFIG))
    assert temperature.TEMPERATURES == [-40, -15, 10, 27, 55, 85]
    assert found == {"tt": [(-40, "tt_m40"), (-15, "tt_m15"), (10, "tt_p10"), (27, "tt"),
                            (55, "tt_p55"), (85, "tt_p85")],
                     "ss": [(-40, "ss_m40"), (-15, "ss_m15"), (10, "ss_p10"), (27, "ss_p27"),
                            (55, "ss_p55"), (85, "ss_p85")]}


def test_temperatures_not_covered_fail():
    corners = temperature.configured_corners(CONFIG)
    with pytest.raises(temperature.Failure, match=r"no corner for tt at 1\.8 V, passives "
                       r"nominal, at -15 C, 10 C, 55 C, 85 C$"):
        temperature.series(corners)


def test_a_temperature_held_only_by_a_corner_with_passives_fails(tmp_path):
    path = tmp_path / "temperature.toml"
    path.write_text((CASES / "temperature.toml").read_text().replace('name = "ss_p27"\n',
                                                                        'name = "ss_x"\n'
                                                                        'res = "low"\n'))
    with pytest.raises(temperature.Failure, match=r"no corner for ss at 1\.71 V, passives "
                       r"nominal, at 27 C$"):
        temperature.series(temperature.configured_corners(path), temperatures=TEMPERATURES)


def test_two_corners_at_one_temperature_fail(tmp_path):
    path = tmp_path / "temperature.toml"
    path.write_text((CASES / "temperature.toml").read_text() +
                    '\n[[corner]]\nname = "tt_p27"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(temperature.Failure, match=r"tt and tt_p27 are both tt at 1\.8 V and "
                       r"27 C"):
        temperature.series(temperature.configured_corners(path), temperatures=TEMPERATURES)


@pytest.mark.parametrize("text, reason", [
    (None, "No such file"),
    ('include = "tests/cases/temperature/absent.toml"\n', "absent.toml: .*No such file"),
    ('[[corner]\nname = "tt"\n', "temperature.toml: "),
    ('[[corner]]\nname = "tt_m40"\nprocess = "tt"\ntemp = -40\n', "a corner without name"),
])
def test_unreadable_configuration_fails(tmp_path, text, reason):
    path = tmp_path / "temperature.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(temperature.Failure, match=reason):
        temperature.configured_corners(path)


def test_a_configuration_that_includes_itself_fails(tmp_path):
    path = tmp_path / "temperature.toml"
    path.write_text(f'include = "{path}"\n')
    with pytest.raises(temperature.Failure, match="includes itself"):
        temperature.configured_corners(path)


# ---------------------------------------------------------------- reading the runs

@pytest.mark.parametrize("corner", list(KNOWN))
def test_runs_read_right(corner):
    _, _, temp, figures = KNOWN[corner]
    found = temperature.read_corner(CASES / "runs" / corner, corner, temp)
    assert found == dict(zip(temperature.VALUES, figures))


def ac_log(folder, corner="ss_m40"):
    return folder / "spec" / "ac" / corner / "run.log"


def noise_log(folder, corner="ss_m40"):
    return folder / "spec" / "noise" / corner / "run.log"


def band(folder, corner="ss_m40"):
    return folder / "spec" / "ac" / corner / "ac_band.txt"


@pytest.mark.parametrize("change, reason", [
    (lambda f: shutil.rmtree(f), "no run.log in .*spec/ac/ss_m40$"),
    (lambda f: shutil.rmtree(f / "spec" / "noise"), "no run.log in .*spec/noise/ss_m40$"),
    (lambda f: noise_log(f).unlink(), "no run.log in .*spec/noise/ss_m40$"),
    (lambda f: drop_line(ac_log(f), "gain_db ="), "gain_db printed 0 times"),
    (lambda f: drop_line(noise_log(f), "nf_1g_db ="), "nf_1g_db printed 0 times"),
    (lambda f: edit(noise_log(f), "nf_db = 4.5000000000e+00", "nf_db = 4.5e+0.0"),
     r"nf_db = 4\.5e\+0\.0 is not a number"),
    (lambda f: edit(ac_log(f), "gain_db = 2.0500000000e+01", "gain_db = nan"),
     "gain_db = nan is not a number"),
    (lambda f: edit(noise_log(f), "nf_0p1g_db = 4.0000000000e+00", "nf_0p1g_db = inf"),
     "nf_0p1g_db = inf is not a number"),
    (lambda f: edit(noise_log(f), "nf_1p2g_db =", "nf_db = 4.6\nnf_1p2g_db ="),
     "nf_db printed 2 times"),
    (lambda f: edit(ac_log(f), "s11_db =", "gain_db = 20.5\ns11_db ="), "gain_db printed 2 times"),
    (lambda f: edit(noise_log(f), "TEMP = -40.000000", "TEMP = 27.000000"),
     "ran at 27 C, not -40 C"),
    (lambda f: drop_line(ac_log(f), "Doing analysis"), "no analysis temperature"),
    (lambda f: band(f).unlink(), "no ac_band.txt in .*ac/ss_m40$"),
    (lambda f: edit(band(f), " 1.0000000000e+09", " 1.0100000000e+09"), "0 points at 1 GHz"),
    (lambda f: edit(band(f), " 1.2000000000e+09", " 1.0000000000e+09"), "2 points at 1 GHz"),
    (lambda f: edit(band(f), "2.1000000000e+01  1.5", "2.1000000000e+01 nan 1.5"),
     r"ac_band\.txt:3: garbled line"),
    (lambda f: edit(band(f), "-1.3000000000e+01 \n", "\n"), r"ac_band\.txt:4: garbled line"),
    (lambda f: edit(band(f), "gain_v", "gain"), "no frequency and gain_v columns"),
])
def test_broken_runs_fail(tmp_path, change, reason):
    folder = tmp_path / "ss_m40"
    shutil.copytree(CASES / "runs" / "ss_m40", folder)
    change(folder)
    with pytest.raises(temperature.Failure, match=reason):
        temperature.read_corner(folder, "ss_m40", -40)


# ---------------------------------------------------------------- spread

def test_spread_known_answer_in_both_orders():
    falling = temperature.spread([(-40, 23.0), (27, 22.0)])
    assert falling == {"lowest": (22.0, 27), "highest": (23.0, -40), "spread": 1.0,
                       "change": -1.0}
    rising = temperature.spread([(-40, 20.5), (27, 21.0)])
    assert rising == {"lowest": (20.5, -40), "highest": (21.0, 27), "spread": 0.5,
                      "change": 0.5}


@pytest.mark.parametrize("points", list(itertools.permutations(
    [(-40, 4.0), (10, 3.5), (27, 3.75), (85, 4.75)])))
def test_spread_in_any_order(points):
    assert temperature.spread(list(points)) == {"lowest": (3.5, 10), "highest": (4.75, 85),
                                                "spread": 1.25, "change": 0.75}


def test_one_temperature_gives_no_spread():
    with pytest.raises(temperature.Failure, match="1 temperatures give no spread"):
        temperature.spread([(27, 22.0)])


# ---------------------------------------------------------------- the record

def test_document_tables_and_spreads():
    text = temperature.document(known_rows(), VERSIONS)
    lines = text.splitlines()
    assert lines[0] == "# Gain and NF against temperature"
    assert "Do not edit by hand" in text and VERSIONS in text and "extraction" in text
    assert "`signoff sim config/temperature.toml ac noise --corner CORNER --samples 0`" in text
    assert lines.index("## Typical, 1.8 V") < lines.index("## Slow, 1.71 V")
    rows = [fields(line) for line in lines if line.startswith(("| -40 ", "| 27 "))]
    assert rows == [["-40", "tt_m40", "23.00", "23.50", "3.500", "3.200", "3.400", "3.500"],
                    ["27", "tt", "22.00", "22.75", "4.000", "3.600", "3.900", "4.000"],
                    ["-40", "ss_m40", "20.50", "21.00", "4.500", "4.000", "4.400", "4.500"],
                    ["27", "ss_p27", "21.00", "21.25", "4.250", "3.750", "4.125", "4.250"]]
    spreads = [fields(line) for line in lines if line.startswith(("| tt, ", "| ss, "))]
    assert len(spreads) == 2 * len(temperature.COLUMNS)
    assert spreads[0] == ["tt, 1.8 V", "Gain, least", "22.00 dB at 27 C", "23.00 dB at -40 C",
                          "1.00", "-1.00"]
    assert spreads[2] == ["tt, 1.8 V", "NF, largest", "3.500 dB at -40 C", "4.000 dB at 27 C",
                          "0.500", "+0.500"]
    assert spreads[6] == ["ss, 1.71 V", "Gain, least", "20.50 dB at -40 C", "21.00 dB at 27 C",
                          "0.50", "+0.50"]
    assert spreads[8] == ["ss, 1.71 V", "NF, largest", "4.250 dB at 27 C", "4.500 dB at -40 C",
                          "0.250", "-0.250"]
    assert "From -40 to 27 C the least gain moves by 1.00 dB at tt and 0.50 dB at ss, and the " \
        "largest NF by 0.500 dB at tt and 0.250 dB at ss." in text


# ---------------------------------------------------------------- the command

@pytest.fixture
def record(tmp_path, monkeypatch):
    """main() with --reuse on a copy of the runs and the cases' configuration."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import runinfo
    monkeypatch.setattr(runinfo, "versions", lambda: VERSIONS)
    monkeypatch.setattr(temperature, "CONFIG", CONFIG)
    monkeypatch.setattr(temperature, "TEMPERATURES", TEMPERATURES)
    out, target = tmp_path / "out", tmp_path / "temperature.md"
    shutil.copytree(CASES / "runs", out)
    monkeypatch.setattr(sys, "argv", ["temperature.py", "--reuse", str(out), str(target)])
    return out, target


def test_command_writes_the_record_and_the_data(record):
    out, target = record
    assert temperature.main() == 0
    assert target.read_text() == temperature.document(known_rows(), VERSIONS)
    with (out / temperature.DATA).open(newline="") as handle:
        lines = list(csv.reader(handle))
    assert lines[0] == ["process", "vdd", "temp", "corner", "gain_db", "gain_1g_db", "nf_db",
                        "nf_0p1g_db", "nf_1g_db", "nf_1p2g_db"]
    assert [[line[3], float(line[2]), float(line[1])] + [float(x) for x in line[4:]]
            for line in lines[1:]] == [[c, t, v, *f] for c, (_, v, t, f) in KNOWN.items()]
    assert temperature.read_data(out / temperature.DATA) == known_rows()


def test_command_fails_in_one_line(record, capsys):
    out, target = record
    shutil.rmtree(out / "ss_p27")
    assert temperature.main() == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("temperature: no run.log in ")
    assert "ss_p27" in error
    assert not target.exists() and not (out / temperature.DATA).exists()


def test_command_fails_when_a_temperature_is_not_configured(record, monkeypatch, capsys):
    out, target = record
    monkeypatch.setattr(temperature, "TEMPERATURES", [-40, 27, 85])
    assert temperature.main() == 1
    assert capsys.readouterr().err == \
        "temperature: no corner for tt at 1.8 V, passives nominal, at 85 C\n"
    assert not target.exists()


# ---------------------------------------------------------------- the picture

def test_draw_writes_a_small_png(tmp_path):
    data, png = tmp_path / "temperature.csv", tmp_path / "temperature.png"
    temperature.write_data(data, known_rows())
    temperature.draw(data, png)
    import matplotlib.image
    height, width = matplotlib.image.imread(png).shape[:2]
    assert (width, height) == (500, 440)


@pytest.mark.parametrize("change, reason", [
    (lambda p: p.unlink(), "no temperature data"),
    (lambda p: p.write_text(""), "not the temperature record's data file"),
    (lambda p: edit(p, "gain_db,", "gain,"), "not the temperature record's data file"),
    (lambda p: p.write_text(p.read_text().splitlines(True)[0]), "no runs"),
    (lambda p: edit(p, "tt,1.8,27,tt,22.0", "tt,1.8,27,tt"), ":3: garbled line"),
    (lambda p: edit(p, "tt,1.8,27,tt,22.0", "tt,1.8,27,tt,n/a"), ":3: garbled line"),
    (lambda p: edit(p, "ss,1.71,-40,ss_m40,20.5", "ss,1.71,-40,ss_m40,nan"), ":4: garbled line"),
])
def test_draw_refuses_a_broken_data_file(tmp_path, change, reason):
    data, png = tmp_path / "temperature.csv", tmp_path / "temperature.png"
    temperature.write_data(data, known_rows())
    change(data)
    with pytest.raises(temperature.Failure, match=reason):
        temperature.draw(data, png)
    assert not png.exists()
