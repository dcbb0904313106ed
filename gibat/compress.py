"""Compression points of a power sweep, and the two-parameter compressor fitted to them."""
from __future__ import annotations

import math
from typing import Dict, Sequence, Tuple

import numpy as np

from .measure import MeasureError

# Rapp's shape, odd and memoryless: f(x) = x / (1 + (x/vs)^(2p))^(1/(2p)).
# vs sets the level, p the knee's sharpness (p -> inf is a hard clip).
P_MIN, P_MAX = 0.5, 20.0
_TH = np.linspace(0.0, 2.0 * math.pi, 2048, endpoint=False)


class NotReached(MeasureError):
    """A sweep that ends before the asked compression: reported, never fitted."""


def drops(levels_db: Sequence[float], gains_db: Sequence[float],
          want: Sequence[float] = (1.0, 3.0), n_ref: int = 2) -> Dict[float, float]:
    """The input level (same unit as levels_db) at which the gain first falls by each
    of `want` dB under its small-signal value (the mean of the n_ref lowest levels),
    interpolated linearly between levels. Raises NotReached, naming the deepest drop
    and the top level, if the sweep ends first."""
    p = np.asarray(levels_db, dtype=float)
    g = np.asarray(gains_db, dtype=float)
    if p.size != g.size or p.size < n_ref + 2:
        raise MeasureError("power sweep too short")
    if np.any(np.diff(p) <= 0):
        raise MeasureError("levels must rise")
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(p))):
        raise MeasureError("level or gain is not finite")
    if abs(g[0] - g[n_ref - 1]) > 0.1:
        raise MeasureError("the lowest levels are not small-signal (gain moves >0.1 dB)")
    drop = float(np.mean(g[:n_ref])) - g
    out = {}
    for d in want:
        over = np.flatnonzero(drop >= d)
        if over.size == 0:
            raise NotReached(f"the sweep never compresses by {d:g} dB: its gain falls "
                             f"{max(drop.max(), 0.0):.2f} dB at most and rises "
                             f"{max(-drop.min(), 0.0):.2f} dB at most, up to {p[-1]:.2f}")
        i = int(over[0])
        if i < n_ref:
            raise MeasureError("compressed at the reference levels")
        d0, d1 = drop[i - 1], drop[i]
        out[d] = float(p[i - 1] + (d - d0) * (p[i] - p[i - 1]) / (d1 - d0))
    return out


def rapp(x, vs: float, p: float):
    """The compressor itself, as model/gibat.va writes it."""
    x = np.asarray(x, dtype=float)
    return x / (1.0 + (x * x / (vs * vs)) ** p) ** (0.5 / p)


def rapp_gain_db(a: float, vs: float, p: float) -> float:
    """Gain (dB) of the fundamental for a sine of amplitude a through the compressor."""
    s = np.sin(_TH)
    fund = 2.0 * np.mean(rapp(a * s, vs, p) * s)
    return 20.0 * math.log10(fund / a)


def _amp_at(drop_db: float, p: float) -> float:
    """Amplitude (vs = 1) at which the fundamental is drop_db down."""
    lo, hi = 1e-3, 1e3
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if -rapp_gain_db(mid, 1.0, p) < drop_db else (lo, mid)
    return math.sqrt(lo * hi)


def _ratio(p: float, d2: float = 3.0) -> float:
    return _amp_at(d2, p) / _amp_at(1.0, p)


def fit(a1: float, a3: float, d2: float = 3.0) -> Tuple[float, float, float]:
    """vs and p of the compressor whose fundamental is 1 dB down at amplitude a1 and
    3 dB (or d2 dB) down at a3. The knee's sharpness sets a3/a1; a ratio outside what
    p in [P_MIN, P_MAX] gives is held at that end, and the third figure returned is
    the fit's miss at the second point: the fitted shape's level there over the asked
    one (dB; zero when matched)."""
    if not (a1 > 0 and a3 > a1 and math.isfinite(a3) and d2 > 1.0):
        raise MeasureError(f"1 and {d2:g} dB points {a1:g}, {a3:g}: not rising and positive")
    r = a3 / a1
    r_soft, r_hard = _ratio(P_MIN, d2), _ratio(P_MAX, d2)
    if r >= r_soft:
        p = P_MIN
    elif r <= r_hard:
        p = P_MAX
    else:
        lo, hi = math.log(P_MIN), math.log(P_MAX)
        for _ in range(50):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if _ratio(math.exp(mid), d2) > r else (lo, mid)
        p = math.exp(0.5 * (lo + hi))
    vs = a1 / _amp_at(1.0, p)
    miss = 20.0 * math.log10(vs * _amp_at(d2, p) / a3)
    return vs, p, miss
