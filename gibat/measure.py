"""Measurements of the GIBAT benches; bad input raises MeasureError."""
from __future__ import annotations

import math
import os
from typing import Dict, Iterable, List, Mapping, Sequence, Tuple

import numpy as np

State = Tuple[int, int]


class MeasureError(RuntimeError):
    """Raised when a bench's output cannot be read or measured."""


# ---------------------------------------------------------------- reading ngspice

def read_table(path: str, ncols: int, min_rows: int = 1) -> np.ndarray:
    """Read a table that ngspice's wrdata wrote.

    wrdata writes, for each vector, the scale and the value, so a file of n real
    vectors has 2 n columns (a complex vector adds an imaginary column). This reader
    takes exactly ncols numbers a line and fails on anything else: a missing or empty
    file, a line with too few or too many fields, a field that is not a finite number,
    or fewer than min_rows rows.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows: List[List[float]] = []
    with open(path, "r", encoding="ascii", errors="strict") as handle:
        text = handle.read()
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut off (no newline)")
    for lineno, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncols:
            raise MeasureError(
                f"{path}:{lineno}: {len(fields)} fields, expected {ncols}")
        try:
            values = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{lineno}: not a number: {exc}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{lineno}: value is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    return np.array(rows)


def read_ac_vectors(path: str, nvec: int) -> Tuple[np.ndarray, List[np.ndarray]]:
    """Frequencies and nvec complex vectors from an ac wrdata file.

    `wrdata FILE v1 v2 ...` after an ac analysis writes three columns a vector: f, Re,
    Im. Every vector's frequency column must be the same.
    """
    if nvec < 1:
        raise MeasureError(f"{path}: asked for {nvec} vectors")
    table = read_table(path, 3 * nvec)
    f = table[:, 0]
    for i in range(1, nvec):
        if not np.allclose(f, table[:, 3 * i]):
            raise MeasureError(f"{path}: the frequency columns differ")
    return f, [table[:, 3 * i + 1] + 1j * table[:, 3 * i + 2] for i in range(nvec)]


def ratio(num: np.ndarray, den: np.ndarray) -> np.ndarray:
    """num / den, failing where den is zero."""
    if np.any(np.abs(den) == 0):
        raise MeasureError("zero reference voltage")
    return num / den


def read_ac_ratio(path: str) -> Tuple[np.ndarray, np.ndarray]:
    """Frequencies and complex ratio H from an ac wrdata file.

    The file holds, from `wrdata FILE v(outp,outn) v(inp,inn)` after an ac analysis,
    six columns: f, Re vout, Im vout, f, Re vin, Im vin.
    """
    f, (vout, vin) = read_ac_vectors(path, 2)
    try:
        return f, ratio(vout, vin)
    except MeasureError as exc:
        raise MeasureError(f"{path}: {exc}") from None


def at_frequency(f: np.ndarray, h: np.ndarray, f0: float) -> complex:
    """The value of h at f0, which must be one of the analysis points."""
    idx = np.flatnonzero(np.isclose(f, f0, rtol=1e-9, atol=0.0))
    if idx.size != 1:
        raise MeasureError(f"frequency {f0:g} Hz is not one point of the analysis")
    return complex(h[idx[0]])


def gain_db(h: complex) -> float:
    return 20.0 * math.log10(abs(h))


def phase_deg(h: complex) -> float:
    return math.degrees(math.atan2(h.imag, h.real))


def wrap_deg(x: float) -> float:
    """Wrap an angle difference into (-180, 180]."""
    y = (x + 180.0) % 360.0 - 180.0
    return 180.0 if y == -180.0 else y


def read_raw_op(path: str) -> Dict[str, float]:
    """Every vector of an operating point that ngspice wrote as an ASCII raw file
    (`set filetype=ascii`, `op`, `write FILE`), by name. Fails on a missing file, a
    plot that is not one real point, a count that does not add up, or a value that
    is not a finite number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="strict") as handle:
        lines = handle.read().splitlines()
    head: Dict[str, str] = {}
    i = 0
    while i < len(lines) and lines[i] != "Variables:":
        key, _, value = lines[i].partition(":")
        head[key.strip()] = value.strip()
        i += 1
    if head.get("Plotname") != "Operating Point" or head.get("Flags") != "real":
        raise MeasureError(f"{path}: not a real operating point "
                           f"({head.get('Plotname')!r}, {head.get('Flags')!r})")
    try:
        n = int(head["No. Variables"])
        points = int(head["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if points != 1 or n < 1 or len(lines) < i + 2 * n + 2:
        raise MeasureError(f"{path}: {points} points, {n} variables, {len(lines)} lines")
    names = []
    for j, line in enumerate(lines[i + 1:i + 1 + n]):
        fields = line.split("\t")
        if len(fields) < 3 or fields[1] != str(j):
            raise MeasureError(f"{path}: variable line {j} unreadable: {line!r}")
        names.append(fields[2])
    if lines[i + 1 + n] != "Values:":
        raise MeasureError(f"{path}: no Values section after {n} variables")
    values = {}
    for j, line in enumerate(lines[i + 2 + n:i + 2 + 2 * n]):
        fields = line.split()
        if (j == 0 and (len(fields) != 2 or fields[0] != "0")) or (j > 0 and len(fields) != 1):
            raise MeasureError(f"{path}: value line {j} unreadable: {line!r}")
        try:
            v = float(fields[-1])
        except ValueError:
            raise MeasureError(f"{path}: value line {j} not a number: {line!r}") from None
        if not math.isfinite(v):
            raise MeasureError(f"{path}: {names[j]} is not finite")
        values[names[j]] = v
    return values


def netlist_net(node: str) -> str:
    """The net of an extracted node: Magic names resistor-split pieces NET__PLACE."""
    return node.split("__")[0]


def gm_halves(netlist: str, gates: Sequence[str] = ("gp", "gn"),
              ground: str = "vss") -> Dict[Tuple[str, str], List[Tuple[str, str]]]:
    """The gm halves of an extracted core: every nfet finger whose gate is on one of
    `gates`, grouped by (gate net, drain net), each finger as (instance, source node);
    the source is the terminal on the ground net. Fails if none is found, if a finger
    touches ground with neither or both of its channel ends, or if halves differ in
    their number of fingers."""
    halves: Dict[Tuple[str, str], List[Tuple[str, str]]] = {}
    for line in netlist.splitlines():
        f = line.split()
        if len(f) < 6 or not f[0].upper().startswith("X") or "nfet" not in f[5]:
            continue
        d, g, s = f[1], f[2], f[3]
        if netlist_net(g) not in gates:
            continue
        on_gnd = [n for n in (d, s) if netlist_net(n) == ground]
        if len(on_gnd) != 1:
            raise MeasureError(f"{f[0]}: gm finger with {len(on_gnd)} channel ends on {ground}")
        src = on_gnd[0]
        drn = s if src == d else d
        halves.setdefault((netlist_net(g), netlist_net(drn)), []).append((f[0].lower(), src.lower()))
    if not halves:
        raise MeasureError(f"no nfet finger with its gate on {', '.join(gates)}")
    counts = {len(v) for v in halves.values()}
    if len(counts) != 1:
        raise MeasureError(f"gm halves with unequal finger counts: {sorted(counts)}")
    return halves


# ------------------------------------------------------------- state statistics

MAX_STATE: State = (1, 15)


def _check_states(h: Mapping[State, complex]) -> None:
    if MAX_STATE not in h:
        raise MeasureError("the maximum-gain state (1, 15) was not measured")
    for state, value in h.items():
        if not (isinstance(value, complex) or isinstance(value, (float, int))):
            raise MeasureError(f"state {state}: not a number")
        if not math.isfinite(abs(value)) or abs(value) == 0:
            raise MeasureError(f"state {state}: gain is zero or not finite")


def sorted_gains(h: Mapping[State, complex]) -> List[Tuple[float, State]]:
    """States sorted by gain in dB, highest first."""
    return sorted(((gain_db(v), s) for s, v in h.items()), key=lambda t: (-t[0], t[1]))


def span_db(h: Mapping[State, complex], max_step_db: float = 3.0) -> float:
    """Gain below maximum that the states, sorted by gain, cover with no adjacent
    step larger than max_step_db."""
    _check_states(h)
    gmax = gain_db(h[MAX_STATE])
    gains = [g for g, _ in sorted_gains(h) if g <= gmax]
    reached = gmax
    for upper, lower in zip(gains, gains[1:]):
        if upper - lower > max_step_db:
            break
        reached = lower
    return gmax - reached


def step_max_db(h: Mapping[State, complex], depth_db: float = 20.0) -> float:
    """Largest step between adjacent states (sorted by gain) from the maximum down to
    and across the line depth_db below it."""
    _check_states(h)
    gmax = gain_db(h[MAX_STATE])
    gains = [g for g, _ in sorted_gains(h) if g <= gmax]
    worst = 0.0
    for upper, lower in zip(gains, gains[1:]):
        worst = max(worst, upper - lower)
        if lower < gmax - depth_db:
            break
    else:
        raise MeasureError(f"no state lies {depth_db:g} dB below maximum")
    return worst


def phase_err_rms_deg(values: Iterable[complex], ref: complex) -> float:
    """RMS of the phases of values relative to ref, each wrapped into (-180, 180]."""
    errs = [wrap_deg(phase_deg(v) - phase_deg(ref)) for v in values]
    if not errs:
        raise MeasureError("no values for an RMS phase error")
    return math.sqrt(sum(e * e for e in errs) / len(errs))


def phase_rms_deg(h: Mapping[State, complex], depth_db: float = 20.0) -> float:
    """RMS phase error, relative to the maximum-gain state, over every state within
    depth_db below maximum (the maximum state itself included, at zero error)."""
    _check_states(h)
    gmax = gain_db(h[MAX_STATE])
    return phase_err_rms_deg([v for v in h.values() if gain_db(v) >= gmax - depth_db],
                             h[MAX_STATE])


def band_min_db(f: np.ndarray, h: np.ndarray, f_lo: float, f_hi: float) -> Tuple[float, float]:
    """Least gain of h over [f_lo, f_hi], both edges analysis points; returns the gain
    in dB and the frequency where it is least."""
    at_frequency(f, h, f_lo)
    at_frequency(f, h, f_hi)
    sel = np.flatnonzero((f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9)))
    gains = [gain_db(complex(h[i])) for i in sel]
    if not all(math.isfinite(g) for g in gains):
        raise MeasureError("gain is zero or not finite in the band")
    i = int(np.argmin(gains))
    return gains[i], float(f[sel[i]])


def phase_diff_deg(a: complex, b: complex) -> float:
    """Phase of a minus phase of b, wrapped into (-180, 180]."""
    if a == 0 or b == 0:
        raise MeasureError("phase of a zero value")
    return wrap_deg(phase_deg(a) - phase_deg(b))


def s11_db(vin: complex, vsrc: complex) -> float:
    """Input reflection in dB against the source's own resistance, from the pin
    voltage and the source EMF: Gamma = 2 vin / vsrc - 1."""
    if vsrc == 0:
        raise MeasureError("zero source EMF")
    g = abs(2.0 * vin / vsrc - 1.0)
    if g == 0:
        raise MeasureError("reflection is exactly zero")
    return 20.0 * math.log10(g)


def law_err_db(h: Mapping[State, complex], codes: Iterable[int] = range(2, 16)) -> Tuple[float, State]:
    """Worst gap, over both ranges and the given codes, between a state's gain
    relative to code 15 of its range and the pin table's law 20 log10(k / 15).
    Returns the gap in dB and the state where it is worst."""
    worst = (-1.0, (0, 0))
    for rng in (0, 1):
        if (rng, 15) not in h:
            raise MeasureError(f"state ({rng}, 15) was not measured")
        ref = gain_db(h[(rng, 15)])
        for k in codes:
            if (rng, k) not in h:
                raise MeasureError(f"state ({rng}, {k}) was not measured")
            gap = abs(gain_db(h[(rng, k)]) - ref - 20.0 * math.log10(k / 15.0))
            worst = max(worst, (gap, (rng, k)), key=lambda t: t[0])
    return worst


def worst(values: Mapping[object, float]) -> Tuple[float, object]:
    """The largest absolute value and its key; ties go to the first key in sorted
    order, so the pick does not depend on the order the values came in."""
    if not values:
        raise MeasureError("nothing to pick the worst of")
    best_key = None
    best = -1.0
    for key in sorted(values, key=repr):
        v = values[key]
        if not math.isfinite(v):
            raise MeasureError(f"{key}: value is not finite")
        if abs(v) > best:
            best, best_key = abs(v), key
    return best, best_key


# ----------------------------------------------------------- transient waveforms

def tone(t: np.ndarray, v: np.ndarray, f0: float, t0: float, t1: float) -> complex:
    """Complex amplitude (peak, cosine reference) of the f0 component of v over the
    window [t0, t1], which is cut to a whole number of cycles. The samples must be
    evenly spaced (ngspice 'linearize' before wrdata)."""
    if t1 <= t0:
        raise MeasureError("empty window")
    ncyc = math.floor((t1 - t0) * f0 + 1e-9)
    if ncyc < 2:
        raise MeasureError(f"window {t0:g}..{t1:g} s holds fewer than two cycles")
    t_end = t0 + ncyc / f0
    sel = (t >= t0 - 1e-15) & (t < t_end - 1e-15)
    ts, vs = t[sel], v[sel]
    if ts.size < 8 * ncyc:
        raise MeasureError(f"window {t0:g}..{t1:g} s has {ts.size} samples, too few")
    dt = np.diff(ts)
    if np.max(np.abs(dt - dt.mean())) > 1e-3 * dt.mean():
        raise MeasureError("samples are not evenly spaced")
    return complex(2.0 / ts.size * np.sum(vs * np.exp(-2j * math.pi * f0 * ts)))


def peak_dev(v: np.ndarray) -> float:
    """Largest deviation of v from its mean."""
    if v.size == 0:
        raise MeasureError("empty window")
    return float(np.max(np.abs(v - v.mean())))


def dbm_available(vemf_peak: float, rs: float = 100.0) -> float:
    """Power available from a source of EMF amplitude vemf_peak and resistance rs."""
    return 10.0 * math.log10(vemf_peak ** 2 / (8.0 * rs) / 1e-3)


def vemf_for_dbm(p_dbm: float, rs: float = 100.0) -> float:
    """Peak EMF of a source of resistance rs that makes p_dbm available."""
    return math.sqrt(8.0 * rs * 1e-3 * 10.0 ** (p_dbm / 10.0))


def power_sweep(levels, gains, n_ref: int = 2):
    """Levels and gains of a power sweep as arrays: as many of each, n_ref small-signal
    levels and two more at least, levels rising, all finite."""
    p = np.asarray(levels, dtype=float)
    g = np.asarray(gains, dtype=float)
    if p.size != g.size or p.size < n_ref + 2:
        raise MeasureError("power sweep too short")
    if np.any(np.diff(p) <= 0):
        raise MeasureError("power levels must rise")
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(p))):
        raise MeasureError("level or gain is not finite")
    return p, g


