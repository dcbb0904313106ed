"""Device stress: junction bias and device voltages of every kit device over a window."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Dict, Iterable, List, Mapping, Optional, Sequence, Tuple

import numpy as np

from .measure import MeasureError, dbm_available, netlist_net, read_table, vemf_for_dbm

GROUND = "0"

# Quantity kinds: forward and reverse junction bias; gate to source, gate to drain
# and drain to source of a MOSFET (magnitudes, as netlisted: source and drain are
# the netlist's, which an extracted device may swap); the voltage across a MIM.
KINDS = ("jf", "jr", "gs", "gd", "ds", "mim")
KIND_WORDS = {
    "jf": "junction forward bias",
    "jr": "junction reverse bias",
    "gs": "gate to source",
    "gd": "gate to drain",
    "ds": "drain to source",
    "mim": "voltage across the MIM",
}


@dataclass(frozen=True)
class Device:
    """One kit device of the flattened channel: kind 'nmos', 'pmos' or 'mim'; nodes
    (d, g, s, b) for a MOSFET, (c1, c2) for a MIM, as ngspice names them."""
    name: str
    kind: str
    nodes: Tuple[str, ...]


@dataclass(frozen=True)
class Quantity:
    """V(pos) - V(neg) (or its magnitude) of one device, with its two limits."""
    device: str
    kind: str
    what: str
    pos: str
    neg: str
    magnitude: bool
    op_limit: float
    abs_limit: float


# ----------------------------------------------------------------- the netlist

def _logical_lines(text: str) -> List[str]:
    """Lines with continuations joined, comments and blank lines dropped."""
    out: List[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MeasureError(f"continuation with no line before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text: str) -> Dict[str, Tuple[List[str], List[List[str]]]]:
    """Every .subckt of a netlist: name -> (ports, element lines split in fields),
    lower case. Fails on a .subckt with no .ends, a nested .subckt, or a repeated name."""
    subs: Dict[str, Tuple[List[str], List[List[str]]]] = {}
    cur: Optional[str] = None
    for line in _logical_lines(text.lower()):
        f = line.split()
        if f[0] == ".subckt":
            if cur is not None:
                raise MeasureError(f".subckt {f[1]} inside .subckt {cur}")
            if len(f) < 2:
                raise MeasureError(".subckt with no name")
            cur = f[1]
            if cur in subs:
                raise MeasureError(f".subckt {cur} defined twice")
            subs[cur] = ([p for p in f[2:] if "=" not in p], [])
        elif f[0] == ".ends":
            if cur is None:
                raise MeasureError(".ends with no .subckt")
            cur = None
        elif cur is not None and not f[0].startswith("."):
            subs[cur][1].append(f)
    if cur is not None:
        raise MeasureError(f".subckt {cur} has no .ends")
    return subs


def _instance(fields: List[str]) -> Tuple[List[str], str]:
    """Nodes and subcircuit name of an X line (parameters, k=v, follow the name)."""
    body = [x for x in fields[1:] if "=" not in x]
    # a parameter written 'k = v' leaves stray '=' free tokens: not in these netlists
    if any(x == "=" for x in fields):
        raise MeasureError(f"{fields[0]}: parameter written with spaces around '='")
    if len(body) < 2:
        raise MeasureError(f"{fields[0]}: no nodes or no subcircuit name")
    return body[:-1], body[-1]


def device_kind(model: str) -> Optional[str]:
    """'nmos', 'pmos' or 'mim' for the kit devices of this design; None for a kit
    resistor, which has no junction or oxide to rate here; '?' for a name that is not
    the kit's. Fails on any other kit device, which this measurement would miss."""
    if not model.startswith("sky130_fd_pr__"):
        return "?"
    base = model[len("sky130_fd_pr__"):]
    if base == "nfet_01v8":
        return "nmos"
    if base == "pfet_01v8":
        return "pmos"
    if base.startswith("cap_mim_m3_"):
        return "mim"
    if base.startswith("res_"):
        return None
    raise MeasureError(f"kit device {model} has no stress rule")


