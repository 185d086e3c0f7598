"""Known-answer tests of scripts/datasheet.py's own arithmetic: no SPICE.

The cases in tests/cases/datasheet/ are written by hand: two values files whose worst
entries come first in one and last in the other, a garbled one, a curve file in
ngspice's wrdata layout whose columns are straight lines (gain 20 - 2 f, signed imbalance
0.3 - f, phase error 1 + f, S11 -20 + 5 f, f in GHz) and the supply run's two curves
(differential -40 + 10 f, common mode -0.5 - f) with the run log that matches them,
and make mismatch-corners' data for two corners with three draws each, its lines out of
order. Its |imbalance| draws are 0.75, 0.25, 1.25 dB at ss_cold (mean 0.75, sigma 0.5) and
0.5, 1.5, 1.0 dB at ff_cold (mean 1.0, sigma 0.5), some of them negative.
"""
import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

EXTRACTED, SCHEMATIC = datasheet.EXTRACTED, datasheet.SCHEMATIC
GAIN = {"name": "gain", "figure": "ac.gain_db", "min": 13, "unit": "dB"}
IMBALANCE = {"name": "imbalance", "figure": "ac.imbalance_db", "max": 1.0, "unit": "dB"}
NF = {"name": "nf", "figure": "noise.nf_db", "max": 5.0, "unit": "dB"}
CORNERS = [{"name": "tt"}, {"name": "ss_hot_rlow"}]


def configs(*rows, schematic_rows=None):
    return {EXTRACTED: {"name": "rajah_balun", "corner": CORNERS, "spec": list(rows)},
            SCHEMATIC: {"name": "rajah_balun-schematic", "corner": CORNERS,
                        "spec": list(schematic_rows if schematic_rows is not None else rows)}}


def values():
    return {EXTRACTED: datasheet.read_values(CASES / "values_first.csv"),
            SCHEMATIC: datasheet.read_values(CASES / "values_second.csv")}


def table_row(lines, name):
    found = [line for line in lines if line.startswith(f"| `{name}`")]
    assert len(found) == 1, lines
    return [field.strip() for field in found[0].strip("|").split("|")]


# ---------------------------------------------------------------- worst per row

@pytest.mark.parametrize("entries", [[("tt", 21.8), ("ss_hot_rlow", 19.3)],
                                     [("ss_hot_rlow", 19.3), ("tt", 21.8)]])
def test_min_row_takes_the_least(entries):
    assert datasheet.worst(GAIN, entries) == ("ss_hot_rlow", 19.3)


@pytest.mark.parametrize("entries", [[("tt", 0.448), ("ss_hot_rlow", 0.062)],
                                     [("ss_hot_rlow", 0.062), ("tt", 0.448)]])
def test_max_row_takes_the_greatest(entries):
    assert datasheet.worst(IMBALANCE, entries) == ("tt", 0.448)


def test_negative_max_row_takes_the_greatest():
    s11 = {"name": "s11", "figure": "ac.s11_db", "max": -8, "unit": "dB"}
    assert datasheet.worst(s11, [("tt", -12.6), ("ss_hot_rlow", -12.0)])[1] == -12.0
    assert datasheet.worst(s11, [("ss_hot_rlow", -12.0), ("tt", -12.6)])[1] == -12.0


def test_table_takes_the_worst_per_row_and_file():
    lines = datasheet.results_table(configs(GAIN, IMBALANCE, NF), values(), set())
    gain = table_row(lines, "gain")
    assert gain[2:] == ["19.30 dB, ss_hot_rlow (extracted)", "19.50 dB, ss_hot_rlow (schematic)",
                        "met"]
    imbalance = table_row(lines, "imbalance")
    assert imbalance[2:] == ["0.4480 dB, tt (extracted)", "0.3000 dB, ss_hot_rlow (schematic)",
                             "met"]
    nf = table_row(lines, "nf")
    assert nf[2] == "5.600 dB, ss_hot_rlow (extracted)" and nf[4] == "missed"