def p1db(p_in_dbm: Sequence[float], gain: Sequence[float], n_ref: int = 2) -> float:
    """Input 1-dB compression point from a power sweep.

    p_in_dbm: input levels, rising. gain: gain in dB at each level. The small-signal
    gain is the mean of the n_ref lowest levels. The 1-dB point is interpolated
    linearly between the last level above and the first below the line 1 dB under
    that gain. Fails if the sweep never compresses by 1 dB, or starts compressed.
    """
    p, g = power_sweep(p_in_dbm, gain, n_ref)
    g0 = float(np.mean(g[:n_ref]))
    if abs(g[0] - g[n_ref - 1]) > 0.1:
        raise MeasureError("the lowest levels are not small-signal (gain moves >0.1 dB)")
    drop = g0 - g
    below = np.flatnonzero(drop >= 1.0)
    if below.size == 0:
        raise MeasureError("the sweep never compresses by 1 dB")
    i = int(below[0])
    if i < n_ref:
        raise MeasureError("compressed at the reference levels")
    d0, d1 = drop[i - 1], drop[i]
    return float(p[i - 1] + (1.0 - d0) * (p[i] - p[i - 1]) / (d1 - d0))


def nf_db(inoise_v_rthz: float, rs: float = 100.0, t0: float = 290.0) -> float:
    """Noise figure from ngspice's input-referred noise density (V/sqrt(Hz)) at a
    source of resistance rs held at t0: NF = 10 log10(vn^2 / (4 k t0 rs))."""
    k = 1.380649e-23
    if not (math.isfinite(inoise_v_rthz) and inoise_v_rthz > 0):
        raise MeasureError("input noise is not a positive number")
    return 10.0 * math.log10(inoise_v_rthz ** 2 / (4.0 * k * t0 * rs))


