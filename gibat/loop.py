"""Loop gain of a bias loop: a cut at one gate, Middlebrook's two injections, margins."""
from __future__ import annotations

import re
from typing import Tuple

import numpy as np

from .measure import MeasureError
from .ngspice import subckt


def middlebrook(tv: np.ndarray, ti: np.ndarray) -> np.ndarray:
    """The loop gain T from the voltage ratio Tv and the current ratio Ti of two
    injections at one cut (Middlebrook, 1975): T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv = -v(driver side) / v(load side), a series voltage injected at the cut;
    Ti = -i(out of the driver) / i(into the load), a current injected there."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasureError(f"injections of {tv.size} and {ti.size} points")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("an injection ratio is not finite")
    den = tv + ti + 2.0
    if np.any(np.abs(den) == 0):
        raise MeasureError("Tv + Ti + 2 is zero")
    return (tv * ti - 1.0) / den


def cut(text: str, cell: str, device: str, node: str) -> str:
    """The netlist text with subcircuit cell's loop cut at device's gate, which must be
    on node: the gate moves to NODE_cut, a series voltage source Vlbv (ac 1) runs from
    NODE_cut to node, and a current source Ilbi (ac 0) feeds node. The first run
    injects the voltage; altering both sources' acmag gives the current injection."""
    start, end = subckt(text, cell)
    body = text[start:end]
    dev = re.compile(rf"^({device}\s+\S+\s+)(\S+)(\s)", re.M | re.I)
    hits = dev.findall(body)
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} devices {device} in {cell}")
    if hits[0][1].lower() != node.lower():
        raise MeasureError(f"{device}'s gate is on {hits[0][1]}, not {node}")
    body = dev.sub(rf"\g<1>{node}_cut\g<3>", body)
    inj = f"Vlbv {node}_cut {node} dc 0 ac 1\nIlbi 0 {node} dc 0 ac 0\n"
    body = re.sub(r"^(\.ends\b)", lambda mm: inj + mm.group(1), body, count=1, flags=re.M | re.I)
    return text[:start] + body + text[end:]


def from_injections(v_drv: np.ndarray, v_load: np.ndarray, i_vlbv: np.ndarray) -> np.ndarray:
    """The loop gain from the two runs of a cut() netlist: the voltage injection's
    v(node) (driver side) and v(node_cut) (load side), and the current injection's
    i(Vlbv). 1 A goes into node; -i(Vlbv) flows on through the cut into the load and
    1 + i(Vlbv) comes from the driver side."""
    v_drv, v_load, i_vlbv = (np.asarray(x, dtype=complex) for x in (v_drv, v_load, i_vlbv))
    if np.any(np.abs(v_load) == 0) or np.any(np.abs(i_vlbv) == 0):
        raise MeasureError("a zero load-side voltage or cut current")
    tv = -v_drv / v_load
    i_load = -i_vlbv
    ti = (1.0 - i_load) / i_load
    return middlebrook(tv, ti)


def _cross(x0: float, x1: float, y0: float, y1: float, level: float) -> Tuple[float, float]:
    """Where x reaches level between two points, by linear interpolation: (fraction, y)."""
    frac = (x0 - level) / (x0 - x1)
    return frac, y0 + frac * (y1 - y0)


def margins(f: np.ndarray, t: np.ndarray) -> Tuple[float, float, float, float]:
    """Unity-gain frequency, phase margin, gain margin (dB) and low-frequency gain (dB)
    of a negative-feedback loop gain t (positive and large at f[0]).

    The phase is unwrapped from f[0]. Every 0 dB crossing and every crossing of an odd
    multiple of 180 deg counts: the phase margin is the least 180 + phase over the
    former, the gain margin the least over the latter (inf when the phase never
    reaches 180 deg); the unity-gain frequency is the first crossing's."""
    f, t = np.asarray(f, dtype=float), np.asarray(t, dtype=complex)
    if f.size < 3 or f.shape != t.shape or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain: not an increasing sweep of three points or more")
    if np.any(np.abs(t) == 0) or not np.all(np.isfinite(t)):
        raise MeasureError("loop gain: zero or not finite")
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 45 or mag[0] < 20:
        raise MeasureError(f"not a negative loop at {f[0]:g} Hz: {mag[0]:.1f} dB, {ph[0]:.1f} deg")
    lf = np.log(f)
    down = np.flatnonzero((mag[:-1] > 0) & (mag[1:] <= 0))
    if down.size == 0:
        raise MeasureError("loop gain never crosses 0 dB")
    ups = np.flatnonzero((mag[:-1] <= 0) & (mag[1:] > 0))
    if ups.size and ups[-1] > down[-1]:
        raise MeasureError(f"loop gain above 0 dB at the sweep's end, {f[-1]:g} Hz")
    ugf, pm = None, np.inf
    for i in np.concatenate([down, ups]):
        frac, p = _cross(mag[i], mag[i + 1], ph[i], ph[i + 1], 0.0)
        pm = min(pm, 180.0 + p)
        if i == down[0]:
            ugf = float(np.exp(lf[i] + frac * (lf[i + 1] - lf[i])))
    gm = np.inf
    # odd multiples of 180 deg: k = (phase - 180) / 360 crosses an integer
    k = (ph - 180.0) / 360.0
    for i in np.flatnonzero(np.floor(k[:-1]) != np.floor(k[1:])):
        level = float(max(np.floor(k[i]), np.floor(k[i + 1])))
        _, g = _cross(k[i], k[i + 1], mag[i], mag[i + 1], level)
        gm = min(gm, -g)
    return ugf, float(pm), float(gm), float(mag[0])
