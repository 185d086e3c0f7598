"""What the record scripts share: their command line and the tools' versions."""
import argparse
import math
import pathlib
import re
import subprocess


def arguments():
    """A record script's command line: --jobs, --reuse, the run folder and the target."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", default="2")
    parser.add_argument("--reuse", action="store_true", help="write from the runs in OUT")
    parser.add_argument("out")
    parser.add_argument("target")
    return parser.parse_args()


def versions():
    """'signoff 1.6c, ngspice-45', read from the tools themselves."""
    found = []
    for command, pick in ((["signoff", "--version"], lambda t: t.split("\n")[0].strip()),
                          (["ngspice", "--version"], ngspice_version)):
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
        text = pick(done.stdout + done.stderr)
        if done.returncode != 0 or not text:
            raise RuntimeError(f"{' '.join(command)} gave no version")
        found.append(text)
    return ", ".join(found)


def ngspice_version(text):
    for line in text.splitlines():
        if "ngspice-" in line:
            return "ngspice-" + line.split("ngspice-")[1].split()[0]
    return ""


def joined(text):
    """A netlist's lines with their continuation lines folded into the lines they continue."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


class LogError(Exception):
    """A run's log without a figure, with one printed twice, or with one that is not a number."""


def figures(log, names, held=None):
    """Each of names printed exactly once as 'name = number' in a run.log, as floats. held
    maps a name to the line that the deck echoes when it holds that figure back; the name
    is then None."""
    log = pathlib.Path(log)
    if not log.exists():
        raise LogError(f"no run.log in {log.parent}")
    text = log.read_text(errors="replace")
    printed = re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", text, re.M)
    held = held or {}
    found = {}
    for name in names:
        values = [value for key, value in printed if key == name]
        if not values and name in held and re.search("^" + re.escape(held[name]), text, re.M):
            found[name] = None
            continue
        if len(values) != 1:
            raise LogError(f"{log}: {name} printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise LogError(f"{log}: {name} = {values[0]} is not a number")
    return found