def fig(name: str, value: float) -> str:
    """One figure line as signoff reads it."""
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
    return f"{name} = {value:.6g}"


# ------------------------------------------------------------------- settling

class NotSettled(MeasureError):
    """A gain that does not come within its tolerance, and stay there, in the record."""


def gain_track(t: np.ndarray, vout: np.ndarray, vin: np.ndarray, f0: float, t0: float,
               t1: float, n_cycles: int = 2) -> Tuple[np.ndarray, np.ndarray]:
    """Gain in dB of vout over vin at f0 in windows of n_cycles whole cycles, one
    cycle apart, from t0 to t1. Returns each window's end time and its gain.

    Both waveforms are first interpolated onto 64 points a cycle, so that every
    window holds the same whole number of points (a window cut from an 8 ps grid
    holds 104 or 105 points of a 2.4 GHz pair of cycles, which moved the gain by
    0.05 dB)."""
    t, vout, vin = (np.asarray(x, dtype=float) for x in (t, vout, vin))
    if not (t.size == vout.size == vin.size) or t.size < 2:
        raise MeasureError("time and waveforms differ in length, or are empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vout)) and np.all(np.isfinite(vin))):
        raise MeasureError("a waveform is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    if np.max(np.diff(t)) > 1.0 / (16.0 * f0):
        raise MeasureError("fewer than 16 samples a cycle")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    if n_cycles < 1:
        raise MeasureError("a window needs at least one cycle")
    k = 64
    n = math.floor((t1 - t0) * f0 + 1e-6) - n_cycles + 1
    if n < 2:
        raise MeasureError(f"{t0:g}..{t1:g} s holds fewer than two windows")
    tg = t0 + np.arange((n + n_cycles - 1) * k) / (k * f0)
    rot = np.exp(-2j * math.pi * f0 * tg)
    w = n_cycles * k

    def windows(v):
        c = np.concatenate(([0.0], np.cumsum(np.interp(tg, t, v) * rot)))
        return (c[w::k][:n] - c[:-w:k][:n]) * 2.0 / w

    hin = windows(vin)
    if np.any(hin == 0):
        raise MeasureError("no input tone in a window")
    ends = t0 + (np.arange(n) + n_cycles) / f0
    return ends, 20.0 * np.log10(np.abs(windows(vout) / hin))


def settle_time(t: np.ndarray, err: np.ndarray, t_change: float, tol: float,
                min_tail: float) -> float:
    """Time from t_change until err comes within +/- tol and stays there to the end of
    the record; that stay must last at least min_tail. t holds each point's time
    (for a window, its end). Raises NotSettled if the record ends outside tol or
    within tol for less than min_tail."""
    t, err = np.asarray(t, dtype=float), np.asarray(err, dtype=float)
    if t.size != err.size or t.size < 2:
        raise MeasureError("times and errors differ in length, or are too few")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(err))):
        raise MeasureError("a time or an error is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    if not tol > 0 or not min_tail > 0:
        raise MeasureError("tolerance and tail must be positive")
    if not t[0] >= t_change:
        raise MeasureError("the record starts before the change")
    out = np.flatnonzero(np.abs(err) > tol)
    if out.size and out[-1] == t.size - 1:
        raise NotSettled(f"still {err[-1]:+.3f} off at the record's end, "
                         f"{(t[-1] - t_change) * 1e9:.1f} ns after the change (tolerance {tol:g})")
    first = 0 if out.size == 0 else out[-1] + 1
    if t[-1] - t[first] < min_tail:
        raise NotSettled(f"within {tol:g} only for the last {(t[-1] - t[first]) * 1e9:.1f} ns "
                         f"of the record, less than {min_tail * 1e9:.1f} ns")
    return float(t[first] - t_change)
