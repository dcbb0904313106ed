"""GIBAT datasheet from a finished sign-off run."""
from __future__ import annotations

import argparse
import csv
import datetime
import hashlib
import importlib.util
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from typing import Dict, List, Optional, Sequence, Tuple

import numpy as np

from . import measure as m
from . import wake as wk

F0 = 2.4e9
BAND = (2.2e9, 2.6e9)
TYPICAL = "tt"
CHANNEL, CORE = "gibat", "gibat_vga"
LAYOUT_PNG = "gibat_vga_layout.png"
STATES = [(r, k) for r in (1, 0) for k in range(15, -1, -1)]
HERE = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class DatasheetError(m.MeasureError):
    """An input of the datasheet is missing, garbled or disagrees with another."""


# short names of the rows; the limits files' 'about' holds the full words
LABELS = {
    "gain_max": "maximum gain, high range",
    "span": "span",
    "step": "largest step",
    "phase_rms": "RMS phase error, from the pins",
    "ip1db": "input 1-dB compression",
    "nf": "noise figure",
    "idd": "supply current",
    "function_typical": "function, all 32 states",
    "function": "function, 8 states",
    "stability": "stability, rest-window peak",
    "startup": "start-up",
    "bias_overshoot": "bias loop overshoot",
    "model": "model agreement",
    "gain_law": "gain law, codes 2..15",
    "bias_loop_pm": "vbn loop phase margin",
    "flat_loop_pm": "flat branch loop phase margin",
    "flat_loop_gm": "flat branch loop gain margin",
    "phase_rms_src": "RMS phase error, from the source EMF",
    "core_phase_rms": "core phase RMS, codes 2..15",
    "model_band": "model agreement at 2.2 and 2.6 GHz",
    "model_ip1db": "model IP1dB gap, (1, 15), (1, 8), (1, 1), (0, 15)",
    "model_iip3": "model IIP3 gap, (1, 15)",
    "model_gain_maxin": "model gain gap at the largest operating input",
    "unit_current": "unit current against the replica",
    "gain_max_rc": "maximum gain, high range, core with resistance",
    "nf_rc": "noise figure, core with resistance",
    "model_code": "model agreement at band code 3",
    "band_gain_min": "least gain over 2.2 to 2.6 GHz, best band code",
    "band_gain_min_stretch": "least gain over the band, goal",
    "band_phase_rms": "RMS phase error at each chosen band code",
    "stability_band": "stability at the band codes, rest-window peak",
    "idd_off_typical": "supply current, enable low",
    "idd_off": "supply current, enable low, every corner",
    "wake_up": "wake-up, enable edge to gain and current settled",
    "wake_overshoot": "bias loop overshoot on wake-up",
    "sleep_entry": "power-down entry",
}

DESIGN = """\
GIBAT is the variable-gain block of one receive channel of a 2.4 GHz phased-array
radar chip, on SKY130 at transistor level. It spans more than 20 dB of gain in two
overlapping ranges while its insertion phase stays still, since a gain state that
moves phase skews the array's beam.

One gain stage does the work: a pseudo-differential transconductor split into 15
equal units a side, whose constant currents are steered unit by unit between an LC
load and the supply. Its bias, input impedance and load are the same in every state,
so the phase holds while the gain moves. A one-bit bridged-T attenuator in front
gives the second range, with a lead MIM that holds its phase to the bypass state's.
A source follower drives the mixer, and a constant-gm bias with a replica loop and a
start-up device sets every level. A three-bit bank of switched MIMs on the tank
recentres it for the frequency in use and for the passive corner, and an enable pin
powers the channel down between radar frames.
"""

DIAGRAM = """\
```
 inp ─┐ ┌──────────┐ ap ┌──────────────────┐ op ┌──────────┐ op ┌────────┐ outp
      ├─┤ gibat_att├────┤ gibat_vga        ├────┤ gibat_out├────┤gibat_sf├──── 200 ohm
 inn ─┘ │ bridged-T├────┤ 15 gm units a    ├────┤ LC load  ├────┤ source ├──── || 150 fF
        │ + 100 ohm│ an │ side, cascode    │ on │ 4 nH Q=8,├────┤follower│ outn (mixer)
        └────┬─────┘    │ steering, 4 bits │    │ band bank│    └───┬────┘
        rng  │ vatt     └──┬─────────┬─────┘    └──┬───────┘        │ vbsf, en
             │       g3..g0 pins     │ vbn, vlo    │ b2..b0 pins,   │
             │                       │             │ vpl            │
             └───────────────────────┴──────┬──────┴────────────────┘
                                      ┌─────┴──────┐
                                 en ──┤ gibat_bias │ constant-gm core, replica loop,
                                      └────────────┘ flat follower branch, start-up
```
"""

PINS = """\
| pin | what |
|---|---|
| `inp inn` | RF input, 100 ohm differential, AC-coupled (DC at vatt through the termination) |
| `outp outn` | RF output to the mixer (200 ohm in parallel with 150 fF differential), DC about vdd - 0.8 V |
| `rng` | 1 = high range (attenuator bypassed), 0 = low range |
| `g3..g0` | gain code k = 0..15, gain about k/15; a state is (rng, k), maximum gain (1, 15) |
| `b2..b0` | band code 0..7 on the tank; a set bit adds capacitance (7 tunes lowest); code 4 centres 2.4 GHz at tt, and every row is judged at it |
| `en` | enable, active high; low stops every bias current (power-down) |
| `vdd vss` | supply and ground |
"""


# ------------------------------------------------------------------ small readers

def need_file(path: str) -> str:
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    return path


def read_text(path: str) -> str:
    with open(need_file(path), "r", encoding="utf-8") as handle:
        text = handle.read()
    if not text.strip():
        raise DatasheetError(f"{path}: empty")
    return text