def test_limits_come_from_the_rows():
    lines = datasheet.results_table(configs(GAIN, IMBALANCE, NF), values(), set())
    assert table_row(lines, "gain")[1] == ">= 13 dB"
    assert table_row(lines, "nf")[1] == "<= 5 dB"


def test_configuration_limits_are_read_through_includes():
    config = datasheet.load_config(EXTRACTED)
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["gain"]["min"] == 13 and rows["nf"]["max"] == 5.0
    assert "bias_startup" in rows
    assert [c["name"] for c in config["corner"]][0] == "tt"


# ---------------------------------------------------------------- missing and garbled

def test_missing_figure_is_not_run_never_zero():
    lines = datasheet.results_table(configs(GAIN, IMBALANCE, NF), values(), set())
    assert table_row(lines, "nf")[3] == "not run (schematic)"


def test_missing_corner_is_named():
    three = CORNERS + [{"name": "ff_cold"}]
    both = configs(GAIN, IMBALANCE, NF)
    both[EXTRACTED]["corner"] = three
    cell = table_row(datasheet.results_table(both, values(), set()), "gain")[2]
    assert cell == "19.30 dB, ss_hot_rlow (extracted), not run at ff_cold"


def test_row_missing_from_every_file_fails():
    s11 = {"name": "s11", "figure": "ac.s11_db", "max": -8, "unit": "dB"}
    with pytest.raises(datasheet.Failure, match="s11"):
        datasheet.results_table(configs(GAIN, IMBALANCE, NF, s11), values(), set())


def test_pending_row_missing_everywhere_is_not_run():
    model = {"name": "model_nf", "figure": "model.nf_error_db", "max": 0.5, "unit": "dB"}
    pending = {"rajah_balun:spec:model_nf", "rajah_balun-schematic:spec:model_nf"}
    lines = datasheet.results_table(configs(GAIN, IMBALANCE, NF, model), values(), pending)
    assert table_row(lines, "model_nf")[2:] == ["not run (model)", "not run (model)",
                                                "not run, pending"]


def test_model_figure_is_tagged_model():
    model = {"name": "model_nf", "figure": "model.nf_error_db", "max": 0.5, "unit": "dB"}
    found = values()
    found[EXTRACTED]["model_nf"] = [("tt", 0.21, "dB"), ("ss_hot_rlow", 0.35, "dB")]
    lines = datasheet.results_table(configs(GAIN, IMBALANCE, NF, model), found,
                                    {"rajah_balun-schematic:spec:model_nf"})
    assert table_row(lines, "model_nf")[2:4] == ["0.3500 dB, ss_hot_rlow (model)",
                                                  "not run (model)"]


def test_row_not_in_the_configuration_fails():
    with pytest.raises(datasheet.Failure, match="nf"):
        datasheet.results_table(configs(GAIN, IMBALANCE), values(), set())


