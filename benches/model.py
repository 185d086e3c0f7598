#!/usr/bin/env python3
"""RAJAH-BALUN model bench: the op file from the leaves, the model's NF against the core's."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"

FREQUENCY = 1e9
FLICKER_FREQUENCY = 1e8
BOLTZMANN = 1.380649e-23
T0 = 290.0
STEP_V = 1e-3
NEGLIGIBLE_S = 1e-12

# Model nodes and where the core's operating point shows them
NODES = ("IN", "GCS", "GCG", "GCAS", "DCG", "X", "OUTP", "OUTN", "BLD", "VBN", "VBC", "VBS")
PROBES = {node: "v(xdut.%s)" % node.lower() for node in NODES}
PROBES.update({"IN": "v(in)", "OUTP": "v(outp)", "OUTN": "v(outn)"})

# Leaves and the devices taken from each
SIGNAL_DEVICES = {"rb_cg": ("XMCG", "XMCGC"), "rb_cs": ("XMCS", "XML", "XMB")}
BIAS_DEVICES = ("XMG", "XMS", "XMPG", "XMPS", "XMPD", "XMN", "XMR")
MIRROR_OUTPUTS = ("VBN", "VBC", "VBS")
MIXER_NODES = ("OUTP", "OUTN")

# BSIM4 values read from each device
DEVICE_KEYS = ("id", "gm", "gmbs", "gds", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg",
               "csd", "css", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs", "vds")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- netlist text

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError("not a number: %r" % text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Joins continuation lines and drops comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """{name: (ports, element lines)} for every .subckt in a netlist, names in lower case."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            ports = [w for w in words[2:] if "=" not in w]
            subckts[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    return subckts


def split_element(line):
    """(name, nets, model, {param: text}) of an X line; quoted expressions stay whole."""
    words = re.findall(r"\S+='[^']*'|\S+", line)
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    return words[0], words[1:-1], words[-1].lower(), params


def is_transistor(line):
    return line[0] in "xX" and "fet" in split_element(line)[2]


def read_rig(path):
    """Rs, the choke and its resistors, from the rig's own lines."""
    text = path.read_text()
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I):
        params[name.lower()] = spice_number(value)
    rig = parse_subckts(text).get("rb_rig")
    if rig is None:
        raise BenchError("%s: no subckt rb_rig" % path)
    values = {}
    for line in rig[1]:
        words = line.split()
        value = words[3]
        if value.startswith("{"):
            key = value.strip("{}").lower()
            if key not in params:
                raise BenchError("%s: %s uses an undefined parameter %s" % (path, words[0], key))
            values[words[0].upper()] = params[key]
        elif words[0][0] in "RLrl":
            values[words[0].upper()] = spice_number(value)
    missing = [name for name in ("RS", "LCH", "RDCR", "RP") if name not in values]
    if missing:
        raise BenchError("%s: rb_rig has no %s" % (path, ", ".join(missing)))
    return {"rs_ohm": values["RS"], "choke_h": values["LCH"],
            "choke_dcr_ohm": values["RDCR"], "choke_rp_ohm": values["RP"]}


# ---------------------------------------------------------------- passive networks

def y_to_branches(nodes, y):
    """Branches (a, b, admittance) of a reciprocal network's port admittance matrix, ground
    being "0": between each pair the negated transfer admittance, and to ground each row's
    sum. A matrix that is not symmetric is refused."""
    y = np.asarray(y, dtype=complex)
    size = len(nodes)
    if y.shape != (size, size):
        raise BenchError("admittance matrix of shape %s for %d ports" % (y.shape, size))
    if not np.all(np.isfinite(y)):
        raise BenchError("admittance matrix holds a NaN")
    scale = max(np.abs(y).max(), NEGLIGIBLE_S)
    asymmetry = np.abs(y - y.T).max()
    if asymmetry > 1e-4 * scale:
        raise BenchError("admittance matrix between %s is not symmetric (%.3g S apart)"
                         % (" ".join(nodes), asymmetry))
    y = (y + y.T) / 2
    branches = []
    for i in range(size):
        for j in range(i + 1, size):
            if abs(y[i, j]) > NEGLIGIBLE_S:
                branches.append((nodes[i], nodes[j], -y[i, j]))
    for i in range(size):
        total = y[i].sum()
        if abs(total) > NEGLIGIBLE_S:
            branches.append((nodes[i], "0", total))
    return branches


