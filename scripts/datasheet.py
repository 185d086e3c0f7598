#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/ and writes its results table (make datasheet)."""
import argparse
import csv
import math
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import iip2_mismatch  # noqa: E402
import iip3_sweep  # noqa: E402
import mismatch_corners  # noqa: E402
import temperature  # noqa: E402

EXTRACTED = "signoff/rajah_balun.toml"
SCHEMATIC = "config/schematic.toml"
VIEWS = {EXTRACTED: "extracted", SCHEMATIC: "schematic"}
VALUES = {EXTRACTED: "build/signoff/rajah_balun/spec/values.csv",
          SCHEMATIC: "build/signoff/rajah_balun-schematic/spec/values.csv"}
RUNS = {EXTRACTED: f"signoff run {EXTRACTED}", SCHEMATIC: f"signoff run {SCHEMATIC} --only spec"}
PENDING = "signoff/pending"
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- results table: written by scripts/datasheet.py -->"
END = "<!-- end of results table -->"

BAND_FILES = {"ac": "ac_band.txt", "noise": "noise_band.txt"}

DCR_BEGIN = "<!-- choke DCR table: written by scripts/datasheet.py -->"
DCR_END = "<!-- end of choke DCR table -->"
DCR_FIGURES = [("0.5 ohm", "imbalance_dcr0p5_db"), ("2 ohm", "imbalance_db"),
               ("4 ohm", "imbalance_dcr4_db")]

# Each plot: the row whose worst corner it shows, the curve file's column, the deck's own
# figure for that curve and how the deck reduces the curve to it.
CURVES = [
    {"png": "gain.png", "row": "gain", "bench": "ac", "column": "gain_v", "figure": "gain_db",
     "pick": "min", "label": "Gain, (V(OUTP) - V(OUTN)) / V(IN) (dB)"},
    {"png": "imbalance.png", "row": "imbalance", "bench": "ac", "column": "imb_signed_v",
     "figure": "imbalance_db", "pick": "largest magnitude",
     "label": "Imbalance, 20 log |V(OUTP)/V(OUTN)| (dB)"},
    {"png": "phase_error.png", "row": "phase_error", "bench": "ac", "column": "phase_v",
     "figure": "phase_error_deg", "pick": "max", "label": "Phase error from 180 deg (deg)"},
    {"png": "s11.png", "row": "s11", "bench": "ac", "column": "s11_v", "figure": "s11_db",
     "pick": "max", "label": "S11 (dB)"},
    {"png": "nf.png", "row": "nf", "bench": "noise", "column": "nf_v", "figure": "nf_db",
     "pick": "max", "label": "Noise figure, T0 = 290 K (dB)"},
]
IIP3_PNG = "iip3.png"

# The receiver views: the supply run of the ac bench, and the rows that print one figure a
# corner, in the views table's column order
SUPPLY_FILE = "supply_band.txt"
SUPPLY_CURVES = [("supply_diff_v", "supply_diff_db", "differential"),
                 ("supply_cm_v", "supply_cm_db", "common mode")]
SUPPLY_PNG = "supply.png"
VIEWS_BEGIN = "<!-- receiver views table: written by scripts/datasheet.py -->"
VIEWS_END = "<!-- end of receiver views table -->"
VIEW_ROWS = [("reverse_isolation", "S12 (dB)"), ("p1db", "P1dB (dBm)"),
             ("iip2_stretch", "IIP2 (dBm)")]
RECORDS_BEGIN = "<!-- records table: written by scripts/datasheet.py -->"
RECORDS_END = "<!-- end of records table -->"
RECORD_CORNERS = ["ss_hot_rlow", "ff_cold"]
TEMPERATURE_PNG = "temperature.png"
IIP2_PNG = "iip2_mismatch.png"
MODEL_PNG = "model_mismatch.png"
MODEL_SAMPLES = 1000


class Failure(Exception):
    pass


# ---------------------------------------------------------------- configuration and values

def load_config(path, root=ROOT):
    """A signoff configuration with its includes: its name, corners and rows."""
    seen = []

    def load(name):
        if name in seen:
            raise Failure(f"{name}: included twice")
        seen.append(name)
        data = tomllib.loads((root / name).read_text())
        includes = data.get("include", [])
        merged = {"corner": [], "spec": []}
        for included in [includes] if isinstance(includes, str) else includes:
            inner = load(included)
            merged["corner"] += inner["corner"]
            merged["spec"] += inner["spec"]
        merged["corner"] += data.get("corner", [])
        merged["spec"] += data.get("spec", [])
        merged["name"] = data.get("name")
        return merged

    config = load(path)
    config["name"] = config["name"] or pathlib.Path(path).stem
    for spec in config["spec"]:
        if "min" not in spec and "max" not in spec:
            raise Failure(f"{path}: row {spec['name']} has no limit")
        if "statistic" in spec:
            raise Failure(f"{path}: row {spec['name']} takes a statistic, which is not read here")
    return config


