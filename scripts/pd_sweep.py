#!/usr/bin/env python3
"""IIP3 of RAJAH-BALUN-LF against the bias of its post-distortion device M_A (rb_pd), with
the base macro and the LF without M_A beside it: doc/pd-sweep.md (make pd-sweep)."""
import argparse
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import runinfo  # noqa: E402
from runinfo import joined  # noqa: E402

LF_CONFIG = "signoff/rajah_balun_lf.toml"
BASE_CONFIG = "config/schematic.toml"
LEAF = "build/xschem/rb_pd.spice"
CORNERS = ["tt", "ss_hot", "ss_cold", "ss_hot_rlow", "ff_cold"]
SWEPT = CORNERS[:3]

# M_PA's width as multiples of the drawn one; M_A runs at about 1.6 times the leg's current
SCALES = [0.25, 0.5, 1.0, 2.0, 4.0]
LEG_DEVICE = "XMPA"
INSTANCE = "xpd    X NP VDD VSS                           rb_pd"
NODES = ["in", "outp", "outn"]
# M_A costs gain and NF, so the chosen bias is the least within this of the best
NEAR_DB = 0.1

TWOTONE_ANCHOR = "  * IIP3 on each side, the level keeping the lower"
TWOTONE_ADDED = """\
  * Single-ended products of IN, OUTP and OUTN, each against its own tone
  foreach node outp outn in
    let se = v($node)
    let se_w = 2*pi*0.9e9
    let se09 = abs(2*mean(wt*se*cos(se_w*time))/wsum + j(2*mean(wt*se*sin(se_w*time))/wsum))
    let se_w = 2*pi*1.0e9
    let se10 = abs(2*mean(wt*se*cos(se_w*time))/wsum + j(2*mean(wt*se*sin(se_w*time))/wsum))
    let se_w = 2*pi*1.1e9
    let se11 = abs(2*mean(wt*se*cos(se_w*time))/wsum + j(2*mean(wt*se*sin(se_w*time))/wsum))
    let se_w = 2*pi*1.2e9
    let se12 = abs(2*mean(wt*se*cos(se_w*time))/wsum + j(2*mean(wt*se*sin(se_w*time))/wsum))
    let se_low = pin + 10*log10(se10/se09)
    let se_high = pin + 10*log10(se11/se12)
    let se_im3_low = 20*log10(se09)
    let se_im3_high = 20*log10(se12)
    echo "single-ended $node at $&pin dBm per tone: IIP3 low side $&se_low, high side $&se_high dBm; IM3 $&se_im3_low, $&se_im3_high dBV"
  end

"""
OP_ANCHOR = "print vout_dc voutn_dc vout_diff_mv viref_margin_v bld_outn_mv"
OP_ADDED = """\
let pd_ma_ua = 1e6*@m.xdut.{name}.xma.msky130_fd_pr__nfet_01v8_lvt[id]
print pd_ma_ua
"""

LEVEL_LINE = re.compile(r"^at (\S+) dBm per tone: IIP3 low side", re.M)
SINGLE_LINE = re.compile(r"^single-ended (\w+) at (\S+) dBm per tone: IIP3 low side (\S+), "
                         r"high side (\S+) dBm; IM3 (\S+), (\S+) dBV$", re.M)
HELD = {"iip3_dbm": "iip3_dbm not printed"}
AC_NAMES = ["gain_db", "imbalance_db", "s11_db", "alpha", "a_x", "beta"]
PD_NAMES = ["pd_ma_ua"]
NOISE_NAMES = ["nf_db", "nf_1g_db"]


class Failure(Exception):
    pass


# ---------------------------------------------------------------- netlists and decks


def leg_width(leaf):
    """The drawn width of M_PA (um) in rb_pd's netlist."""
    found = [line for line in joined(leaf) if line.split()[:1] == [LEG_DEVICE]]
    if len(found) != 1:
        raise Failure(f"rb_pd: {len(found)} lines of {LEG_DEVICE}")
    widths = re.findall(r"(?<=\s)W=([0-9.eE+-]+)(?=\s|$)", found[0])
    if len(widths) != 1:
        raise Failure(f"rb_pd: no single W= on {LEG_DEVICE}")
    return float(widths[0])