def wiring_capacitance(lines, carried):
    """Capacitors summed per pair of carried nodes, every other net counting as ground:
    {(a, b): farads}, a before b in the order of `carried`, b "0" for ground."""
    order = {node: index for index, node in enumerate(carried)}
    pairs = {}
    for line in lines:
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise BenchError("capacitor line without a value: %s" % line)
        ends = [words[1].upper(), words[2].upper()]
        ends = [end if end in order else "0" for end in ends]
        if ends[0] == ends[1]:
            continue
        ends.sort(key=lambda end: order.get(end, len(order)))
        key = tuple(ends)
        pairs[key] = pairs.get(key, 0.0) + spice_number(words[3])
    return pairs


# ---------------------------------------------------------------- ngspice

def run_ngspice(deck, workdir):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                               stderr=subprocess.STDOUT)
    if code != 0:
        raise BenchError("ngspice exit status %d on %s (see %s)" % (code, deck.name, log.name))
    check_log(log.read_text(errors="replace"), deck.name)


def check_log(text, name):
    """A run whose log reports an error or a failed operating point is refused, even with
    exit status 0 (ngspice goes on after most errors in a control block)."""
    for line in text.splitlines():
        if re.search(r"\berror\b|singular matrix|iteration limit|timestep too small"
                     r"|transient op", line, re.I):
            raise BenchError("%s: %s" % (name, line.strip()))


def read_values(path):
    """{name: value} from ngspice's `print` lines, complex where it prints real,imag."""
    if not path.exists():
        raise BenchError("ngspice wrote no %s" % path.name)
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            continue
        text = match.group(2)
        try:
            if "," in text:
                real, imag = text.split(",")
                values[match.group(1)] = complex(float(real), float(imag))
            else:
                values[match.group(1)] = float(text)
        except ValueError:
            raise BenchError("%s: unreadable value in %r" % (path.name, line.strip()))
    return values


def pick(values, name, source):
    if name not in values:
        raise BenchError("%s: no value for %s" % (source, name))
    value = values[name]
    if not np.isfinite(value):
        raise BenchError("%s: %s is %s" % (source, name, value))
    return value


# ---------------------------------------------------------------- step 1: the core

def junction_probes(tag, lines, nets=None):
    """(vector, model node) for the drain and source junction of each transistor on a model
    node; `nets` maps a leaf's port names onto the core's nets."""
    probes = []
    for line in lines:
        if not is_transistor(line):
            continue
        name, terminals, model, _ = split_element(line)
        for key, net in (("capbd", terminals[0]), ("capbs", terminals[2])):
            node = net.upper() if nets is None else nets.get(net.upper())
            if node in NODES:
                probes.append(("@m.x%s.%s.m%s[%s]" % (tag, name.lower(), model, key), node))
    return probes


def simulate_core(env, netlist, workdir):
    core, junctions = "", []
    if "rajah_balun" in netlist:
        junctions = ["print %s >> core_junctions.txt" % vector
                     for vector, _ in junction_probes("dut", netlist["rajah_balun"][1])]
    else:
        core = ".include %s/spice/rajah_balun.spice" % ROOT
    deck = (TEMPLATES / "core.spice").read_text()
    for key, value in (("HEADER", env["header"]), ("NETLIST", env["netlist"]), ("CORE", core),
                       ("JUNCTIONS", "\n".join(junctions)), ("ROOT", str(ROOT)),
                       ("FREQUENCY", "%g" % FREQUENCY)):
        deck = deck.replace("{{%s}}" % key, value)
    path = workdir / "model_core.spice"
    path.write_text(deck)
    run_ngspice(path, workdir)