def flatten(subckts: Mapping[str, Tuple[List[str], List[List[str]]]], top: str,
            conn: Sequence[str], path: str) -> List[Device]:
    """The kit devices under an instance `path` of subcircuit `top` whose ports meet
    the nets `conn`. Inner nets are named path.net as ngspice names them. Fails on an
    unknown subcircuit, a port count that differs, or an element that may hold a
    junction this measurement does not know (M, D, Q, J)."""
    if top not in subckts:
        raise MeasureError(f"subcircuit {top} is not in the netlist")
    ports, elements = subckts[top]
    if len(ports) != len(conn):
        raise MeasureError(f"{path}: {len(conn)} nets for {top}'s {len(ports)} ports")
    net = dict(zip(ports, conn))

    def name(n: str) -> str:
        if n in net:
            return net[n]
        if n in (GROUND, "gnd"):
            return GROUND
        return f"{path}.{n}"

    out: List[Device] = []
    for f in elements:
        letter = f[0][0]
        if letter in "rclvikefghb":
            continue
        if letter != "x":
            raise MeasureError(f"{path}.{f[0]}: element kind '{letter}' is not read")
        nodes, ref = _instance(f)
        inst = f"{path}.{f[0]}"
        if ref in subckts:
            out += flatten(subckts, ref, [name(n) for n in nodes], inst)
            continue
        kind = device_kind(ref)
        if kind == "?":
            raise MeasureError(f"{inst}: subcircuit {ref} is not in the netlist")
        if kind is None:
            continue
        want = 2 if kind == "mim" else 4
        if len(nodes) != want:
            raise MeasureError(f"{inst}: {len(nodes)} nodes on {ref}, expected {want}")
        out.append(Device(inst, kind, tuple(name(n) for n in nodes)))
    return out


def channel_devices(netlist: str, top_level: str, fixture: str, inst: str = "xdut") -> List[Device]:
    """The kit devices of the channel as the benches' fixture places it: the blocks'
    netlist (signoff's, with the drawn core as extracted), the top level and the
    fixture's instance line `inst`."""
    subs = parse_subckts(netlist + "\n" + top_level)
    line = [f for f in (l.split() for l in _logical_lines(fixture.lower())) if f[0] == inst]
    if len(line) != 1:
        raise MeasureError(f"{len(line)} instances named {inst} in the fixture")
    nodes, ref = _instance(line[0])
    devs = flatten(subs, ref, [GROUND if n in (GROUND, "gnd") else n for n in nodes], inst)
    if not devs:
        raise MeasureError("no kit device in the channel")
    return devs


# ------------------------------------------------------------- the ratings

# A value counts as over its limit when it exceeds it by more than this: the peaks'
# resolution (the simulator's own time points at reltol 1e-3). A device held at a
# supply equal to its limit then does not read over from numerical noise.
RESOLUTION = 1e-3


@dataclass(frozen=True)
class Ratings:
    """Limits per kind, operating and absolute. mos_v: |gs|, |gd|, |ds| of nfet_01v8
    and pfet_01v8; jf: forward bias of a junction, jr: its reverse bias, each by
    junction type ('n+/p' an nfet's source or drain, 'p+/n' a pfet's, 'well' the
    wells' own junctions); mim: across a MIM. An operating limit of math.inf means the
    kind limits the absolute maximum only."""
    mos_v: float
    mos_v_abs: float
    jf: float
    jf_abs: Mapping[str, float]
    jr_abs: Mapping[str, float]
    mim: float
    mim_abs: float


def is_substrate(net: str) -> bool:
    """Ground, or a vss net of a block (the substrate under the channel's nfets)."""
    return net == GROUND or netlist_net(net.split(".")[-1]).startswith("vss")