def number(text: str, where: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(v):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return v


FIG_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_figures(path: str) -> Tuple[Dict[str, float], List[str]]:
    """The 'name = number' lines of a bench's printed output, and its comment lines.
    Any other line is an error."""
    figs: Dict[str, float] = {}
    comments: List[str] = []
    for n, line in enumerate(read_text(path).splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        hit = FIG_LINE.match(line)
        if not hit:
            raise DatasheetError(f"{path}:{n}: not a figure line: {line!r}")
        if hit.group(1) in figs:
            raise DatasheetError(f"{path}:{n}: {hit.group(1)} printed twice")
        figs[hit.group(1)] = number(hit.group(2), f"{path}:{n}")
    if not figs:
        raise DatasheetError(f"{path}: no figures")
    return figs, comments


def need(figs: Dict[str, float], name: str, path: str) -> float:
    if name not in figs:
        raise DatasheetError(f"{path}: no figure {name}")
    return figs[name]


def fmt(v: float) -> str:
    """A figure as a datasheet prints it: three or four significant digits."""
    if not math.isfinite(v):
        raise DatasheetError(f"figure {v} is not finite")
    a = abs(v)
    if a >= 100:
        return f"{v:.1f}"
    if a >= 0.1 or a == 0:
        return f"{v:.2f}"
    return f"{v:.2g}"


def md_table(head: Sequence[str], rows: Sequence[Sequence[str]]) -> str:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------ configuration

def load_toml(path: str) -> dict:
    try:
        with open(need_file(path), "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None


class Config:
    """One sign-off configuration: its corners, rows, benches and drawn cells."""

    def __init__(self, root: str, name: str):
        self.name = name
        path = os.path.join(root, "signoff", f"{name}.toml")
        top = load_toml(path)
        inc = top.get("include", [])
        inc = [inc] if isinstance(inc, str) else inc
        parts = [(load_toml(os.path.join(root, p)), True) for p in inc] + [(top, False)]
        self.kind = next((d["kind"] for d, _ in parts if "kind" in d), None)
        self.corners: List[dict] = [c for d, _ in parts for c in d.get("corner", [])]
        self.specs: List[dict] = []
        for d, locked in parts:
            for s in d.get("spec", []):
                if "name" not in s or "figure" not in s:
                    raise DatasheetError(f"{path}: a [[spec]] without name or figure")
                self.specs.append(dict(s, locked=locked))
        self.benches = {b["name"]: b for d, _ in parts for b in d.get("bench", [])}
        lib = top.get("library", {})
        self.cells: List[str] = list(lib.get("cells", []))
        self.drawn = {c["name"] for c in top.get("cell", []) if c.get("layout")}
        if lib.get("layout") and self.kind == "analog":
            self.drawn |= set(self.cells)
        if not self.corners or not self.specs:
            raise DatasheetError(f"{path}: no corners or no [[spec]] rows")
        if TYPICAL not in self.corner_names():
            raise DatasheetError(f"{path}: no corner {TYPICAL}")

    def corner_names(self) -> List[str]:
        return [c["name"] for c in self.corners]

    def bench_cells(self, bench: str) -> List[str]:
        b = self.benches.get(bench)
        if b is None:
            raise DatasheetError(f"signoff/{self.name}.toml: no bench {bench}")
        cells = b.get("cell", self.cells) if "command" in b else self.cells
        return [cells] if isinstance(cells, str) else list(cells)

    def source(self, spec: dict) -> str:
        """Schematic, extracted core or model: what the row's figure comes from."""
        bench = spec["figure"].split(".")[0]
        cells = self.bench_cells(bench)
        drawn = [c for c in cells if c in self.drawn]
        if bench.startswith("model"):
            return "model against the " + ("extracted channel" if drawn else "schematic channel")
        if self.kind == "analog":
            return "extracted core alone" if drawn else "schematic core alone"
        if drawn:
            return "extracted core"
        if set(cells) != set(self.cells):
            return "schematic (" + ", ".join(cells) + " alone)"
        return "schematic"


def limit_text(spec: dict) -> str:
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    if not parts:
        raise DatasheetError(f"row {spec['name']}: neither min nor max")
    return " and ".join(parts)


def holds(spec: dict, v: float) -> bool:
    return ("min" not in spec or v >= spec["min"]) and ("max" not in spec or v <= spec["max"])


def margin(spec: dict, v: float) -> float:
    """How far v lies inside the limit (negative outside)."""
    room = []
    if "min" in spec:
        room.append(v - spec["min"])
    if "max" in spec:
        room.append(spec["max"] - v)
    return min(room)


# ------------------------------------------------------------------ values.csv

Value = Tuple[str, float, str, str]     # where, value, unit, netlist


def read_values(path: str) -> Dict[str, List[Value]]:
    """values.csv of a sign-off run: row, where, value, unit, netlist."""
    text = read_text(path)
    if not text.endswith("\n"):
        raise DatasheetError(f"{path}: last line is cut off (no newline)")
    reader = csv.reader(text.splitlines())
    head = next(reader)
    if head != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {head}, expected row,where,value,unit,netlist")
    rows: Dict[str, List[Value]] = {}
    for n, rec in enumerate(reader, 2):
        if not rec:
            continue
        if len(rec) != 5:
            raise DatasheetError(f"{path}:{n}: {len(rec)} fields, expected 5")
        row, where, value, unit, netlist = rec
        v = number(value, f"{path}:{n}")
        if any(w == where for w, *_ in rows.get(row, [])):
            raise DatasheetError(f"{path}:{n}: {row} at {where} given twice")
        rows.setdefault(row, []).append((where, v, unit, netlist))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def summarise(cfg: Config, values: Dict[str, List[Value]], no_model: bool) -> List[List[str]]:
    """The results table of one configuration: a line for each figure, with its
    stretch and mismatch rows folded in."""
    known = {s["name"] for s in cfg.specs}
    extra = sorted(set(values) - known)
    if extra:
        raise DatasheetError(f"{cfg.name}: values.csv rows with no [[spec]]: {', '.join(extra)}")
    groups: Dict[str, Dict[str, dict]] = {}
    order: List[str] = []
    for s in cfg.specs:
        kind = "stretch" if s.get("stretch") else "samples" if s.get("samples") else "main"
        # a row held at fewer corners (a tighter limit at tt) is a line of its own
        key = s["figure"] + ("@" + ",".join(s["corners"]) if s.get("corners") else "")
        g = groups.setdefault(key, {})
        if not g:
            order.append(key)
        if kind in g:
            raise DatasheetError(f"{cfg.name}: two {kind} rows for {key}")
        g[kind] = s
    out = []
    corners = cfg.corner_names()
    for figure in order:
        g = groups[figure]
        main = g.get("main") or g.get("samples")
        if main is None:
            raise DatasheetError(f"{cfg.name}: stretch row {g['stretch']['name']} has no binding row")
        if any("statistic" in x for x in g.values()):
            raise DatasheetError(f"{cfg.name}: {figure}: a mismatch statistic is not read here")
        names = ", ".join(f"`{g[k]['name']}`" for k in ("main", "stretch", "samples") if k in g)
        label = LABELS.get(main["name"], main["name"])
        unit = main.get("unit", "")
        if unit:
            label += f" ({unit})"
        if not main["locked"]:
            label += ", project row"
        lim = limit_text(main)
        if "stretch" in g:
            st = g["stretch"]
            lim += f" (stretch {st['max'] if 'max' in st else st['min']:g})"
        if main.get("corners"):
            lim += " at " + ", ".join(main["corners"])
        if main["name"] == "model" and no_model and main["name"] in values:
            raise DatasheetError(f"{cfg.name}: --no-model, but values.csv has the row model")
        if main["name"] not in values:
            if main["name"] == "model" and no_model:
                out.append([label, lim, "not run", "not run", "", "model bench not run",
                            "not run", names])
                continue
            raise DatasheetError(f"{cfg.name}: row {main['name']} is not in values.csv")
        ok, stretch = True, ""
        typ = worst = mism = ""
        if "main" in g:
            rows = values[main["name"]]
            want = main.get("corners") or corners
            got = {w: v for w, v, *_ in rows}
            missing = [c for c in want if c not in got]
            if missing or set(got) - set(want):
                raise DatasheetError(f"{cfg.name}: row {main['name']} has corners {sorted(got)}, "
                                     f"expected {want}")
            typ = fmt(got[TYPICAL]) if TYPICAL in got else ""
            if len(want) == 1:
                worst = f"({want[0]} only)"
            else:
                w = min(want, key=lambda c: (margin(main, got[c]), want.index(c)))
                worst = f"{fmt(got[w])} ({w})"
            ok = all(holds(main, v) for v in got.values())
            if "stretch" in g:
                if g["stretch"]["name"] not in values:
                    raise DatasheetError(f"{cfg.name}: row {g['stretch']['name']} is not in values.csv")
                met = all(holds(g["stretch"], v) for _, v, *_ in values[g["stretch"]["name"]])
                stretch = "; stretch " + ("met" if met else "missed")
        if "samples" in g:
            sm = g["samples"]
            if sm["name"] not in values:
                raise DatasheetError(f"{cfg.name}: row {sm['name']} is not in values.csv")
            vals = []
            for where, v, *_ in values[sm["name"]]:
                if not SAMPLE.match(where):
                    raise DatasheetError(f"{cfg.name}: row {sm['name']}: '{where}' is not a sample")
                vals.append(v)
            if len(vals) != sm["samples"]:
                raise DatasheetError(f"{cfg.name}: row {sm['name']} has {len(vals)} samples, "
                                     f"expected {sm['samples']}")
            w = min(vals, key=lambda v: margin(sm, v))
            mism = (f"{fmt(w)} (worst of {len(vals)}; mean {fmt(float(np.mean(vals)))}, "
                    f"sigma {fmt(float(np.std(vals, ddof=1)))})")
            ok = ok and all(holds(sm, v) for v in vals)
        out.append([label, lim, typ, worst, mism, cfg.source(main),
                    ("met" if ok else "missed") + stretch, names])
    return out


# ----------------------------------------------------------------- ac state files

def read_states(folder: str) -> Tuple[np.ndarray, Dict, Dict]:
    """Frequencies and, for each of the 32 states, the ratio from the pins and from
    the source EMF over the whole sweep."""
    h, hs, f0 = {}, {}, None
    for rng, k in STATES:
        path = os.path.join(folder, f"ac_r{rng}_k{k}.txt")
        f, (vout, vin, vsrc, _) = m.read_ac_vectors(need_file(path), 4)
        if f0 is None:
            f0 = f
        elif f.shape != f0.shape or not np.allclose(f, f0):
            raise DatasheetError(f"{path}: frequencies differ from the other states'")
        h[(rng, k)] = m.ratio(vout, vin)
        hs[(rng, k)] = m.ratio(vout, vsrc)
    m.at_frequency(f0, h[m.MAX_STATE], F0)
    return f0, h, hs


def at(f: np.ndarray, curves: Dict, f0: float = F0) -> Dict:
    return {s: m.at_frequency(f, v, f0) for s, v in curves.items()}


def state_table(h: Dict[Tuple[int, int], complex], hs: Dict[Tuple[int, int], complex]) -> str:
    ref, refs = h[m.MAX_STATE], hs[m.MAX_STATE]
    order = m.sorted_gains(h)
    rows = []
    for i, (g, s) in enumerate(order):
        step = fmt(g - order[i + 1][0]) if i + 1 < len(order) else ""
        off = s[1] == 0
        rows.append([str(i + 1), f"({s[0]}, {s[1]})", f"{g:.2f}", step,
                     f"{m.phase_deg(h[s]):.2f}",
                     "off" if off else f"{m.phase_diff_deg(h[s], ref):+.2f}",
                     f"{m.gain_db(hs[s]):.2f}",
                     "off" if off else f"{m.phase_diff_deg(hs[s], refs):+.2f}"])
    return md_table(["#", "state (rng, k)", "gain (dB)", "step to next (dB)", "phase (deg)",
                     "phase error (deg)", "gain from EMF (dB)", "phase error from EMF (deg)"], rows)


def overlap(h: Dict[Tuple[int, int], complex]) -> Tuple[float, float, List[Tuple]]:
    """The gain interval that both ranges cover (codes 1..15), and for every state in
    it the nearest-gain state of the other range with the gap."""
    g = {s: m.gain_db(v) for s, v in h.items() if s[1] > 0}
    if len(g) != 30:
        raise DatasheetError("overlap: not all 30 non-zero states")
    hi = [v for s, v in g.items() if s[0] == 1]
    lo = [v for s, v in g.items() if s[0] == 0]
    bottom, top = max(min(hi), min(lo)), min(max(hi), max(lo))
    pairs = []
    if bottom <= top:
        for s in sorted(g, key=lambda s: (-s[0], -s[1])):
            if bottom - 1e-9 <= g[s] <= top + 1e-9:
                other = min((t for t in g if t[0] != s[0]), key=lambda t: (abs(g[t] - g[s]), t))
                pairs.append((s, g[s], other, g[other], g[s] - g[other]))
    return bottom, top, pairs


def overlap_md(h: Dict[Tuple[int, int], complex]) -> str:
    bottom, top, pairs = overlap(h)
    if not pairs:
        return "The two ranges do not overlap (codes 1 to 15).\n"
    codes = {r: [s[1] for s, *_ in pairs if s[0] == r] for r in (1, 0)}
    close = [p for p in pairs if abs(p[4]) <= 0.5]
    text = (f"Over codes 1 to 15 both ranges cover {bottom:.2f} to {top:.2f} dB: high-range "
            f"codes {min(codes[1])} to {max(codes[1])} and low-range codes {min(codes[0])} to "
            f"{max(codes[0])}. The range step at code 15 is "
            f"{m.gain_db(h[(1, 15)]) - m.gain_db(h[(0, 15)]):.2f} dB. "
            f"{len(close)} of these {len(pairs)} states have a state of the other range "
            f"within 0.5 dB; the closest pair is {abs(min(pairs, key=lambda p: abs(p[4]))[4]):.3f} dB "
            f"apart.\n\n")
    rows = [[f"({s[0]}, {s[1]})", f"{gs:.2f}", f"({o[0]}, {o[1]})", f"{go:.2f}", f"{d:+.3f}"]
            for s, gs, o, go, d in pairs]
    return text + md_table(["state", "gain (dB)", "nearest state of the other range",
                            "its gain (dB)", "gap (dB)"], rows)


# ---------------------------------------------------------------- bench logs

P1DB_SWEEP = re.compile(r"^(high|low) range, fine sweep: (.*)$")
P1DB_POINT = re.compile(r"^(-?\d+(?:\.\d+)?) dBm (-?\d+(?:\.\d+)?) dB$")


def p1db_sweeps(path: str) -> Dict[str, Tuple[np.ndarray, np.ndarray]]:
    """The fine sweeps that bench p1db prints: available power and gain from the
    source EMF, for both ranges."""
    _, comments = read_figures(path)
    out = {}
    for c in comments:
        hit = P1DB_SWEEP.match(c)
        if not hit:
            continue
        pts = []
        for item in hit.group(2).split(", "):
            p = P1DB_POINT.match(item.strip())
            if not p:
                raise DatasheetError(f"{path}: garbled sweep point {item!r}")
            pts.append((float(p.group(1)), float(p.group(2))))
        if len(pts) < 4:
            raise DatasheetError(f"{path}: {hit.group(1)} range sweep has {len(pts)} points")
        out[hit.group(1)] = (np.array([p for p, _ in pts]), np.array([g for _, g in pts]))
    for tag in ("high", "low"):
        if tag not in out:
            raise DatasheetError(f"{path}: no {tag} range fine sweep")
    return out


SETTLE = re.compile(r"settling allowed: (\d+(?:\.\d+)?) ns after a code change, "
                    r"(\d+(?:\.\d+)?) ns after a range change; gain window (\d+(?:\.\d+)?) ns$")


def settling(path: str) -> Tuple[float, float, float, float]:
    figs, comments = read_figures(path)
    hits = [SETTLE.search(c) for c in comments]
    hits = [x for x in hits if x]
    if len(hits) != 1:
        raise DatasheetError(f"{path}: {len(hits)} settling lines, expected 1")
    return (float(hits[0].group(1)), float(hits[0].group(2)), float(hits[0].group(3)),
            need(figs, "gain_err_db", path))


def read_band(path: str) -> Tuple[List[float], Dict[int, List[float]], Dict[float, Tuple[int, float, float]]]:
    """Bench trim's comment lines: the band's frequencies (Hz), each code's gain of (1, 15)
    there (dB), and each frequency's pick (code, gain dB, phase RMS deg)."""
    text = read_text(path)
    freqs, codes, picks = None, {}, {}
    for ln in text.splitlines():
        w = ln.split()
        try:
            if ln.startswith("# band gain of state") and "columns f_ghz" in ln:
                freqs = [float(x) * 1e9 for x in ln.split("columns f_ghz", 1)[1].split()]
            elif len(w) > 2 and w[1] == "band_code":
                codes[int(w[2])] = [float(x) for x in w[3:]]
            elif len(w) == 6 and w[1] == "band_pick" and w[2] != "f_ghz":
                picks[float(w[2]) * 1e9] = (int(w[3]), float(w[4]), float(w[5]))
            elif len(w) > 1 and w[1] in ("band_code", "band_pick") and w[2:3] != ["f_ghz"]:
                raise ValueError(ln)
        except ValueError:
            raise DatasheetError(f"{path}: unparsed band line: {ln!r}") from None
    if not freqs:
        raise DatasheetError(f"{path}: no line of the band's frequencies")
    if sorted(codes) != list(range(8)) or any(len(g) != len(freqs) for g in codes.values()):
        raise DatasheetError(f"{path}: the code table is not eight codes of {len(freqs)} gains")
    if sorted(picks) != sorted(freqs) or any(p[0] not in codes for p in picks.values()):
        raise DatasheetError(f"{path}: picks {sorted(picks)} do not match the band {freqs}")
    for f, (c, g, _) in picks.items():
        if abs(codes[c][freqs.index(f)] - g) > 1e-3:
            raise DatasheetError(f"{path}: the pick at {f / 1e9:.2f} GHz does not match code {c}'s gain")
    return freqs, codes, picks


def record_lines(path: str) -> Tuple[List[str], int]:
    """A generated record's lines and the index of its first table's first line."""
    text = read_text(path)
    if not text.startswith("# ") or "Generated by `" not in text:
        raise DatasheetError(f"{path}: not a generated record")
    lines = text.splitlines()
    first = next((i for i, ln in enumerate(lines) if ln.startswith("| ")), None)
    if first is None:
        raise DatasheetError(f"{path}: no table")
    return lines, first


def record_tables(path: str) -> str:
    """A generated record's text from its first table on: the tables and their words."""
    lines, first = record_lines(path)
    head = next(ln for ln in lines if ln.startswith("Generated by `"))
    made = re.search(r"on commit (\S+), run of (\S+):", head)
    if not made:
        raise DatasheetError(f"{path}: its commit and run date are not stated")
    return f"From `{os.path.basename(path)}` (commit {made.group(1)}, run of {made.group(2)}):\n\n" \
        + "\n".join(lines[first:]) + "\n"


NOISE_LINE = re.compile(r"^f=(\S+) Hz .*NF=(\S+) dB$")


def noise_band(path: str) -> Dict[float, float]:
    _, comments = read_figures(path)
    out = {}
    for c in comments:
        hit = NOISE_LINE.match(c)
        if hit:
            out[number(hit.group(1), path)] = number(hit.group(2), path)
    if not out:
        raise DatasheetError(f"{path}: no noise figure over frequency")
    return out


# ---------------------------------------------------------------------- model

MODEL_FIGS = ("gain_err_db", "phase_err_deg", "ip1db_model_dbm", "ip1db_low_model_dbm")
PARAM = re.compile(r"^param (\S+) = (\S+) ?([^:]*): (.+)$")
MODEL_HEAD = "rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg"


def read_model(path: str) -> Tuple[Dict[str, float], List[Tuple], Dict]:
    """Figures, parameters and the 32-state comparison that bench model prints."""
    figs, comments = read_figures(path)
    for name in MODEL_FIGS:
        need(figs, name, path)
    params = []
    table: Dict[Tuple[int, int], Tuple[float, float, float, float]] = {}
    in_table = False
    for c in comments:
        if c.startswith("param "):
            hit = PARAM.match(c)
            if not hit:
                raise DatasheetError(f"{path}: garbled parameter line {c!r}")
            params.append((hit.group(1), number(hit.group(2), path), hit.group(3).strip(),
                           hit.group(4).strip()))
        elif c == MODEL_HEAD:
            in_table = True
        elif in_table:
            f = c.split()
            if len(f) != 6:
                raise DatasheetError(f"{path}: garbled state line {c!r}")
            try:
                s = (int(f[0]), int(f[1]))
            except ValueError:
                raise DatasheetError(f"{path}: garbled state line {c!r}") from None
            if s not in STATES or s in table:
                raise DatasheetError(f"{path}: state {s} unknown or given twice")
            table[s] = tuple(number(x, path) for x in f[2:])
    if not params:
        raise DatasheetError(f"{path}: no parameter lines")
    if len(table) != 32:
        raise DatasheetError(f"{path}: {len(table)} states in the comparison, expected 32")
    return figs, params, table


# -------------------------------------------------------------------- the run

def git(root: str, *args: str) -> str:
    try:
        return subprocess.run(["git", "-C", root, *args], check=True, capture_output=True,
                              text=True).stdout.rstrip("\n")
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"git {' '.join(args)} in {root}: {exc}") from None


class Run:
    """A finished sign-off run: its folder, the tree it belongs to and its commit."""

    def __init__(self, build: str, out: str):
        self.build = build
        if not os.path.isdir(build):
            raise DatasheetError(f"{build}: no such folder")
        self.root = git(build, "rev-parse", "--show-toplevel")
        self.commit = git(self.root, "rev-parse", "--short", "HEAD")
        self.reports = {}
        for name in (CHANNEL, CORE):
            path = os.path.join(build, name, "report.json")
            try:
                self.reports[name] = json.loads(read_text(path))
            except json.JSONDecodeError as exc:
                raise DatasheetError(f"{path}: {exc}") from None
            self.check_inputs(name)
        t = os.stat(os.path.join(build, CHANNEL, "report.json")).st_mtime
        self.date = datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        outrel = os.path.relpath(os.path.abspath(out), self.root)
        changed = [ln[3:] for ln in git(self.root, "status", "--porcelain", "--untracked-files=no")
                   .splitlines() if ln[3:] and not ln[3:].startswith(outrel + "/")]
        self.changed = changed

    def check_inputs(self, name: str) -> None:
        """The run's recorded input files must still be those of the tree."""
        inputs = self.reports[name].get("inputs")
        if not inputs:
            raise DatasheetError(f"{name}/report.json: no inputs recorded")
        for rel, digest in inputs.items():
            if rel.startswith("build/"):
                continue
            path = os.path.join(self.root, rel)
            with open(need_file(path), "rb") as handle:
                if hashlib.sha256(handle.read()).hexdigest() != digest:
                    raise DatasheetError(f"{rel} changed since the run of {name}: "
                                         f"the figures are not this tree's")

    def spec(self, name: str, *parts: str) -> str:
        return os.path.join(self.build, name, "spec", *parts)

    def verdict(self, name: str) -> str:
        v = self.reports[name].get("verdict")
        if not v:
            raise DatasheetError(f"{name}/report.json: no verdict")
        return v


# ---------------------------------------------------------------------- plots

def powerup_names() -> List[str]:
    path = need_file(os.path.join(HERE, "benches", "powerup_post.py"))
    spec = importlib.util.spec_from_file_location("powerup_post", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return list(mod.NAMES)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "lines.linewidth": 1.0})
    return plt


def save(fig, path: str) -> None:
    """A small PNG: rendered at 100 dpi, then cut to a 64-colour palette."""
    import matplotlib.pyplot as plt
    from PIL import Image
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_states(path: str, f: np.ndarray, h: Dict) -> None:
    plt = pyplot()
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    ghz = f / 1e9
    for (rng, k), v in sorted(h.items()):
        c = plt.cm.viridis(k / 15.0)
        ls = "-" if rng else "--"
        ax1.plot(ghz, 20 * np.log10(np.abs(v)), ls, color=c)
        if k:
            ax2.plot(ghz, [m.phase_diff_deg(complex(a), complex(b))
                           for a, b in zip(v, h[m.MAX_STATE])], ls, color=c)
    ax1.set(xlabel="frequency (GHz)", ylabel="gain, pins to load (dB)",
            title="32 states: high range solid, low dashed")
    ax2.set(xlabel="frequency (GHz)", ylabel="phase minus state (1, 15) (deg)",
            title="phase of codes 1 to 15, relative")
    sm = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, 15))
    fig.colorbar(sm, ax=ax2, label="code k")
    save(fig, path)