def read_core_op(path):
    """Model node voltages, VDD and IREF, and the rig's reference current."""
    values = read_values(path)
    levels = {node: pick(values, probe, path.name) for node, probe in PROBES.items()}
    levels["VDD"] = pick(values, "v(vdd)", path.name)
    levels["IREF"] = pick(values, "v(iref)", path.name)
    iref = pick(values, "@m.xrig.xiref.xmo.msky130_fd_pr__pfet_01v8[id]", path.name)
    if not iref > 0:
        raise BenchError("%s: reference current %g A" % (path.name, iref))
    return levels, iref


def core_nf_db(path, rs_ohm):
    """Noise figure from the core's .noise, as the noise deck forms it."""
    values = read_values(path)
    onoise = pick(values, "onoise_spectrum", path.name)
    inoise = pick(values, "inoise_spectrum", path.name)
    source = pick(values, "onoise_r.xrig.rs", path.name)
    if not (onoise > 0 and inoise > 0):
        raise BenchError("%s: no output noise" % path.name)
    gain2 = (onoise / inoise) ** 2
    factor = 1 + (onoise ** 2 - source ** 2) / (gain2 * 4 * BOLTZMANN * T0 * rs_ohm)
    if not factor > 1:
        raise BenchError("%s: noise factor %g" % (path.name, factor))
    return 10 * math.log10(factor)


# ---------------------------------------------------------------- step 2: the leaves alone

def held(tag, subckt, ports, levels, drive=None, currents=None):
    """A leaf instance whose ports sit on DC sources (VSS on ground, a current source where
    `currents` names the port), `drive` carrying the AC stimulus."""
    nets, lines = [], []
    for port in ports:
        if port == "VSS":
            nets.append("0")
            continue
        net = "%s_%s" % (tag, port.lower())
        nets.append(net)
        if currents and port in currents:
            lines.append("i%s 0 %s dc %.10g" % (net, net, currents[port]))
        else:
            stimulus = " ac 1" if port == drive else ""
            lines.append("v%s %s 0 dc %.10g%s" % (net, net, levels[port], stimulus))
    return ["x%s %s %s" % (tag, " ".join(nets), subckt)] + lines


def device_path(tag, line):
    name, _, model, _ = split_element(line)
    return "@m.x%s.%s.m%s" % (tag, name.lower(), model)


def passive_copy(name, subckt):
    """The leaf with its transistors taken out, or None when nothing else is left. Its port
    admittance matrix gives the passive part of rb_cg and rb_cs (C_D on DCG) as branches,
    exactly as the kit's models make it (a MIM's m, a resistor's end caps)."""
    ports, lines = subckt
    rest = [line for line in lines if not is_transistor(line)]
    if not rest:
        return None
    return [".subckt %s %s" % (name, " ".join(ports))] + rest + [".ends %s" % name]


