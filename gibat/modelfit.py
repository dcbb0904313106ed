"""The model's parameters from block runs: Y parameters over the band, the tank, the
follower, the compressors, and the model card."""
from __future__ import annotations

import math
import re
from typing import Dict, List, Mapping, Sequence, Tuple

import numpy as np

from . import bandfit
from . import compress
from .measure import MeasureError

BLOCKS = ("gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias")
# wire loads of the RF nets between blocks: card name, and the nets in spice/gibat.spice
WIRES = (("cw_in", ("inp", "inn")), ("cw_ap", ("ap", "an")),
         ("cw_op", ("op", "on")), ("cw_out", ("outp", "outn")))
R_LOAD, C_LOAD = 200.0, 150e-15          # the mixer, as benches/fixture.inc has it
R_SOURCE = 100.0
NOMINAL_BAND = 4                         # band code of the locked rows (benches/modes.inc)
BAND_BITS = 3
# a block whose two-tone products lie under this at its output carries no cubic: the
# two-tone does not resolve it there (the attenuator's rise 8 dB, not 12, for 6 dB more
# drive), and it takes nothing from the channel's IIP3 (design notes, 72)
CUBIC_FLOOR_DBC = -90.0


class Card:
    """The model card's parameters, each with its unit, what it is and the run it came
    from; and the compressors left out."""

    def __init__(self) -> None:
        self.params: List[Tuple[str, float, str, str, str]] = []
        self.left_out: List[str] = []

    def add(self, name: str, value: float, unit: str, what: str, source: str) -> None:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name}: {value}")
        if name in self.names():
            raise MeasureError(f"parameter {name} set twice")
        self.params.append((name, value, unit, what, source))

    def names(self) -> List[str]:
        return [p[0] for p in self.params]

    def __getitem__(self, name: str) -> float:
        for p in self.params:
            if p[0] == name:
                return p[1]
        raise MeasureError(f"no parameter {name} in the card")

    def get(self, name: str, default: float = 0.0) -> float:
        return self[name] if name in self.names() else default

    def text(self, model: str = "gibat_m") -> str:
        """The .model card for model/gibat.va."""
        return "\n".join([f".model {model} gibat"] + [f"+ {n}={v:.9g}" for n, v, *_ in self.params])

    def log_lines(self) -> List[str]:
        return [f"# param {n} = {v:.6g} {u}: {w}; from {s}" for n, v, u, w, s in self.params]


# ------------------------------------------------------------------ the top level's text

def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    mt = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not mt:
        raise MeasureError(f"not a SPICE number: {text}")
    try:
        return float(mt[1]) * scale.get(mt[2], 1.0)
    except ValueError:
        raise MeasureError(f"not a SPICE number: {text}") from None


def wire_loads(card: Card, text: str, source: str = "spice/gibat.spice") -> Dict[str, float]:
    """Wire capacitances of the RF nets between blocks, each side to vss."""
    caps = {node.lower(): value for _, node, value in
            re.findall(r"(?im)^(Cw_\w+)\s+(\w+)\s+vss\s+(\S+)", text)}
    out = {}
    for key, pair in WIRES:
        if pair[0] not in caps or pair[1] not in caps:
            raise MeasureError(f"{source} has no wire load on {pair}")
        if caps[pair[0]] != caps[pair[1]]:
            raise MeasureError(f"{source}: unequal wire loads on {pair}")
        out[key] = spice_number(caps[pair[0]])
        card.add(key, out[key], "F", f"wire load on {pair[0]} and {pair[1]}, each to vss", source)
    return out


def ground_straps(text: str, source: str = "spice/gibat.spice") -> Dict[str, float]:
    """Each block's ground strap to vss (ohm; 0 for a block on vss itself)."""
    res = {n.lower(): spice_number(v)
           for n, v in re.findall(r"(?im)^Rw_\w+\s+(\w+)\s+vss\s+(\S+)", text)}
    out = {}
    for cell in BLOCKS:
        mt = re.search(rf"(?im)^X\w+\s+(.*?)\s+{cell}\s*$", text)
        if not mt:
            raise MeasureError(f"{source} does not instantiate {cell}")
        node = mt[1].split()[-1].lower()
        r = 0.0 if node == "vss" else res.get(node)
        if r is None:
            raise MeasureError(f"{source}: {cell}'s ground {node} has no strap to vss")
        out[cell] = r
    return out