def scaled_leaf(leaf, scale):
    """rb_pd's netlist with M_PA's width times scale."""
    width = leg_width(leaf)
    out = []
    for line in joined(leaf):
        if line.split()[:1] == [LEG_DEVICE]:
            line = re.sub(r"(?<=\s)W=[0-9.eE+-]+(?=\s|$)", f"W={width * scale:.6g}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def core(text, with_pd):
    """The LF macro's netlist (subcircuit rajah_balun) with or without its rb_pd instance,
    and that instance's name. The instance is added when the netlist has none."""
    lines = text.splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if line.startswith(".subckt rajah_balun "))
        end = next(n for n in range(start, len(lines)) if lines[n].strip() == ".ends rajah_balun")
    except StopIteration:
        raise Failure("no subcircuit rajah_balun in the LF netlist") from None
    body = lines[start + 1:end]
    instances = [line for line in body if line.split() and line.split()[-1].lower() == "rb_pd"]
    if len(instances) > 1:
        raise Failure("the LF netlist has more than one rb_pd instance")
    instance = instances[0] if instances else INSTANCE
    body = [line for line in body if line not in instances]
    if with_pd:
        body.append(instance)
    out = lines[:start + 1] + body + lines[end:]
    return "\n".join(out) + "\n", instance.split()[0].lower()


def inserted(text, anchor, added, before):
    """text with added placed before or after the one line that is anchor."""
    lines = text.splitlines(keepends=True)
    found = [n for n, line in enumerate(lines) if line.rstrip("\n") == anchor]
    if len(found) != 1:
        raise Failure(f"the deck has {len(found)} lines '{anchor.strip()}'")
    at = found[0] if before else found[0] + 1
    return "".join(lines[:at]) + added + "".join(lines[at:])


def absolute_includes(text, folder):
    """Each relative .include made absolute from the deck's own folder."""
    def fix(match):
        path = pathlib.Path(match.group(2))
        return match.group(1) + str(path if path.is_absolute() else (folder / path).resolve())
    return re.sub(r"^(\.include\s+)(\S+)", fix, text, flags=re.M)


def twotone_deck(text, folder):
    return absolute_includes(inserted(text, TWOTONE_ANCHOR, TWOTONE_ADDED, True), folder)


def ac_deck(text, folder, instance):
    return absolute_includes(inserted(text, OP_ANCHOR, OP_ADDED.format(name=instance), False),
                             folder)


# ---------------------------------------------------------------- configurations