class LeafPlan:
    """What the leaf deck holds, and where each figure will be found."""

    def __init__(self, leaves):
        self.leaves = leaves
        self.devices = {}
        for block, tag, names in (("rb_cg", "cg", SIGNAL_DEVICES["rb_cg"]),
                                  ("rb_cs", "cs", SIGNAL_DEVICES["rb_cs"]),
                                  ("rb_mirror", "mir", BIAS_DEVICES)):
            if block not in leaves:
                raise BenchError("the netlist has no subckt %s" % block)
            for line in leaves[block][1]:
                name = split_element(line)[0].upper()
                if is_transistor(line) and name in names:
                    self.devices[name] = {"block": block, "tag": tag, "line": line,
                                          "path": device_path(tag, line)}
            missing = [name for name in names if name not in self.devices]
            if missing:
                raise BenchError("%s in the netlist has no %s" % (block, ", ".join(missing)))
        for block in ("rb_bias", "rb_load"):
            if block not in leaves:
                raise BenchError("the netlist has no subckt %s" % block)

        self.junctions = []
        for block, tag in (("rb_cg", "cg"), ("rb_cs", "cs"), ("rb_mirror", "mir")):
            ports, lines = leaves[block]
            self.junctions += junction_probes(tag, lines, {port: port for port in ports})

        mirror_ports = leaves["rb_mirror"][0]
        self.internal = sorted({net.lower() for line in leaves["rb_mirror"][1]
                                for net in split_element(line)[1]
                                if net.upper() not in mirror_ports})

        # One noise run per signal device's drain and per mirror output
        self.noises = []
        for name in SIGNAL_DEVICES["rb_cg"] + SIGNAL_DEVICES["rb_cs"]:
            device = self.devices[name]
            drain = split_element(device["line"])[1][0].lower()
            self.noises.append("%s_%s" % (device["tag"], drain))
        self.noises += ["mir_%s" % port.lower() for port in MIRROR_OUTPUTS]

        # Passive networks, one copy per driven port
        self.networks = [("rb_bias", "rb_bias", "bias"), ("rb_load", "rb_load", "load")]
        self.passive = []
        for block, tag in (("rb_cg", "cgp"), ("rb_cs", "csp")):
            copy = passive_copy("%s_passive" % block, leaves[block])
            if copy:
                self.passive += copy
                self.networks.append((block, "%s_passive" % block, tag))

    def nodes(self, block):
        return [port for port in self.leaves[block][0] if port in NODES]

    def deck(self, env, levels, iref):
        mirror_ports = self.leaves["rb_mirror"][0]
        current = {"IREF": iref}
        lines = ["* RAJAH-BALUN model bench: each leaf alone at the core's operating point",
                 ".include %s" % env["header"], ".include %s" % env["netlist"],
                 ".include %s/benches/rig.spice" % ROOT, ""] + self.passive + [""]

        # Noise input reference: every noise run's output is a port current
        lines.append("vnz nz 0 dc 0 ac 1")
        lines += held("cg", "rb_cg", self.leaves["rb_cg"][0], levels)
        lines += held("cs", "rb_cs", self.leaves["rb_cs"][0], levels)
        lines += held("mir", "rb_mirror", mirror_ports, levels, currents=current)
        for label in self.noises:
            lines.append("hs_%s ns_%s 0 v%s 1" % (label, label, label))

        for block, subckt, tag in self.networks:
            for drive in self.nodes(block):
                lines += held(tag + drive.lower(), subckt, self.leaves[block][0], levels,
                              drive=drive)
        for port in MIRROR_OUTPUTS:
            lines += held("mir" + port.lower(), "rb_mirror", mirror_ports, levels, drive=port,
                          currents=current)
        for node in MIXER_NODES:
            net = "mix_%s" % node.lower()
            lines += ["x%s %s 0 rb_mixer_in" % (net, net),
                      "v%s %s 0 dc %.10g ac 1" % (net, net, levels[node])]

        lines += ["", ".control", "set num_threads=1", "", "op"]
        for device in self.devices.values():
            for key in DEVICE_KEYS:
                lines.append("print %s[%s] >> leaves_op.txt" % (device["path"], key))
        for vector, _ in self.junctions:
            lines.append("print %s >> leaves_op.txt" % vector)
        for net in self.internal:
            lines.append("print v(xmir.%s) >> leaves_op.txt" % net)
        lines.append("print v(mir_iref) >> leaves_op.txt")

        lines += ["", "ac lin 1 %g %g" % (FREQUENCY, FREQUENCY)]
        for block, subckt, tag in self.networks:
            for drive in self.nodes(block):
                for node in self.nodes(block):
                    lines.append("print i(v%s%s_%s) >> leaves_ac.txt"
                                 % (tag, drive.lower(), node.lower()))
        for port in MIRROR_OUTPUTS:
            lines.append("print i(vmir%s_%s) >> leaves_ac.txt" % (port.lower(), port.lower()))
        for node in MIXER_NODES:
            lines.append("print i(vmix_%s) >> leaves_ac.txt" % node.lower())

        lines.append("")
        for label in self.noises:
            lines += ["noise v(ns_%s) vnz lin 1 %g %g 1" % (label, FREQUENCY, FREQUENCY),
                      "print all > noise_%s.txt" % label]

        # The signal devices again at the bottom of the band, for their 1/f part
        for label in self.noises:
            if not label.startswith("mir_"):
                lines += ["noise v(ns_%s) vnz lin 1 %g %g 1"
                          % (label, FLICKER_FREQUENCY, FLICKER_FREQUENCY),
                          "print all > noise_%s_low.txt" % label]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def read(self, workdir, levels):
        """Devices, mirror outputs, passive branches and mixer inputs from the leaf deck."""
        values = read_values(workdir / "leaves_op.txt")
        for device in self.devices.values():
            device["values"] = {key: pick(values, "%s[%s]" % (device["path"], key),
                                          "leaves_op.txt") for key in DEVICE_KEYS}
        mirror = {net: pick(values, "v(xmir.%s)" % net, "leaves_op.txt") for net in self.internal}
        mirror["iref"] = pick(values, "v(mir_iref)", "leaves_op.txt")
        self.junction_total = {}
        for vector, node in self.junctions:
            self.junction_total[node] = (self.junction_total.get(node, 0.0)
                                         + pick(values, vector, "leaves_op.txt"))

        ac = read_values(workdir / "leaves_ac.txt")
        branches = []
        for block, subckt, tag in self.networks:
            nodes = self.nodes(block)
            y = np.zeros((len(nodes), len(nodes)), dtype=complex)
            for column, drive in enumerate(nodes):
                for row, node in enumerate(nodes):
                    current = pick(ac, "i(v%s%s_%s)" % (tag, drive.lower(), node.lower()),
                                   "leaves_ac.txt")
                    y[row, column] = -current
            for a, b, admittance in y_to_branches(nodes, y):
                branches.append({"block": block, "a": a, "b": b, "y": admittance})

        for port in MIRROR_OUTPUTS:
            label = "mir_%s" % port.lower()
            noise = noise_density(workdir / ("noise_%s.txt" % label), "onoise_spectrum")
            admittance = -pick(ac, "i(vmir%s_%s)" % (port.lower(), port.lower()), "leaves_ac.txt")
            branches.append({"block": "rb_mirror", "a": port, "b": "0", "y": admittance,
                             "noise": noise})
        for node in MIXER_NODES:
            admittance = -pick(ac, "i(vmix_%s)" % node.lower(), "leaves_ac.txt")
            branches.append({"block": "mixer", "a": node, "b": "0", "y": admittance})

        for name in SIGNAL_DEVICES["rb_cg"] + SIGNAL_DEVICES["rb_cs"]:
            device = self.devices[name]
            drain = split_element(device["line"])[1][0].lower()
            path = workdir / ("noise_%s_%s.txt" % (device["tag"], drain))
            device["sid"] = noise_density(path, "onoise." + device["path"][1:])
            low = noise_density(path.with_name(path.stem + "_low.txt"),
                                "onoise." + device["path"][1:])
            device["sid_flicker"] = flicker_coefficient(low, device["sid"])
        return mirror, branches


