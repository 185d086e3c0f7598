#!/usr/bin/env python3
"""Bounded search over the sizes that set NF's band edges (make nf-search): doc/nf-search.md."""
import concurrent.futures
import pathlib
import random
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import headroom as hr  # noqa: E402
from runinfo import arguments, joined, versions  # noqa: E402

LEAVES = ["rb_cg", "rb_cs", "rb_mirror", "rb_bias", "rb_load"]
HOT = ["ss_hot_rlow", "ss_hot"]
CORNERS = ["tt", "ss_hot", "ss_hot_rlow", "ss_cold", "ff_cold"]
BENCHES = ["noise", "ac", "headroom"]

# Knobs: name, values, the start point's value, what it sets
KNOBS = [
    ("cs_fingers", [60, 68, 75, 84, 92, 100, 110], 75,
     "M_CS fingers of 6 um; I_CS held, so its density"),
    ("cs_l", [0.15, 0.18, 0.22, 0.26], 0.18, "M_CS and its replica M_S, L (um)"),
    ("cs_flavour", ["nfet_01v8", "nfet_01v8_lvt"], "nfet_01v8", "M_CS and M_S"),
    ("cg_flavour", ["nfet_01v8", "nfet_01v8_lvt"], "nfet_01v8", "M_CG and its replica M_G"),
    ("current", [0.85, 1.0, 1.15, 1.3], 1.0,
     "I_CG and I_CS together (M_PG, M_PS), times the start"),
    ("cs_trim", [0.92, 0.96, 1.0, 1.04], 1.0, "I_CS alone (M_PS), times the above"),
    ("cas_w", [24, 32, 40, 48], 32, "M_CGC, M_L, M_B, W (um, 4 fingers); M_BC follows"),
    ("cas_l", [0.35, 0.5, 0.7], 0.5, "the three cascodes and M_BC, L (um)"),
    ("cas_flavour", ["nfet_01v8", "nfet_01v8_lvt"], "nfet_01v8", "the three cascodes and M_BC"),
    ("r_l", [0.9, 1.0, 1.1, 1.2], 1.0, "R_L segment length, times the start's 5.865 um"),
    ("c_c", [45, 55, 65], 55, "C_c, side of each of its two MIM units (um)"),
    ("c_d", [0, 5, 7, 9], 7, "C_D on DCG, MIM side (um), 0 for none"),
]
NAMES = [k[0] for k in KNOBS]
START = {k[0]: k[2] for k in KNOBS}

# Limits every point is held to, and the search's fixed counts
S11_MAX_DB = -9.0
PHASE_MAX_DEG = 5.0
IMBALANCE_MAX_DB = 0.8
OFFSET_MAX_MV = 30.0
HEADROOM_MIN_MV = hr.BUDGET_MV

# The start point's drawn core, extracted at ss_hot_rlow, as rb_wires: each net's wiring to
# VSS, the two couplings that matter (GCS-X and IN-DCG), and on IN, X and DCG the junction
# that the drawn devices carry beyond the leaves' formula (design note 24). With these the
# start point's schematic gives 5.55 dB where its extraction gives 5.60.
WIRES_EXTRACTED = [("IN", "VSS", 128), ("GCS", "VSS", 71), ("X", "VSS", 244), ("DCG", "VSS", 63),
                   ("GCS", "X", 15), ("IN", "DCG", 22), ("OUTP", "VSS", 21), ("OUTN", "VSS", 21),
                   ("BLD", "VSS", 21)]
SEED = 20261223
SAMPLED = 160
ROUNDS = 3
FINALISTS = 12
REFINE_ROUNDS = 2


def knob_values(point):
    return tuple(point[n] for n in NAMES)


def label(point):
    parts = []
    for name in NAMES:
        value = point[name]
        if value != START[name]:
            parts.append(f"{name} {'lvt' if value == 'nfet_01v8_lvt' else value}")
    return ", ".join(parts) or "start point"


# ---------------------------------------------------------------- netlists


def set_params(line, model=None, **params):
    words = line.split()
    if model is not None:
        index = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        words[index] = "sky130_fd_pr__" + model
    line = " ".join(words)
    for key, value in params.items():
        line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value:.6g}", line)
        if count != 1:
            raise ValueError(f"{key}= found {count} times in: {line[:60]}")
    return line