@pytest.mark.parametrize("text", [
    None,
    "",
    "row,where,value\ngain,tt,21.8\n",
    "row,where,value,unit,netlist\ngain,tt,21.8,dB\n",
    "row,where,value,unit,netlist\ngain,tt,,dB,configured\n",
    "row,where,value,unit,netlist\ngain,tt,nan,dB,configured\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.Failure):
        datasheet.read_values(path)


def test_garbled_values_case_fails():
    with pytest.raises(datasheet.Failure, match="nineteen"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_unit_other_than_the_rows_fails():
    found = values()
    found[EXTRACTED]["gain"] = [("tt", 21.8, "mV")]
    with pytest.raises(datasheet.Failure, match="unit"):
        datasheet.results_table(configs(GAIN, IMBALANCE, NF), found, set())


# ---------------------------------------------------------------- curves

def test_curve_file_reads_back():
    curve = datasheet.read_curve(CASES / "ac_band.txt")
    assert list(curve) == ["frequency", "gain_v", "imb_signed_v", "phase_v", "s11_v"]
    assert len(curve["frequency"]) == 12
    assert curve["frequency"][0] == 1e8 and curve["frequency"][-1] == 1.2e9
    assert curve["gain_v"][-1] == pytest.approx(17.6)
    assert curve["imb_signed_v"][0] == pytest.approx(0.2)
    assert curve["imb_signed_v"][-1] == pytest.approx(-0.9)
    assert datasheet.reduce(curve["imb_signed_v"], "largest magnitude") == pytest.approx(0.9)
    assert datasheet.reduce(curve["imb_signed_v"], "max") == pytest.approx(0.2)
    assert datasheet.reduce(curve["gain_v"], "min") == pytest.approx(17.6)


@pytest.mark.parametrize("name", ["gain", "imbalance", "phase_error", "s11"])
def test_curve_agrees_with_the_decks_figure(tmp_path, name):
    curve = next(c for c in datasheet.CURVES if c["row"] == name)
    shutil.copy(CASES / "ac_band.txt", tmp_path)
    shutil.copy(CASES / "run.log", tmp_path)
    frequency, values_ = datasheet.check_curve(tmp_path, curve)
    assert len(frequency) == len(values_) == 12


def test_curve_against_another_figure_fails(tmp_path):
    curve = next(c for c in datasheet.CURVES if c["row"] == "imbalance")
    shutil.copy(CASES / "ac_band.txt", tmp_path)
    log = (CASES / "run.log").read_text().replace("imbalance_db = 9.0000000000e-01",
                                                   "imbalance_db = 2.0000000000e-01")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(datasheet.Failure, match="imbalance_db"):
        datasheet.check_curve(tmp_path, curve)


def test_curve_without_its_file_fails(tmp_path):
    shutil.copy(CASES / "run.log", tmp_path)
    with pytest.raises(datasheet.Failure, match="no curve file"):
        datasheet.check_curve(tmp_path, datasheet.CURVES[0])


@pytest.mark.parametrize("cut", ["field", "number"])
def test_garbled_curve_fails(tmp_path, cut):
    lines = (CASES / "ac_band.txt").read_text().splitlines()
    fields = lines[5].split()
    lines[5] = " ".join(fields[:-1]) if cut == "field" else " ".join(fields[:-1] + ["x"])
    (tmp_path / "ac_band.txt").write_text("\n".join(lines))
    with pytest.raises(datasheet.Failure):
        datasheet.read_curve(tmp_path / "ac_band.txt")


# ---------------------------------------------------------------- receiver views

def test_supply_curves_known_answer(tmp_path):
    """The differential curve is largest at 1.2 GHz and the common mode at 0.1 GHz."""
    shutil.copy(CASES / "supply_band.txt", tmp_path)
    shutil.copy(CASES / "run.log", tmp_path)
    frequency, curves = datasheet.check_supply(tmp_path)
    assert len(frequency) == 12
    assert max(curves["supply_diff_db"]) == pytest.approx(-28.0)
    assert curves["supply_diff_db"].index(max(curves["supply_diff_db"])) == 11
    assert max(curves["supply_cm_db"]) == pytest.approx(-0.6)
    assert curves["supply_cm_db"].index(max(curves["supply_cm_db"])) == 0


@pytest.mark.parametrize("old, new", [("supply_diff_db = -2.8", "supply_diff_db = -2.9"),
                                      ("supply_cm_db = -6.0", "supply_cm_db = +6.0")])
def test_supply_curve_against_another_figure_fails(tmp_path, old, new):
    shutil.copy(CASES / "supply_band.txt", tmp_path)
    (tmp_path / "run.log").write_text((CASES / "run.log").read_text().replace(old, new))
    with pytest.raises(datasheet.Failure, match=new.split()[0]):
        datasheet.check_supply(tmp_path)


def test_supply_without_its_file_or_figure_fails(tmp_path):
    shutil.copy(CASES / "run.log", tmp_path)
    with pytest.raises(datasheet.Failure, match="no curve file"):
        datasheet.check_supply(tmp_path)
    shutil.copy(CASES / "supply_band.txt", tmp_path)
    log = (CASES / "run.log").read_text().replace("supply_cm_db", "supply_xx_db")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(datasheet.Failure, match="printed no supply_cm_db"):
        datasheet.check_supply(tmp_path)


VIEW_SPECS = {"reverse_isolation": {"name": "reverse_isolation", "max": -30},
              "p1db": {"name": "p1db", "min": -20},
              "iip2_stretch": {"name": "iip2_stretch", "min": 20, "corners": ["tt"]}}
VIEW_VALUES = {"reverse_isolation": [("tt", -58.2, "dB"), ("ss_cold", -55.04, "dB")],
               "p1db": [("ss_cold", -9.5, "dBm"), ("tt", -8.25, "dBm")],
               "iip2_stretch": [("tt", 31.456, "dBm")]}
VIEW_SUPPLY = {"tt": {"supply_diff_db": -31.889, "supply_cm_db": -0.228},
               "ss_cold": {"supply_diff_db": -29.5, "supply_cm_db": -0.3}}


def test_views_table_known_answer():
    """Each corner takes its own entry whatever the values file's order; the row held at tt
    alone is 'not run' elsewhere."""
    lines = datasheet.views_table(["tt", "ss_cold"], VIEW_SPECS, VIEW_VALUES, VIEW_SUPPLY)
    assert lines[0] == ("| Corner | Supply, differential (dB) | Supply, common mode (dB) | "
                        "S12 (dB) | P1dB (dBm) | IIP2 (dBm) |")
    assert lines[2] == "| tt | -31.89 | -0.23 | -58.20 | -8.25 | 31.46 |"
    assert lines[3] == "| ss_cold | -29.50 | -0.30 | -55.04 | -9.50 | not run |"


def test_views_table_missing_figure_fails():
    values_ = dict(VIEW_VALUES, p1db=[("tt", -8.25, "dBm")])
    with pytest.raises(datasheet.Failure, match="p1db has 0 figures at ss_cold"):
        datasheet.views_table(["tt", "ss_cold"], VIEW_SPECS, values_, VIEW_SUPPLY)
    supply = {"tt": VIEW_SUPPLY["tt"], "ss_cold": {"supply_diff_db": -29.5}}
    with pytest.raises(datasheet.Failure, match="ss_cold printed no supply_cm_db"):
        datasheet.views_table(["tt", "ss_cold"], VIEW_SPECS, VIEW_VALUES, supply)
    specs = {k: v for k, v in VIEW_SPECS.items() if k != "iip2_stretch"}
    with pytest.raises(datasheet.Failure, match="no row iip2_stretch"):
        datasheet.views_table(["tt"], specs, VIEW_VALUES, VIEW_SUPPLY)


def test_iip2_lines_known_answer():
    """The least sample wherever it lies, the median of the samples with a figure (the
    nominal run not among them), and a held-back sample counted."""
    found = [(0, 3.4), (1, 4.0), (2, None), (3, 2.5), (4, 3.0), (5, 3.5)]
    assert datasheet.iip2_lines(found) == [
        "| IIP2 over 5 mismatch samples, tt | least 2.50 dBm (sample 3), median 3.25 dBm, "
        "nominal 3.40 dBm, 1 held back by the bench | extracted | `make iip2-mismatch` |"]
    reverse = [(0, 3.4), (1, 2.5), (2, 4.0), (3, 3.0)]
    assert "least 2.50 dBm (sample 1), median 3.00 dBm" in datasheet.iip2_lines(reverse)[0]


@pytest.mark.parametrize("found", [[(0, None), (1, 3.0)], [(0, 3.4), (1, None)], []])
def test_iip2_lines_without_a_figure_fails(found):
    with pytest.raises(datasheet.Failure):
        datasheet.iip2_lines(found)


def temperature_row(process, vdd, temp, gain, nf):
    return {"process": process, "vdd": vdd, "temp": temp, "gain_db": gain, "nf_db": nf}


def test_temperature_lines_known_answer():
    """Rows in any order; the ends are the coldest and hottest runs, and the spread takes
    the highest and lowest wherever they lie (tt's gain peaks at 27 C)."""
    rows = [temperature_row("ss", 1.71, 85, 22.0, 4.9), temperature_row("tt", 1.8, 27, 25.0, 4.0),
            temperature_row("tt", 1.8, -40, 24.0, 3.0), temperature_row("ss", 1.71, -40, 24.5, 3.2),
            temperature_row("tt", 1.8, 85, 22.5, 4.75)]
    lines = datasheet.temperature_lines(rows)
    assert lines == [
        "| Least gain over the band, ss, 1.71 V, -40 to 85 C | 24.50 to 22.00 dB, spread 2.50 dB "
        "| extracted | `make temperature` |",
        "| Largest NF over the band, ss, 1.71 V, -40 to 85 C | 3.20 to 4.90 dB, spread 1.70 dB "
        "| extracted | `make temperature` |",
        "| Least gain over the band, tt, 1.8 V, -40 to 85 C | 24.00 to 22.50 dB, spread 2.50 dB "
        "| extracted | `make temperature` |",
        "| Largest NF over the band, tt, 1.8 V, -40 to 85 C | 3.00 to 4.75 dB, spread 1.75 dB "
        "| extracted | `make temperature` |"]


def test_mismatch_lines_known_answer():
    """The case's ff_cold draws: |imbalance| 0.5, 1.5, 1.0 (sample 2 the largest, though
    signed -1.5), phase 2.2, 2.1, 2.3 (sample 3); nominal -0.4 dB and 2.0 deg."""
    path = CASES / "mismatch_corners.csv"
    imbalance = datasheet.read_mismatch(path, ["ss_cold", "ff_cold"], 3)
    phase = datasheet.read_mismatch(path, ["ss_cold", "ff_cold"], 3, "phase_error_deg")
    lines = datasheet.mismatch_lines(imbalance, phase, ["ff_cold"], 3)
    assert lines == [
        "| Imbalance over 3 mismatch samples, ff_cold | largest 1.500 dB (sample 2), nominal "
        "0.400 dB | extracted | `make mismatch-corners` |",
        "| Phase error over 3 mismatch samples, ff_cold | largest 2.300 deg (sample 3), nominal "
        "2.000 deg | extracted | `make mismatch-corners` |"]
    with pytest.raises(datasheet.Failure, match="no samples at ss_hot_rlow"):
        datasheet.mismatch_lines(imbalance, phase, ["ss_hot_rlow"], 3)


# ---------------------------------------------------------------- the document

def test_table_goes_between_the_markers(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text(f"# Title\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nAfter.\n")
    datasheet.write_table(doc, ["| a |", "|---|"], "the runs")
    text = doc.read_text()
    assert "old table" not in text and "| a |" in text
    assert text.startswith("# Title\n\n") and text.endswith("\n\nAfter.\n")
    assert "scripts/datasheet.py" in text.split(datasheet.BEGIN)[1]


def test_document_without_markers_fails(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text("# Title\n")
    with pytest.raises(datasheet.Failure, match="marker"):
        datasheet.write_table(doc, ["| a |"], "the runs")


def test_garbled_iip3_data_fails(tmp_path):
    path = tmp_path / "iip3_sweep.csv"
    head = ",".join(datasheet.iip3_sweep.DATA_COLUMNS)
    path.write_text(head + "\ntt,-45,3.4,3.5,3.0,3.0,3.0,3.0,\ntt,-42,three\n")
    with pytest.raises(datasheet.Failure, match="garbled"):
        datasheet.read_iip3(path)
    path.write_text(head + "\ntt,-45,3.4,3.5,3.0,3.0,3.0,3.0,"
                           "\ntt,-42,3.3,3.6,3.0,3.0,3.0,3.0,3.3\n")
    assert datasheet.read_iip3(path) == {"tt": [(-45.0, 3.4, False), (-42.0, 3.3, True)]}


def test_dcr_table_known_answer():
    """Two corners with the three imbalances in different orders: each row keeps its own
    order and its spread is the greatest less the least."""
    lines = datasheet.dcr_table({
        "tt": {"imbalance_dcr0p5_db": 0.281, "imbalance_db": 0.164, "imbalance_dcr4_db": 0.070},
        "ss_cold": {"imbalance_dcr0p5_db": 0.524, "imbalance_db": 0.638,
                    "imbalance_dcr4_db": 0.782}})
    assert lines[0] == "| Corner | DCR 0.5 ohm | DCR 2 ohm | DCR 4 ohm | Spread |"
    assert lines[2] == "| tt | 0.281 | 0.164 | 0.070 | 0.211 |"
    assert lines[3] == "| ss_cold | 0.524 | 0.638 | 0.782 | 0.258 |"


def test_dcr_table_without_a_figure_fails():
    with pytest.raises(datasheet.Failure, match="ss_hot printed no imbalance_dcr4_db"):
        datasheet.dcr_table({"ss_hot": {"imbalance_dcr0p5_db": 0.25, "imbalance_db": 0.27}})



# ---------------------------------------------------------------- mismatch at every corner

ALL_CORNERS = ["tt", "ss_hot", "ss_hot_rlow", "ss_cold", "ff_cold"]
HEAD = ",".join(datasheet.CORNER_COLUMNS)


def fields(line):
    return [field.strip() for field in line.strip("|").split("|")]


def test_corner_statistics_known_answer():
    found = datasheet.tail([0.5, 1.5, 1.0], 1.0)
    assert (found["mean"], found["sigma"], found["budget"]) == (1.0, 0.5, 2.5)
    assert (found["largest"], found["over"], found["count"]) == (1.5, 1, 3)


@pytest.mark.parametrize("samples", [[0.2, 0.9, 0.4], [0.4, 0.9, 0.2]])
def test_corner_largest_in_either_order(samples):
    assert datasheet.tail(samples, 1.0)["largest"] == 0.9


def test_negative_imbalance_counts_by_magnitude():
    found = datasheet.tail([-0.5, 1.5, -1.0], 1.0)
    assert (found["mean"], found["sigma"], found["largest"]) == (1.0, 0.5, 1.5)
    assert datasheet.tail([-1.25, 0.5, 0.75], 1.0)["over"] == 1


def test_over_the_limit_is_strictly_beyond_it():
    assert datasheet.tail([1.0, 1.0, 0.999, 1.001, 2.0], 1.0)["over"] == 2
    assert datasheet.tail([1.0, 1.0, 0.999, 1.001, 2.0], 0.5)["over"] == 5


def test_one_sample_has_no_sigma():
    with pytest.raises(datasheet.Failure, match="sigma"):
        datasheet.tail([0.4], 1.0)


def test_mismatch_data_reads_back_in_corner_order():
    found = datasheet.read_mismatch(CASES / "mismatch_corners.csv", ALL_CORNERS, 3)
    assert list(found) == ["ss_cold", "ff_cold"]
    assert found["ss_cold"][0] == 0.25 and list(found["ss_cold"][1]) == [0.75, 0.25, 1.25]
    assert found["ff_cold"][0] == 0.4 and list(found["ff_cold"][1]) == [0.5, 1.5, 1.0]


def test_corner_table_known_answer():
    spice = datasheet.read_mismatch(CASES / "mismatch_corners.csv", ALL_CORNERS, 3)
    model = {"tt": (-0.2, [0.5, 1.5, 1.0]), "ss_hot": (0.3, [0.25, 0.75, 1.25]),
             "ss_cold": (0.1, [1.0, 1.5, 0.5]), "ff_cold": (0.6, [-1.25, 0.75, 0.25])}
    lines = datasheet.corner_table(model, spice, 1.0)
    head = fields(lines[0])
    assert head[0] == "Corner" and len(head) == 13 and len(fields(lines[1])) == 13
    assert head[6] == "Model over 1 dB" and head[12] == "SPICE over 1 dB"
    assert [fields(line)[0] for line in lines[2:]] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert fields(lines[2]) == ["tt", "0.200", "1.000", "0.500", "2.500", "1.500", "1 of 3"] \
        + [""] * 6
    assert fields(lines[3])[7:] == [""] * 6
    assert fields(lines[4]) == ["ss_cold", "0.100", "1.000", "0.500", "2.500", "1.500",
                                "1 of 3", "0.250", "0.750", "0.500", "2.250", "1.250",
                                "1 of 3"]
    assert fields(lines[5]) == ["ff_cold", "0.600", "0.750", "0.500", "2.250", "1.250",
                                "1 of 3", "0.400", "1.000", "0.500", "2.500", "1.500",
                                "1 of 3"]


def test_corner_table_has_its_markers_in_the_datasheet(tmp_path):
    text = (ROOT / "doc" / "datasheet.md").read_text()
    assert text.count(datasheet.CORNERS_BEGIN) == 1 and text.count(datasheet.CORNERS_END) == 1
    assert text.index(datasheet.MISMATCH_END) < text.index(datasheet.CORNERS_BEGIN) \
        < text.index(datasheet.CORNERS_END)
    doc = tmp_path / "datasheet.md"
    doc.write_text(text)
    datasheet.write_between(doc, datasheet.CORNERS_BEGIN, datasheet.CORNERS_END,
                            ["| Corner |", "|---|"], "the runs")
    head, rest = doc.read_text().split(datasheet.CORNERS_BEGIN)
    body, tail = rest.split(datasheet.CORNERS_END)
    assert head == text.split(datasheet.CORNERS_BEGIN)[0]
    assert tail == text.split(datasheet.CORNERS_END)[1]
    assert "Do not edit by hand" in body and "| Corner |\n|---|" in body


def test_model_sweep_takes_its_samples_and_seed():
    nominal, drawn = datasheet.model_sweep(ROOT / "tests" / "cases" / "model_typical.toml",
                                           50, datasheet.CORNER_SEED)
    assert len(drawn) == 50 and (drawn >= 0).all() and nominal >= 0
    again = datasheet.model_sweep(ROOT / "tests" / "cases" / "model_typical.toml", 50, 8)[1]
    assert (drawn != again).any()


def mismatch_lines():
    return (CASES / "mismatch_corners.csv").read_text().splitlines()


@pytest.mark.parametrize("change, reason", [
    (lambda lines: None, "no mismatch data"),
    (lambda lines: [], "not the mismatch data file"),
    (lambda lines: [HEAD], "no samples"),
    (lambda lines: [HEAD.replace("imbalance_db", "imb_db")] + lines[1:],
     "not the mismatch data file"),
    (lambda lines: [HEAD + ",vout_diff_mv"] + lines[1:], "not the mismatch data file"),
    (lambda lines: lines[:2] + ["ss_cold,0,x,1.0,22.0"] + lines[3:], "garbled"),
    (lambda lines: lines[:2] + ["ss_cold,0,nan,1.0,22.0"] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + ["ss_cold,0,0.25,1.0,"] + lines[3:], "garbled"),
    (lambda lines: lines[:2] + ["ss_cold,zero,0.25,1.0,22.0"] + lines[3:], "garbled"),
    (lambda lines: lines[:2] + ["ss_cold,0,0.25,1.0"] + lines[3:], "garbled"),
    (lambda lines: lines + ["ss_cold,4,0.5,1.0,22.0"], "ss_cold holds 5 samples"),
    (lambda lines: [line for line in lines if not line.startswith("ff_cold,3,")],
     "ff_cold holds 3 samples"),
    (lambda lines: [line for line in lines if not line.startswith("ss_cold,0,")],
     "ss_cold holds 3 samples numbered 1 to 3"),
    (lambda lines: lines + ["ss_cold,2,0.5,1.0,22.0"], "ss_cold sample 2 given twice"),
    (lambda lines: lines + ["tt_cold,0,0.5,1.0,22.0"], "tt_cold is not a corner"),
])
def test_garbled_mismatch_data_fails(tmp_path, change, reason):
    path = tmp_path / "mismatch_corners.csv"
    lines = change(mismatch_lines())
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.Failure, match=reason):
        datasheet.read_mismatch(path, ALL_CORNERS, 3)


def test_mismatch_data_with_another_count_fails():
    with pytest.raises(datasheet.Failure, match="not 0 \\(nominal\\) to 30"):
        datasheet.read_mismatch(CASES / "mismatch_corners.csv", ALL_CORNERS, 30)


def test_iip3_sweep_view_follows_its_configuration(monkeypatch):
    assert datasheet.sweep_view() == "extracted"
    monkeypatch.setattr(datasheet.iip3_sweep, "CONFIG", SCHEMATIC)
    assert datasheet.sweep_view() == "schematic"