def plot_band(path: str, curves: Dict[str, Tuple[np.ndarray, np.ndarray]]) -> None:
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for corner, (f, h) in curves.items():
        ax.plot(f / 1e9, 20 * np.log10(np.abs(h)), "o-", ms=3, label=corner)
    ax.axvline(F0 / 1e9, color="grey", lw=0.6, ls=":")
    ax.set(xlabel="frequency (GHz)", ylabel="gain, pins to load (dB)",
           title="maximum-gain state (1, 15) at every corner")
    ax.legend(fontsize=7)
    save(fig, path)


def plot_codes(path: str, freqs: List[float], codes: Dict[int, List[float]]) -> None:
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    cmap = plt.cm.viridis
    for c, g in sorted(codes.items()):
        ax.plot(np.array(freqs) / 1e9, g, "o-", ms=3, color=cmap(c / 7), label=f"code {c}")
    ax.set(xlabel="frequency (GHz)", ylabel="gain, pins to load (dB)",
           title=f"state (1, 15) at each band code, {TYPICAL}")
    ax.legend(fontsize=7, ncol=2)
    save(fig, path)


def plot_phase_error(path: str, h: Dict, spread: Optional[Dict]) -> None:
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ref = h[m.MAX_STATE]
    gmax = m.gain_db(ref)
    for rng, mk, lab in ((1, "o", "high range"), (0, "s", "low range")):
        ss = [(rng, k) for k in range(1, 16)]
        x = [m.gain_db(h[s]) for s in ss]
        y = [m.phase_diff_deg(h[s], ref) for s in ss]
        line, = ax.plot(x, y, mk, ms=3.5, label=lab)
        if spread:
            ax.vlines(x, [spread[s][0] for s in ss], [spread[s][1] for s in ss],
                      color=line.get_color(), lw=1.0)
    ax.axvspan(gmax - 20, gmax, color="tab:green", alpha=0.08, lw=0)
    ax.set(xlabel="gain at 2.4 GHz (dB)", ylabel="phase minus state (1, 15) (deg)",
           title=f"phase error at 2.4 GHz, {TYPICAL}" + (" (bars: mismatch samples)" if spread else ""))
    ax.legend(fontsize=7, loc="upper right")
    save(fig, path)


