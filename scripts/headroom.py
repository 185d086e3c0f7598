#!/usr/bin/env python3
"""Writes doc/headroom.md, or doc/headroom-lf.md with --macro lf, from the headroom bench's
run logs (make headroom)."""
import argparse
import math
import pathlib
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_hot_rlow", "ss_cold", "ff_cold"]
BUDGET_MV = 50.0

# Devices of the CG leaf (rb_cg, rb_cg_lf) and of rb_cs carry the signal, so the tone's
# swing counts for them.
SIGNAL_LEAVES = ("xdut.xcg.", "xdut.xcs.")

TABLE_HEAD = ["| Device | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]

# Devices that must stay off in operation are held to |Id| <= 1 uA (1 % of I_REF) instead
# of to the saturation budget. The mirror's start-up device conducts only while the bias is
# dead and is in both macros. The LF's dummy on OUTP, gate at VSS, is there for its drain
# capacitance alone; the base has none.
OFF_DEVICES = {"xdut.xmir.xmsu": "start-up device, lifts the bias when every leg is dead",
               "xdut.xcg.xmdum": "dummy on OUTP for its drain capacitance, gate at VSS"}
REQUIRED_OFF = ("xdut.xmir.xmsu",)
OFF_MAX_UA = 1.0

# The balance's ratio and its parts, as the deck prints them after the operating point.
BALANCE = [("gm_cg_ms", "gm_CG (mS)"), ("gmb_cg_ms", "gmb_CG (mS)"), ("gm_ml_ms", "gm_L (mS)"),
           ("gmb_ml_ms", "gmb_L (mS)"), ("gds_ml_ms", "gds_L (mS)"), ("rl_ohm", "R_L (ohm)"),
           ("gl_ms", "g_L' (mS)"), ("gm_cg_over_gl", "gm_CG/g_L'")]
BALANCE_FORMAT = {"rl_ohm": ".1f", "gm_cg_over_gl": ".4f"}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)

MACROS = {
    "base": {
        "title": "Headroom",
        "config": "config/headroom.toml",
        "view": "the xschem leaves with junction areas and the core's estimated wire loads "
                "(rb_wires)",
        "signal_leaves": "rb_cg and rb_cs",
        "balance": "The base macro's balance rests on (gm + gmb)_CG = alpha gm_CS / 2 "
                   "instead, and the ratio is printed here for comparison with "
                   "RAJAH-BALUN-LF's headroom record.",
    },
    "lf": {
        "title": "Headroom, RAJAH-BALUN-LF",
        "config": "config/headroom_lf.toml",
        "view": "the xschem leaves rb_cg_lf, rb_cs, rb_mirror_lf, rb_bias_lf and rb_load "
                "with junction areas and rb_wires_lf's estimated wire loads",
        "signal_leaves": "rb_cg_lf and rb_cs",
        "balance": "In RAJAH-BALUN-LF the CG's gm is boosted by 1 + A beta, with A beta about "
                   "2, and about 65 % of OUTP follows gm_CG/g_L', so the balance moves with "
                   "this ratio over the corners.",
    },
}

DEVICE = re.compile(r"^m\.(xdut\.\S+)\.msky130_fd_pr__[np]fet_01v8(?:_lvt)?:$|^m\.(\S+):$")
PARAMETER = re.compile(r"^\s+(vds|vdsat|id)\s+(\S+)$")
MODEL = re.compile(r"^\s+model\s+=\s+\S+$")
TONE = re.compile(r"^tone: (\S+) (\S+) (\S+)$")


class LogError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"{what}: {text}")
    return value


