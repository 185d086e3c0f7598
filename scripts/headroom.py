#!/usr/bin/env python3
"""Writes doc/headroom.md from the headroom bench's run logs (make headroom)."""
import math
import pathlib
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_hot_rlow", "ss_cold", "ff_cold"]
BUDGET_MV = 50.0

# Devices of rb_cg and rb_cs carry the signal, so the tone's swing counts for them.
SIGNAL_LEAVES = ("xdut.xcg.", "xdut.xcs.")

TABLE_HEAD = ["| Device | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]

# The mirror's start-up device conducts only while the bias is dead, so it is held to
# staying off (at most 1 % of I_REF) instead of to the saturation budget.
STARTUP_DEVICES = ("xdut.xmir.xmsu",)
STARTUP_MAX_UA = 1.0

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
    missing = [p for p in points if p.startswith(SIGNAL_LEAVES) and p not in tone]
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
        if path in STARTUP_DEVICES:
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


def startup_current(points):
    """Each start-up device's |Id| in uA and whether it is off: {path: (ua, off)}."""
    return {p: (1e6 * abs(points[p][2]), 1e6 * abs(points[p][2]) <= STARTUP_MAX_UA)
            for p in STARTUP_DEVICES if p in points}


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


def document(results, points_by_corner, tools):
    devices = sorted(set().union(*(r.keys() for r in results.values())),
                     key=lambda p: (not p.startswith(SIGNAL_LEAVES), p))
    signal = [p for p in devices if p.startswith(SIGNAL_LEAVES)]
    out = ["# Headroom", "",
           "Generated by `make headroom` (scripts/headroom.py) from the headroom bench "
           "(`benches/headroom.spice`), run by `signoff sim config/headroom.toml headroom` "
           f"at every corner ({tools}) on the schematic view: the xschem leaves with "
           "junction areas and the core's estimated wire loads. Do not edit by hand.", "",
           "Every MOSFET of the core but the start-up device needs Vds >= Vdsat + 50 mV at "
           "every corner. The first "
           "table holds Vds - Vdsat at the operating point for each device that `show` "
           "reports, so a device added to a leaf appears without an edit. Vds is the "
           "device's own, inside its source and drain resistances (up to 13 mV below the "
           "nets' on the cascodes). The second table holds, for the devices of rb_cg and "
           "rb_cs, the same figure less the largest fall of Vds over ten periods of the "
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

    out += ["", "## Start-up device", "",
            f"The start-up device must stay off in operation: |Id| at most {STARTUP_MAX_UA:g} uA "
            "(figures in uA).", "",
            *TABLE_HEAD]
    for path in STARTUP_DEVICES:
        figures = [startup_current(points_by_corner[c])[path] for c in CORNERS]
        out.append(f"| {name(path)} | " + " | ".join(
            f"{ua:.3g}" if off else f"**{ua:.3g}**" for ua, off in figures) + " |")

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
        for device, (_, off) in startup_current(points_by_corner[corner]).items():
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
    if len(argv) != 3:
        print("usage: headroom.py RUN_FOLDER OUTPUT.md  (RUN_FOLDER holds CORNER/run.log)",
              file=sys.stderr)
        return 2
    folder, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    results, points_by_corner = {}, {}
    for corner in CORNERS:
        log = folder / corner / "run.log"
        if not log.exists():
            print(f"headroom: no run at {corner} ({log})", file=sys.stderr)
            return 1
        text = log.read_text(errors="replace")
        try:
            points, tone = parse_log(text)
            peak = in_peak(text)
        except LogError as error:
            print(f"headroom: {corner}: {error}", file=sys.stderr)
            return 1
        if not 5 < peak < 20:
            print(f"headroom: {corner}: the tone at IN is {peak} mV, not about 10 mV",
                  file=sys.stderr)
            return 1
        missing = [p for p in STARTUP_DEVICES if p not in points]
        if missing:
            print(f"headroom: {corner}: start-up device not in the table: {missing}",
                  file=sys.stderr)
            return 1
        results[corner] = headroom(points, tone)
        points_by_corner[corner] = points
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    from runinfo import versions
    text, misses = document(results, points_by_corner, versions())
    target.write_text(text)
    print(f"headroom: wrote {target}")
    if misses:
        print(f"headroom: {len(misses)} device and corner pairs under {BUDGET_MV:.0f} mV",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