def plot_compression(path: str, sweeps: Dict, p1: Dict[str, float]) -> None:
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for tag, lab in (("high", "high range (1, 15)"), ("low", "low range (0, 15)")):
        p, g = sweeps[tag]
        line, = ax.plot(p, g - np.mean(g[:2]), "o-", ms=3, label=lab)
        ax.plot([p1[tag]], [-1.0], "x", ms=8, color=line.get_color())
        ax.annotate(f"{p1[tag]:.2f} dBm", (p1[tag], -1.0), textcoords="offset points",
                    xytext=(-20, -14), fontsize=7, color=line.get_color())
    ax.axhline(-1.0, color="grey", lw=0.6, ls=":")
    ax.set(xlabel="available input power (dBm)", ylabel="gain change from small signal (dB)",
           title=f"compression at 2.4 GHz, {TYPICAL} (x: 1-dB point)")
    ax.legend(fontsize=7)
    save(fig, path)


def plot_startup(path: str, runs: Dict[str, Tuple[np.ndarray, Dict[str, np.ndarray], float]]) -> None:
    plt = pyplot()
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    t_end = 2.5 * max(ts for _, _, ts in runs.values()) * 1e-6
    for corner, (t, cur, ts) in runs.items():
        sel = t <= t_end
        line, = ax1.plot(t[sel] * 1e6, cur["idd"][sel] * 1e3, label=corner)
        ax1.axvline(ts, color=line.get_color(), lw=0.6, ls=":")
        ax2.plot(t[sel] * 1e6, cur["icgm"][sel] * 1e6, color=line.get_color(), label=corner)
    ax1.set(xlabel="time (us)", ylabel="supply current (mA)",
            title="supply ramp 0 to vdd in 1 us (dotted: start-up time)")
    ax2.set(xlabel="time (us)", ylabel="constant-gm core current (uA)", title="bias core")
    ax1.legend(fontsize=7)
    save(fig, path)