def parse_log(text):
    """The operating point of every MOSFET of the core ({path: (vds, vdsat, id)}, path as
    xdut.xcg.xmcg, as `show` gives them) and, for each signal-path device, its Vds by
    nets at the operating point and at its least over the tone ({path: (op, least)}).
    Raises LogError on anything missing, repeated or not understood."""
    lines = text.splitlines()
    try:
        start = lines.index("headroom: operating point")
        end = lines.index("headroom: end", start)
    except ValueError:
        raise LogError("no operating-point table (the run stopped before `show`?)") from None

    points, current = {}, None
    for line in lines[start + 1:end]:
        if not line.strip() or MODEL.match(line):
            continue
        device = DEVICE.match(line)
        if device:
            if device.group(2) is not None:
                if device.group(2).startswith("xdut."):
                    raise LogError(f"core device with a cut or unknown name: {line}")
                current = None
                continue
            current = device.group(1)
            if current in points:
                raise LogError(f"{current} listed twice")
            points[current] = {}
            continue
        parameter = PARAMETER.match(line)
        if parameter:
            if current is None:
                continue
            name = parameter.group(1)
            if name in points[current]:
                raise LogError(f"{current}: {name} given twice")
            points[current][name] = number(parameter.group(2), f"{current} {name}")
            continue
        raise LogError(f"line not understood in the operating-point table: {line!r}")

    if not points:
        raise LogError("the operating-point table holds no device of the core")
    for path, values in points.items():
        if set(values) != {"vds", "vdsat", "id"}:
            raise LogError(f"{path}: needs vds, vdsat and id, got {sorted(values)}")

    tone = {}
    for line in lines[end + 1:]:
        match = TONE.match(line)
        if match:
            path = match.group(1)
            if path not in points:
                raise LogError(f"tone line for {path}, which is not a device of the core")
            if path in tone:
                raise LogError(f"tone line for {path} given twice")
            tone[path] = (number(match.group(2), f"tone {path}"),
                          number(match.group(3), f"tone {path}"))
        elif line.startswith("tone:"):
            raise LogError(f"tone line not understood: {line!r}")
    missing = [p for p in points
               if p.startswith(SIGNAL_LEAVES) and p not in OFF_DEVICES and p not in tone]
    if missing:
        raise LogError(f"signal-path devices without a tone line: {', '.join(missing)}")
    return {p: (v["vds"], v["vdsat"], v["id"]) for p, v in points.items()}, tone


def headroom(points, tone):
    """Each device's Vds - Vdsat at the operating point and, on the signal path, the
    same less the fall of its Vds over the tone, in mV: {path: (operating, tone or None)}.
    The fall is taken by nets; the level is show's intrinsic Vds, which sits below the
    nets' by the drop on the source and drain resistances."""
    rows = {}
    for path, (vds, vdsat, _) in points.items():
        if path in OFF_DEVICES:
            continue
        operating = 1e3 * (vds - vdsat)
        if path in tone:
            level, lowest = tone[path]
            rows[path] = (operating, operating - 1e3 * (level - lowest))
        else:
            rows[path] = (operating, None)
    return rows


def least(rows):
    """The device with the least headroom (either figure) and that headroom in mV."""
    worst = None
    for path, figures in rows.items():
        for value in figures:
            if value is not None and (worst is None or value < worst[1]):
                worst = (path, value)
    return worst


def off_current(points):
    """Each device held off, as found in the table: its |Id| in uA and whether it is off,
    {path: (ua, off)}."""
    return {p: (1e6 * abs(points[p][2]), 1e6 * abs(points[p][2]) <= OFF_MAX_UA)
            for p in OFF_DEVICES if p in points}


def balance(text):
    """The ratio gm_CG/g_L' and its parts as the deck prints them, {name: value}. Each must
    be printed exactly once, be a positive number (gmb may be zero), and agree with
    g_L' = (gm + gmb + gds)/(1 + gds R_L) to the printed precision."""
    printed = FIGURE.findall(text)
    values = {}
    for key, _ in BALANCE:
        found = [value for name, value in printed if name == key]
        if len(found) != 1:
            raise LogError(f"{key} printed {len(found)} times (the deck reads M_CG and M_L "
                           "as nfet_01v8_lvt)")
        values[key] = number(found[0], key)
    for key, value in values.items():
        if value < 0 or (value == 0 and key != "gmb_ml_ms"):
            raise LogError(f"{key} = {value}: must be positive")
    conductance = ((values["gm_ml_ms"] + values["gmb_ml_ms"] + values["gds_ml_ms"])
                   / (1 + 1e-3 * values["gds_ml_ms"] * values["rl_ohm"]))
    if not math.isclose(conductance, values["gl_ms"], rel_tol=1e-6):
        raise LogError(f"gl_ms = {values['gl_ms']} disagrees with its parts ({conductance:.6g})")
    if not math.isclose(values["gm_cg_ms"] / conductance, values["gm_cg_over_gl"],
                        rel_tol=1e-6):
        raise LogError(f"gm_cg_over_gl = {values['gm_cg_over_gl']} disagrees with "
                       f"gm_cg_ms / gl_ms ({values['gm_cg_ms'] / conductance:.6g})")
    return values