def flicker_coefficient(low, high):
    """K of S(f) = S_white + K / f through the densities at the band's bottom and at 1 GHz.
    A density that does not rise toward the bottom has no 1/f part."""
    return max(0.0, (low - high) / (1 / FLICKER_FREQUENCY - 1 / FREQUENCY))


def noise_density(path, name):
    """A density in A^2/Hz from a noise run's printout (the sense gain is 1 ohm)."""
    return pick(read_values(path), name, path.name) ** 2


def terminal_levels(device, levels, mirror):
    """Each terminal's voltage in the leaf deck's operating point."""
    result = []
    for net in split_element(device["line"])[1]:
        name = net.upper()
        if device["block"] == "rb_mirror" and name == "IREF":
            result.append(mirror["iref"])
        elif name == "VSS":
            result.append(0.0)
        elif name in levels:
            result.append(levels[name])
        elif device["block"] == "rb_mirror" and net.lower() in mirror:
            result.append(mirror[net.lower()])
        else:
            raise BenchError("no level for net %s of %s" % (net, split_element(device["line"])[0]))
    return result


def gm_deck(env, devices, levels, mirror):
    """Each device alone, terminals held as in the leaf deck, its gate at 0 and +-1 mV."""
    lines = ["* RAJAH-BALUN model bench: gm against Vgs, each device alone",
             ".include %s" % env["header"], ".include %s" % env["netlist"], ""]
    control = []
    for name, device in devices.items():
        _, _, model, params = split_element(device["line"])
        drain, gate, source, bulk = terminal_levels(device, levels, mirror)
        device["terminals"] = (drain, gate, source, bulk)
        text = " ".join("%s=%s" % item for item in params.items())
        for copy, offset in (("n", 0.0), ("p", STEP_V), ("m", -STEP_V)):
            tag = "%s_%s" % (name.lower(), copy)
            nets = []
            for terminal, level in zip("dgsb", (drain, gate + offset, source, bulk)):
                net = "%s_%s" % (tag, terminal)
                nets.append(net)
                lines.append("v%s %s 0 dc %.10g" % (net, net, level))
            lines.append("x%s %s %s %s" % (tag, " ".join(nets), model, text))
            for key in ("id", "gm"):
                control.append("print @m.x%s.m%s[%s] >> gm_op.txt" % (tag, model, key))
    return "\n".join(lines + ["", ".control", "set num_threads=1", "op"] + control
                     + [".endc", ".end", ""])