WAKE_COLS = ["idd", "outp", "outn", "inp", "inn", "icore", "icgm", "irep"]   # benches/wake.py
WAKE_EDGE = 2e-9


def plot_wake(path: str, runs: Dict[str, Tuple[np.ndarray, Dict[str, np.ndarray], float]]) -> None:
    plt = pyplot()
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    t_end = 2.0 * max(tw for _, _, tw in runs.values())
    for corner, (t, cur, tw) in runs.items():
        sel = (t >= WAKE_EDGE) & (t <= WAKE_EDGE + t_end * 1e-6)
        x = (t[sel] - WAKE_EDGE) * 1e6
        line, = ax1.plot(x, cur["idd"][sel] * 1e3, label=corner)
        ax1.axvline(tw, color=line.get_color(), lw=0.6, ls=":")
        ax2.plot(x, cur["icore"][sel] * 1e3, color=line.get_color(), label=corner)
    ax1.set(xlabel="time from en's rising edge (us)", ylabel="supply current (mA)",
            title="wake-up under the tone (dotted: wake-up time)")
    ax2.set(xlabel="time from en's rising edge (us)", ylabel="VGA core current (mA)", title="gm units")
    ax1.legend(fontsize=7)
    save(fig, path)

# -------------------------------------------------------------------- sections

def figures_by_corner(run: Run, bench: str, log: str, corners: List[str]) -> Tuple[List[str], Dict]:
    table, names = {}, None
    for c in corners:
        figs, _ = read_figures(run.spec(CHANNEL, bench, c, log))
        if names is None:
            names = list(figs)
        elif list(figs) != names:
            raise DatasheetError(f"{bench}: corner {c} prints {list(figs)}, not {names}")
        table[c] = figs
    return names, table


def figures_md(names: List[str], table: Dict) -> str:
    return md_table(["corner"] + [f"`{n}`" for n in names],
                    [[c] + [fmt(figs[n]) for n in names] for c, figs in table.items()])


class Sheet:
    """What every section reads: the run, its two configurations and the plots folder."""

    def __init__(self, build_dir: str, out: str, no_model: bool):
        self.run = Run(build_dir, out)
        self.chan, self.core = Config(self.run.root, CHANNEL), Config(self.run.root, CORE)
        self.corners = self.chan.corner_names()
        self.out, self.no_model = out, no_model
        self.plots = os.path.join(out, "plots")
        if not os.path.isfile(os.path.join(self.plots, LAYOUT_PNG)):
            raise DatasheetError(f"{os.path.join(self.plots, LAYOUT_PNG)}: no such file "
                                 "(the core's layout picture)")
        model_dir = self.run.spec(CHANNEL, "model_p1db")
        if no_model and os.path.exists(model_dir):
            raise DatasheetError(f"--no-model, but the run has {model_dir}")
        if not no_model and not os.path.isdir(model_dir):
            raise DatasheetError(f"{model_dir}: no such folder: the model bench did not run "
                                 f"(--no-model writes the datasheet with the model row 'not run')")
        self.ac = {c: read_states(self.run.spec(CHANNEL, "ac", c)) for c in self.corners}
        self.src_ac = self.chan.source({"figure": "ac.x"})

    def plot(self, name: str) -> str:
        return os.path.join(self.plots, name)


