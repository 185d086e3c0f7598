#!/usr/bin/env python3
"""Runs the ac and noise benches from -40 to 85 C on the extraction and writes
doc/temperature.md (make temperature)."""
import concurrent.futures
import csv
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import runinfo  # noqa: E402
CONFIG = "config/temperature.toml"
BENCHES = ["ac", "noise"]
TEMPERATURES = [-40, -15, 10, 27, 55, 85]
# Each series: process and supply, with the passives nominal
PROCESSES = [("tt", 1.8, "Typical, 1.8 V"), ("ss", 1.71, "Slow, 1.71 V")]
FIGURES = {"ac": ["gain_db"], "noise": ["nf_db", "nf_0p1g_db", "nf_1g_db", "nf_1p2g_db"]}
BAND = "ac_band.txt"
BAND_POINT = 1e9
DATA = "temperature.csv"
DATA_COLUMNS = ["process", "vdd", "temp", "corner", "gain_db", "gain_1g_db", "nf_db",
                "nf_0p1g_db", "nf_1g_db", "nf_1p2g_db"]
VALUES = DATA_COLUMNS[4:]

# The record's columns: figure, heading, decimals
COLUMNS = [("gain_db", "Gain, least (dB)", 2), ("gain_1g_db", "Gain at 1 GHz (dB)", 2),
           ("nf_db", "NF, largest (dB)", 3), ("nf_0p1g_db", "NF at 0.1 GHz (dB)", 3),
           ("nf_1g_db", "NF at 1 GHz (dB)", 3), ("nf_1p2g_db", "NF at 1.2 GHz (dB)", 3)]


class Failure(Exception):
    pass


def configured_corners(path, root=ROOT, chain=()):
    """Every [[corner]] of a configuration and of the files it includes, in file order.
    Paths are relative to root, as signoff reads them."""
    path = pathlib.Path(path)
    full = (path if path.is_absolute() else root / path).resolve()
    if full in chain:
        raise Failure(f"{path} includes itself")
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path}: {error}") from None
    includes = data.get("include", [])
    found = []
    for name in [includes] if isinstance(includes, str) else includes:
        found += configured_corners(name, root, (*chain, full))
    for corner in data.get("corner", []):
        if not {"name", "process", "vdd", "temp"} <= corner.keys():
            raise Failure(f"{path}: a corner without name, process, vdd and temp: {corner}")
        found.append(corner)
    return found


def series(corners, processes=PROCESSES, temperatures=TEMPERATURES):
    """{process: [(temperature, corner name)]} in rising temperature: the corners at each
    process's supply with the passives nominal (no res or cap key). Every temperature of
    temperatures must be there, once."""
    found = {}
    for process, vdd, _ in processes:
        points = {}
        for corner in corners:
            if corner["process"] != process or abs(corner["vdd"] - vdd) > 1e-6 or \
                    "res" in corner or "cap" in corner:
                continue
            temp = corner["temp"]
            if temp in points:
                raise Failure(f"{points[temp]} and {corner['name']} are both {process} at "
                              f"{vdd:g} V and {temp:g} C")
            points[temp] = corner["name"]
        missing = [t for t in temperatures if t not in points]
        if missing:
            raise Failure(f"no corner for {process} at {vdd:g} V, passives nominal, at "
                          + ", ".join(f"{t:g} C" for t in missing))
        found[process] = sorted(points.items())
    return found


def read_log(log, names, temp):
    """The figures names of one run.log as numbers. Every analysis in it must have run at
    temp."""
    if not log.exists():
        raise Failure(f"no run.log in {log.parent}")
    text = log.read_text(errors="replace")
    analyses = [float(t) for t in re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)]
    if not analyses:
        raise Failure(f"{log}: no analysis temperature")
    wrong = [t for t in analyses if abs(t - temp) > 1e-6]
    if wrong:
        raise Failure(f"{log}: ran at {wrong[0]:g} C, not {temp:g} C")
    try:
        return runinfo.figures(log, names)
    except runinfo.LogError as error:
        raise Failure(str(error)) from None