def patched(cell, text, point):
    """One leaf's netlist at a point's sizes. Every instance that a knob moves must be there."""
    p = point
    w_bc = 1.07 * (p["cas_w"] / 32) / p["current"]
    edits = {
        "rb_cs": {"XMCS": dict(model=p["cs_flavour"], L=p["cs_l"], W=6 * p["cs_fingers"],
                               nf=p["cs_fingers"]),
                  "XML": dict(model=p["cas_flavour"], L=p["cas_l"], W=p["cas_w"]),
                  "XMB": dict(model=p["cas_flavour"], L=p["cas_l"], W=p["cas_w"])},
        "rb_cg": {"XMCG": dict(model=p["cg_flavour"], L=0.18, W=104.4, nf=29),
                  "XMCGC": dict(model=p["cas_flavour"], L=p["cas_l"], W=p["cas_w"]),
                  "XCD": dict(W=p["c_d"], L=p["c_d"])},
        "rb_load": {f"XRL{s}{i}": dict(L=5.865 * p["r_l"]) for s in "PNB" for i in (1, 2)},
        "rb_bias": {"XCC": dict(W=p["c_c"], L=p["c_c"])},
        # The replicas, their cascodes and the pfet copies as at the start point (M_CG's L
        # above likewise), whatever the project's leaves hold now
        "rb_mirror": {"XMS": dict(model=p["cs_flavour"], L=p["cs_l"], W=24, nf=4),
                      "XMSC": dict(W=72, nf=12),
                      "XMGC": dict(W=96, nf=16),
                      "XMPS": dict(W=480 * 75 / p["cs_fingers"] * p["current"] * p["cs_trim"],
                                   nf=6),
                      "XMG": dict(model=p["cg_flavour"], L=0.18, W=14.4, nf=4),
                      "XMPG": dict(W=640 * p["current"], nf=8),
                      "XMBC": dict(model=p["cas_flavour"], L=p["cas_l"], W=w_bc),
                      # The VBR leg as it stood: 25 uA, sharing R_C with the VBC leg
                      "XMPR": dict(W=80, nf=1),
                      "XMBR": dict(W=12, nf=2),
                      "XRC": dict(L=3.78)},
    }[cell]
    dropped = {"rb_mirror": {"XRR"}}.get(cell, set())
    out, seen = [], set()
    for line in joined(text):
        name = line.split()[0].upper() if line.strip() else ""
        if name in dropped:
            seen.add(name)
            continue
        if name in edits:
            seen.add(name)
            if name == "XCD" and p["c_d"] == 0:
                continue
            line = set_params(line, **edits[name])
            if name == "XMBR":
                words = line.split()
                words[3] = "NB"
                line = " ".join(words)
        out.append(line)
    missing = (set(edits) | dropped) - seen
    if missing:
        raise ValueError(f"{cell}: no instance {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def write_point(root, index, point, wires):
    """The point's leaves and a configuration; with wires "extracted", rb_wires as well."""
    folder = root / f"p{index:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = list(LEAVES)
    for cell in LEAVES:
        source = pathlib.Path("build/xschem") / f"{cell}.spice"
        (folder / f"{cell}.spice").write_text(patched(cell, source.read_text(), point))
    if wires == "extracted":
        cells.append("rb_wires")
        (folder / "rb_wires.spice").write_text(
            "* Generated by scripts/nf_search.py: the start point's extracted loads\n"
            ".subckt rb_wires IN GCS X DCG OUTP OUTN BLD VSS\n" +
            "".join(f"CW{i} {a} {b} {c}f\n" for i, (a, b, c) in enumerate(WIRES_EXTRACTED)) +
            ".ends rb_wires\n")
    config = folder / f"config-{wires}.toml"
    config.write_text(
        f'# Generated by scripts/nf_search.py: point p{index:03d} ({label(point)})\n'
        f'name = "nf-search-p{index:03d}-{wires}"\n'
        'include = "config/benches.toml"\n\n'
        '[library]\n'
        f'cells = {cells!r}\n'.replace("'", '"') +
        f'schematic = "{folder}/{{cell}}.spice"\n\n'
        '[[bench]]\nname = "headroom"\ndeck = "benches/headroom.spice"\n')
    return folder, config


# ---------------------------------------------------------------- runs and figures

def printed(text):
    return {k: float(v) for k, v in re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", text, re.M)}


def band_least(path):
    """The least NF over the band from the noise deck's noise_band.txt."""
    values = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: line not understood: {line!r}")
        values.append(float(words[1]))
    if len(values) != 111:
        raise ValueError(f"{path}: {len(values)} points, not 111")
    return min(values)


def corner_figures(run, corner):
    """A point's figures at one corner, or a reason why there are none."""
    logs = {b: run / "spec" / b / corner / "run.log" for b in BENCHES}
    missing = [b for b, log in logs.items() if not log.exists()]
    if missing:
        return f"no run of {', '.join(missing)}"
    noise = printed(logs["noise"].read_text(errors="replace"))
    ac = printed(logs["ac"].read_text(errors="replace"))
    need = {"noise": ("nf_db", "nf_0p1g_db", "nf_1p2g_db", "nf_1g_db"),
            "ac": ("gain_db", "phase_error_deg", "imbalance_db", "s11_db", "vout_diff_mv")}
    for bench, found in (("noise", noise), ("ac", ac)):
        lost = [k for k in need[bench] if k not in found]
        if lost:
            return f"{bench} printed no {', '.join(lost)}"
    try:
        least_nf = band_least(logs["noise"].parent / "noise_band.txt")
        text = logs["headroom"].read_text(errors="replace")
        points, tone = hr.parse_log(text)
        rows = hr.headroom(points, tone)
        device, margin = hr.least(rows)
    except (OSError, ValueError) as error:
        return str(error)
    figures = {k: noise[k] for k in need["noise"]}
    figures.update({k: ac[k] for k in need["ac"]})
    figures.update(nf_least_db=least_nf, headroom_mv=margin, headroom_device=hr.name(device))
    return figures


def evaluate(task):
    """Runs one point at its corners; returns (index, {corner: figures or reason})."""
    index, point, corners, root, reuse, wires = task
    folder, config = write_point(root, index, point, wires)
    run = folder / f"run-{wires}-{len(corners)}"
    if not reuse:
        command = ["signoff", "sim", str(config), *BENCHES, "--corner", ",".join(corners),
                   "--samples", "0", "-j", "1", "--out", str(run)]
        # A point that misses a row makes signoff exit non-zero; its figures still count.
        subprocess.run(command, capture_output=True, text=True, timeout=1800)
    return index, {c: corner_figures(run, c) for c in corners}


def misses(result):
    """[(reason, excess over the limit in units of its scale)] from {corner: figures}."""
    found = []
    for corner, f in result.items():
        if isinstance(f, str):
            found.append((f"{corner}: {f}", 100.0))
            continue
        if f["s11_db"] > S11_MAX_DB:
            found.append((f"S11 {f['s11_db']:.2f} dB at {corner}", f["s11_db"] - S11_MAX_DB))
        if f["phase_error_deg"] > PHASE_MAX_DEG:
            found.append((f"phase {f['phase_error_deg']:.2f} deg at {corner}",
                          f["phase_error_deg"] / PHASE_MAX_DEG - 1))
        if f["imbalance_db"] > IMBALANCE_MAX_DB:
            found.append((f"imbalance {f['imbalance_db']:.3f} dB at {corner}",
                          f["imbalance_db"] / IMBALANCE_MAX_DB - 1))
        if abs(f["vout_diff_mv"]) > OFFSET_MAX_MV:
            found.append((f"V(OUTP) - V(OUTN) {f['vout_diff_mv']:.0f} mV at {corner}",
                          abs(f["vout_diff_mv"]) / OFFSET_MAX_MV - 1))
        if f["headroom_mv"] < HEADROOM_MIN_MV:
            found.append((f"{f['headroom_device']} {f['headroom_mv']:.0f} mV at {corner}",
                          1 - f["headroom_mv"] / HEADROOM_MIN_MV))
    return found


def judge(result):
    """(holds, worst NF over the corners, reasons for a miss) from {corner: figures}."""
    worst = max((f["nf_db"] for f in result.values() if not isinstance(f, str)), default=None)
    reasons = [reason for reason, _ in misses(result)]
    return not reasons, worst, reasons


# ---------------------------------------------------------------- the search

def sampled_points():
    """The start point, then SAMPLED points drawn with a fixed seed, no repeats."""
    rng = random.Random(SEED)
    points, seen = [dict(START)], {knob_values(START)}
    while len(points) < SAMPLED + 1:
        point = {name: rng.choice(values) for name, values, _, _ in KNOBS}
        if knob_values(point) not in seen:
            seen.add(knob_values(point))
            points.append(point)
    return points


def neighbours(point):
    """Every point one knob away from this one."""
    out = []
    for name, values, _, _ in KNOBS:
        for value in values:
            if value != point[name]:
                out.append(dict(point, **{name: value}))
    return out


class Search:
    def __init__(self, root, jobs, reuse):
        self.root, self.jobs, self.reuse = root, jobs, reuse
        self.points, self.stage, self.hot, self.full, self.wired = [], [], {}, {}, {}

    def index_of(self, point):
        for index, known in enumerate(self.points):
            if knob_values(known) == knob_values(point):
                return index
        self.points.append(dict(point))
        return len(self.points) - 1

    def run(self, indices, corners, store, wires="estimated"):
        tasks = [(i, self.points[i], corners, self.root, self.reuse, wires) for i in indices
                 if i not in store]
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            for index, result in pool.map(evaluate, tasks):
                store[index] = result
                held, worst, _ = judge(result)
                shown = worst if worst is None else round(worst, 3)
                print(f"nf-search: p{index:03d} {'holds' if held else 'misses'} {shown} "
                      f"({label(self.points[index])})", flush=True)

    def best_hot(self, count=1):
        ranked = []
        for index, result in self.hot.items():
            held, worst, _ = judge(result)
            if held:
                ranked.append((worst, index))
        return [i for _, i in sorted(ranked)[:count]]

    def go(self):
        first = [self.index_of(p) for p in sampled_points()]
        self.stage = [("sampled", first)]
        self.run(first, HOT, self.hot)
        if not self.best_hot():
            raise RuntimeError("no sampled point holds every limit at the hot corners")

        for round_number in range(1, ROUNDS + 1):
            centre = self.best_hot()[0]
            batch = [self.index_of(p) for p in neighbours(self.points[centre])]
            self.stage.append((f"round {round_number} around p{centre:03d}", batch))
            self.run(batch, HOT, self.hot)
            if self.best_hot()[0] == centre:
                break

        finalists = self.best_hot(FINALISTS)
        if 0 not in finalists:
            finalists.append(0)
        self.stage.append(("finalists at every corner", finalists))
        self.run_everywhere(finalists)

        for round_number in range(1, REFINE_ROUNDS + 1):
            centre = self.best_full()
            batch = [self.index_of(p) for p in neighbours(self.points[centre])]
            self.stage.append((f"every corner, round {round_number} around p{centre:03d}", batch))
            self.run_everywhere(batch)
            if self.best_full() == centre:
                break
        best = self.best_full()
        return best if self.rank(best)[0] == 0 else None

    def run_everywhere(self, indices):
        self.run(indices, CORNERS, self.full)
        self.run(indices, HOT, self.wired, wires="extracted")

    def combined(self, index):
        result = dict(self.full[index])
        result.update({f"{c}, extracted loads": f for c, f in self.wired[index].items()})
        return result

    def rank(self, index):
        """Points that hold first, then the least summed excess, then the least NF on the
        extracted loads."""
        found = misses(self.combined(index))
        worst = judge(self.wired[index])[1]
        return (1 if found else 0, sum(e for _, e in found), 99 if worst is None else worst)

    def best_full(self):
        return min(self.full, key=self.rank)


# ---------------------------------------------------------------- the record

def fmt(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def hot_row(index, point, result):
    held, worst, reasons = judge(result)
    cells = [f"p{index:03d}"] + [("lvt" if point[n] == "nfet_01v8_lvt" else
                                  "01v8" if point[n] == "nfet_01v8" else str(point[n]))
                                 for n in NAMES]
    for corner in HOT:
        f = result[corner]
        if isinstance(f, str):
            cells += ["", "", "", ""]
        else:
            cells += [fmt(f["nf_0p1g_db"], 2), fmt(f["nf_least_db"], 2), fmt(f["nf_1p2g_db"], 2),
                      fmt(f["nf_db"], 3)]

    def worst_of(key, pick):
        return pick((f[key] for f in result.values() if not isinstance(f, str)), default=None)

    cells += [fmt(worst_of("s11_db", max), 1), fmt(worst_of("phase_error_deg", max), 1),
              fmt(worst_of("imbalance_db", max), 2), fmt(worst_of("headroom_mv", min), 0),
              "holds" if held else "; ".join(reasons)]
    return "| " + " | ".join(cells) + " |"


def document(search, best, command, tools):
    lines = [
        "# NF search", "",
        f"Generated by `make nf-search` (scripts/nf_search.py, `{command}`) with {tools} on "
        "the schematic view: the xschem leaves with junction areas and the core's estimated "
        "wire loads, each point's leaves patched from the project's in its own run folder. "
        "Do not edit by hand.", "",
        "The start point is the circuit as it stood before the search: every input device "
        "and cascode of the standard nfet_01v8, M_CS at L 0.18, the cascodes at L 0.5, and the "
        "replicas M_S and M_G of four fingers. Its NF missed the specification's 5.0 dB at the "
        "two hot corners, at the edges of the band: flicker noise at 0.1 GHz and X's "
        "capacitance at 1.2 GHz. Both edges move with the sizes below, so we search them. "
        "Each point keeps the balance's structure. I_CS/2 = I_CG holds by the replicas, so "
        "M_CS's density moves with its width and the current knob, and M_CG stays the matched "
        "device. M_CG's flavour and the trim of I_CS are knobs too, because once M_CS changes "
        "flavour the balance and the output levels can only track with them. The best point "
        "is drawn with both replicas doubled (design note 26).", "",
        "| Knob | Values | Start | What it sets |", "|---|---|---|---|"]
    for name, values, start, what in KNOBS:
        lines.append(f"| {name} | {', '.join(map(str, values))} | {start} | {what} |")
    lines += [
        "",
        f"Each point runs the noise, ac and headroom benches at {' and '.join(HOT)} and is held "
        f"there to S11 at most {S11_MAX_DB:g} dB, phase error at most {PHASE_MAX_DEG:g} deg, "
        f"imbalance at most {IMBALANCE_MAX_DB:g} dB, |V(OUTP) - V(OUTN)| at most "
        f"{OFFSET_MAX_MV:g} mV and Vds - Vdsat at least "
        f"{HEADROOM_MIN_MV:g} mV for every device, at the operating point and over the tran "
        "bench's tone. The search has a fixed count of points. It takes the start point and "
        f"{SAMPLED} points drawn with seed {SEED}, then up to {ROUNDS} rounds of every "
        "one-knob change around the best point that holds, stopping when a round finds "
        f"nothing better. The {FINALISTS} best points and the start point then run at all "
        "five corners against the same limits, and again at the hot corners with the start "
        "point's extracted loads in place of the wire estimates (below). Up to "
        f"{REFINE_ROUNDS} more rounds of one-knob changes run the same way around the best of "
        "them, ranked first by whether a point holds every limit, then by how far it misses "
        "them (each excess over its limit as a fraction of the limit, S11 in dB), then by NF "
        "on the extracted loads. NF figures are in dB: the band's worst (as the "
        "row reads it), at 0.1 and 1.2 GHz, and the least over the band, whose distance "
        "to each edge is that edge's share.", ""]

    head = ("| Point | " + " | ".join(NAMES) + " | " +
            " | ".join(f"{c} 0.1 | {c} least | {c} 1.2 | {c} worst" for c in HOT) +
            " | S11 | Phase | Imbalance | Headroom (mV) | Verdict |")
    rule = "|" + "---|" * (len(NAMES) + 1 + 4 * len(HOT) + 5)
    full_stages = [s for s in search.stage if "every corner" in s[0]]
    for title, indices in search.stage:
        if (title, indices) in full_stages:
            continue
        lines += [f"## Points, {title}", "", head, rule]
        lines += [hot_row(i, search.points[i], search.hot[i]) for i in indices]
        lines.append("")

    lines += ["## Extracted loads", "",
              "The estimated wires are the core's rb_wires (IN 60 fF, X, GCS and DCG 15 fF, the "
              "outputs 25 fF). The start point's extraction carries far more, most of it the "
              "drawn devices' own junction on X, so the finalists run once more at the hot "
              "corners with its loads as rb_wires (femtofarads):", "",
              "| Net | " + " | ".join(f"{a}-{b}" for a, b, _ in WIRES_EXTRACTED) + " |",
              "|---|" + "---|" * len(WIRES_EXTRACTED),
              "| C | " + " | ".join(str(c) for _, _, c in WIRES_EXTRACTED) + " |", "",
              "With these loads the start point's schematic gives within about 0.05 dB of "
              "its extraction's NF at ss_hot_rlow. In the tables below each point's NF is the "
              "band's worst at each corner, the last two NF columns on the extracted loads, and "
              "the other limits at their worst corner over both runs.", ""]
    columns = [*CORNERS, *(f"{c}, extracted loads" for c in HOT)]
    for title, indices in full_stages:
        lines += [f"## Points, {title}", "",
                  "| Point | Sizes | " + " | ".join(columns) +
                  " | S11 | Phase | Imbalance | Offset (mV) | Headroom (mV) | Verdict |",
                  "|---|---|" + "---|" * len(columns) + "---|---|---|---|---|---|"]
        lines += [full_row(search, i, columns) for i in indices]
        lines.append("")

    if best is None:
        lines += ["## Best point", "", "No point holds every limit at every corner.", ""]
        return "\n".join(lines + edge_shares(search))
    result = search.combined(best)
    lines += ["## Best point", "",
              f"p{best:03d} ({label(search.points[best])}) holds every limit at every corner "
              "with the least NF on the extracted loads:", "",
              "| Corner | NF worst | 0.1 GHz | least | 1.2 GHz | 1 GHz | Gain | S11 | Phase | "
              "Imbalance | V(OUTP) - V(OUTN) (mV) | Least headroom |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in result:
        f = result[corner]
        lines.append(f"| {corner} | {fmt(f['nf_db'])} | {fmt(f['nf_0p1g_db'])} | "
                     f"{fmt(f['nf_least_db'])} | {fmt(f['nf_1p2g_db'])} | {fmt(f['nf_1g_db'])} | "
                     f"{fmt(f['gain_db'], 2)} | {fmt(f['s11_db'], 2)} | "
                     f"{fmt(f['phase_error_deg'], 2)} | {fmt(f['imbalance_db'], 3)} | "
                     f"{fmt(f['vout_diff_mv'], 1)} | {f['headroom_device']} "
                     f"{fmt(f['headroom_mv'], 1)} mV |")
    lines.append("")
    return "\n".join(lines + edge_shares(search))


def full_row(search, index, columns):
    result = search.combined(index)
    held, _, reasons = judge(result)
    good = [f for f in result.values() if not isinstance(f, str)]
    cells = [f"p{index:03d}", label(search.points[index])]
    cells += [fmt(result[c]["nf_db"]) if not isinstance(result[c], str) else "no run"
              for c in columns]
    cells += [fmt(max(f["s11_db"] for f in good), 1) if good else "",
              fmt(max(f["phase_error_deg"] for f in good), 1) if good else "",
              fmt(max(f["imbalance_db"] for f in good), 2) if good else "",
              fmt(max(abs(f["vout_diff_mv"]) for f in good), 0) if good else "",
              fmt(min(f["headroom_mv"] for f in good), 0) if good else "",
              "holds" if held else "; ".join(reasons)]
    return "| " + " | ".join(cells) + " |"


def edge_shares(search):
    """The least share of each edge over the points that hold at the hot corners."""
    lines = ["## Least share of each edge", "",
             "Over every point that holds the limits at the hot corners (estimated wires): the "
             "least excess of NF at 0.1 GHz and at 1.2 GHz over the band's least, the least band "
             "minimum itself and the least worst NF (dB), each taken on its own.", "",
             "| Corner | 0.1 GHz edge | 1.2 GHz edge | Band least | Worst |",
             "|---|---|---|---|---|"]
    held = [r for r in search.hot.values() if judge(r)[0]]
    for corner in HOT:
        shares = [(r[corner]["nf_0p1g_db"] - r[corner]["nf_least_db"],
                   r[corner]["nf_1p2g_db"] - r[corner]["nf_least_db"],
                   r[corner]["nf_least_db"], r[corner]["nf_db"]) for r in held]
        lines.append(f"| {corner} | " + " | ".join(
            fmt(min(s[k] for s in shares)) for k in range(4)) + " |")
    lines.append("")
    return lines


def main():
    args = arguments()
    root = pathlib.Path(args.out)
    root.mkdir(parents=True, exist_ok=True)
    for cell in LEAVES:
        if not (pathlib.Path("build/xschem") / f"{cell}.spice").exists():
            print(f"nf-search: build/xschem/{cell}.spice missing (make netlist)", file=sys.stderr)
            return 1
    search = Search(root, int(args.jobs), args.reuse)
    try:
        best = search.go()
    except RuntimeError as error:
        print(f"nf-search: {error}", file=sys.stderr)
        return 1
    command = f"python3 scripts/nf_search.py --jobs {args.jobs} {args.out} {args.target}"
    pathlib.Path(args.target).write_text(document(search, best, command, versions()))
    if best is None:
        print(f"nf-search: no point holds every limit; wrote {args.target}", file=sys.stderr)
        return 1
    print(f"nf-search: best p{best:03d} ({label(search.points[best])}); wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
