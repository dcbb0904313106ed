"""Admittances fitted over the band: g + j w c, and the tank G || C || (L + R)."""
from __future__ import annotations

import math
from typing import Tuple

import numpy as np

from .measure import MeasureError


def _check(f, y) -> Tuple[np.ndarray, np.ndarray]:
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.size != y.size or f.size < 3:
        raise MeasureError(f"band fit: {f.size} frequencies and {y.size} values, need 3 or more each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))) or np.any(np.diff(f) <= 0):
        raise MeasureError("band fit: frequencies must rise and values be finite")
    return 2 * math.pi * f, y


def _lsq(a, b) -> np.ndarray:
    """Least squares with the columns scaled to one."""
    norm = np.linalg.norm(a, axis=0)
    return np.linalg.lstsq(a / norm, b, rcond=None)[0] / norm


def gc(f, y) -> Tuple[float, float, float]:
    """g and c of y = g + j w c, least squares over the points; and the worst miss
    |fit - y| over the points (S)."""
    w, y = _check(f, y)
    g = float(np.mean(y.real))
    c = float(np.sum(w * y.imag) / np.sum(w * w))
    return g, c, float(np.max(np.abs(g + 1j * w * c - y)))


def series_rc_y(f, r: float, c: float) -> np.ndarray:
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 1j * w * c / (1 + 1j * w * c * r)


def series_rc(f, y) -> Tuple[float, float, float]:
    """R and C of y = 1/(R + 1/(j w C)), least squares on 1/y over the points; and the
    worst miss |fit - y| (S)."""
    w, y = _check(f, y)
    if np.any(y == 0):
        raise MeasureError("series RC fit: a nil admittance")
    z = 1 / y
    r = float(np.mean(z.real))
    inv_c = float(np.sum(-z.imag / w) / np.sum(1 / w ** 2))
    if not inv_c > 0:
        raise MeasureError(f"series RC fit: 1/C = {inv_c:g} (not a capacitor)")
    c = 1 / inv_c
    return r, c, float(np.max(np.abs(series_rc_y(w / (2 * math.pi), r, c) - y)))


def tank_y(f, g: float, c: float, l: float, r: float) -> np.ndarray:
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return g + 1j * w * c + 1.0 / (r + 1j * w * l)


def tank(f, y) -> Tuple[float, float, float, float, float]:
    """G, C, L and R of y = G + j w C + 1/(R + j w L), least squares over the points
    (a start with R small against w L, then Gauss-Newton); and the worst miss |fit - y| (S)."""
    w, y = _check(f, y)
    if w.size < 4:
        raise MeasureError("tank fit: four or more frequencies needed")
    # start, with R small against w L: B = w C - 1/(w L), then G' = G + R/(w L)^2
    c, inv_l = _lsq(np.column_stack([w, -1 / w]), y.imag)
    if not (c > 0 and inv_l > 0):
        raise MeasureError(f"tank fit: C = {c:g}, 1/L = {inv_l:g} (not a tank)")
    l = 1 / inv_l
    g, r = _lsq(np.column_stack([np.ones_like(w), 1 / (w * l) ** 2]), y.real)
    x = np.array([g, c, l, max(r, 1e-3 * w[0] * l)])
    scale = np.abs(x)

    def miss(v):
        e = tank_y(w / (2 * math.pi), *(v * scale)) - y
        return np.concatenate([e.real, e.imag])

    u = np.ones(4)
    for _ in range(30):
        e = miss(u)
        jac = np.column_stack([(miss(u + h) - e) / 1e-7 for h in np.eye(4) * 1e-7])
        step = np.linalg.lstsq(jac, -e, rcond=None)[0]
        u = u + step
        if np.max(np.abs(step)) < 1e-12:
            break
    g, c, l, r = u * scale
    if abs(r) < 1e-9 * w[0] * l:
        r = 0.0                          # no loss in the inductor, to rounding
    if not (g >= 0 and c > 0 and l > 0 and r >= 0):
        raise MeasureError(f"tank fit: G = {g:g}, C = {c:g}, L = {l:g}, R = {r:g}")
    return float(g), float(c), float(l), float(r), float(np.max(np.abs(tank_y(w / (2 * math.pi), g, c, l, r) - y)))
