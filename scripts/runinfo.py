"""What the record scripts share: their command line and the tools' versions."""
import argparse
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
