"""Compression points of a power sweep, and the two-parameter compressor fitted to them."""
from __future__ import annotations

import math
from typing import Dict, Sequence, Tuple

import numpy as np

from .measure import MeasureError, power_sweep

# The compressor, odd and memoryless, small-signal gain 1, in one of two forms:
#     f(x) = x / (1 + 2 p k3 x^2 + (x/vs)^(2p))^(1/(2p))                  (h = 0)
#     f(x) = x (1 - k3 x^2 / (1 + k3 x^2 / h)) / (1 + (x/vs)^(2p))^(1/(2p))   (h > 0)
# k3 is its small-signal cubic (f = x - k3 x^3 + ...), vs and p Rapp's level and knee
# (p -> inf is a hard clip). In the first form the cubic runs into the knee; in the
# second it levels off at a loss h (a fraction of the gain) before the knee. vs = 0: no
# knee; k3 = 0: Rapp's shape alone. With a cubic, p >= 2: the knee then adds nothing
# below the fifth order, so k3 stays the cubic (and the first form rises monotonically,
# as it does for p >= 1).
P_MIN, P_MAX = 0.5, 20.0
P_MIN_CUBIC = 2.0
H_MAX = 1.0 - 10.0 ** (-1.0 / 20.0)       # a plateau short of the 1-dB point
_TH = np.linspace(0.0, 2.0 * math.pi, 2048, endpoint=False)
_SIN = np.sin(_TH)


class NotReached(MeasureError):
    """A sweep that ends before the asked compression: reported, never fitted."""


def drops(levels_db: Sequence[float], gains_db: Sequence[float],
          want: Sequence[float] = (1.0, 3.0), n_ref: int = 2) -> Dict[float, float]:
    """The input level (same unit as levels_db) at which the gain first falls by each
    of `want` dB under its small-signal value (the mean of the n_ref lowest levels),
    interpolated linearly between levels. Raises NotReached, naming the deepest drop
    and the top level, if the sweep ends first."""
    p, g = power_sweep(levels_db, gains_db, n_ref)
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


def shape(x, vs: float, p: float, k3: float = 0.0, h: float = 0.0):
    """The compressor itself, as model/gibat.va writes it."""
    x = np.asarray(x, dtype=float)
    knee = (x * x / (vs * vs)) ** p if vs > 0 else 0.0 * x
    if h > 0:
        return x * (1.0 - k3 * x * x / (1.0 + k3 * x * x / h)) / (1.0 + knee) ** (0.5 / p)
    return x / (1.0 + 2.0 * p * k3 * x * x + knee) ** (0.5 / p)


def rapp(x, vs: float, p: float):
    """Rapp's shape: the compressor with no cubic."""
    return shape(x, vs, p)


def gain_db(a: float, vs: float, p: float, k3: float = 0.0, h: float = 0.0) -> float:
    """Gain (dB) of the fundamental for a sine of amplitude a through the compressor."""
    fund = 2.0 * np.mean(shape(a * _SIN, vs, p, k3, h) * _SIN)
    return 20.0 * math.log10(fund / a)


def rapp_gain_db(a: float, vs: float, p: float) -> float:
    return gain_db(a, vs, p)


def _bisect_log(fn, lo: float, hi: float, n: int = 40) -> float:
    """x in [lo, hi] where the increasing fn crosses zero, on a log scale."""
    for _ in range(n):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if fn(mid) < 0 else (lo, mid)
    return math.sqrt(lo * hi)


def _amp_at(drop_db: float, p: float, vs: float = 1.0, k3: float = 0.0, h: float = 0.0) -> float:
    """Amplitude at which the fundamental is drop_db down."""
    return _bisect_log(lambda a: -gain_db(a, vs, p, k3, h) - drop_db, 1e-4 * max(vs, 1e-3),
                       1e4 * max(vs, 1.0))


def _ratio(p: float, d2: float = 3.0) -> float:
    return _amp_at(d2, p) / _amp_at(1.0, p)


def _vs_for(a1: float, p: float, k3: float, h: float = 0.0):
    """Rapp's level that puts the 1-dB point at a1 with the cubic k3; None where the
    cubic alone takes 1 dB or more there."""
    if -gain_db(a1, 0.0, p, k3, h) >= 1.0:
        return None
    return _bisect_log(lambda vs: 1.0 + gain_db(a1, vs, p, k3, h), 1e-3 * a1, 1e4 * a1)


def _miss_db(a1: float, a3: float, d2: float, p: float, k3: float, h: float = 0.0):
    """The shape's d2-dB point over the asked a3 (dB), with vs set at a1; and vs."""
    vs = _vs_for(a1, p, k3, h)
    if vs is None:
        return None, None
    a = _bisect_log(lambda x: -gain_db(x, vs, p, k3, h) - d2, a1, 1e3 * a3)
    return 20.0 * math.log10(a / a3), vs