def quantities(devices: Iterable[Device], r: Ratings, vdd: str = "vdd") -> List[Quantity]:
    """Every rated quantity of every device. An nfet whose body is a vss net sits in the
    substrate; any other nfet body is an isolated p-well in a deep n-well held at vdd,
    whose junctions (p-well to deep n-well, deep n-well to substrate) count too. A
    pfet's n-well meets the substrate (ground)."""
    qs: List[Quantity] = []
    inf = math.inf

    def add(dev, kind, what, pos, neg, jt=None, mag=False):
        if kind == "jf":
            op, ab = r.jf, r.jf_abs[jt]
        elif kind == "jr":
            op, ab = inf, r.jr_abs[jt]
        elif kind == "mim":
            op, ab = r.mim, r.mim_abs
        else:
            op, ab = r.mos_v, r.mos_v_abs
        qs.append(Quantity(dev.name, kind, what, pos, neg, mag, op, ab))

    def junction(dev, anode, cathode, what, jt):
        add(dev, "jf", what, anode, cathode, jt)
        add(dev, "jr", what, cathode, anode, jt)

    for d in devices:
        if d.kind == "mim":
            add(d, "mim", "across", d.nodes[0], d.nodes[1], mag=True)
            continue
        dr, g, s, b = d.nodes
        add(d, "gs", "gate to source", g, s, mag=True)
        add(d, "gd", "gate to drain", g, dr, mag=True)
        add(d, "ds", "drain to source", dr, s, mag=True)
        if d.kind == "nmos":
            for term, t in (("source", s), ("drain", dr)):
                if t != b:
                    junction(d, b, t, f"{term} junction", "n+/p")
            if not is_substrate(b):
                junction(d, b, vdd, "isolated p-well to deep n-well", "well")
                junction(d, GROUND, vdd, "deep n-well to substrate", "well")
        else:
            for term, t in (("source", s), ("drain", dr)):
                if t != b:
                    junction(d, t, b, f"{term} junction", "p+/n")
            if b != GROUND:
                junction(d, GROUND, b, "n-well to substrate", "well")
    if not qs:
        raise MeasureError("no quantity to rate")
    return qs


def probe_nodes(qs: Iterable[Quantity]) -> List[str]:
    """The nodes whose voltages the quantities need, ground left out, sorted."""
    return sorted({n for q in qs for n in (q.pos, q.neg)} - {GROUND})


# --------------------------------------------------------------- the waveforms

def peak_values(qs: Sequence[Quantity], nodes: Sequence[str], v: np.ndarray,
                sel: np.ndarray) -> np.ndarray:
    """Largest value of each quantity over the samples sel of v (one row a node, in
    the order of nodes). Fails on an empty window or a node with no waveform."""
    idx = {n: i for i, n in enumerate(nodes)}
    if v.ndim != 2 or v.shape[0] != len(nodes):
        raise MeasureError(f"{v.shape[0] if v.ndim == 2 else '?'} waveforms for {len(nodes)} nodes")
    w = v[:, sel]
    if w.shape[1] < 2:
        raise MeasureError("fewer than two samples in the window")
    zero = np.zeros(w.shape[1])

    def row(n):
        if n == GROUND:
            return zero
        if n not in idx:
            raise MeasureError(f"no waveform of node {n}")
        return w[idx[n]]

    out = np.empty(len(qs))
    for i, q in enumerate(qs):
        d = row(q.pos) - row(q.neg)
        out[i] = np.max(np.abs(d)) if q.magnitude else np.max(d)
    if not np.all(np.isfinite(out)):
        raise MeasureError("a peak is not finite")
    return out


def worst_of_kind(qs: Sequence[Quantity], values: Sequence[float]) -> Dict[str, Tuple[float, int]]:
    """For each kind, the largest value and the index of its quantity; ties go to the
    quantity whose device and wording sort first, so the pick does not depend on the
    order the quantities came in."""
    if len(qs) != len(values) or not qs:
        raise MeasureError("quantities and values differ in number, or are none")
    best: Dict[str, Tuple[float, int]] = {}
    for i, (q, val) in enumerate(zip(qs, values)):
        if not math.isfinite(val):
            raise MeasureError(f"{q.device} {q.what}: value is not finite")
        cur = best.get(q.kind)
        if cur is None or val > cur[0] or (val == cur[0] and (q.device, q.what) <
                                           (qs[cur[1]].device, qs[cur[1]].what)):
            best[q.kind] = (float(val), i)
    return best


# ------------------------------------------------------------ crossing a limit

