"""Command line: python -m model figures OP.toml [--s1p FILE] | sweep OP.toml [--samples N]."""
from __future__ import annotations

import argparse
import pathlib
import sys

from . import BAND, OpFileError, band_figures, read_op, response, sweep

SWEPT = (("imbalance_db", "dB"), ("phase_error_deg", "deg"), ("nf_db", "dB"))


def figures(args):
    op = read_op(args.op)
    for name, value in band_figures(op).items():
        print(f"{name} = {value:.6g}")
    if args.s1p:
        port = response(op, BAND.f).input_port()
        port.write_touchstone(str(args.s1p.with_suffix("")), skrf_comment=False)


def run_sweep(args):
    op = read_op(args.op)
    result = sweep(op, args.samples, args.seed)
    print(f"samples = {result.samples}")
    print(f"seed = {result.seed}")
    if not result.bias_drawn:
        print("note: no bias devices in the file; device and passive mismatch only")
    for name, _ in SWEPT:
        stats = result.statistics(name)
        for key in ("mean", "sigma", "worst"):
            print(f"{name}_{key} = {stats[key]:.6g}")
    print(f"worst_sample = {result.worst_sample()}")
    if args.histogram:
        histogram(result, args.op, args.histogram)


def histogram(result, op_path, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.hist(result.figures["imbalance_db"], bins=30, color="0.4")
    axes.set_xlabel("worst |imbalance| over 0.1-1.2 GHz (dB)")
    axes.set_ylabel("samples")
    axes.set_title(f"Gain imbalance under mismatch, {result.samples} samples")
    figure.text(0.01, 0.01, f"model: python -m model sweep {op_path} --samples "
                f"{result.samples} --seed {result.seed}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("figures", help="band figures of one operating point")
    one.add_argument("op", type=pathlib.Path)
    one.add_argument("--s1p", type=pathlib.Path, metavar="FILE.s1p",
                     help="write the input port's S11 over the band (Touchstone)")
    one.set_defaults(run=figures)
    many = commands.add_parser("sweep", help="band figures over mismatch samples")
    many.add_argument("op", type=pathlib.Path)
    many.add_argument("--samples", type=int, default=1000)
    many.add_argument("--seed", type=int, default=1)
    many.add_argument("--histogram", type=pathlib.Path, metavar="FILE.png")
    many.set_defaults(run=run_sweep)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OpFileError, OSError, ValueError) as error:
        print(f"python -m model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