def fit(a1: float, a3: float, d2: float = 3.0, k3: float = 0.0,
        h: float = 0.0) -> Tuple[float, float, float]:
    """vs and p of the compressor with small-signal cubic k3 (V^-2, >= 0) whose
    fundamental is 1 dB down at amplitude a1 and 3 dB (or d2 dB) down at a3. The knee's
    sharpness sets a3/a1; where no p in its range meets a3, p is held at the end that
    comes nearest, and the third figure returned is the fit's miss at the second point:
    the fitted shape's level there over the asked one (dB; zero when matched)."""
    if not (a1 > 0 and a3 > a1 and math.isfinite(a3) and d2 > 1.0):
        raise MeasureError(f"1 and {d2:g} dB points {a1:g}, {a3:g}: not rising and positive")
    if not (k3 >= 0 and math.isfinite(k3)):
        raise MeasureError(f"cubic {k3:g}: the compressor carries a compressive cubic only")
    if not (0 <= h <= H_MAX) or (h > 0 and k3 == 0):
        raise MeasureError(f"plateau {h:g}: from 0 to {H_MAX:.3f}, and with a cubic only")
    if k3 == 0:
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
    # with a cubic: vs from the 1-dB point at each p, p from the second point. Where the
    # cubic alone takes 1 dB by a1, no knee can: p starts above that. The sharper the
    # knee, the nearer the second point, so the miss falls with p.
    p_lo = P_MIN_CUBIC
    if _vs_for(a1, p_lo, k3, h) is None:
        if _vs_for(a1, P_MAX, k3, h) is None:
            raise MeasureError(f"cubic {k3:g} V^-2 alone compresses 1 dB below {a1:g} V at every knee")
        lo, hi = math.log(p_lo), math.log(P_MAX)
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if _vs_for(a1, math.exp(mid), k3, h) is None else (lo, mid)
        p_lo = math.exp(hi)
    m_lo, vs_lo = _miss_db(a1, a3, d2, p_lo, k3, h)
    m_hi, vs_hi = _miss_db(a1, a3, d2, P_MAX, k3, h)
    if m_lo <= 0:
        return vs_lo, p_lo, m_lo
    if m_hi >= 0:
        return vs_hi, P_MAX, m_hi
    lo, hi = math.log(p_lo), math.log(P_MAX)
    for _ in range(30):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if _miss_db(a1, a3, d2, math.exp(mid), k3, h)[0] > 0 else (lo, mid)
    p = math.exp(0.5 * (lo + hi))
    miss, vs = _miss_db(a1, a3, d2, p, k3, h)
    return vs, p, miss


def fit_plateau(lv: Sequence[float], g: Sequence[float], a1: float, a3: float, d2: float,
                k3: float, n: int = 24) -> Tuple[float, float, float, float, float]:
    """The compressor of cubic k3 at the 1 and d2 dB points a1, a3 whose gain follows the
    sweep (levels lv in dBV, gains g in dB) best below the 1-dB point: the cubic running
    into the knee (h = 0), or levelling off at the loss h that fits best (RMS over those
    levels, golden section over 0 < h <= H_MAX). Returns h, vs, p, the miss at the second
    point and the RMS misfit (dB)."""
    lv = np.asarray(lv, dtype=float)
    drop = float(np.mean(np.asarray(g, dtype=float)[:2])) - np.asarray(g, dtype=float)
    amps = 10 ** (lv / 20)
    sel = amps < a1
    if np.count_nonzero(sel) < 3:
        raise MeasureError("fewer than three levels under the 1-dB point to fit the plateau")

    def trial(h):
        vs, p, miss = fit(a1, a3, d2, k3, h)
        err = [(-gain_db(a, vs, p, k3, h)) - d for a, d in zip(amps[sel], drop[sel])]
        return float(np.sqrt(np.mean(np.square(err)))), vs, p, miss

    best = (0.0,) + trial(0.0)
    if k3 > 0:
        lo, hi = 1e-3 * H_MAX, H_MAX
        r = (math.sqrt(5.0) - 1.0) / 2.0
        x1, x2 = hi - r * (hi - lo), lo + r * (hi - lo)
        f1, f2 = trial(x1), trial(x2)
        for _ in range(n):
            if f1[0] < f2[0]:
                hi, x2, f2 = x2, x1, f1
                x1 = hi - r * (hi - lo)
                f1 = trial(x1)
            else:
                lo, x1, f1 = x1, x2, f2
                x2 = lo + r * (hi - lo)
                f2 = trial(x2)
        for x, f in ((x1, f1), (x2, f2)):
            if f[0] < best[1]:
                best = (x,) + f
    h, rms, vs, p, miss = best
    return h, vs, p, miss, rms