# ------------------------------------------------------------------ small signal

def y_of(cur: Mapping[str, np.ndarray], t1: str, t2: str) -> Dict[str, np.ndarray]:
    """Y parameters from the port currents of the copy driven at port 1 (t1) and at
    port 2 (t2): current into the block at each port's p pin, for 1 V on the driven port
    (the meters' currents flow out of the block)."""
    try:
        return {"y11": -cur[f"i(V1_{t1})"], "y21": -cur[f"i(V2_{t1})"],
                "y12": -cur[f"i(V1_{t2})"], "y22": -cur[f"i(V2_{t2})"]}
    except KeyError as exc:
        raise MeasureError(f"no meter {exc.args[0]}") from None


def two_port(card: Card, prefix: str, f, yset: Mapping[str, np.ndarray], what: str,
             source: str) -> str:
    """g + j w c of each Y parameter, fitted over the band; returns the log line with the
    worst miss."""
    worst, big = 0.0, max(float(np.max(np.abs(v))) for v in yset.values())
    for key in ("y11", "y12", "y21", "y22"):
        g, c, miss = bandfit.gc(f, yset[key])
        worst = max(worst, miss)
        card.add(f"{prefix}_{key}_g", g, "S", f"{what} {key}, conductance", source)
        card.add(f"{prefix}_{key}_c", c, "F", f"{what} {key}, susceptance over w", source)
    return (f"# fit {prefix}: worst miss {worst:.3g} S over {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz "
            f"({100 * worst / big:.2f} % of its largest |y|)")


def tank(card: Card, f, yt, source: str) -> str:
    """G || C || (L + R) of the tank across op-on."""
    g, c, l, r, miss = bandfit.tank(f, yt)
    card.add("t_g", g, "S", "tank conductance across op-on (the de-Q resistors)", source)
    card.add("t_c", c, "F", "tank capacitance across op-on", source)
    card.add("t_l", l, "H", "tank inductance, differential", source)
    card.add("t_r", r, "ohm", "inductor's series resistance, differential", source)
    f_res = 1 / (2 * math.pi * math.sqrt(c * l))
    return (f"# tank: resonance {f_res / 1e9:.3f} GHz (lossless), conductance "
            + ", ".join(f"{y.real * 1e3:.3f} mS at {x / 1e9:g} GHz" for x, y in zip(f, yt))
            + f"; fit miss {miss:.3g} S")


def band_y(card: Card, code: int, w) -> complex:
    """The band bits switched in at a code: the sum of their series R and C."""
    return sum(1j * w * card[f"t_b{i}_c"] / (1 + 1j * w * card[f"t_b{i}_c"] * card[f"t_b{i}_r"])
               for i in range(BAND_BITS) if (code >> i) & 1)


def tank_bank(card: Card, f, yt: Mapping[int, np.ndarray], source: str) -> List[str]:
    """The tank with every band bit off (code 0) as G || C || (L + R), and each bit as the
    series R and C it adds when switched in (its code's tank less code 0's: the MIM pair
    through its switch; a constant g missed its loss's rise with w^2); yt holds the tank
    at codes 0, 1, 2 and 4 and at least one code of several bits, which checks that the
    bits add. Returns the log lines."""
    need = [0] + [1 << i for i in range(BAND_BITS)]
    for code in need:
        if code not in yt:
            raise MeasureError(f"tank at code {code} not run")
    checks = [k for k in sorted(yt) if k not in need]
    if not checks:
        raise MeasureError("no tank of several bits: nothing checks that the bits add")
    out = [tank(card, f, yt[0], f"{source}, band code 0 (every bit off)")]
    for i in range(BAND_BITS):
        r, c, miss = bandfit.series_rc(f, yt[1 << i] - yt[0])
        card.add(f"t_b{i}_c", c, "F", f"band bit {i} switched in, capacitance",
                 f"{source}, band code {1 << i} less code 0")
        card.add(f"t_b{i}_r", r, "ohm", f"band bit {i} switched in, series resistance",
                 f"{source}, band code {1 << i} less code 0")
        q = 1 / (2 * math.pi * 2.4e9 * c * r) if r > 0 else float("inf")
        out.append(f"# band bit {i}: {c * 1e15:.2f} fF through {r:.1f} ohm (Q {q:.0f} at "
                   f"2.4 GHz); fit miss {miss:.3g} S")
    w = 2 * math.pi * np.asarray(f, dtype=float)
    base = bandfit.tank_y(f, card["t_g"], card["t_c"], card["t_l"], card["t_r"])
    for code in sorted(yt):
        model = base + band_y(card, code, w)
        miss = float(np.max(np.abs(model - yt[code])))
        c_all = card["t_c"] + sum(card[f"t_b{i}_c"] for i in range(BAND_BITS) if (code >> i) & 1)
        f_res = 1 / (2 * math.pi * math.sqrt(c_all * card["t_l"]))
        out.append(f"# tank at band code {code}: resonance {f_res / 1e9:.3f} GHz (lossless); "
                   f"the bits' sum against its own run, worst miss {miss:.3g} S "
                   f"({100 * miss / float(np.max(np.abs(yt[code]))):.2f} % of its largest |y|)")
    return out