def band_gain(path, frequency=BAND_POINT):
    """Gain at one frequency from the ac bench's band file (frequency and gain_v columns)."""
    if not path.exists():
        raise Failure(f"no {path.name} in {path.parent}")
    lines = path.read_text(errors="replace").split("\n")
    head = lines[0].split()
    if "frequency" not in head or "gain_v" not in head:
        raise Failure(f"{path}: no frequency and gain_v columns")
    column = head.index("gain_v")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(head) or not all(math.isfinite(v) for v in values):
            raise Failure(f"{path}:{number}: garbled line")
        if abs(values[head.index("frequency")] - frequency) < 1e-6 * frequency:
            found.append(values[column])
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} points at {frequency / 1e9:g} GHz")
    return found[0]


def read_corner(folder, corner, temp):
    """One corner's figures from signoff sim's run folder (ac and noise)."""
    runs = pathlib.Path(folder) / "spec"
    found = {}
    for bench in BENCHES:
        found.update(read_log(runs / bench / corner / "run.log", FIGURES[bench], temp))
    found["gain_1g_db"] = band_gain(runs / "ac" / corner / BAND)
    return found


def spread(points):
    """points [(temperature, value)] in any order: lowest and highest as (value,
    temperature), their difference, and the change from the coldest to the hottest."""
    if len(points) < 2:
        raise Failure(f"{len(points)} temperatures give no spread")
    ordered = sorted(points)
    lowest = min(ordered, key=lambda p: p[1])
    highest = max(ordered, key=lambda p: p[1])
    return {"lowest": (lowest[1], lowest[0]), "highest": (highest[1], highest[0]),
            "spread": highest[1] - lowest[1], "change": ordered[-1][1] - ordered[0][1]}


def document(rows, versions, processes=PROCESSES):
    """The record, doc/temperature.md, as text. rows are the data file's, as dicts."""
    temps = sorted({row["temp"] for row in rows})
    cold, hot = f"{temps[0]:g}", f"{temps[-1]:g}"
    lines = ["# Gain and NF against temperature", "",
             "Generated by `make temperature` (scripts/temperature.py), which runs "
             f"`signoff sim {CONFIG} {' '.join(BENCHES)} --corner CORNER --samples 0` for each "
             f"corner below ({versions}) on Magic's extraction of the drawn core. Do not edit "
             "by hand.", "",
             f"The ac and noise benches run from {cold} to {hot} C for typical transistors at "
             "1.8 V and slow ones at 1.71 V, with the resistors and capacitors at their nominal "
             "values. Gain is the least over 0.1-1.2 GHz and NF the largest, as the gain and nf "
             "rows judge them, and the gain at 1 GHz is read from the ac bench's band file. "
             "The noise bench refers NF to a 290 K source at every temperature, so its rise "
             "with temperature is the amplifier's own.", ""]

    spreads = {}
    for process, vdd, title in processes:
        own = [row for row in rows if row["process"] == process]
        lines += [f"## {title}", "",
                  "| Temperature (C) | Corner | " + " | ".join(c[1] for c in COLUMNS) + " |",
                  "|---|---|" + "---|" * len(COLUMNS)]
        for row in own:
            lines.append(f"| {row['temp']:g} | {row['corner']} | " + " | ".join(
                f"{row[name]:.{places}f}" for name, _, places in COLUMNS) + " |")
        lines.append("")
        spreads[process] = {name: spread([(row["temp"], row[name]) for row in own])
                            for name, _, _ in COLUMNS}

    lines += ["## Spread over temperature", "",
              f"Spread is the highest value less the lowest, and the change is the value at "
              f"{hot} C less the value at {cold} C.", "",
              "| Process | Figure | Lowest | Highest | Spread (dB) | Change (dB) |",
              "|---|---|---|---|---|---|"]
    for process, vdd, _ in processes:
        for name, heading, places in COLUMNS:
            s = spreads[process][name]
            label = heading.replace(" (dB)", "")
            lines.append(f"| {process}, {vdd:g} V | {label} "
                         f"| {s['lowest'][0]:.{places}f} dB at {s['lowest'][1]:g} C "
                         f"| {s['highest'][0]:.{places}f} dB at {s['highest'][1]:g} C "
                         f"| {s['spread']:.{places}f} | {s['change']:+.{places}f} |")
    gain = [f"{spreads[p]['gain_db']['spread']:.2f} dB at {p}" for p, _, _ in processes]
    noise = [f"{spreads[p]['nf_db']['spread']:.3f} dB at {p}" for p, _, _ in processes]
    lines += ["", f"From {cold} to {hot} C the least gain moves by {' and '.join(gain)}, "
              f"and the largest NF by {' and '.join(noise)}.", ""]
    return "\n".join(lines)