def head_md(sh: Sheet, command: str) -> str:
    run, chan = sh.run, sh.chan
    doc = ["# GIBAT datasheet\n",
           f"Generated by `{command}` from the CI sign-off run of commit {run.commit} "
           f"(`signoff run` on `signoff/{CHANNEL}.toml` and `signoff/{CORE}.toml`; report written "
           f"{run.date}; verdicts: {CHANNEL} {run.verdict(CHANNEL)}, {CORE} {run.verdict(CORE)}). "
           "Every figure is read from that run's folder, or from a record that names its own run; "
           "regenerate rather than edit."
           + (f" The tree had uncommitted changes in: {', '.join(run.changed)}." if run.changed else "")
           + (" The model bench did not run: its row reads not run." if sh.no_model else "") + "\n",
           "## The design\n", DESIGN, DIAGRAM, "## Pins\n", PINS, "## Operating conditions\n"]
    vdds = [c["vdd"] for c in chan.corners]
    temps = [c["temp"] for c in chan.corners]
    procs = sorted({c["process"] for c in chan.corners}, key=lambda p: ["tt", "ss", "ff"].index(p)
                   if p in ("tt", "ss", "ff") else 9)
    doc.append(f"Supply {min(vdds):g} to {max(vdds):g} V, {min(temps):g} to {max(temps):g} C, "
               f"process corners {' '.join(procs)}. The sign-off corners:\n\n")
    doc.append(md_table(["corner", "process", "vdd (V)", "temp (C)", "resistors", "capacitors"],
                        [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                          c.get("res", "typical"), c.get("cap", "typical")] for c in chan.corners]))
    return "\n".join(doc)


def results_md(sh: Sheet) -> str:
    run = sh.run
    res = summarise(sh.chan, read_values(run.spec(CHANNEL, "values.csv")), sh.no_model)
    res += summarise(sh.core, read_values(run.spec(CORE, "values.csv")), sh.no_model)
    return ("\n## Results\n\n"
            "All at 2.4 GHz. The source column says what each row simulates, from the "
            "configurations: 'extracted core' is the whole channel with the drawn core extracted "
            "(capacitance only) and the other blocks as schematics; 'extracted core alone' is "
            "the drawn core extracted with resistance in the channel's circuit (signoff/"
            f"{CORE}.toml); 'alone' names a block simulated by itself. The worst corner is the one "
            f"with the least margin; the mismatch column is the fixed-seed run at {TYPICAL}.\n\n"
            + md_table(["row", "limit", TYPICAL, "worst corner", "mismatch", "source", "status",
                        "signoff rows"], res))


def phase_spread(sh: Sheet) -> Tuple[Optional[Dict], int]:
    """Each state's phase error over the mismatch samples: (least, most), and their count."""
    nsamp = next((s["samples"] for s in sh.chan.specs if s.get("samples")
                  and s["figure"].startswith("ac.")), 0)
    folder = sh.run.spec(CHANNEL, "ac")
    dirs = sorted((d for d in os.listdir(folder) if re.fullmatch(rf"{TYPICAL}_sample_\d+", d)),
                  key=lambda d: int(d.rsplit("_", 1)[1]))
    if len(dirs) != nsamp:
        raise DatasheetError(f"ac: {len(dirs)} mismatch samples, expected {nsamp}")
    if not dirs:
        return None, 0
    errs = {s: [] for s in STATES if s[1]}
    for d in dirs:
        fs_, hh, _ = read_states(os.path.join(folder, d))
        hx = at(fs_, hh)
        for s in errs:
            errs[s].append(m.phase_diff_deg(hx[s], hx[m.MAX_STATE]))
    return {s: (min(v), max(v)) for s, v in errs.items()}, len(dirs)


def states_md(sh: Sheet) -> str:
    f, h_f, hs_f = sh.ac[TYPICAL]
    h, hs = at(f, h_f), at(f, hs_f)
    spread, nsamp = phase_spread(sh)
    plot_states(sh.plot("states_tt.png"), f, h_f)
    plot_phase_error(sh.plot("phase_error_tt.png"), h, spread)
    doc = [f"\n## Gain states at {TYPICAL}\n",
           f"Bench ac at {TYPICAL}, {sh.src_ac}, 2.4 GHz, sorted by gain. Gain and phase are "
           "those of the voltage from the input pins to the load; phase error is relative to "
           "state (1, 15); the source-EMF columns include the input match. Code 0 is off.\n\n",
           state_table(h, hs),
           "\n![gain and phase of the 32 states](plots/states_tt.png)\n\n"
           f"`plots/states_tt.png`: the 32 states over the ac sweep at {TYPICAL} "
           "(phase of the off states left out).\n",
           "\n![phase error](plots/phase_error_tt.png)\n\n"
           f"`plots/phase_error_tt.png`: phase error of codes 1 to 15 at {TYPICAL}"
           + (f", bars spanning the {nsamp} mismatch samples" if spread else "")
           + "; shaded: the 20 dB below maximum that the phase rows cover.\n",
           "\n## Overlap of the two ranges\n", f"Bench ac at {TYPICAL}, 2.4 GHz. " + overlap_md(h)]
    if os.path.isfile(os.path.join(sh.run.root, "doc", "records.md")):
        doc.append("\nThe overlap at every corner and the compression of all 32 states are "
                   "recorded on the model in [records.md](records.md).\n")
    return "\n".join(doc)


def switching_md(sh: Sheet) -> str:
    chan, run = sh.chan, sh.run
    doc = ["\n## Switching times\n",
           "The long holds of bench switching, outside the check (`make switching`), "
           f"{chan.source({'figure': 'func.x'})}: one change of the pins under a -25 dBm tone, "
           "timed until the gain stays within 0.1 dB of the new state's ac gain.\n\n",
           record_tables(os.path.join(run.root, "doc", "switching.md"))]
    rows = []
    fa = settling(run.spec(CHANNEL, "func_all", TYPICAL, "command.log"))
    rows.append(["func_all", TYPICAL, "32, in order", f"{fa[0]:g}", f"{fa[1]:g}", f"{fa[2]:g}", fmt(fa[3])])
    for c in sh.corners:
        s = settling(run.spec(CHANNEL, "func", c, "command.log"))
        rows.append(["func", c, "8, rest window between", f"{s[0]:g}", f"{s[1]:g}", f"{s[2]:g}", fmt(s[3])])
    doc.append("\nThe function rows of the check measure each state over a short window after fixed waits "
               "(in bench func the tone restarts after each rest window, and the wait counts from "
               "the restart). Where a time above is longer than a wait, the row reads the gain "
               "before it has settled; the gap column is the worst gap to the ac gain then.\n\n")
    doc.append(md_table(["bench", "corner", "states", "wait after a code change (ns)",
                         "wait after a range change (ns)", "gain window (ns)", "worst gap to ac gain (dB)"], rows))
    return "\n".join(doc)