def read_gm(workdir, devices):
    """gm_vgs by central difference; each copy at the leaf's own levels must carry the leaf
    device's current, or the copy is not the same device."""
    values = read_values(workdir / "gm_op.txt")
    for name, device in devices.items():
        model = split_element(device["line"])[2]
        found = {}
        for copy in "npm":
            for key in ("id", "gm"):
                vector = "@m.x%s_%s.m%s[%s]" % (name.lower(), copy, model, key)
                found[copy + key] = pick(values, vector, "gm_op.txt")
        reference = device["values"]["id"]
        if abs(found["nid"] - reference) > 1e-4 * abs(reference):
            raise BenchError("%s alone carries %.6g A, in its leaf %.6g A"
                             % (name, found["nid"], reference))
        device["gm_vgs"] = (found["pgm"] - found["mgm"]) / (2 * STEP_V)


# ---------------------------------------------------------------- step 3: wiring

def junction_excess(path, netlist, leaf_total):
    """Junction capacitance per model node that the extracted devices carry beyond the
    leaves' own. The layout's diffusion strips and dummy fingers are larger than the
    schematics' area formulas, which the .noise on the extraction sees at X, DCG and IN."""
    if "rajah_balun" not in netlist:
        return {}
    values = read_values(path)
    excess = {node: -total for node, total in leaf_total.items()}
    for vector, node in junction_probes("dut", netlist["rajah_balun"][1]):
        excess[node] = excess.get(node, 0.0) + pick(values, vector, path.name)
    return excess


def wiring_branches(netlist, carried, junctions=None):
    """Wiring capacitance from the extracted core with its junction excess to ground, or
    the schematic view's wire estimates (rb_wires in the hand-written core) when the
    netlist holds no core."""
    if "rajah_balun" in netlist:
        lines = netlist["rajah_balun"][1]
    else:
        wires = parse_subckts((ROOT / "spice" / "rajah_balun.spice").read_text()).get("rb_wires")
        if wires is None:
            raise BenchError("spice/rajah_balun.spice has no subckt rb_wires")
        lines = wires[1]
    pairs = wiring_capacitance(lines, carried)
    if not pairs:
        raise BenchError("no wiring capacitance found in the core")
    for node, capacitance in (junctions or {}).items():
        pairs[(node, "0")] = pairs.get((node, "0"), 0.0) + capacitance
    return [{"block": "wiring", "a": a, "b": b, "y": complex(0, 2 * math.pi * FREQUENCY * c)}
            for (a, b), c in pairs.items()]


