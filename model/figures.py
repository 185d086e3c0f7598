"""Band-wide figures: the worst of 0.1-1.2 GHz, picked as the benches pick them."""
from __future__ import annotations

import numpy as np

from .lna import BAND, Response, response
from .opfile import OperatingPoint

FIGURES = ("gain_db", "imbalance_db", "phase_error_deg", "s11_db", "nf_db")


def least(values, axis=-1):
    return np.min(values, axis=axis)


def largest(values, axis=-1):
    return np.max(values, axis=axis)


def largest_magnitude(values, axis=-1):
    return np.max(np.abs(values), axis=axis)


PICKS = {
    "gain_db": least,
    "imbalance_db": largest_magnitude,
    "phase_error_deg": largest,
    "s11_db": largest,
    "nf_db": largest,
}


def band_picks(r: Response) -> dict:
    """Each figure's worst over the response's frequencies (per sample, if it has samples)."""
    return {name: PICKS[name](getattr(r, name)) for name in FIGURES}


def band_figures(op: OperatingPoint) -> dict[str, float]:
    figures = {name: float(value) for name, value in band_picks(response(op, BAND.f)).items()}
    figures["nf_1g_db"] = float(response(op, [1e9]).nf_db[0])
    return figures


def worst_sample(values) -> int:
    """Index of the sample with the largest magnitude (the first, on a tie)."""
    return int(np.argmax(np.abs(values)))