def follower_line(f, ys: Mapping[str, np.ndarray], f0: float) -> str:
    """The follower's open-circuit gain and output impedance at f0."""
    i0 = int(np.argmin(np.abs(np.asarray(f) - f0)))
    av, zo = -ys["y21"][i0] / ys["y22"][i0], 1 / ys["y22"][i0]
    return (f"# follower at {f0 / 1e9:g} GHz: open-circuit gain {20 * math.log10(abs(av)):.2f} dB, "
            f"{math.degrees(np.angle(av)):.1f} deg; Zo = {zo.real:.1f} {zo.imag:+.1f}j ohm")


def _y(card: Card, name: str, w: float) -> complex:
    return card[f"{name}_g"] + 1j * w * card[f"{name}_c"]


def levels(card: Card, state: Tuple[int, int], emf: float, f0: float,
           band: int = NOMINAL_BAND) -> Dict[str, complex]:
    """Small-signal amplitudes (peak, differential) at the pins, ap-an, op-on and the
    load of the model's network in one state and band code, from a source of EMF emf and
    100 ohm through the benches' fixture into the mixer load: the node equations the
    model writes, solved at f0."""
    rng, k = state
    w = 2 * math.pi * f0
    a, c, s = f"a{rng}", f"c{k}", "s"
    # wire loads each side to vss: half of that across the pair
    cw = {key: 0.5 * card[key] for key, _ in WIRES}
    y_t = (card["t_g"] + 1j * w * card["t_c"] + 1 / (card["t_r"] + 1j * w * card["t_l"])
           + band_y(card, band, w))
    y_in = _y(card, f"{a}_y11", w) + 1j * w * cw["cw_in"] + 1 / R_SOURCE
    y_ap = _y(card, f"{a}_y22", w) + _y(card, f"{c}_y11", w) + 1j * w * cw["cw_ap"]
    y_op = _y(card, f"{c}_y22", w) + y_t + _y(card, f"{s}_y11", w) + 1j * w * cw["cw_op"]
    y_out = _y(card, f"{s}_y22", w) + 1 / R_LOAD + 1j * w * (C_LOAD + cw["cw_out"])
    m = np.array([
        [y_in, _y(card, f"{a}_y12", w), 0, 0],
        [_y(card, f"{a}_y21", w), y_ap, _y(card, f"{c}_y12", w), 0],
        [0, _y(card, f"{c}_y21", w), y_op, _y(card, f"{s}_y12", w)],
        [0, 0, _y(card, f"{s}_y21", w), y_out]], dtype=complex)
    v = np.linalg.solve(m, np.array([emf / R_SOURCE, 0, 0, 0], dtype=complex))
    return dict(zip(("pins", "ap", "op", "out"), (complex(x) for x in v)))


# ------------------------------------------------------------------ compression

def curve_line(name: str, level, gain) -> Tuple[np.ndarray, np.ndarray, str]:
    """Level (dBV of peak amplitude) and gain (dB) of a staircase, and its log line."""
    lv = 20 * np.log10(np.abs(np.asarray(level)))
    g = np.array([20 * math.log10(abs(x)) for x in gain])
    line = f"# {name}: " + ", ".join(f"{10 ** (a / 20):.3g} V {x:.2f} dB" for a, x in zip(lv, g))
    return lv, g, line