def band_md(sh: Sheet) -> str:
    rows = []
    for c in sh.corners:
        fc, hc, _ = sh.ac[c]
        v = hc[m.MAX_STATE]
        bmin, fmin = m.band_min_db(fc, v, *BAND)
        rows.append([c] + [f"{m.gain_db(m.at_frequency(fc, v, x)):.2f}" for x in (BAND[0], F0, BAND[1])]
                    + [f"{bmin:.2f} at {fmin / 1e9:.2f} GHz"])
    plot_band(sh.plot("band_corners.png"), {c: (sh.ac[c][0], sh.ac[c][1][m.MAX_STATE]) for c in sh.corners})
    an, at_ = figures_by_corner(sh.run, "ac", "post.log", sh.corners)
    return "\n".join([
        "\n## Band edges at every corner, nominal band code\n",
        f"State (1, 15) at band code 4, bench ac, {sh.src_ac}. The band rows are judged at "
        "the best code for each frequency (next section).\n\n",
        md_table(["corner", "2.2 GHz (dB)", "2.4 GHz (dB)", "2.6 GHz (dB)", "band minimum (dB)"], rows),
        "\n![band](plots/band_corners.png)\n\n`plots/band_corners.png`: gain of the "
        "maximum state over the band at every corner.\n",
        f"\nEverything bench ac prints at every corner ({sh.src_ac}): the rows' figures, the "
        "least maximum-state gain over the band, the attenuator's low-range phase against "
        "bypass (from the pins to its output) and the worst input reflection over the 32 "
        "states.\n\n", figures_md(an, at_)])


def modes_band_md(sh: Sheet) -> str:
    rows, least, tables = [], {}, {}
    for c in sh.corners:
        freqs, codes, picks = read_band(sh.run.spec(CHANNEL, "trim", c, "command.log"))
        tables[c] = (freqs, codes)
        rows.append([c] + [f"{picks[f][0]} ({picks[f][1]:.2f})" for f in freqs]
                    + [f"{min(p[1] for p in picks.values()):.2f}",
                       f"{max(p[2] for p in picks.values()):.2f}"])
    freqs, codes = tables[TYPICAL]
    plot_codes(sh.plot("band_codes_tt.png"), freqs, codes)
    src = sh.chan.source({"figure": "trim.x"})
    return "\n".join([
        "\n## Band select\n",
        "The band code b2..b0 switches three binary MIM pairs across the tank; a set bit adds "
        "capacitance, so code 0 tunes highest and code 7 lowest. Code 4 centres the tank on "
        "2.4 GHz at tt and is the code every other table here was run at. A user picks the "
        "code for the frequency in use and the part's corner from a calibration; bench trim "
        f"makes that calibration at each corner ({src}): for each frequency, the code of most "
        "gain in state (1, 15) and that gain (dB), the least of those, and the worst phase RMS "
        "over the states within 20 dB at the chosen codes (deg).\n\n",
        md_table(["corner"] + [f"{f / 1e9:.2f} GHz" for f in freqs] + ["least gain (dB)", "phase RMS (deg)"], rows),
        f"\nGain of state (1, 15) at each code at {TYPICAL} (dB), bench trim:\n\n",
        md_table(["code"] + [f"{f / 1e9:.2f} GHz" for f in freqs],
                 [[str(c)] + [f"{g:.2f}" for g in codes[c]] for c in sorted(codes)]),
        "\n![band codes](plots/band_codes_tt.png)\n\n`plots/band_codes_tt.png`: the gain of "
        f"state (1, 15) over the band at each code at {TYPICAL}.\n"])


def modes_power_md(sh: Sheet) -> str:
    wn, wt = figures_by_corner(sh.run, "wake", "command.log", sh.corners)
    src = sh.chan.source({"figure": "wake.x"})
    temps = [c["temp"] for c in sh.chan.corners]
    ends = [c["name"] for c in sh.chan.corners if c["temp"] in (min(temps), max(temps))]
    runs = {}
    for c in ends:
        t, cur = wk.read_record(sh.run.spec(CHANNEL, "wake", c, "wake.txt"), WAKE_COLS, 1e-6, min_rows=100)
        runs[c] = (t, cur, need(wt[c], "t_wake_us", f"wake {c} command.log"))
    plot_wake(sh.plot("wakeup.png"), runs)
    return "\n".join([
        "\n## Power-down\n",
        "With en low every bias current stops and every bias node is pulled to its off rail; "
        "the outputs sit at vdd and the input pins' DC (vatt) at vss. Bench wake "
        f"({src}): state (1, 15) at band code 4, a -25 dBm tone at 2.4 GHz on from before en's "
        "rising edge until the gain has settled, the supply already up. `idd_off_ua` is the "
        "supply current over the last 200 ns of the microsecond after en falls (the charge of "
        "the simulator's whole steps); `t_wake_us` runs from en's rising edge until the "
        "supply current stays within 1 % of its settled value and the gain within 0.5 dB of its "
        "ac value (`t_wake_gain_us`, `t_wake_idd_us` each alone); `wake_overshoot_pct` is the "
        "bias loops' overshoot; `t_sleep_us` runs from en's falling edge until the supply "
        "current stays within 1 uA of its power-down level; `glitch_dm_mv` and `glitch_cm_mv` "
        "are the output's differential and common-mode peaks after the entry (the common mode "
        "moves to vdd). The bench couples the source through 5 pF a side, an on-chip coupling "
        "from an LNA; an external coupling capacitor C recharges the pins' DC through 100 ohm "
        "and adds about 5 x 100 ohm x C to the wake-up (0.5 us for 1 nF).\n\n",
        figures_md(wn, wt),
        "\n![wake-up](plots/wakeup.png)\n\n`plots/wakeup.png`: supply and VGA core current after "
        f"en's rising edge at both temperature ends ({', '.join(ends)}); start-up from the supply "
        "ramp is in the section on start-up.\n"])


def compression_md(sh: Sheet) -> Tuple[str, Dict]:
    p1log = sh.run.spec(CHANNEL, "p1db", TYPICAL, "command.log")
    p1figs, _ = read_figures(p1log)
    plot_compression(sh.plot("compression_tt.png"), p1db_sweeps(p1log),
                     {"high": need(p1figs, "ip1db_dbm", p1log), "low": need(p1figs, "ip1db_low_dbm", p1log)})
    pn, pt = figures_by_corner(sh.run, "p1db", "command.log", sh.corners)
    text = "\n".join([
        "\n## Compression and device stress\n",
        f"Bench p1db, {sh.chan.source({'figure': 'p1db.x'})}: available input power at the "
        "1-dB point of state (1, 15) (`ip1db_dbm`) and of state (0, 15) (`ip1db_low_dbm`), "
        "and the largest voltages across the steering devices and the followers at the "
        "first level past the 1-dB point (V).\n\n", figures_md(pn, pt),
        "\n![compression](plots/compression_tt.png)\n\n`plots/compression_tt.png`: the fine "
        f"staircases of both ranges at {TYPICAL}, gain from the source EMF.\n"])
    return text, pt


def stress_md(sh: Sheet) -> str:
    """The input ratings: the first table of the stress record and its least figures."""
    path = os.path.join(sh.run.root, "doc", "stress.md")
    lines, first = record_lines(path)
    end = next((i for i in range(first, len(lines)) if not lines[i].startswith("|")), len(lines))
    least = [ln for ln in lines if ln.startswith("Least over the corners run:")]
    if len(least) != 1:
        raise DatasheetError(f"{path}: no line of the least figures")
    return "\n".join([
        "\n## Input ratings\n",
        "From `stress.md` (bench stress, outside the check: `make stress`): the largest operating "
        "input keeps every junction within 0.3 V forward and every device within the kit's "
        "1.95 V; the absolute maximum lets a junction reach its built-in potential. Ratings and "
        "their sources are in doc/design-notes.md, section \"Stress bench\".\n\n",
        "\n".join(lines[first:end]) + "\n", least[0] + "\n"])