def read_values(path):
    """signoff's spec/values.csv: {row: [(where, value, unit)]}. Fails on anything else."""
    path = pathlib.Path(path)
    if not path.exists():
        raise Failure(f"{path}: no such values file")
    rows = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEAD:
        raise Failure(f"{path}: not a values file (head {lines[0] if lines else 'missing'})")
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEAD) or not line[0] or not line[1]:
            raise Failure(f"{path}:{number}: garbled line {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise Failure(f"{path}:{number}: '{line[2]}' is not a number") from None
        if not math.isfinite(value):
            raise Failure(f"{path}:{number}: {value} is not a figure")
        rows.setdefault(line[0], []).append((line[1], value, line[3]))
    if not rows:
        raise Failure(f"{path}: no figures")
    return rows


def margin(spec, value):
    """How far a value lies inside the row's limits; negative outside."""
    inside = math.inf
    if "min" in spec:
        inside = min(inside, value - spec["min"])
    if "max" in spec:
        inside = min(inside, spec["max"] - value)
    return inside


def worst(spec, entries):
    """The entry (where, value, ...) that signoff judges: least margin, first of equals."""
    return min(entries, key=lambda entry: margin(spec, entry[1]))


def expected_places(spec, corners):
    names = spec.get("corners") or [corner["name"] for corner in corners]
    if "samples" in spec:
        on = spec.get("corners") or ["tt"]
        return [f"{corner} sample {i}" for corner in on for i in range(1, spec["samples"] + 1)]
    return names


def number(value):
    text = f"{value:#.4g}"
    return f"{value:.4g}" if "e" in text else text.rstrip(".")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}{unit}")
    return ", ".join(parts)


def tag(spec, config_path):
    return "model" if spec["figure"].split(".")[0] == "model" else VIEWS[config_path]


def cell(spec, config_path, corners, entries):
    """One table cell: the worst figure, where it is, its tag; or 'not run'."""
    label = tag(spec, config_path)
    if not entries:
        return f"not run ({label})"
    for where, _, unit in entries:
        if unit != spec.get("unit", ""):
            raise Failure(f"row {spec['name']}: unit '{unit}' at {where}, the row's is "
                          f"'{spec.get('unit', '')}'")
    where, value, _ = worst(spec, entries)
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    text = f"{number(value)}{unit}, {where} ({label})"
    missing = [p for p in expected_places(spec, corners) if p not in {e[0] for e in entries}]
    if missing:
        text += f", not run at {', '.join(missing)}"
    return text