def compresses(lv: Sequence[float], g: Sequence[float]) -> bool:
    """Whether a staircase falls 1 dB under its small-signal gain."""
    try:
        compress.drops(lv, g, want=(1.0,))
    except compress.NotReached:
        return False
    return True


def compressor(card: Card, prefix: str, lv: Sequence[float], g: Sequence[float],
               k3: complex, k3_dbc: float, what: str, src: str, src_k3: str) -> List[str]:
    """The block's compressor: its small-signal cubic k3 (from its two-tone, whose
    products lie k3_dbc under its tones at the output; the real, memoryless part) and
    Rapp's knee at its 1 and 3 dB points (from its staircase). A sweep that never
    compresses by 1 dB leaves the compressor out (k3 = vs = 0); a cubic under the floor
    or expansive is left out (k3 = 0). Returns the log lines."""
    out = []
    try:
        compress.drops(lv, g, want=(1.0,))
    except compress.NotReached as exc:
        card.add(f"{prefix}_k3", 0, "V^-2", f"{what}: left out, {exc} dBV", src)
        card.add(f"{prefix}_h", 0, "", f"{what}: left out", src)
        card.add(f"{prefix}_vs", 0, "V", f"{what}: left out", src)
        card.add(f"{prefix}_p", 2, "", f"{what}: unused (left out)", src)
        card.left_out.append(f"{prefix} ({what}): {exc} dBV")
        return out
    kr = float(np.real(k3))
    if k3_dbc < CUBIC_FLOOR_DBC:
        out.append(f"# {prefix}: products {k3_dbc:.1f} dBc, under the floor ({CUBIC_FLOOR_DBC:g} "
                   f"dBc): no cubic (the two-tone gave {kr:.4g} V^-2); the knee alone")
        src_k3 = f"{src_k3}: products {k3_dbc:.1f} dBc, under the floor, so none"
        k3, kr = 0j, 0.0
    elif kr < 0:
        out.append(f"# {prefix}: expansive cubic {kr:.4g} V^-2 left out; the knee alone")
        card.left_out.append(f"{prefix}_k3 ({what}): expansive cubic {kr:.4g} V^-2")
        kr = 0.0
    # the 3-dB point; a sweep that ends short of it, its deepest drop if 2 dB or more
    deepest = float(np.mean(g[:2]) - np.min(g))
    d2 = 3.0 if deepest >= 3.0 else math.floor(deepest * 10) / 10
    if d2 < 2.0:
        raise MeasureError(f"{what}: compresses 1 dB but only {deepest:.2f} dB at the top "
                           "level; no second point to fit")
    pts = compress.drops(lv, g, want=(1.0, d2))
    a1, a3 = 10 ** (pts[1.0] / 20), 10 ** (pts[d2] / 20)
    h, vs, p, miss, rms = compress.fit_plateau(lv, g, a1, a3, d2, kr)
    note = "" if abs(miss) < 0.01 else f"; knee held at p = {p:.3g}, its {d2:g}-dB point off by {miss:+.2f} dB"
    if d2 != 3.0:
        note += f"; the sweep ends at {deepest:.2f} dB, so fitted at 1 and {d2:g} dB"
    card.add(f"{prefix}_k3", kr, "V^-2", f"{what}: small-signal cubic (quadrature part "
             f"{float(np.imag(k3)):.3g} V^-2 not carried)", src_k3)
    plateau = (f"the cubic levels off {-20 * math.log10(1 - h):.2f} dB down" if h > 0
               else "the cubic runs into the knee" if kr > 0 else "no cubic, the knee alone")
    card.add(f"{prefix}_h", h, "", f"{what}: {plateau} (best fit under the 1-dB point, "
             f"{rms:.3f} dB RMS)", src)
    card.add(f"{prefix}_vs", vs, "V", f"{what}: level; 1 dB at {a1:.3g} V peak, "
             f"{d2:g} dB at {a3:.3g} V{note}", src)
    card.add(f"{prefix}_p", p, "", f"{what}: knee", src)
    return out