def chain(path):
    """A configuration and everything it includes, in order: [(name, data)]."""
    found = []

    def load(name):
        if name in [n for n, _ in found]:
            raise Failure(f"{name}: included twice")
        try:
            data = tomllib.loads((ROOT / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise Failure(f"{name}: {error}") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included)
        found.append((name, data))

    load(path)
    return found


def setup(path):
    """What a generated configuration takes from a project one: the limits file, [spice],
    the leaves, the cells and each bench's deck."""
    files = chain(path)
    limits = [name for name, _ in files if name.endswith(".limits.toml")]
    if len(limits) != 1:
        raise Failure(f"{path}: {len(limits)} limits files in its includes")
    found = {"limits": limits[0], "spice": {}, "cells": [], "pattern": None, "cell": {},
             "bench": {}}
    for _, data in files:
        found["spice"].update(data.get("spice", {}))
        library = data.get("library", {})
        found["cells"] += library.get("cells", [])
        found["pattern"] = library.get("schematic", found["pattern"])
        for cell in data.get("cell", []):
            found["cell"][cell["name"]] = cell["schematic"]
        for bench in data.get("bench", []):
            if "deck" in bench:
                found["bench"][bench["name"]] = bench["deck"]
    if found["pattern"] is None or not found["cells"]:
        raise Failure(f"{path}: no [library]")
    for bench in ["twotone", "ac", "noise"]:
        if bench not in found["bench"]:
            raise Failure(f"{path}: no {bench} bench")
    return found


def frozen(found, folder, copy=True):
    """found with its leaves and cells copied into folder, so that a sweep runs on one
    state of the netlists while they are being tuned. Without copy, the copies of an
    earlier run must be there."""
    folder.mkdir(parents=True, exist_ok=True)
    pairs = [(ROOT / found["pattern"].format(cell=cell), folder / f"{cell}.spice", cell)
             for cell in found["cells"]]
    cells = {}
    for name, schematic in found["cell"].items():
        cells[name] = folder / f"{name}.{pathlib.Path(schematic).name}"
        pairs.append((ROOT / schematic, cells[name], name))
    for source, target, name in pairs:
        if copy:
            if not source.exists():
                raise Failure(f"{source}: no netlist of {name}")
            target.write_text(source.read_text())
        elif not target.exists():
            raise Failure(f"{target}: no netlist of {name} from an earlier run")
    return dict(found, pattern=str(folder / "{cell}.spice"), cell=cells)


def quoted(value):
    return json.dumps(str(value))


def write_config(path, base, cells, core_path, benches):
    """A configuration of kind models: base's limits, [spice] and leaves, core_path as
    rajah_balun, and benches {name: deck}."""
    lines = [f"# Generated by scripts/pd_sweep.py. Do not edit by hand.",
             f"include = {quoted(base['limits'])}", "", "[spice]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in base["spice"].items()]
    lines += ["", "[[cell]]", 'name = "rajah_balun"', f"schematic = {quoted(core_path)}"]
    for name, schematic in base["cell"].items():
        if name not in ("rajah_balun", "rb_pd"):
            lines += ["", "[[cell]]", f"name = {quoted(name)}", f"schematic = {quoted(schematic)}"]
    lines += ["", "[library]", "cells = [" + ", ".join(quoted(c) for c in cells) + "]",
              f"schematic = {quoted(base['pattern'])}"]
    for name, deck in benches.items():
        lines += ["", "[[bench]]", f"name = {quoted(name)}", f"deck = {quoted(deck)}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- reading the runs

def read_twotone(log):
    """iip3_dbm (None when the bench held it back) and, at the upper level, each node's
    own IIP3 (the lower side) and IM3 (the larger bin)."""
    try:
        found = runinfo.figures(log, ["iip3_dbm", "im3_slope"], HELD)
    except runinfo.LogError as error:
        raise Failure(str(error)) from None
    text = pathlib.Path(log).read_text(errors="replace")
    levels = LEVEL_LINE.findall(text)
    if len(levels) != 3:
        raise Failure(f"{log}: {len(levels)} levels, not 3")
    upper = float(levels[0])
    nodes = {}
    for node, level, low, high, im3_low, im3_high in SINGLE_LINE.findall(text):
        if abs(float(level) - upper) > 1e-9:
            continue
        if node in nodes:
            raise Failure(f"{log}: {node} printed twice at {upper} dBm")
        values = [float(x) for x in (low, high, im3_low, im3_high)]
        if not all(math.isfinite(x) for x in values):
            raise Failure(f"{log}: {node} at {upper} dBm is not a number")
        nodes[node] = {"iip3": min(values[:2]), "im3": max(values[2:])}
    missing = [n for n in NODES if n not in nodes]
    if missing:
        raise Failure(f"{log}: no single-ended line of {', '.join(missing)} at {upper} dBm")
    found["nodes"] = nodes
    return found


def read_figures(log, names):
    try:
        return runinfo.figures(log, names)
    except runinfo.LogError as error:
        raise Failure(str(error)) from None


def least(iip3):
    """The least IIP3 over the swept corners, None when any is missing or held back."""
    values = [iip3.get(corner) for corner in SWEPT]
    return None if any(v is None for v in values) else min(values)


def choose(points):
    """The label of the point of least leg current whose least IIP3 over the swept corners
    lies within NEAR_DB of the highest. points: [(label, scale, {corner: iip3})]."""
    ranked = [(least(iip3), scale, label) for label, scale, iip3 in points]
    ranked = [r for r in ranked if r[0] is not None]
    if not ranked:
        raise Failure("no bias point has IIP3 at every swept corner")
    best = max(r[0] for r in ranked)
    return min((scale, label) for value, scale, label in ranked if value >= best - NEAR_DB)[1]


def limiting(nodes):
    """The output whose own IIP3 is lower, and by how much (dB)."""
    outp, outn = nodes["outp"]["iip3"], nodes["outn"]["iip3"]
    return ("OUTP", outn - outp) if outp < outn else ("OUTN", outp - outn)


# ---------------------------------------------------------------- the record

def number(value, places=2):
    return "" if value is None else f"{value:.{places}f}"


def write_doc(target, command, versions, points, chosen, base, without):
    """doc/pd-sweep.md from the runs: points [(label, scale, width, runs)], each runs
    {'twotone': {corner: ...}, 'ac': {corner: ...}, 'noise': {...}}."""
    by_label = {p[0]: p for p in points}
    pick = by_label[chosen]
    lines = [
        "# IIP3 against the post-distortion bias", "",
        f"Generated by `{command}` (scripts/pd_sweep.py, which `make pd-sweep` runs) with "
        f"{versions}, on the schematic view: the xschem leaves with the estimated wire loads "
        "of each macro's top netlist, copied when the run began. Do not edit by hand.", "",
        "M_A (rb_pd) takes a cubic current from X with its gate AC-coupled to X, and its "
        "current is a copy of the bias leg's, whose PMOS M_PA mirrors I_REF off NP. The "
        "sweep scales M_PA's width, so M_A's current follows. Each row of LF with M_A is "
        "one width, with M_A's operating current at tt from the ac bench. The base macro "
        "and the LF without M_A are the references, both on the same view. IIP3 is the "
        "twotone bench's `iip3_dbm` (tones at 1.0 and 1.1 GHz), blank where a corner was "
        "not run.", "",
        "## IIP3 (dBm)", "",
        "| Circuit | M_PA W (um) | I(M_A) at tt (uA) | " + " | ".join(CORNERS) + " | Least of "
        + ", ".join(SWEPT) + " |",
        "|---|---|---|" + "---|" * (len(CORNERS) + 1)]

    def iip3_row(name, width, runs):
        iip3 = {c: runs["twotone"][c]["iip3_dbm"] for c in runs["twotone"]}
        current = runs["ac"].get("tt", {}).get("pd_ma_ua")
        return (f"| {name} | {width} | {number(current, 1)} | "
                + " | ".join(number(iip3.get(c)) for c in CORNERS)
                + f" | {number(least(iip3))} |")

    lines.append(iip3_row("Base macro", "", base))
    lines.append(iip3_row("LF without M_A", "", without))
    for label, scale, width, runs in points:
        mark = " (chosen)" if label == chosen else ""
        lines.append(iip3_row(f"LF with M_A, {scale:g} x drawn{mark}", f"{width:.4g}", runs))

    lines += ["", "## Cost at tt", "",
              "A is |V(X)/V(IN)| at 1 GHz, which sets the CG's boost. Gain, imbalance and S11 "
              "are the ac bench's figures over the band, NF the noise bench's.", "",
              "| Circuit | Gain (dB) | A | Imbalance (dB) | S11 (dB) | NF (dB) | NF at 1 GHz (dB) |",
              "|---|---|---|---|---|---|---|"]

    def cost_row(name, runs):
        ac, noise = runs["ac"]["tt"], runs["noise"]
        return (f"| {name} | {number(ac['gain_db'])} | {number(ac['a_x'], 3)} "
                f"| {number(ac['imbalance_db'], 3)} | {number(ac['s11_db'])} "
                f"| {number(noise['nf_db'], 3)} | {number(noise['nf_1g_db'], 3)} |")

    lines.append(cost_row("LF without M_A", without))
    for label, scale, width, runs in points:
        lines.append(cost_row(f"LF with M_A, {scale:g} x drawn", runs))

    lines += ["", "## Which output limits", "",
              "Each node's own IIP3 is its IM3 against its own tone at the bench's upper level "
              "(the lower of the two sides), and IM3 is the larger of its two products. The "
              "differential IIP3 lies above both outputs' own where their products cancel.", "",
              "| Circuit | Corner | IM3 at IN (dBV) | OUTP's own IIP3 (dBm) | OUTN's own IIP3 "
              "(dBm) | Differential IIP3 (dBm) |", "|---|---|---|---|---|---|"]
    for name, runs in (("Base macro", base), ("LF without M_A", without),
                       (f"LF with M_A, {pick[1]:g} x drawn", pick[3])):
        for corner in CORNERS:
            if corner not in runs["twotone"]:
                continue
            run = runs["twotone"][corner]
            nodes = run["nodes"]
            lines.append(f"| {name} | {corner} | {number(nodes['in']['im3'], 1)} "
                         f"| {number(nodes['outp']['iip3'])} | {number(nodes['outn']['iip3'])} "
                         f"| {number(run['iip3_dbm'])} |")

    output, margin = limiting(pick[3]["twotone"]["ss_hot"]["nodes"])
    base_output, base_margin = limiting(base["twotone"]["ss_hot"]["nodes"])
    at_in = {name: runs["twotone"]["ss_hot"]["nodes"]["in"]["im3"]
             for name, runs in (("base", base), ("without", without), ("pick", pick[3]))}
    rise = at_in["without"] - at_in["base"]
    lines += ["", f"At ss_hot with M_A at the chosen bias, {output}'s own IIP3 is the lower, "
              f"by {margin:.2f} dB. In the base macro at ss_hot it is {base_output}'s, by "
              f"{base_margin:.2f} dB. IN carries the CG's own third-order current, and both "
              "outputs carry it too, so it cancels in the difference only as far as the "
              f"balance holds. Without M_A the IM3 at IN at ss_hot lies {abs(rise):.1f} dB "
              f"{'above' if rise > 0 else 'below'} the base macro's, and M_A at the chosen "
              f"bias moves it by {at_in['pick'] - at_in['without']:+.1f} dB."]

    lines += ["", "## Chosen point", ""]
    pick_iip3 = {c: pick[3]["twotone"][c]["iip3_dbm"] for c in pick[3]["twotone"]}
    base_iip3 = {c: base["twotone"][c]["iip3_dbm"] for c in base["twotone"]}
    below = [c for c in CORNERS if pick_iip3.get(c) is None or base_iip3.get(c) is None
             or pick_iip3[c] < base_iip3[c]]
    times = "its drawn width" if pick[1] == 1 else f"{pick[1]:g} times its drawn width"
    lines.append(f"The chosen point is M_PA at {times} "
                 f"({pick[2]:.4g} um), the least bias whose least IIP3 over {', '.join(SWEPT)} "
                 f"lies within {NEAR_DB:g} dB of the sweep's highest. "
                 + (f"There IIP3 is under the base macro's at {len(below)} of "
                    f"{len(CORNERS)} corners ({', '.join(below)})."
                    if below else "There no corner is under the base macro's."))
    target.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- main

def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", default="2")
    parser.add_argument("--reuse", action="store_true", help="write from the runs in OUT")
    parser.add_argument("--leaf", default=LEAF, help="rb_pd's netlist")
    parser.add_argument("out")
    parser.add_argument("target")
    return parser.parse_args()


def simulate(config, benches, corners, out, jobs, reuse):
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    # signoff sim exits non-zero where a bench holds a figure back; the logs are read instead
    if not reuse:
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT)


def collect(out, corners, with_pd):
    runs = {"twotone": {}, "ac": {}}
    for corner in corners:
        runs["twotone"][corner] = read_twotone(out / "spec" / "twotone" / corner / "run.log")
        names = AC_NAMES + (PD_NAMES if with_pd else [])
        runs["ac"][corner] = read_figures(out / "spec" / "ac" / corner / "run.log", names)
    return runs


def main():
    args = arguments()
    out, target = ROOT / args.out, ROOT / args.target
    try:
        copy = not args.reuse
        leaf = frozen({"cells": [], "pattern": "", "cell": {"rb_pd": args.leaf}},
                      out / "netlists", copy)["cell"]["rb_pd"].read_text()
        lf = frozen(setup(LF_CONFIG), out / "netlists" / "lf", copy)
        base = setup(BASE_CONFIG)
        base["cell"].setdefault("rajah_balun", "spice/rajah_balun.spice")
        base = frozen(base, out / "netlists" / "base", copy)
        lf_core = (ROOT / lf["cell"]["rajah_balun"]).read_text()
        width = leg_width(leaf)

        decks = out / "benches"
        decks.mkdir(parents=True, exist_ok=True)
        for name, setup_of in (("lf", lf), ("base", base)):
            source = ROOT / setup_of["bench"]["twotone"]
            (decks / f"twotone_{name}.spice").write_text(
                twotone_deck(source.read_text(), source.parent))
        _, instance = core(lf_core, True)
        source = ROOT / lf["bench"]["ac"]
        (decks / "ac_pd.spice").write_text(ac_deck(source.read_text(), source.parent, instance))

        # The base macro and the LF without M_A
        write_config(out / "base" / "config.toml", base, base["cells"], base["cell"]["rajah_balun"],
                     {"twotone": decks / "twotone_base.spice", "ac": ROOT / base["bench"]["ac"]})
        text, _ = core(lf_core, False)
        (out / "lf").mkdir(parents=True, exist_ok=True)
        (out / "lf" / "rajah_balun.spice").write_text(
            "* Generated by scripts/pd_sweep.py. Do not edit by hand.\n" + text)
        cells = [c for c in lf["cells"] if c != "rb_pd"]
        benches = {"twotone": decks / "twotone_lf.spice", "ac": ROOT / lf["bench"]["ac"],
                   "noise": ROOT / lf["bench"]["noise"]}
        write_config(out / "lf" / "config.toml", lf, cells, out / "lf" / "rajah_balun.spice",
                     benches)

        # The bias points
        labels = []
        for scale in SCALES:
            label = f"pd_{scale:g}".replace(".", "p")
            labels.append((label, scale))
            text, _ = core(lf_core, True)
            netlist = out / label / "rajah_balun.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text("* Generated by scripts/pd_sweep.py. Do not edit by hand.\n"
                               + text + "\n" + scaled_leaf(leaf, scale))
            write_config(out / label / "config.toml", lf, cells, netlist,
                         dict(benches, ac=decks / "ac_pd.spice"))

        simulate(out / "base" / "config.toml", ["twotone", "ac"], CORNERS, out / "base" / "runs",
                 args.jobs, args.reuse)
        simulate(out / "lf" / "config.toml", ["twotone", "ac"], CORNERS, out / "lf" / "runs",
                 args.jobs, args.reuse)
        simulate(out / "lf" / "config.toml", ["noise"], ["tt"], out / "lf" / "noise",
                 args.jobs, args.reuse)
        base_runs = collect(out / "base" / "runs", CORNERS, False)
        without = collect(out / "lf" / "runs", CORNERS, False)
        without["noise"] = read_figures(out / "lf" / "noise" / "spec" / "noise" / "tt" / "run.log",
                                        NOISE_NAMES)

        points = []
        for label, scale in labels:
            simulate(out / label / "config.toml", ["twotone", "ac"], SWEPT, out / label / "runs",
                     args.jobs, args.reuse)
            simulate(out / label / "config.toml", ["noise"], ["tt"], out / label / "noise",
                     args.jobs, args.reuse)
            runs = collect(out / label / "runs", SWEPT, True)
            runs["noise"] = read_figures(out / label / "noise" / "spec" / "noise" / "tt"
                                         / "run.log", NOISE_NAMES)
            points.append((label, scale, width * scale, runs))

        chosen = choose([(label, scale, {c: r["iip3_dbm"] for c, r in runs["twotone"].items()})
                         for label, scale, _, runs in points])
        rest = CORNERS[len(SWEPT):]
        simulate(out / chosen / "config.toml", ["twotone", "ac"], rest, out / chosen / "rest",
                 args.jobs, args.reuse)
        more = collect(out / chosen / "rest", rest, True)
        for label, _, _, runs in points:
            if label == chosen:
                runs["twotone"].update(more["twotone"])
                runs["ac"].update(more["ac"])

        command = " ".join(["python3 scripts/pd_sweep.py", *sys.argv[1:]])
        write_doc(target, command, runinfo.versions(), points, chosen, base_runs, without)
    except (Failure, OSError, RuntimeError) as error:
        print(f"pd-sweep: {error}", file=sys.stderr)
        return 1
    print(f"pd-sweep: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