def pending_keys(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise Failure(f"{path}: no pending list")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def results_table(configs, values, pending, model_cells=None):
    """The results table's lines. configs and values are keyed by configuration path, in
    the table's column order; the first configuration is the sign-off and sets the status.
    model_cells, where given, adds a column of the model's own figures: {row: text}."""
    paths = list(configs)
    for path in paths:
        known = {spec["name"] for spec in configs[path]["spec"]}
        unknown = sorted(set(values[path]) - known)
        if unknown:
            raise Failure(f"{VALUES[path]}: rows {unknown} are not in {path}")
    names = []
    for path in paths:
        names += [spec["name"] for spec in configs[path]["spec"] if spec["name"] not in names]
    heads = [f"`{RUNS[p]}`" for p in paths] + ([MODEL_HEAD] if model_cells is not None else [])
    lines = ["| Row | Limit | " + " | ".join(heads) + " | Status |",
             "|---|---|" + "---|" * len(heads) + "---|"]
    for name in names:
        specs = {p: next((s for s in configs[p]["spec"] if s["name"] == name), None)
                 for p in paths}
        found = [p for p in paths if values[p].get(name)]
        waived = all(specs[p] is None or f"{configs[p]['name']}:spec:{name}" in pending
                     for p in paths)
        if not found and not waived:
            raise Failure(f"row {name} is in none of the values files and not pending")
        first = next(s for s in specs.values() if s is not None)
        cells = []
        for path in paths:
            if specs[path] is None:
                cells.append("no such row")
                continue
            if {k: specs[path].get(k) for k in ("min", "max")} != \
                    {k: first.get(k) for k in ("min", "max")}:
                raise Failure(f"row {name}: the configurations' limits differ")
            cells.append(cell(specs[path], path, configs[path]["corner"],
                              values[path].get(name, [])))
        if model_cells is not None:
            cells.append(model_cells.get(name, ""))
        sign_off = paths[0]
        entries = values[sign_off].get(name, [])
        if specs[sign_off] is None or not entries:
            status = "not run"
        else:
            met = margin(first, worst(first, entries)[1]) >= 0
            status = "met" if met else "missed"
        if first.get("stretch"):
            status += " (stretch, gates nothing)"
        if f"{configs[sign_off]['name']}:spec:{name}" in pending:
            status += ", pending"
        about = first.get("about", "").replace("|", "\\|")
        lines.append(f"| `{name}`{': ' + about if about else ''} | {limit_text(first)} | "
                     + " | ".join(cells) + f" | {status} |")
    return lines


def write_table(target, lines, sources):
    write_between(target, BEGIN, END, lines, sources)


def write_between(target, begin, end, lines, sources):
    target = pathlib.Path(target)
    text = target.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise Failure(f"{target}: the marker lines {begin!r} and {end!r} are missing")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    body = [begin, "", "Written by `make datasheet` (scripts/datasheet.py) from " + sources
            + ". Do not edit by hand.", ""] + lines + ["", end]
    target.write_text(head + "\n".join(body) + tail)


def shown(path):
    """A values file as the table names it: from build/ on, wherever the run lay."""
    parts = pathlib.Path(path).resolve().parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else str(path)


# ---------------------------------------------------------------- curves

def read_curve(path):
    """A deck's wrdata file with a head line: {column: [values]}, frequency first."""
    path = pathlib.Path(path)
    if not path.exists():
        raise Failure(f"{path}: no curve file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency" or len(lines) < 3:
        raise Failure(f"{path}: not a curve file")
    head = lines[0]
    columns = {name: [] for name in head}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(head):
            raise Failure(f"{path}:{number}: {len(fields)} fields, the head has {len(head)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Failure(f"{path}:{number}: garbled line") from None
        if not all(math.isfinite(v) for v in values):
            raise Failure(f"{path}:{number}: not a number")
        for name, value in zip(head, values):
            columns[name].append(value)
    frequency = columns["frequency"]
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise Failure(f"{path}: frequency does not rise")
    return columns


def reduce(values, pick):
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    return max(abs(v) for v in values)


def printed(log):
    figures = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0].isidentifier():
            try:
                figures[parts[0]] = float(parts[1])
            except ValueError:
                pass
    return figures


def run_folder(out, bench, corner):
    return pathlib.Path(out) / bench / "spec" / bench / corner


def check_curve(folder, curve):
    """The curve from one run, checked against the figure that the deck printed from it."""
    columns = read_curve(folder / BAND_FILES[curve["bench"]])
    if curve["column"] not in columns:
        raise Failure(f"{folder}: no column {curve['column']}")
    figures = printed(folder / "run.log")
    if curve["figure"] not in figures:
        raise Failure(f"{folder}: the deck printed no {curve['figure']}")
    got, want = reduce(columns[curve["column"]], curve["pick"]), figures[curve["figure"]]
    if abs(got - want) > 1e-6 * max(1.0, abs(want)):
        raise Failure(f"{folder}: {curve['pick']} of {curve['column']} is {got}, the deck "
                      f"printed {curve['figure']} = {want}")
    frequency = columns["frequency"]
    if abs(frequency[0] - 100e6) > 1 or abs(frequency[-1] - 1.2e9) > 1:
        raise Failure(f"{folder}: the curve does not span 0.1-1.2 GHz")
    return frequency, columns[curve["column"]]


def dcr_table(figures):
    """The ac bench's imbalance at the three choke DCRs, {corner: printed figures} in, one
    table row a corner with the spread over the three (dB)."""
    lines = ["| Corner | " + " | ".join(f"DCR {name}" for name, _ in DCR_FIGURES) +
             " | Spread |", "|---|" + "---|" * (len(DCR_FIGURES) + 1)]
    for corner, printed_figures in figures.items():
        missing = [key for _, key in DCR_FIGURES if key not in printed_figures]
        if missing:
            raise Failure(f"ac at {corner} printed no {', '.join(missing)}")
        values = [printed_figures[key] for _, key in DCR_FIGURES]
        lines.append(f"| {corner} | " + " | ".join(f"{v:.3f}" for v in values) +
                     f" | {max(values) - min(values):.3f} |")
    return lines


def check_supply(folder):
    """The supply run's two curves from one ac run, each checked against the figure that the
    deck printed from it: (frequency, {figure: curve})."""
    columns = read_curve(pathlib.Path(folder) / SUPPLY_FILE)
    figures = printed(pathlib.Path(folder) / "run.log")
    curves = {}
    for column, figure, _ in SUPPLY_CURVES:
        if column not in columns:
            raise Failure(f"{folder}: no column {column}")
        if figure not in figures:
            raise Failure(f"{folder}: the deck printed no {figure}")
        got = max(columns[column])
        if abs(got - figures[figure]) > 1e-6 * max(1.0, abs(figures[figure])):
            raise Failure(f"{folder}: the largest {column} is {got}, the deck printed "
                          f"{figure} = {figures[figure]}")
        curves[figure] = columns[column]
    frequency = columns["frequency"]
    if abs(frequency[0] - 100e6) > 1 or abs(frequency[-1] - 1.2e9) > 1:
        raise Failure(f"{folder}: the supply curves do not span 0.1-1.2 GHz")
    return frequency, curves


def views_table(corners, specs, values, supply):
    """The receiver views at every corner: the supply run's two figures ({corner: printed
    figures of the ac run}) and the rows of VIEW_ROWS from the extracted values file. A row
    that holds fewer corners leaves the others 'not run'; a missing figure fails."""
    heads = ["Supply, differential (dB)", "Supply, common mode (dB)"] + \
        [head for _, head in VIEW_ROWS]
    lines = ["| Corner | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for corner in corners:
        cells = []
        for _, figure, _ in SUPPLY_CURVES:
            if figure not in supply.get(corner, {}):
                raise Failure(f"ac at {corner} printed no {figure}")
            cells.append(f"{supply[corner][figure]:.2f}")
        for row, _ in VIEW_ROWS:
            if row not in specs:
                raise Failure(f"no row {row} in {EXTRACTED}")
            held = specs[row].get("corners") or corners
            found = [value for where, value, _ in values.get(row, []) if where == corner]
            if corner not in held:
                cells.append("not run")
            elif len(found) != 1:
                raise Failure(f"row {row} has {len(found)} figures at {corner} in "
                              f"{VALUES[EXTRACTED]}")
            else:
                cells.append(f"{found[0]:.2f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def iip2_lines(found):
    """make iip2-mismatch's data, [(sample, iip2_dbm or None)] with sample 0 the nominal
    run: the least and the median of the samples, the nominal run, and how many samples the
    bench held back (no figure)."""
    import statistics as stats
    if not found or found[0][0] != 0 or found[0][1] is None:
        raise Failure("make iip2-mismatch's data has no nominal figure")
    given = [(value, sample) for sample, value in found[1:] if value is not None]
    if not given:
        raise Failure("make iip2-mismatch's data has no sample with a figure")
    least = min(given)
    held = len(found) - 1 - len(given)
    return [f"| IIP2 over {len(found) - 1} mismatch samples, tt | least {least[0]:.2f} dBm "
            f"(sample {least[1]}), median {stats.median(v for v, _ in given):.2f} dBm, nominal "
            f"{found[0][1]:.2f} dBm, {held} held back by the bench | extracted | "
            f"`make iip2-mismatch` |"]


def temperature_lines(rows):
    """The temperature record's least gain and largest NF, one line each for each process,
    from the coldest to the hottest run."""
    lines = []
    processes = list(dict.fromkeys(row["process"] for row in rows))
    for process in processes:
        own = sorted((row for row in rows if row["process"] == process), key=lambda r: r["temp"])
        where = f"{process}, {own[0]['vdd']:g} V, {own[0]['temp']:g} to {own[-1]['temp']:g} C"
        for name, words in (("gain_db", "Least gain over the band"),
                            ("nf_db", "Largest NF over the band")):
            found = temperature.spread([(row["temp"], row[name]) for row in own])
            lines.append(f"| {words}, {where} | {own[0][name]:.2f} to {own[-1][name]:.2f} dB, "
                         f"spread {found['spread']:.2f} dB | extracted | `make temperature` |")
    return lines


def mismatch_lines(imbalance, phase, corners, draws):
    """The largest imbalance and phase error of make mismatch-corners' samples at each of
    corners, with the nominal run beside it; a corner missing from the data fails."""
    lines = []
    for corner in corners:
        if corner not in imbalance or corner not in phase:
            raise Failure(f"make mismatch-corners' data has no samples at {corner}")
        for (nominal, samples), words, unit in ((imbalance[corner], "Imbalance", "dB"),
                                                (phase[corner], "Phase error", "deg")):
            largest = int(samples.argmax())
            lines.append(f"| {words} over {draws} mismatch samples, {corner} | largest "
                         f"{samples[largest]:.3f} {unit} (sample {largest + 1}), nominal "
                         f"{nominal:.3f} {unit} | extracted | `make mismatch-corners` |")
    return lines


def worst_corners(config, values):
    """The corner where each curve's row is worst on the extraction."""
    found = {}
    for curve in CURVES:
        spec = next(s for s in config["spec"] if s["name"] == curve["row"])
        entries = values.get(curve["row"])
        if not entries:
            raise Failure(f"row {curve['row']} has no figure in {VALUES[EXTRACTED]}")
        where = worst(spec, entries)[0]
        if " " in where:
            raise Failure(f"row {curve['row']} is worst at '{where}', not at a corner")
        found[curve["row"]] = where
    return found


def simulate(out, jobs, corners_by_bench):
    for bench, corners in corners_by_bench.items():
        command = ["signoff", "sim", EXTRACTED, bench, "--corner", ",".join(corners),
                   "--samples", "0", "-j", str(jobs), "--out", str(pathlib.Path(out) / bench)]
        print(" ".join(command), flush=True)
        # The exit code also reflects missed rows (nf at the hot corners); every run's curve
        # and figures are checked below instead.
        subprocess.run(command, cwd=ROOT)


def footer(figure, text):
    figure.text(0.01, 0.012, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.93, bottom=0.17)
    axes.grid(True, color="0.85", linewidth=0.6)
    return plt, figure, axes


def limit_lines(axes, spec, symmetric=False):
    levels = [spec[k] for k in ("min", "max") if k in spec]
    if symmetric:
        levels += [-level for level in levels]
    for i, level in enumerate(levels):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=1,
                     label="specification's limit" if i == 0 else None)


def plot_band(curve, spec, corners, runs, target, note):
    plt, figure, axes = new_figure()
    for corner, colour in zip(corners, ("tab:blue", "tab:orange")):
        frequency, values = runs[corner]
        axes.plot([f / 1e9 for f in frequency], values, color=colour, linewidth=1.4,
                  label=f"{corner}, extracted")
    limit_lines(axes, spec, symmetric=curve["pick"] == "largest magnitude")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(curve["label"])
    axes.set_xlim(0.1, 1.2)
    axes.legend(fontsize=8, loc="best")
    footer(figure, note)
    figure.savefig(target)
    plt.close(figure)


def plot_supply(runs, target, note):
    """The supply run's curves, {corner: (frequency, {figure: curve})}, solid differential
    and dashed common mode."""
    plt, figure, axes = new_figure()
    for corner, colour in zip(runs, ("tab:blue", "tab:orange")):
        frequency, curves = runs[corner]
        for (_, name, words), style in zip(SUPPLY_CURVES, ("-", "--")):
            axes.plot([f / 1e9 for f in frequency], curves[name], style, color=colour,
                      linewidth=1.4, label=f"{words}, {corner}, extracted")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Output over the ripple on VDD (dB)")
    axes.set_xlim(0.1, 1.2)
    axes.legend(fontsize=8, loc="best")
    footer(figure, note)
    figure.savefig(target)
    plt.close(figure)


def read_iip3(path):
    """make iip3-sweep's data: {corner: [(level, lower IIP3 of the two sides, shown)]}."""
    path = pathlib.Path(path)
    if not path.exists():
        raise Failure(f"{path}: no IIP3 sweep data (make iip3-sweep)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != iip3_sweep.DATA_COLUMNS:
        raise Failure(f"{path}: not the IIP3 sweep's data file")
    sweep = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(iip3_sweep.DATA_COLUMNS):
            raise Failure(f"{path}:{number}: garbled line {line}")
        try:
            level, low, high = float(line[1]), float(line[2]), float(line[3])
            shown_iip3 = line[8] != "" and math.isfinite(float(line[8]))
        except ValueError:
            raise Failure(f"{path}:{number}: garbled line {line}") from None
        sweep.setdefault(line[0], []).append((level, min(low, high), shown_iip3))
    if not sweep:
        raise Failure(f"{path}: no runs")
    return sweep


def sweep_view():
    """The view that make iip3-sweep simulates, as the datasheet tags it."""
    return "extracted" if iip3_sweep.CONFIG == EXTRACTED else "schematic"


def plot_iip3(sweep, spec, target, note):
    plt, figure, axes = new_figure()
    for corner, colour in zip(sweep, ("tab:blue", "tab:orange", "tab:green")):
        points = sorted(sweep[corner])
        axes.plot([p[0] for p in points], [p[1] for p in points], color=colour,
                  linewidth=1.2, label=f"{corner}, {sweep_view()}")
        kept = [p for p in points if p[2]]
        axes.plot([p[0] for p in kept], [p[1] for p in kept], "o", color=colour,
                  markersize=4)
    limit_lines(axes, spec)
    axes.set_xlabel("Upper two-tone level, per tone (dBm)")
    axes.set_ylabel("IIP3, lower of the two sides (dBm)")
    axes.legend(fontsize=8, loc="best", title="dots: the bench prints iip3_dbm",
                title_fontsize=7)
    footer(figure, note)
    figure.savefig(target)
    plt.close(figure)


def and_list(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# ---------------------------------------------------------------- model

MODEL_HEAD = "`python -m model` on the model bench's operating points"
# The model's band figure for each row it predicts
MODEL_FIGURES = {"gain": "gain_db", "phase_error": "phase_error_deg", "imbalance": "imbalance_db",
                 "s11": "s11_db", "nf": "nf_db"}
MISMATCH_BEGIN = "<!-- mismatch table: written by scripts/datasheet.py -->"
MISMATCH_END = "<!-- end of mismatch table -->"
MODEL_SEED = 1
SPICE_SAMPLES_ROW = "imbalance_mismatch"
CORNERS_BEGIN = "<!-- mismatch table at every corner: written by scripts/datasheet.py -->"
CORNERS_END = "<!-- end of mismatch table at every corner -->"
CORNER_SAMPLES = 10000
CORNER_SEED = 7
CORNER_COLUMNS = mismatch_corners.DATA_COLUMNS


def spice_samples(values):
    """The fixed-seed SPICE run's per-sample imbalance, from the extracted values file."""
    found = [value for where, value, _ in values.get(SPICE_SAMPLES_ROW, [])
             if " sample " in where]
    if len(found) < 2:
        raise Failure(f"the values file holds no per-sample {SPICE_SAMPLES_ROW} figures")
    return found


def statistics(samples):
    import numpy as np
    samples = np.asarray(samples, dtype=float)
    return {"mean": samples.mean(), "sigma": samples.std(ddof=1), "largest": samples.max()}


def model_points(out, jobs, corners):
    """The model bench at every corner: {corner: operating-point file}. Fails while the
    bench or its files are missing."""
    folder = pathlib.Path(out) / "model"
    command = ["signoff", "sim", EXTRACTED, "model", "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(folder)]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise Failure("the model bench did not run (`signoff sim ... model`)")
    points = {}
    for corner in corners:
        found = sorted((folder / "spec" / "model" / corner).glob("*.toml"))
        if len(found) != 1:
            raise Failure(f"{folder}: expected one operating-point file at {corner}, "
                          f"found {len(found)}")
        points[corner] = found[0]
    return points


def import_model():
    sys.path.insert(0, str(ROOT))
    import model
    return model


def model_cells(points, specs):
    """The model's band figures at every corner, worst per row as the row judges them."""
    model = import_model()
    figures = {}
    for corner, path in points.items():
        try:
            figures[corner] = model.band_figures(model.read_op(path))
        except (model.OpFileError, ValueError) as error:
            raise Failure(f"the model refused {path}: {error}")
    cells = {}
    for row, name in MODEL_FIGURES.items():
        spec = specs[row]
        entries = [(corner, abs(f[name]) if name == "imbalance_db" else f[name], spec.get("unit", ""))
                   for corner, f in figures.items()]
        where, value, _ = worst(spec, entries)
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        cells[row] = f"{number(value)}{unit}, {where} (model)"
    return cells


def model_sweep(point, samples=MODEL_SAMPLES, seed=MODEL_SEED):
    """The model's own mismatch sweep of one operating point: the nominal worst imbalance
    and each sample's, in dB."""
    import numpy as np
    model = import_model()
    try:
        op = model.read_op(point)
        nominal = abs(model.band_figures(op)["imbalance_db"])
        result = model.sweep(op, samples, seed)
    except (model.OpFileError, ValueError) as error:
        raise Failure(f"the model's mismatch sweep failed: {error}")
    return nominal, np.abs(result.figures["imbalance_db"])


def model_mismatch(swept, png, target, spice, spice_nominal):
    """The model's sweep drawn and tabled beside the fixed-seed SPICE run."""
    import numpy as np
    nominal, drawn = swept

    # What a 30-sample run of the model gives: the largest of each group of 30 draws.
    groups = drawn[: len(drawn) // len(spice) * len(spice)].reshape(-1, len(spice)).max(axis=1)

    plt, figure, axes = new_figure()
    bins = np.linspace(0, max(drawn.max(), max(spice)) * 1.05, 36)
    axes.hist(drawn, bins=bins, density=True, color="0.6",
              label=f"model, {MODEL_SAMPLES} samples")
    axes.hist(spice, bins=bins, density=True, histtype="step", color="C3", linewidth=1.5,
              label=f"SPICE on the extraction, {len(spice)} samples")
    axes.set_xlabel("Worst |imbalance| over 0.1-1.2 GHz (dB)")
    axes.set_ylabel("Density (1/dB)")
    axes.set_title("Gain imbalance under local mismatch at tt")
    axes.legend(fontsize=8)
    footer(figure, f"scripts/datasheet.py: model bench and model.sweep at tt, seed {MODEL_SEED} "
                   f"(model); {SPICE_SAMPLES_ROW} samples (extracted)")
    figure.savefig(png)
    plt.close(figure)

    ours, theirs = statistics(drawn), statistics(spice)
    rows = [("Nominal imbalance (no mismatch)", f"{nominal:.3f} dB", f"{spice_nominal:.3f} dB"),
            ("Mean of the worst \\|imbalance\\|", f"{ours['mean']:.3f} dB",
             f"{theirs['mean']:.3f} dB"),
            ("Sigma", f"{ours['sigma']:.3f} dB", f"{theirs['sigma']:.3f} dB"),
            ("Largest", f"{ours['largest']:.3f} dB of {MODEL_SAMPLES}",
             f"{theirs['largest']:.3f} dB of {len(spice)}"),
            (f"Largest of {len(spice)}, median over {len(groups)} groups of draws",
             f"{np.median(groups):.3f} dB", "")]
    lines = ["| Figure | Model | SPICE, extracted |", "|---|---|---|"]
    lines += [f"| {name} | {a} | {b} |" for name, a, b in rows]
    write_between(target, MISMATCH_BEGIN, MISMATCH_END, lines,
                  f"the model bench's operating point at tt (`python -m model sweep "
                  f"--samples {MODEL_SAMPLES} --seed {MODEL_SEED}`, model) and the "
                  f"{SPICE_SAMPLES_ROW} samples of `{RUNS[EXTRACTED]}` (extracted)")


def read_mismatch(path, corners, draws, column="imbalance_db"):
    """make mismatch-corners' data: {corner: (nominal, samples)} of one column, in the order
    of corners; the imbalance by its magnitude (dB). Every corner in the file must hold
    sample 0 (nominal) and the samples 1 to draws, each once."""
    import numpy as np
    path = pathlib.Path(path)
    if not path.exists():
        raise Failure(f"{path}: no mismatch data at the corners (make mismatch-corners)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != CORNER_COLUMNS:
        raise Failure(f"{path}: not the mismatch data file (head "
                      f"{lines[0] if lines else 'missing'})")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(CORNER_COLUMNS):
            raise Failure(f"{path}:{number}: garbled line {line}")
        if line[0] not in corners:
            raise Failure(f"{path}:{number}: {line[0]} is not a corner of {EXTRACTED}")
        try:
            sample = int(line[1])
            figures = [float(field) for field in line[2:]]
        except ValueError:
            raise Failure(f"{path}:{number}: garbled line {line}") from None
        if not all(math.isfinite(figure) for figure in figures):
            raise Failure(f"{path}:{number}: not a number in {line}")
        samples = found.setdefault(line[0], {})
        if sample in samples:
            raise Failure(f"{path}:{number}: {line[0]} sample {sample} given twice")
        value = figures[CORNER_COLUMNS.index(column) - 2]
        samples[sample] = abs(value) if column == "imbalance_db" else value
    if not found:
        raise Failure(f"{path}: no samples")
    result = {}
    for corner in corners:
        if corner not in found:
            continue
        numbers = sorted(found[corner])
        if numbers != list(range(draws + 1)):
            raise Failure(f"{path}: {corner} holds {len(numbers)} samples numbered "
                          f"{numbers[0]} to {numbers[-1]}, not 0 (nominal) to {draws}")
        result[corner] = (found[corner][0],
                          np.array([found[corner][i] for i in range(1, draws + 1)]))
    return result


def tail(samples, limit):
    """The statistics of the table at every corner, with mean + 3 sigma and the count of
    samples beyond the limit."""
    import numpy as np
    samples = np.abs(np.asarray(samples, dtype=float))
    if len(samples) < 2:
        raise Failure(f"{len(samples)} samples give no sigma")
    found = statistics(samples)
    found["budget"] = found["mean"] + 3 * found["sigma"]
    found["over"] = int((samples > limit).sum())
    found["count"] = len(samples)
    return found


def corner_table(model, spice, limit):
    """The model's sweep at every corner beside the SPICE samples: {corner: (nominal,
    samples)} each, one row per corner of model. A corner missing from spice gets empty
    SPICE cells."""
    heads = ["nominal (dB)", "mean (dB)", "sigma (dB)", "mean + 3 sigma (dB)", "largest (dB)",
             f"over {limit:g} dB"]
    lines = ["| Corner | " + " | ".join(f"Model {h}" for h in heads) + " | "
             + " | ".join(f"SPICE {h}" for h in heads) + " |",
             "|---|" + "---|" * 2 * len(heads)]

    def cells(nominal, samples):
        found = tail(samples, limit)
        return [f"{abs(nominal):.3f}"] + [f"{found[key]:.3f}" for key in
                                          ("mean", "sigma", "budget", "largest")] + \
            [f"{found['over']} of {found['count']}"]

    for corner, (nominal, samples) in model.items():
        theirs = cells(*spice[corner]) if corner in spice else [""] * len(heads)
        lines.append(f"| {corner} | " + " | ".join(cells(nominal, samples) + theirs) + " |")
    return lines


# ---------------------------------------------------------------- main

def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", default="2")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs in OUT")
    parser.add_argument("--extracted", default=VALUES[EXTRACTED],
                        help=f"values file of `{RUNS[EXTRACTED]}`")
    parser.add_argument("--schematic", default=VALUES[SCHEMATIC],
                        help=f"values file of `{RUNS[SCHEMATIC]}`")
    parser.add_argument("--iip3", default=f"build/iip3-sweep/{iip3_sweep.DATA}",
                        help="data file of make iip3-sweep")
    parser.add_argument("--mismatch", default=f"build/mismatch-corners/{mismatch_corners.DATA}",
                        help="data file of make mismatch-corners")
    parser.add_argument("--temperature", default=f"build/temperature/{temperature.DATA}",
                        help="data file of make temperature")
    parser.add_argument("--iip2-mismatch", default=f"build/iip2-mismatch/{iip2_mismatch.DATA}",
                        help="data file of make iip2-mismatch")
    parser.add_argument("out")
    parser.add_argument("target")
    return parser.parse_args()


def main():
    args = arguments()
    out, target = ROOT / args.out, ROOT / args.target
    doc = target.parent

    configs = {EXTRACTED: load_config(EXTRACTED), SCHEMATIC: load_config(SCHEMATIC)}
    given = {EXTRACTED: args.extracted, SCHEMATIC: args.schematic}
    values = {path: read_values(ROOT / given[path]) for path in configs}
    sweep = read_iip3(ROOT / args.iip3)
    mismatch_row = next(s for s in configs[EXTRACTED]["spec"] if s["name"] == SPICE_SAMPLES_ROW)
    spice_corners = read_mismatch(ROOT / args.mismatch,
                                  [c["name"] for c in configs[EXTRACTED]["corner"]],
                                  mismatch_row["samples"])
    spice_phase = read_mismatch(ROOT / args.mismatch,
                                [c["name"] for c in configs[EXTRACTED]["corner"]],
                                mismatch_row["samples"], "phase_error_deg")
    try:
        temperature_rows = temperature.read_data(ROOT / args.temperature)
        iip2_found = iip2_mismatch.read_data(ROOT / args.iip2_mismatch)
    except (temperature.Failure, iip2_mismatch.Failure) as error:
        raise Failure(str(error)) from None

    worst_at = worst_corners(configs[EXTRACTED], values[EXTRACTED])
    corners_by_bench = {}
    for curve in CURVES:
        corners = corners_by_bench.setdefault(curve["bench"], ["tt"])
        if worst_at[curve["row"]] not in corners:
            corners.append(worst_at[curve["row"]])
    # The ac bench at every corner, for the choke DCR table
    corners = [c["name"] for c in configs[EXTRACTED]["corner"]]
    corners_by_bench["ac"] = corners_by_bench["ac"] + [
        c for c in corners if c not in corners_by_bench["ac"]]
    if not args.reuse:
        simulate(out, args.jobs, corners_by_bench)

    ac_figures = {c: printed(run_folder(out, "ac", c) / "run.log") for c in corners}
    write_between(target, DCR_BEGIN, DCR_END, dcr_table(ac_figures),
                  f"the ac bench at every corner (`signoff sim {EXTRACTED} ac`, extracted)")
    print(f"datasheet: wrote the choke DCR table in {target}")

    specs = {s["name"]: s for s in configs[EXTRACTED]["spec"]}
    supply = {c: check_supply(run_folder(out, "ac", c)) for c in corners}
    write_between(target, VIEWS_BEGIN, VIEWS_END,
                  views_table(corners, specs, values[EXTRACTED], ac_figures),
                  f"the ac bench at every corner (`signoff sim {EXTRACTED} ac`, extracted) "
                  f"and `{shown(ROOT / given[EXTRACTED])}` (`{RUNS[EXTRACTED]}`, extracted)")
    print(f"datasheet: wrote the receiver views table in {target}")
    loudest = max(corners, key=lambda c: ac_figures[c]["supply_diff_db"])
    drawn = ["tt"] + ([loudest] if loudest != "tt" else [])
    plot_supply({c: supply[c] for c in drawn}, doc / SUPPLY_PNG,
                f"scripts/datasheet.py: {EXTRACTED}, ac bench with 1 V ac on VDD, "
                f"{and_list(drawn)}, extracted")
    print(f"datasheet: wrote {doc / SUPPLY_PNG}")

    records = (iip2_lines(iip2_found) + temperature_lines(temperature_rows) +
               mismatch_lines(spice_corners, spice_phase, RECORD_CORNERS,
                              mismatch_row["samples"]))
    write_between(target, RECORDS_BEGIN, RECORDS_END,
                  ["| View | Figure | Tag | Run |", "|---|---|---|---|"] + records,
                  f"`{shown(ROOT / args.iip2_mismatch)}`, `{shown(ROOT / args.temperature)}` "
                  f"and `{shown(ROOT / args.mismatch)}` (extracted)")
    print(f"datasheet: wrote the records table in {target}")
    temperature.draw(ROOT / args.temperature, doc / TEMPERATURE_PNG)
    iip2_mismatch.draw(ROOT / args.iip2_mismatch, doc / IIP2_PNG)
    print(f"datasheet: wrote {doc / TEMPERATURE_PNG} and {doc / IIP2_PNG}")

    for curve in CURVES:
        drawn = ["tt"] + ([worst_at[curve["row"]]] if worst_at[curve["row"]] != "tt" else [])
        runs = {c: check_curve(run_folder(out, curve["bench"], c), curve) for c in drawn}
        note = (f"scripts/datasheet.py: {EXTRACTED}, {curve['bench']} bench, "
                f"{and_list(drawn)}, extracted")
        plot_band(curve, specs[curve["row"]], drawn, runs, doc / curve["png"], note)
        print(f"datasheet: wrote {doc / curve['png']}")
    note = (f"scripts/datasheet.py from make iip3-sweep: {iip3_sweep.CONFIG}, twotone bench, "
            f"{and_list(list(sweep))}, schematic")
    plot_iip3(sweep, specs["iip3"], doc / IIP3_PNG, note)
    print(f"datasheet: wrote {doc / IIP3_PNG}")

    # The model at every corner, on the model bench's operating points of the extraction
    points = model_points(out, args.jobs, corners) if not args.reuse else \
        {c: next(iter(sorted((out / "model" / "spec" / "model" / c).glob("*.toml"))), None)
         for c in corners}
    if None in points.values():
        raise Failure(f"{out}/model: no operating point to reuse at every corner")
    swept = model_sweep(points["tt"])
    cells = model_cells(points, specs)
    cells[SPICE_SAMPLES_ROW] = (f"{number(swept[1].max())} dB, largest of {MODEL_SAMPLES} "
                                f"samples at tt (model)")
    table = results_table(configs, values, pending_keys(ROOT / PENDING), cells)

    sources = and_list([f"`{shown(ROOT / given[p])}` (`{RUNS[p]}`, {VIEWS[p]})"
                        for p in configs] + [f"the model bench at every corner "
                                             f"(`signoff sim {EXTRACTED} model`, model)"])
    write_table(target, table, sources)
    print(f"datasheet: wrote the results table in {target}")

    # The model's mismatch sweep at tt against the SPICE samples
    nominal = [value for where, value, _ in values[EXTRACTED].get("imbalance", []) if where == "tt"]
    if len(nominal) != 1:
        raise Failure("the extracted values file holds no imbalance at tt")
    model_mismatch(swept, doc / MODEL_PNG, target, spice_samples(values[EXTRACTED]), nominal[0])
    print(f"datasheet: wrote {doc / MODEL_PNG} and the mismatch table in {target}")

    # The model's sweep at every corner against the SPICE samples where they exist. At tt
    # the sign-off run's own samples are shown, so that both tables agree there.
    model = {c: model_sweep(points[c], CORNER_SAMPLES, CORNER_SEED) for c in corners}
    spice_corners["tt"] = (nominal[0], spice_samples(values[EXTRACTED]))
    write_between(target, CORNERS_BEGIN, CORNERS_END,
                  corner_table(model, spice_corners, mismatch_row["max"]),
                  f"the model bench's operating point at every corner (`python -m model sweep "
                  f"--samples {CORNER_SAMPLES} --seed {CORNER_SEED}`, model), the "
                  f"{SPICE_SAMPLES_ROW} samples of `{RUNS[EXTRACTED]}` at tt and "
                  f"`{shown(ROOT / args.mismatch)}` (`make mismatch-corners`) at the other "
                  f"corners (extracted)")
    print(f"datasheet: wrote the mismatch table at every corner in {target}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Failure as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
