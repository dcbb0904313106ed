"""Third-order intercept from a two-tone transient: DFT over whole beat periods."""
from __future__ import annotations

import math
from typing import Dict, Tuple

import numpy as np

from .measure import MeasureError

# an intermodulation product under this, relative to its tone, is the DFT's floor
FLOOR_DBC = -140.0


def lines(t: np.ndarray, v: np.ndarray, f1: float, f2: float, t0: float,
          n_beats: int = 1) -> Dict[str, complex]:
    """Complex amplitudes (peak) of the tones f1 and f2 and of the third-order products
    2 f1 - f2 (next to f1) and 2 f2 - f1 (next to f2), from the n_beats whole beat
    periods 1/|f2 - f1| that start at t0. Both tones must be whole multiples of the
    beat, so that every line falls on a DFT bin; samples evenly spaced."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("two-tone: time and signal differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("two-tone: time or signal is not finite")
    if not (f1 > 0 and f2 > 0 and f1 != f2):
        raise MeasureError(f"two-tone: tones {f1:g} and {f2:g} Hz")
    beat = abs(f2 - f1)
    for f in (f1, f2):
        if abs(f / beat - round(f / beat)) > 1e-6:
            raise MeasureError(f"two-tone: {f:g} Hz is not a whole multiple of the beat {beat:g} Hz")
    if n_beats < 1:
        raise MeasureError("two-tone: no beat period asked")
    t1 = t0 + n_beats / beat
    if t.size < 2:
        raise MeasureError("two-tone: no record")
    dt = float(np.mean(np.diff(t)))
    if not dt > 0 or np.max(np.abs(np.diff(t) - dt)) > 1e-3 * dt:
        raise MeasureError("two-tone: samples are not evenly spaced")
    if t0 < t[0] - 0.5 * dt or t1 > t[-1] + 1.5 * dt:
        raise MeasureError(f"two-tone: the record ({t[0]:g} to {t[-1]:g} s) does not hold "
                           f"{n_beats} beat periods from {t0:g} s")
    n = (t1 - t0) / dt
    if abs(n - round(n)) > 1e-3:
        raise MeasureError(f"two-tone: the window holds {n:.3f} samples, not a whole number")
    if n < 8 * (max(f1, f2) + beat) / beat * n_beats:
        raise MeasureError(f"two-tone: {n:.0f} samples a window, too few for {max(f1, f2):g} Hz")
    sel = (t >= t0 - 0.5 * dt) & (t < t1 - 0.5 * dt)
    ts, vs = t[sel], v[sel]
    if ts.size != round(n):
        raise MeasureError(f"two-tone: {ts.size} samples in the window, {round(n)} expected")
    out = {}
    for name, f in (("f1", f1), ("f2", f2), ("im3_1", 2 * f1 - f2), ("im3_2", 2 * f2 - f1)):
        out[name] = complex(2.0 / ts.size * np.sum(vs * np.exp(-2j * math.pi * f * ts)))
    return out


def iip3_dbm(p_in_dbm: float, amps: Dict[str, complex]) -> Tuple[float, Dict[str, float]]:
    """Input third-order intercept (dBm, per tone as p_in_dbm is) from the output lines:
    on each side, p_in + (fundamental - its neighbouring product) / 2 in dB; the lower
    side is the figure. Returns it and both sides."""
    side = {}
    for tone, prod in (("f1", "im3_1"), ("f2", "im3_2")):
        a, b = abs(amps[tone]), abs(amps[prod])
        if not (a > 0 and math.isfinite(a) and math.isfinite(b)):
            raise MeasureError(f"two-tone: tone {tone} amplitude {a:g}")
        dbc = 20 * math.log10(b / a) if b > 0 else -math.inf
        if dbc < FLOOR_DBC:
            raise MeasureError(f"two-tone: product {prod} at {dbc:.1f} dBc, under the floor "
                               f"({FLOOR_DBC:g} dBc): no intermodulation measured")
        side[tone] = p_in_dbm - dbc / 2
    low = min(side.values())
    return low, side


def iip3_from_record(t: np.ndarray, v: np.ndarray, f1: float, f2: float, p_in_dbm: float,
                     t0: float, n_beats: int = 1) -> Tuple[float, Dict[str, float], Dict[str, complex]]:
    """lines() then iip3_dbm(): the IIP3, both sides', and the lines."""
    amps = lines(t, v, f1, f2, t0, n_beats)
    low, side = iip3_dbm(p_in_dbm, amps)
    return low, side, amps


def cubic(inp: Dict[str, complex], out: Dict[str, complex]) -> Tuple[complex, complex]:
    """A block's small-signal cubic k3 (y = G (x - k3 x^3)) from the lines at its input
    x and its output y under two tones: on each side, the output's product referred to
    the input through G at that tone, less the input's own product, over -3/4 x1^2 x2*.
    Real for a memoryless block (positive: compressive). Returns both sides' figures."""
    ks = []
    for tone, other, prod in (("f1", "f2", "im3_1"), ("f2", "f1", "im3_2")):
        x1, x2 = inp[tone], inp[other]
        if not (abs(x1) > 0 and abs(x2) > 0 and abs(out[tone]) > 0):
            raise MeasureError(f"two-tone: no tone {tone} at the block's input or output")
        g = out[tone] / x1
        ks.append(-(4.0 / 3.0) * (out[prod] / g - inp[prod]) / (x1 * x1 * np.conj(x2)))
    return complex(ks[0]), complex(ks[1])