# ---------------------------------------------------------------- step 4: the op file

def toml_value(value):
    if isinstance(value, (list, tuple)):
        return "[%s]" % ", ".join(toml_value(item) for item in value)
    if isinstance(value, str):
        return '"%s"' % value
    if isinstance(value, int):
        return "%d" % value
    if not math.isfinite(value):
        raise BenchError("op file value %r" % value)
    return "%.6e" % value


def toml_table(header, items):
    lines = [header]
    width = max(len(key) for key, _ in items)
    for key, value in items:
        lines.append("%-*s = %s" % (width, key, toml_value(value)))
    return lines + [""]


def transistor_items(name, device):
    """A device's keys in the op file.

    ngspice's BSIM4 gives the intrinsic gate capacitances as dQg/dV of the other terminal
    (cgs, cgd, cgb, negative), and the overlaps apart (cgso, cgdo, cgbo), so each model
    capacitance is the overlap less the intrinsic value. The drain and source junctions are
    capbd and capbs. c_intrinsic_f keeps the intrinsic matrix as ngspice gives it (rows and
    columns gate, drain, source), for the transcapacitances. A pfet's values come in ngspice's own sign convention (id, gm and vds
    positive), and its gm_vgs is taken against |Vgs| to match."""
    _, nets, model, params = split_element(device["line"])
    kind = "pfet" if "pfet" in model else "nfet"
    values = device["values"]
    if values["vds"] <= 0:
        raise BenchError("%s runs with its drain and source swapped (Vds %.3g V)"
                         % (name, values["vds"]))
    gm_vgs = device["gm_vgs"] if kind == "nfet" else -device["gm_vgs"]
    items = [("block", device["block"]), ("kind", kind)]
    if model.endswith("_lvt"):
        items.append(("flavour", "01v8_lvt"))
    if device["block"] == "rb_mirror":
        items += [("drain", "0"), ("gate", "0"), ("source", "0")]
    else:
        items += [(terminal, net.upper() if net.upper() != "VSS" else "0")
                  for terminal, net in zip(("drain", "gate", "source"), nets)]
    items += [("w_um", spice_number(params["w"])), ("l_um", spice_number(params["l"])),
              ("nf", int(spice_number(params.get("nf", "1")))),
              ("id_a", values["id"]), ("gm_s", values["gm"])]
    if device["block"] != "rb_mirror":
        items += [("gmb_s", values["gmbs"]), ("gds_s", values["gds"])]
    items.append(("gm_vgs_s_per_v", gm_vgs))
    if device["block"] != "rb_mirror":
        items += [("cgs_f", values["cgso"] - values["cgs"]),
                  ("cgd_f", values["cgdo"] - values["cgd"]),
                  ("cgb_f", values["cgbo"] - values["cgb"]),
                  ("cdb_f", values["capbd"]), ("csb_f", values["capbs"]),
                  ("sid_a2_per_hz", device["sid"]),
                  ("sid_flicker_a2", device["sid_flicker"]),
                  ("c_intrinsic_f", [[values["c" + row + column] for column in "gds"]
                                     for row in "gds"])]
    return items


def branch_name(branch):
    return branch["a"].lower() if branch["b"] == "0" else "%s_%s" % (branch["a"].lower(),
                                                                      branch["b"].lower())