def noise_md(sh: Sheet) -> str:
    rows, head = [], None
    for c in sh.corners:
        nb = noise_band(sh.run.spec(CHANNEL, "noise", c, "post.log"))
        fr = sorted(nb)
        if head is None:
            head, first = ["corner"] + [f"NF at {x / 1e9:.2f} GHz (dB)" for x in fr], fr
        elif fr != first:
            raise DatasheetError(f"noise {c}: frequencies differ")
        rows.append([c] + [fmt(nb[x]) for x in fr])
    return "\n".join(["\n## Noise\n",
                      f"Bench noise, state (1, 15), source at 290 K, {sh.chan.source({'figure': 'noise.x'})}.\n\n",
                      md_table(head, rows)])


def startup_md(sh: Sheet) -> str:
    temps = [c["temp"] for c in sh.chan.corners]
    ends = [c["name"] for c in sh.chan.corners if c["temp"] in (min(temps), max(temps))]
    pnames = powerup_names()
    pu = {}
    for c in ends:
        d = m.read_table(sh.run.spec(CHANNEL, "powerup", c, "powerup.txt"), 2 * len(pnames), min_rows=100)
        pf, _ = read_figures(sh.run.spec(CHANNEL, "powerup", c, "post.log"))
        pu[c] = (d[:, 0], {n: d[:, 2 * i + 1] for i, n in enumerate(pnames)},
                 need(pf, "t_start_us", "powerup post.log"))
    plot_startup(sh.plot("startup.png"), pu)
    un, ut = figures_by_corner(sh.run, "powerup", "post.log", sh.corners)
    bn, bt = figures_by_corner(sh.run, "bias_loop", "command.log", sh.corners)
    fn, ft = figures_by_corner(sh.run, "flat_loop", "command.log", sh.corners)
    return "\n".join([
        "\n## Start-up and bias\n",
        f"Bench powerup, {sh.chan.source({'figure': 'powerup.x'})}: settled currents (mA, "
        "uA), start-up time (us) and the bias loops' overshoot (%); `isf_ma` is per follower.\n\n",
        figures_md(un, ut),
        f"\nBench bias_loop, {sh.chan.source({'figure': 'bias_loop.x'})}: the loop that sets "
        "vbn, broken in the rd wire between the bias block and the replica half in the core.\n\n",
        figures_md(bn, bt),
        f"\nBench flat_loop, {sh.chan.source({'figure': 'flat_loop.x'})}: the flat branch's loop "
        "(vx, va, vb), which sets vbsf, vatt and vlo, in the whole channel at (1, 15), cut at "
        "XMN3's gate with a voltage and a current injected there (Middlebrook's method).\n\n",
        figures_md(fn, ft),
        "\n![start-up](plots/startup.png)\n\n`plots/startup.png`: supply and bias-core current "
        f"after the supply ramp at both temperature ends ({', '.join(ends)}).\n"])


def layout_md(sh: Sheet) -> str:
    return ("\n## Layout\n\n"
            f"The VGA core is drawn in Magic from the kit's device generators "
            f"(`layout/gibat_vga.tcl`), checked by `signoff run signoff/{CORE}.toml` "
            f"(verdict {sh.run.verdict(CORE)} in this run).\n\n"
            f"![gibat_vga layout](plots/{LAYOUT_PNG})\n\n`plots/{LAYOUT_PNG}`: the core's "
            "layout (generated by `doc/plots/layout_png.py`, not by this command).\n")


def build(build_dir: str, out: str, no_model: bool, command: str) -> str:
    sh = Sheet(build_dir, out, no_model)
    parts = [head_md(sh, command), results_md(sh), states_md(sh), switching_md(sh), band_md(sh),
             modes_band_md(sh), modes_power_md(sh)]
    text, p1 = compression_md(sh)
    parts += [text, stress_md(sh), noise_md(sh), startup_md(sh), "\n## Model\n"]
    parts.append("The model bench did not run in this run: no figure.\n" if no_model
                 else model_md(sh.run, sh.chan, sh.corners, p1))
    parts.append(layout_md(sh))
    return re.sub(r"\n{3,}", "\n\n", "\n".join(x.rstrip("\n") + "\n" for x in parts))


def model_md(run: Run, chan: Config, corners: List[str], p1: Dict) -> str:
    rows, params, tt = [], {}, None
    # bench model_p1db runs at tt in the check; its five corners are in records.md
    corners = [c for c in corners if os.path.isfile(run.spec(CHANNEL, "model_p1db", c, "command.log"))]
    if TYPICAL not in corners:
        raise DatasheetError(f"{run.spec(CHANNEL, 'model_p1db', TYPICAL, 'command.log')}: no such file")
    for c in corners:
        path = run.spec(CHANNEL, "model_p1db", c, "command.log")
        figs, params[c], table = read_model(path)
        if [p[0] for p in params[c]] != [p[0] for p in params[corners[0]]]:
            raise DatasheetError(f"{path}: parameters differ from those at {corners[0]}")
        if c == TYPICAL:
            tt = table
        p1log = run.spec(CHANNEL, "p1db", c, "command.log")
        rows.append([c, fmt(figs["gain_err_db"]), fmt(figs["phase_err_deg"]),
                     fmt(figs["ip1db_model_dbm"]), fmt(need(p1[c], "ip1db_dbm", p1log)),
                     fmt(figs["ip1db_low_model_dbm"]), fmt(need(p1[c], "ip1db_low_dbm", p1log))])
    src = chan.source({"figure": "model.x"})
    text = (f"Bench model ({src}): the model takes its parameters from block runs at each "
            "corner and is compared with the transistor channel over the 32 states at 2.4 GHz; "
            "its compression points stand beside those of bench p1db. Bench model_p1db runs at "
            + ", ".join(corners) + " in this run; `make records` runs it at every corner "
            "([records.md](records.md)).\n\n")
    text += md_table(["corner", "worst gain gap (dB)", "worst phase gap (deg)",
                      "IP1dB high, model (dBm)", "IP1dB high, transistors (dBm)",
                      "IP1dB low, model (dBm)", "IP1dB low, transistors (dBm)"], rows)
    text += "\nParameters at each corner, as the bench prints them:\n\n"
    prow = []
    for i, (n, _, u, w) in enumerate(params[TYPICAL]):
        prow.append([f"`{n}`", u] + [f"{params[c][i][1]:.4g}" for c in corners] + [w])
    text += md_table(["parameter", "unit"] + corners + [f"what, from which block run ({TYPICAL})"], prow)
    text += f"\nEvery state at {TYPICAL}:\n\n"
    text += md_table(["state", "gain, transistors (dB)", "gain, model (dB)", "gap (dB)",
                      "phase, transistors (deg)", "phase, model (deg)", "gap (deg)"],
                     [[f"({s[0]}, {s[1]})", f"{a:.2f}", f"{b:.2f}", f"{b - a:+.3f}",
                       f"{c:.2f}", f"{d:.2f}", f"{m.wrap_deg(d - c):+.3f}"]
                      for s, (a, b, c, d) in ((s, tt[s]) for s in STATES)])
    return text


def main(argv: Optional[Sequence[str]] = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gibat.datasheet", description=__doc__)
    ap.add_argument("--build", required=True, help="a finished sign-off run (build/signoff)")
    ap.add_argument("--out", required=True, help="folder of datasheet.md and plots/")
    ap.add_argument("--no-model", action="store_true",
                    help="the run has no model bench: print its row as not run")
    a = ap.parse_args(argv)
    command = f"python3 -m gibat.datasheet --build {a.build} --out {a.out}" + (" --no-model" if a.no_model else "")
    try:
        text = build(a.build, a.out, a.no_model, command)
    except m.MeasureError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(a.out, "datasheet.md"), "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"wrote {os.path.join(a.out, 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
