"""Measurements of bench wake: power-down current, wake-up and sleep entry."""
from __future__ import annotations

import math
from typing import Dict, Tuple

import numpy as np

from . import measure as m
from .measure import MeasureError


def _record(t, *xs) -> Tuple[np.ndarray, ...]:
    t = np.asarray(t, dtype=float)
    out = [np.asarray(x, dtype=float) for x in xs]
    if t.size < 2 or any(x.size != t.size for x in out):
        raise MeasureError("record is empty or its columns differ in length")
    if not all(np.all(np.isfinite(x)) for x in [t] + out):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return (t, *out)


def read_record(path: str, cols, t_end: float, min_rows: int = 1000) -> Tuple[np.ndarray, Dict[str, np.ndarray]]:
    """A transient record that wrdata wrote (time and value for each of cols): the
    time and each column by name. Fails on a missing or garbled file, unequal time
    columns, fewer than min_rows rows, or a record that ends before t_end."""
    d = m.read_table(path, 2 * len(cols), min_rows=min_rows)
    t = d[:, 0]
    for i in range(1, len(cols)):
        if not np.array_equal(t, d[:, 2 * i]):
            raise MeasureError(f"{path}: time columns differ")
    if t[-1] < t_end * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {t[-1]:g} s, before {t_end:g} s")
    return t, {c: d[:, 2 * i + 1] for i, c in enumerate(cols)}


def window(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> np.ndarray:
    """Samples of x in [t0, t1]; the record must cover the window and hold at least
    three samples in it."""
    t, x = _record(t, x)
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"window {t0:g}..{t1:g} s holds fewer than three samples")
    return x[sel]


def mean(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> float:
    """Time average of x over [t0, t1] (trapezoids on the record's own points, which
    need not be evenly spaced)."""
    t, x = _record(t, x)
    window(t, x, t0, t1)
    tg = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    xg = np.interp(tg, t, x)
    return float(np.sum(0.5 * (xg[1:] + xg[:-1]) * np.diff(tg)) / (t1 - t0))


def charge_mean(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> float:
    """Time average of a current x over the record's whole steps inside [t0, t1]: each
    step carries the charge (x_i + x_i+1) h / 2, as the trapezoidal rule integrates
    it. The rule's step-to-step alternation (+a, -a, ...) cancels within every whole
    step; a window edge inside a step would take half a step of it as current."""
    t, x = _record(t, x)
    window(t, x, t0, t1)
    sel = (t >= t0) & (t <= t1)
    ts, xs = t[sel], x[sel]
    return float(np.sum(0.5 * (xs[1:] + xs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))


def cycle_means(t: np.ndarray, x: np.ndarray, period: float, t0: float,
                t1: float) -> Tuple[np.ndarray, np.ndarray]:
    """Averages of x over consecutive windows of one period from t0 to t1 (the supply
    current without the tone's ripple). Returns each window's end and its average."""
    t, x = _record(t, x)
    if period <= 0:
        raise MeasureError("period must be positive")
    n = math.floor((t1 - t0) / period + 1e-6)
    if n < 2:
        raise MeasureError(f"{t0:g}..{t1:g} s holds fewer than two periods")
    if t0 < t[0] - 1e-15 or t0 + n * period > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    k = 32
    tg = t0 + np.arange(n * k + 1) * (period / k)
    xg = np.interp(tg, t, x)
    c = np.concatenate(([0.0], np.cumsum(0.5 * (xg[1:] + xg[:-1]))))
    means = (c[k::k] - c[:-k:k]) / k
    ends = t0 + period * (np.arange(n) + 1)
    return ends, means


def overshoot_pct(x: np.ndarray, settled: float) -> float:
    """Peak of x above its settled value, in % of it (zero if it never rises above)."""
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise MeasureError("empty or not finite record for an overshoot")
    if not (math.isfinite(settled) and settled > 0):
        raise MeasureError("settled value is not positive")
    return max(0.0, (float(np.max(x)) - settled) / settled * 100.0)


def wake_time(t_edge: float, gain_ends: np.ndarray, gain_err_db: np.ndarray, tol_db: float,
              gain_tail: float, idd_t: np.ndarray, idd: np.ndarray, idd_settled: float,
              rel_tol: float, idd_tail: float) -> Dict[str, float]:
    """Wake-up time from en's edge: the later of the gain's settling (within tol_db of
    its ac value for at least gain_tail at the record's end) and the supply current's
    (within rel_tol of its settled value for at least idd_tail). Raises NotSettled
    where either never stays inside."""
    if not (math.isfinite(idd_settled) and idd_settled > 0):
        raise MeasureError("settled supply current is not positive")
    t_gain = m.settle_time(gain_ends, gain_err_db, t_edge, tol_db, gain_tail)
    idd_t, idd = _record(idd_t, idd)
    t_idd = m.settle_time(idd_t, (idd - idd_settled) / idd_settled, t_edge, rel_tol, idd_tail)
    return {"gain": t_gain, "idd": t_idd, "wake": max(t_gain, t_idd)}


def sleep_time(t_fall: float, t: np.ndarray, idd: np.ndarray, idd_off: float, band: float,
               tail: float, t_avg: float) -> float:
    """Time from en's falling edge until the supply current, in averages over windows
    of t_avg, stays within +/- band of its power-down value idd_off, for at least tail
    at the record's end. (At large steps the trapezoidal rule rings the supply
    current by microamperes from one point to the next; the averages take it out.)"""
    if not (math.isfinite(band) and band > 0):
        raise MeasureError("band must be positive")
    t, idd = _record(t, idd)
    ends, means = cycle_means(t, idd, t_avg, t_fall, t[-1])
    return m.settle_time(ends, means - idd_off, t_fall, band, tail)


def glitch(t: np.ndarray, outp: np.ndarray, outn: np.ndarray, t_edge: float,
           t_before: float, t_after: float) -> Dict[str, float]:
    """Output glitch at an edge: the largest excursion of the differential output and
    of the common mode from their averages over the t_before before the edge, within
    t_after after it. Also the common mode's level before and at the end."""
    t, outp, outn = _record(t, outp, outn)
    dm, cm = outp - outn, 0.5 * (outp + outn)
    dm0 = mean(t, dm, t_edge - t_before, t_edge)
    cm0 = mean(t, cm, t_edge - t_before, t_edge)
    dm_w = window(t, dm, t_edge, t_edge + t_after)
    cm_w = window(t, cm, t_edge, t_edge + t_after)
    return {"dm_peak": float(np.max(np.abs(dm_w - dm0))),
            "cm_peak": float(np.max(np.abs(cm_w - cm0))),
            "cm_before": cm0, "cm_after": float(cm_w[-1])}