def spread(ratios):
    """The least and the greatest ratio over the corners, as (corner, value) each, and their
    distance in dB (20 log of greatest over least)."""
    low = min(ratios.items(), key=lambda item: item[1])
    high = max(ratios.items(), key=lambda item: item[1])
    return low, high, 20 * math.log10(high[1] / low[1])


def resistance_drop(points, tone):
    """The largest amount, in mV, by which show's intrinsic Vds sits below the nets' Vds at
    the operating point, over the signal-path devices."""
    return max(1e3 * (tone[p][0] - points[p][0]) for p in tone)


def in_peak(text):
    match = re.search(r"^in_peak_mv = (\S+)$", text, re.M)
    if not match:
        raise LogError("no in_peak_mv: the tone run did not finish")
    return number(match.group(1), "in_peak_mv")


def name(path):
    return path[len("xdut."):]


def cell(value):
    if value is None:
        return ""
    text = f"{value:.1f}"
    return f"**{text}**" if value < BUDGET_MV else text


def document(results, points_by_corner, balances, drop_mv, tools, macro="base", command=""):
    words = MACROS[macro]
    devices = sorted(set().union(*(r.keys() for r in results.values())),
                     key=lambda p: (not p.startswith(SIGNAL_LEAVES), p))
    signal = [p for p in devices if p.startswith(SIGNAL_LEAVES)]
    held = [p for p in OFF_DEVICES if any(p in points_by_corner[c] for c in CORNERS)]
    out = [f"# {words['title']}", "",
           f"Generated by `{command}`, which `make headroom` runs, from the headroom bench "
           f"(`benches/headroom.spice`), run by `signoff sim {words['config']} headroom` "
           f"at every corner ({tools}) on the schematic view: {words['view']}. "
           "Do not edit by hand.", "",
           "Every MOSFET of the core that conducts in operation needs Vds >= Vdsat + 50 mV "
           "at every corner. The first "
           "table holds Vds - Vdsat at the operating point for each device that `show` "
           "reports, so a device added to a leaf appears without an edit. Vds is the "
           "device's own, inside its source and drain resistances (up to "
           f"{drop_mv:.0f} mV below the nets' on the signal path). The second table holds, "
           f"for the devices of {words['signal_leaves']}, the same figure less the largest "
           "fall of Vds over ten periods of the "
           "tran bench's tone (1 GHz, -30 dBm available). Figures are in mV, and those "
           "under the budget are in bold.", "",
           "## Operating point", "",
           *TABLE_HEAD]
    for path in devices:
        out.append(f"| {name(path)} | " + " | ".join(
            cell(results[c].get(path, (None, None))[0]) for c in CORNERS) + " |")
    out += ["", "## Over the tone", "",
            *TABLE_HEAD]
    for path in signal:
        out.append(f"| {name(path)} | " + " | ".join(
            cell(results[c].get(path, (None, None))[1]) for c in CORNERS) + " |")

    out += ["", "## Devices held off", "",
            f"These devices must stay off in operation, with |Id| at most {OFF_MAX_UA:g} uA, "
            "and are left out of the tables above (figures in uA).", "",
            "| Device | Role | " + " | ".join(CORNERS) + " |",
            "|---|---|" + "---|" * len(CORNERS)]
    for path in held:
        figures = [off_current(points_by_corner[c]).get(path) for c in CORNERS]
        out.append(f"| {name(path)} | {OFF_DEVICES[path]} | " + " | ".join(
            "" if figure is None else f"{figure[0]:.3g}" if figure[1] else f"**{figure[0]:.3g}**"
            for figure in figures) + " |")

    ratios = {c: balances[c]["gm_cg_over_gl"] for c in CORNERS}
    (low_corner, low), (high_corner, high), spread_db = spread(ratios)
    out += ["", "## Balance ratio", "",
            "gm_CG is M_CG's (xcg.xmcg) and g_L' is the conductance that X sees into one "
            "split cascode M_L (xcs.xml) with its load, (gm + gmb + gds)/(1 + gds R_L). "
            "R_L is taken as (V(VDD) - V(OUTN))/I_D(M_L), since OUTN carries M_L's current "
            "alone at DC. " + words["balance"], "",
            "| Corner | " + " | ".join(head for _, head in BALANCE) + " |",
            "|---|" + "---|" * len(BALANCE)]
    for corner in CORNERS:
        out.append(f"| {corner} | " + " | ".join(
            f"{balances[corner][key]:{BALANCE_FORMAT.get(key, '.3f')}}" for key, _ in BALANCE)
            + " |")
    out += ["", f"The ratio runs from {low:.4f} ({low_corner}) to {high:.4f} ({high_corner}), "
            f"{100 * (high / low - 1):.1f} % or {spread_db:.2f} dB apart."]

    out += ["", "## Least headroom", "", "| Corner | Device | Headroom (mV) | Vds (V) | Vdsat (V) |",
            "|---|---|---|---|---|"]
    misses = []
    for corner in CORNERS:
        path, value = least(results[corner])
        vds, vdsat, _ = points_by_corner[corner][path]
        out.append(f"| {corner} | {name(path)} | {cell(value)} | {vds:.3f} | {vdsat:.3f} |")
        for device, figures in results[corner].items():
            if any(v is not None and v < BUDGET_MV for v in figures):
                misses.append((corner, device))
        for device, (_, off) in off_current(points_by_corner[corner]).items():
            if not off:
                misses.append((corner, device))
    out.append("")
    if misses:
        out.append(f"{len(misses)} device and corner pairs miss the budget: " + ", ".join(
            f"{name(d)} at {c}" for c, d in misses) + ".")
    else:
        out.append("Every device meets the budget at every corner.")
    out.append("")
    return "\n".join(out), misses