def write_op(path, env, rig, devices, branches):
    lines = ["# RAJAH-BALUN operating point at %s, written by benches/model.py" % env["corner"], ""]
    lines += toml_table("[corner]", [("name", env["corner"]), ("process", env["process"]),
                                     ("vdd_v", float(env["vdd"])), ("temp_c", float(env["temp"])),
                                     ("frequency_hz", FREQUENCY)])
    lines += toml_table("[source]", [(key, rig[key]) for key in
                                     ("rs_ohm", "choke_h", "choke_dcr_ohm", "choke_rp_ohm")])
    for name, device in devices.items():
        lines += toml_table("[transistor.m_%s]" % name[2:].lower(), transistor_items(name, device))
    omega = 2 * math.pi * FREQUENCY
    for branch in branches:
        items = [("block", branch["block"]), ("name", branch_name(branch)), ("a", branch["a"]),
                 ("b", branch["b"]), ("g_s", branch["y"].real), ("c_f", branch["y"].imag / omega)]
        if "noise" in branch:
            items.append(("noise_a2_per_hz", branch["noise"]))
        lines += toml_table("[[branch]]", items)
    path.write_text("\n".join(lines))


# ---------------------------------------------------------------- step 5: the model

def model_figures(path):
    # Import the package at the project's root; this script's own folder would shadow it.
    sys.path[:] = [str(ROOT)] + [entry for entry in sys.path
                                 if pathlib.Path(entry or ".").resolve() != ROOT / "benches"]
    try:
        import model
    except ImportError as error:
        raise BenchError("the model package does not import: %s" % error)
    try:
        op = model.read_op(path)
    except ValueError as error:
        raise BenchError("the model refuses %s: %s" % (path.name, error))
    try:
        figures = model.band_figures(op)
    except Exception as error:
        raise BenchError("the model fails on %s: %s: %s" % (path.name, type(error).__name__,
                                                            error))
    for key in ("nf_1g_db", "imbalance_db", "gain_db", "phase_error_deg"):
        if key not in figures or not math.isfinite(figures[key]):
            raise BenchError("the model gives no finite %s" % key)
    return figures


# ---------------------------------------------------------------- main

def environment():
    env = {}
    for key in ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        value = os.environ.get("SIGNOFF_" + key)
        if not value:
            raise BenchError("SIGNOFF_%s is not set" % key)
        env[key.lower()] = value
    return env


def main():
    env = environment()
    workdir = pathlib.Path(env["dir"])
    rig = read_rig(ROOT / "benches" / "rig.spice")
    netlist = parse_subckts(pathlib.Path(env["netlist"]).read_text())

    simulate_core(env, netlist, workdir)
    levels, iref = read_core_op(workdir / "core_op.txt")
    nf_sim = core_nf_db(workdir / "core_noise.txt", rig["rs_ohm"])

    plan = LeafPlan(netlist)
    (workdir / "model_leaves.spice").write_text(plan.deck(env, levels, iref))
    run_ngspice(workdir / "model_leaves.spice", workdir)
    mirror, branches = plan.read(workdir, levels)

    (workdir / "model_gm.spice").write_text(gm_deck(env, plan.devices, levels, mirror))
    run_ngspice(workdir / "model_gm.spice", workdir)
    read_gm(workdir, plan.devices)

    junctions = junction_excess(workdir / "core_junctions.txt", netlist, plan.junction_total)
    branches += wiring_branches(netlist, NODES, junctions)
    write_op(workdir / "op.toml", env, rig, plan.devices, branches)

    figures = model_figures(workdir / "op.toml")
    print("nf_model_db = %.4f" % figures["nf_1g_db"])
    print("nf_sim_db = %.4f" % nf_sim)
    print("nf_error_db = %.4f" % abs(figures["nf_1g_db"] - nf_sim))
    print("imbalance_db = %.4f" % figures["imbalance_db"])
    print("model_gain_db = %.4f" % figures["gain_db"])
    print("model_phase_error_deg = %.4f" % figures["phase_error_deg"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("model: %s" % error, file=sys.stderr)
    except Exception as error:
        print("model: %s: %s" % (type(error).__name__, error), file=sys.stderr)
    sys.exit(1)