def first_crossing(levels_dbm: Sequence[float], values: Sequence[float], limit: float) -> float:
    """The available power at which values first rise above limit, interpolated
    linearly in source amplitude between the last level at or under the limit and the
    first over it. Returns +inf if no level is over it. Fails if the levels do not rise,
    if the numbers differ, or if the lowest level is already over the limit (the
    crossing lies below the staircase)."""
    p = np.asarray(levels_dbm, dtype=float)
    q = np.asarray(values, dtype=float)
    if p.size != q.size or p.size < 2:
        raise MeasureError("levels and values differ in number, or are fewer than two")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(q))) or not math.isfinite(limit):
        raise MeasureError("a level, value or limit is not finite")
    if np.any(np.diff(p) <= 0):
        raise MeasureError("levels must rise")
    over = np.flatnonzero(q > limit)
    if over.size == 0:
        return math.inf
    i = int(over[0])
    if i == 0:
        raise MeasureError(f"over the limit {limit:g} at the lowest level, {p[0]:g} dBm")
    a0, a1 = vemf_for_dbm(p[i - 1]), vemf_for_dbm(p[i])
    a = a0 + (limit - q[i - 1]) * (a1 - a0) / (q[i] - q[i - 1])
    return dbm_available(a)


def value_at(levels_dbm: Sequence[float], values: Sequence[float], p_dbm: float) -> float:
    """values interpolated linearly in source amplitude at p_dbm, which must lie within
    the levels."""
    p = np.asarray(levels_dbm, dtype=float)
    q = np.asarray(values, dtype=float)
    if p.size != q.size or p.size < 2 or np.any(np.diff(p) <= 0):
        raise MeasureError("levels must rise, one value each, at least two")
    if not (p[0] - 1e-9 <= p_dbm <= p[-1] + 1e-9):
        raise MeasureError(f"{p_dbm:g} dBm lies outside the levels {p[0]:g}..{p[-1]:g} dBm")
    a = np.array([vemf_for_dbm(x) for x in p])
    return float(np.interp(vemf_for_dbm(p_dbm), a, q))


def over_at_rest(rest: Sequence[float], qs: Sequence[Quantity], which: str) -> set:
    """Indices of the quantities already over their limit (by more than RESOLUTION) with
    no input: rest holds each quantity's peak before the tone starts."""
    if which not in ("op", "abs"):
        raise MeasureError(f"no limit '{which}'")
    if len(rest) != len(qs):
        raise MeasureError("one value a quantity")
    return {j for j, q in enumerate(qs)
            if rest[j] > (q.op_limit if which == "op" else q.abs_limit) + RESOLUTION}


def limit_crossings(levels_dbm: Sequence[float], table: np.ndarray, qs: Sequence[Quantity],
                    which: str, skip: Iterable[int] = ()) -> List[Tuple[float, int]]:
    """Crossing level of every quantity over its operating ('op') or absolute ('abs')
    limit (by more than RESOLUTION), lowest first: (dBm, quantity index); quantities
    never over, and those in skip, are left out. table holds one row a level, one
    column a quantity."""
    if which not in ("op", "abs"):
        raise MeasureError(f"no limit '{which}'")
    t = np.asarray(table, dtype=float)
    if t.ndim != 2 or t.shape != (len(levels_dbm), len(qs)):
        raise MeasureError("table is not one row a level and one column a quantity")
    out = []
    skip = set(skip)
    for j, q in enumerate(qs):
        lim = q.op_limit if which == "op" else q.abs_limit
        if math.isinf(lim) or j in skip:
            continue
        c = first_crossing(levels_dbm, t[:, j], lim + RESOLUTION)
        if math.isfinite(c):
            out.append((c, j))
    out.sort(key=lambda x: (x[0], qs[x[1]].device, qs[x[1]].what))
    return out


def level_peaks(qs: Sequence[Quantity], nodes: Sequence[str], t: np.ndarray, v: np.ndarray,
                windows: Sequence[Tuple[float, float]]) -> np.ndarray:
    """peak_values over each window [t0, t1] of the record: one row a window. Fails on
    a window outside the record or time that does not rise."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time is missing, too short or does not rise")
    rows = []
    for t0, t1 in windows:
        if not (t[0] - 1e-15 <= t0 < t1 <= t[-1] + 1e-15):
            raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
        rows.append(peak_values(qs, nodes, v, (t >= t0) & (t <= t1)))
    return np.array(rows)


def read_waveforms(path: str, nodes: Sequence[str], min_rows: int) -> Tuple[np.ndarray, np.ndarray]:
    """Time and one row a node from ngspice's wrdata with wr_singlescale set (one time
    column, then a column a node, in the order of nodes)."""
    d = read_table(path, len(nodes) + 1, min_rows)
    return d[:, 0], d[:, 1:].T