def main(argv):
    parser = argparse.ArgumentParser(prog="headroom.py")
    parser.add_argument("--macro", choices=sorted(MACROS), default="base")
    parser.add_argument("folder", help="the bench's run folder, holding CORNER/run.log")
    parser.add_argument("target", help="the record to write")
    arguments = parser.parse_args(argv[1:])
    folder, target = pathlib.Path(arguments.folder), pathlib.Path(arguments.target)
    results, points_by_corner, balances, drops = {}, {}, {}, []
    for corner in CORNERS:
        log = folder / corner / "run.log"
        if not log.exists():
            print(f"headroom: no run at {corner} ({log})", file=sys.stderr)
            return 1
        text = log.read_text(errors="replace")
        try:
            points, tone = parse_log(text)
            balances[corner] = balance(text)
            peak = in_peak(text)
        except LogError as error:
            print(f"headroom: {corner}: {error}", file=sys.stderr)
            return 1
        if not 5 < peak < 20:
            print(f"headroom: {corner}: the tone at IN is {peak} mV, not about 10 mV",
                  file=sys.stderr)
            return 1
        missing = [p for p in REQUIRED_OFF if p not in points]
        if missing:
            print(f"headroom: {corner}: start-up device not in the table: {missing}",
                  file=sys.stderr)
            return 1
        results[corner] = headroom(points, tone)
        points_by_corner[corner] = points
        drops.append(resistance_drop(points, tone))
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    from runinfo import versions
    command = " ".join(["scripts/headroom.py", *argv[1:]])
    text, misses = document(results, points_by_corner, balances, max(drops), versions(),
                            arguments.macro, command)
    target.write_text(text)
    print(f"headroom: wrote {target}")
    if misses:
        print(f"headroom: {len(misses)} device and corner pairs under {BUDGET_MV:.0f} mV",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