def write_data(path, rows):
    with pathlib.Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(DATA_COLUMNS)
        writer.writerows([[row[name] for name in DATA_COLUMNS] for row in rows])


def read_data(path):
    """The data file as rows of dicts, numbers as floats."""
    path = pathlib.Path(path)
    if not path.exists():
        raise Failure(f"{path}: no temperature data (make temperature)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != DATA_COLUMNS:
        raise Failure(f"{path}: not the temperature record's data file")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(DATA_COLUMNS):
            raise Failure(f"{path}:{number}: garbled line {line}")
        row = dict(zip(DATA_COLUMNS, line))
        try:
            for name in ["vdd", "temp", *VALUES]:
                row[name] = float(row[name])
                if not math.isfinite(row[name]):
                    raise ValueError
        except ValueError:
            raise Failure(f"{path}:{number}: garbled line {line}") from None
        rows.append(row)
    if not rows:
        raise Failure(f"{path}: no runs")
    return rows


def draw(csv_path, png_path):
    """Gain and NF, each the band's worst, against temperature for every process in the
    data file, as two stacked panels."""
    rows = read_data(csv_path)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.4), dpi=100)
    figure.subplots_adjust(left=0.14, right=0.97, top=0.97, bottom=0.16, hspace=0.08)
    processes = list(dict.fromkeys(row["process"] for row in rows))
    for process, colour in zip(processes, ("tab:blue", "tab:orange", "tab:green")):
        own = sorted((row for row in rows if row["process"] == process),
                     key=lambda row: row["temp"])
        label = f"{process}, {own[0]['vdd']:g} V"
        for axes, name in ((upper, "gain_db"), (lower, "nf_db")):
            axes.plot([row["temp"] for row in own], [row[name] for row in own], "o-",
                      color=colour, linewidth=1.2, markersize=3.5, label=label)
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)
        axes.tick_params(labelsize=8)
    upper.set_ylabel("Least gain (dB)", fontsize=8)
    lower.set_ylabel("Largest NF (dB)", fontsize=8)
    lower.set_xlabel("Temperature (C)", fontsize=8)
    upper.legend(fontsize=7, loc="best")
    figure.text(0.01, 0.012, "make temperature: ac and noise benches, 0.1-1.2 GHz, passives "
                "nominal (extracted)", fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.savefig(png_path)
    plt.close(figure)


def simulate(out, corners, jobs):
    """signoff sim for every corner, jobs corners at a time and one simulation each."""
    def run(corner):
        command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
                   "-j", "1", "--out", str(out / corner)]
        print(" ".join(command), flush=True)
        start = time.monotonic()
        # signoff sim exits non-zero on a missed row; the logs are read below instead.
        subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL)
        print(f"temperature: {corner} took {time.monotonic() - start:.0f} s", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(run, corners))


def main():
    sys.path.insert(0, str(ROOT / "scripts"))
    from runinfo import arguments, versions
    args = arguments()
    out = pathlib.Path(args.out)

    try:
        points = series(configured_corners(CONFIG), PROCESSES, TEMPERATURES)
        if not args.reuse:
            simulate(out, [corner for found in points.values() for _, corner in found],
                     int(args.jobs))
        rows = []
        for process, vdd, _ in PROCESSES:
            for temp, corner in points[process]:
                rows.append({"process": process, "vdd": vdd, "temp": temp, "corner": corner,
                             **read_corner(out / corner, corner, temp)})
        text = document(rows, versions())
    except (Failure, RuntimeError) as error:
        print(f"temperature: {error}", file=sys.stderr)
        return 1

    write_data(out / DATA, rows)
    print(f"temperature: wrote {out / DATA}")
    pathlib.Path(args.target).write_text(text)
    print(f"temperature: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
