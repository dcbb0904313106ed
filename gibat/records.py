"""Long records on the Verilog-A model: compression of every state, band sweeps, range overlap."""
from __future__ import annotations

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
from typing import Dict, List, Tuple

import numpy as np

from . import measure as m
from . import ngspice
from .datasheet import overlap_md

F0 = 2.4e9
STATES = [(r, k) for r in (1, 0) for k in range(15, -1, -1)]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND = np.linspace(2.2e9, 2.6e9, 41)
EDGES = (2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9)
P_LEVELS = np.arange(-40.0, 26.01, 1.0)     # available power, dBm
T_LEVEL = 8e-9                              # the tank settles in ~1 ns

# limits of the specification's rows (at 2.4 GHz), held here against the whole band
GAIN_MAX_MIN, SPAN_MIN, STEP_MAX, PHASE_RMS_MAX, IP1DB_MIN = 6.0, 20.0, 3.0, 4.0, -15.0
# range offset over which the span holds (architecture's budget)
OFFSET_RANGE = (7.0, 12.0)


def corner_setup(folder: str) -> List[str]:
    """Temperature and supply of a corner, from the model bench's header there."""
    text = open(os.path.join(folder, "header.spice")).read()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
    if not temp or not vdd:
        raise m.MeasureError(f"{folder}/header.spice: no .temp or vdd")
    return [f".temp {temp[1]}", f".param vdd={vdd[1]}"]


PINS = "inp inn outp outn rng g3 g2 g1 g0 b2 b1 b0 en vdd vss"
NOMINAL_BAND = 4                            # benches/modes.inc
BAND_CODES = range(8)
BEST_STATE = (1, 15)


def fixture(root: str) -> List[str]:
    """The benches' fixture as a subcircuit, one copy a state."""
    body = open(os.path.join(root, "benches", "fixture.inc")).read().splitlines()
    return [".subckt fixt ep en prng pg3 pg2 pg1 pg0 pb2 pb1 pb0 pen vdd"] + body + [".ends fixt"]


def pin_sources(tag: str, state: Tuple[int, int], band: int = NOMINAL_BAND) -> List[str]:
    """The pins of one fixture copy: range, gain code, band code, enabled."""
    r, k = state
    lines = [f"Vr_{tag} pr_{tag} 0 {{vdd*{r}}}", f"Ven_{tag} pen_{tag} 0 {{vdd}}"]
    lines += [f"Vg{i}_{tag} pg{i}_{tag} 0 {{vdd*{(k >> i) & 1}}}" for i in (3, 2, 1, 0)]
    lines += [f"Vb{i}_{tag} pb{i}_{tag} 0 {{vdd*{(band >> i) & 1}}}" for i in (2, 1, 0)]
    return lines


def fixture_copy(tag: str) -> str:
    return (f"X_{tag} ep_{tag} en_{tag} pr_{tag} pg3_{tag} pg2_{tag} pg1_{tag} pg0_{tag} "
            f"pb2_{tag} pb1_{tag} pb0_{tag} pen_{tag} vdd fixt")


def model_top(folder: str) -> List[str]:
    """The corner's supply and temperature, and the model as the top level gibat."""
    return corner_setup(folder) + [
        f".subckt gibat {PINS}",
        f"Nm {PINS} gibat_m",
        ".ends gibat",
        f".include {os.path.abspath(os.path.join(folder, 'gibat_model.inc'))}",
        "Vdd vdd 0 {vdd}"]


def copies_ac(folder: str, root: str, osdi: str, name: str, copies: Dict[str, List[str]],
              sweep: str):
    """Model channels side by side, one a tag with its pin sources, in one ac run:
    the frequencies and each copy's output and input, in the copies' order."""
    lines, vecs = model_top(folder) + fixture(root), []
    for t, pins in copies.items():
        lines += [f"Vs_{t} ep_{t} en_{t} dc 0 ac 1"] + pins + [fixture_copy(t)]
        vecs += [f"v(x_{t}.outp,x_{t}.outn)", f"v(x_{t}.inp,x_{t}.inn)"]
    title = name.replace("_", " ")
    deck = [f"GIBAT records: {title}"] + lines + [
        ".control", f"pre_osdi {osdi}", "set num_threads=1", sweep,
        f"wrdata {name}.txt " + " ".join(vecs), ".endc", ".end"]
    ngspice.run(f"{name}.sp", "\n".join(deck) + "\n", folder=folder)
    return m.read_ac_vectors(os.path.join(folder, f"{name}.txt"), len(vecs))


def sweeps(folder: str, root: str, osdi: str) -> Dict[Tuple[int, int], np.ndarray]:
    """Gain pins-to-load of every state over 2.2 to 2.6 GHz, all states side by side."""
    copies = {f"r{r}k{k}": pin_sources(f"r{r}k{k}", (r, k)) for r, k in STATES}
    f, v = copies_ac(folder, root, osdi, "sweeps", copies,
                     f"ac lin {BAND.size} {BAND[0]:g} {BAND[-1]:g}")
    if f.size != BAND.size:
        raise m.MeasureError(f"sweeps.txt: {f.size} frequencies")
    return {s: m.ratio(v[2 * i], v[2 * i + 1]) for i, s in enumerate(STATES)}, f


def band_sweeps(folder: str, root: str, osdi: str) -> Tuple[Dict[int, np.ndarray], np.ndarray]:
    """Gain pins-to-load of state BEST_STATE at every band code, at EDGES: one copy a code."""
    copies = {f"b{b}": pin_sources(f"b{b}", BEST_STATE, b) for b in BAND_CODES}
    f, v = copies_ac(folder, root, osdi, "band_codes", copies,
                     f"ac lin {len(EDGES)} {EDGES[0]:g} {EDGES[-1]:g}")
    if f.size != len(EDGES) or not np.allclose(f, EDGES, rtol=1e-9):
        raise m.MeasureError(f"{folder}/band_codes.txt: frequencies {f}")
    return {b: m.ratio(v[2 * i], v[2 * i + 1]) for i, b in enumerate(BAND_CODES)}, f


def best_codes(h: Dict[int, np.ndarray], f, edges=EDGES) -> Dict[float, Tuple[int, float]]:
    """At each frequency of edges, the band code of the most gain and that gain (dB); a
    tie goes to the lower code."""
    if not h:
        raise m.MeasureError("no band code swept")
    f = np.asarray(f, dtype=float)
    out = {}
    for fe in edges:
        i = np.flatnonzero(np.isclose(f, fe, rtol=1e-9))
        if i.size != 1:
            raise m.MeasureError(f"{fe / 1e9:g} GHz not swept")
        gains = {b: m.gain_db(complex(h[b][i[0]])) for b in sorted(h)}
        for b, g in gains.items():
            if not math.isfinite(g):
                raise m.MeasureError(f"band code {b}: gain {g} at {fe / 1e9:g} GHz")
        best = max(sorted(gains), key=lambda b: (gains[b], -b))
        out[fe] = (best, gains[best])
    return out


CROSSED_FIGS = ("gain_err_db", "band_err_db", "code_err_db")


def crossed_log(folder: str) -> Dict[str, float]:
    """Bench model's figures at one crossing, and that its card is there."""
    if not os.path.isfile(os.path.join(folder, "gibat_model.inc")):
        raise m.MeasureError(f"{folder}: no gibat_model.inc (run bench model there first)")
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise m.MeasureError(f"{path}: no such file (run bench model there first)")
    figs = {}
    for ln in open(path).read().splitlines():
        f = ln.split()
        if len(f) == 3 and f[1] == "=" and not ln.startswith("#"):
            try:
                figs[f[0]] = float(f[2])
            except ValueError:
                raise m.MeasureError(f"{path}: garbled line {ln!r}") from None
    for name in CROSSED_FIGS:
        if name not in figs:
            raise m.MeasureError(f"{path}: no figure {name}")
    return figs


def compression(folder: str, root: str, osdi: str) -> Dict[Tuple[int, int], float]:
    """Input 1-dB point of every state but code 0's (a leak, no gain to compress); None
    where the staircase ends first. One state a run: side by side, ngspice's first step
    failed on some state."""
    out = {}
    for r, k in STATES:
        if k == 0:
            continue
        g = ngspice.channel_gains(f"compression_r{r}_k{k}", model_top(folder),
                                  [f"pre_osdi {osdi}", "option method=gear"], (r, k),
                                  list(P_LEVELS), T_LEVEL, root, folder=folder)
        try:
            out[(r, k)] = m.p1db(list(P_LEVELS), g)
        except m.MeasureError as exc:
            if "never compresses" not in str(exc):
                raise
            out[(r, k)] = None
    return out


BENCH_FIGS = ("gain_err_db", "band_err_db", "ip1db_err_db")
DRIVE_FIGS = ("iip3_err_db", "iip3_model_dbm", "iip3_tr_dbm", "gain_maxin_err_db")
P1_STATES = [(1, 15), (1, 8), (1, 1), (0, 15)]
MAXIN_STATES = [(0, 1), (0, 15), (1, 1)]


def bench_log(folder: str) -> Dict:
    """What bench model_p1db printed at this corner: its figures, the transistors' and the
    model's IP1dB at the benched states, both channels' gain and phase of every state at
    2.2, 2.4 and 2.6 GHz, and the compressors it left out."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise m.MeasureError(f"{path}: no such file (run bench model_p1db first)")
    figs, ip1, band, left = {}, {}, {}, []
    heads = ("# ip1db rng k tr_dbm model_dbm gap_db",
             "# band GHz rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg")
    for ln in open(path).read().splitlines():
        f = ln.split()
        if ln in heads:
            continue
        try:
            if len(f) == 3 and f[1] == "=" and not ln.startswith("#"):
                figs[f[0]] = float(f[2])
            elif ln.startswith("# ip1db ") and len(f) == 7:
                ip1[(int(f[2]), int(f[3]))] = (float(f[4]), float(f[5]))
            elif ln.startswith("# band ") and len(f) == 9:
                g_tr, g_mod, p_tr, p_mod = (float(x) for x in f[5:])
                band.setdefault(float(f[2]) * 1e9, {})[(int(f[3]), int(f[4]))] = (
                    10 ** (g_tr / 20) * np.exp(1j * np.radians(p_tr)),
                    10 ** (g_mod / 20) * np.exp(1j * np.radians(p_mod)))
            elif ln.startswith("# compressor left out: "):
                left.append(ln[len("# compressor left out: "):])
        except ValueError:
            raise m.MeasureError(f"{path}: garbled line {ln!r}") from None
    for name in BENCH_FIGS:
        if name not in figs:
            raise m.MeasureError(f"{path}: no figure {name}")
    if sorted(ip1) != sorted(P1_STATES) or sorted(band) != [2.2e9, 2.4e9, 2.6e9] or any(len(v) != 32 for v in band.values()):
        raise m.MeasureError(f"{path}: {len(ip1)} IP1dB states, band at {sorted(band)}: incomplete")
    return {"figs": figs, "ip1db": ip1, "band": band, "left": left}


def drive_log(folder: str) -> Dict:
    """What bench model_drive printed at this corner: its figures, and both channels' gain
    at each range's largest operating input (state: level, transistors, model)."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise m.MeasureError(f"{path}: no such file (run bench model_drive first)")
    figs, maxin = {}, {}
    for ln in open(path).read().splitlines():
        f = ln.split()
        try:
            if len(f) == 3 and f[1] == "=" and not ln.startswith("#"):
                figs[f[0]] = float(f[2])
            elif ln.startswith("# maxin ") and f[2] != "rng":
                if len(f) != 8:
                    raise ValueError
                maxin[(int(f[2]), int(f[3]))] = (float(f[4]), float(f[5]), float(f[6]))
        except ValueError:
            raise m.MeasureError(f"{path}: garbled line {ln!r}") from None
    for name in DRIVE_FIGS:
        if name not in figs:
            raise m.MeasureError(f"{path}: no figure {name}")
    if sorted(maxin) != sorted(MAXIN_STATES):
        raise m.MeasureError(f"{path}: largest-input gain of {sorted(maxin)}: incomplete")
    return {"figs": figs, "maxin": maxin}


def verdict(ok: bool) -> str:
    return "pass" if ok else "**fail**"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--runs", required=True,
                    help="the run's spec folder: model_p1db/CORNER and model_drive/CORNER")
    ap.add_argument("--osdi", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--crossed", required=True,
                    help="the crossed run's spec folder: model/CROSSING")
    ap.add_argument("--crossings", required=True, help="the crossings, comma-separated")
    args = ap.parse_args(argv)
    crossings = [c for c in args.crossings.split(",") if c]
    if not crossings:
        raise m.MeasureError("no crossing named")
    root = os.getcwd()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    osdi = os.path.abspath(args.osdi)
    comp_rows, band_rows, edge_rows, ovl_rows, ovl_tables, sum_rows = [], [], [], [], [], []
    drive_rows, maxin_rows = [], []
    folders = [os.path.join(args.runs, "model_p1db", c) for c in CORNERS]
    for folder in folders:
        if not os.path.isfile(os.path.join(folder, "gibat_model.inc")):
            raise m.MeasureError(f"{folder}: no gibat_model.inc (run the model bench first)")
    logs = [bench_log(folder) for folder in folders]
    drives = [drive_log(os.path.join(args.runs, "model_drive", c)) for c in CORNERS]
    x_folders = [os.path.join(args.crossed, "model", c) for c in crossings]
    x_figs = [crossed_log(folder) for folder in x_folders]
    b_folders = folders + x_folders
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        swept = list(pool.map(sweeps, folders, [root] * 5, [osdi] * 5))
        compressed = list(pool.map(compression, folders, [root] * 5, [osdi] * 5))
        banded = list(pool.map(band_sweeps, b_folders, [root] * len(b_folders),
                               [osdi] * len(b_folders)))
    code_rows = []
    for name, (h, f) in zip(CORNERS + crossings, banded):
        best = best_codes(h, f)
        code_rows.append(f"| {name} | " + " | ".join(
            f"{best[fe][0]} | {best[fe][1]:.2f}" for fe in EDGES) + " |")
    x_rows = [f"| {c} | {fg['gain_err_db']:.3f} | {fg['band_err_db']:.3f} | {fg['code_err_db']:.3f} |"
              for c, fg in zip(crossings, x_figs)]
    left_out = []
    for c, (h, f), p1, log, drv in zip(CORNERS, swept, compressed, logs, drives):
        left_out += [f"{c}: {x}" for x in log["left"]]
        # compression, every state but code 0
        for s in STATES:
            if s[1] == 0:
                continue
            v = p1[s]
            txt = f"{v:.2f}" if v is not None else f"none up to {P_LEVELS[-1]:+.0f}"
            tr = f"{log['ip1db'][s][0]:.2f}" if s in log["ip1db"] else ""
            ok = v is None or v >= IP1DB_MIN
            comp_rows.append(f"| {c} | ({s[0]}, {s[1]}) | {txt} | {tr} | {verdict(ok)} |")
        # band
        for fe in EDGES:
            he = {s: m.at_frequency(f, h[s], fe) for s in STATES}
            gmax = m.gain_db(he[(1, 15)])
            span, step, prms = m.span_db(he), m.step_max_db(he), m.phase_rms_deg(he)
            ok = (gmax >= GAIN_MAX_MIN and span >= SPAN_MIN and step <= STEP_MAX
                  and prms <= PHASE_RMS_MAX)
            if fe in log["band"]:
                ht = {s: v[0] for s, v in log["band"][fe].items()}
                tr = [f"{m.gain_db(ht[(1, 15)]):.2f}", f"{m.span_db(ht):.2f}",
                      f"{m.step_max_db(ht):.2f}", f"{m.phase_rms_deg(ht):.2f}"]
            else:
                tr = ["not run"] * 4
            band_rows.append(f"| {c} | {fe / 1e9:.1f} | {gmax:.2f} | {tr[0]} | {span:.2f} | {tr[1]} | "
                             f"{step:.2f} | {tr[2]} | {prms:.2f} | {tr[3]} | {verdict(ok)} |")
        for s in STATES:
            g = [m.gain_db(x) for x in h[s]]
            cells = []
            for fe in (2.2e9, 2.4e9, 2.6e9):
                cells += [f"{m.gain_db(m.at_frequency(f, h[s], fe)):.2f}",
                          f"{m.gain_db(log['band'][fe][s][0]):.2f}"]
            edge_rows.append(f"| {c} | ({s[0]}, {s[1]}) | " + " | ".join(cells) + f" | {min(g):.2f} |")
        # overlap at 2.4 GHz
        h0 = {s: m.at_frequency(f, h[s], F0) for s in STATES}
        offset = m.gain_db(h0[(1, 15)]) - m.gain_db(h0[(0, 15)])
        ok = OFFSET_RANGE[0] <= offset <= OFFSET_RANGE[1]
        ovl_rows.append(f"| {c} | {offset:.2f} | {verdict(ok)} |")
        ovl_tables.append((c, overlap_md(h0)))
        # model against transistors, as bench model_p1db found it
        fg = log["figs"]
        gaps = " ".join(f"({s[0]}, {s[1]}) {mod - tr:+.2f}" for s, (tr, mod) in log["ip1db"].items())
        dg = drv["figs"]
        sum_rows.append(f"| {c} | {fg['gain_err_db']:.3f} | {fg['band_err_db']:.3f} | "
                        f"{fg['ip1db_err_db']:.2f} | {gaps} | {dg['iip3_err_db']:.2f} | "
                        f"{dg['gain_maxin_err_db']:.2f} |")
        drive_rows.append(f"| {c} | {dg['iip3_model_dbm']:.2f} | {dg['iip3_tr_dbm']:.2f} | "
                          f"{dg['iip3_model_dbm'] - dg['iip3_tr_dbm']:+.2f} |")
        for s, (p, g_tr, g_mod) in sorted(drv["maxin"].items(), reverse=True):
            maxin_rows.append(f"| {c} | ({s[0]}, {s[1]}) | {p:+.1f} | {g_mod:.2f} | {g_tr:.2f} | "
                              f"{g_mod - g_tr:+.2f} |")
    n_comp_fail = sum("fail" in r for r in comp_rows)
    n_band_fail = sum("fail" in r for r in band_rows)
    out = [
        "# GIBAT long records on the model",
        "",
        "Generated by `make records` (gibat/records.py); do not edit. "
        f"Run of commit {commit}{' with uncommitted changes' if dirty else ''}, {when}.",
        "Source of every figure here: **the model** (model/gibat.va compiled by OpenVAF), "
        "with each corner's parameters from bench model_p1db's block runs at that corner "
        "(`signoff sim signoff/gibat.toml model_p1db`, the core extracted), except the columns "
        "marked *transistors*: those are the transistor channel's figures (the extracted "
        "core, the other blocks as schematics) from the same run of bench model_p1db at the same "
        "corner, read from its log (`command.log` in each corner's folder of the run). "
        "The specification's binding rows are at 2.4 GHz on transistors; here their limits "
        "are held against the whole band and every state, as records, and a miss is "
        "recorded, not gated.",
        "",
        "## Model against transistors",
        "",
        "As benches model_p1db and model_drive found it at each corner: the worst gain gap over "
        "the 32 states at 2.4 GHz (row `model`, limit 0.5 dB), at 2.2 and 2.6 GHz (row "
        "`model_band`, 0.5 dB), the worst IP1dB gap over (1, 15), (1, 8), (1, 1) and (0, 15) "
        "(row `model_ip1db`, 1 dB) and each state's gap, model minus transistors, the IIP3 gap "
        "of (1, 15) (row `model_iip3`, 1 dB) and the worst gain gap at the largest operating "
        "input (row `model_gain_maxin`, 1 dB). The check judges the last three rows at tt; "
        "the other corners are recorded here, and a miss at one of them is recorded, not "
        "gated (design notes, section \"Model\").",
        "",
        "| corner | gain gap, 2.4 GHz (dB) | gain gap, 2.2 and 2.6 GHz (dB) | IP1dB gap, worst of four (dB) | IP1dB gap by state (dB) | IIP3 gap (dB) | gain gap at the largest input (dB) |",
        "|---|---|---|---|---|---|---|"] + sum_rows + [
        "",
        "## Band code",
        "",
        f"The band code (b2 b1 b0) that gives state ({BEST_STATE[0]}, {BEST_STATE[1]}) the most gain, "
        "and that gain (dB, pins to load), at each frequency: the calibration a user runs. On "
        "the model, at the five corners from bench model_p1db's cards and at the crossings "
        "from bench model's cards (`signoff sim signoff/crossed/gibat_crossed.toml model`, each "
        f"crossing's block runs). Code {NOMINAL_BAND} is nominal (the locked rows' code); a set bit "
        "adds capacitance, so code 7 tunes lowest.",
        "",
        "| corner | " + " | ".join(f"{fe / 1e9:.1f} GHz: code | gain (dB)" for fe in EDGES) + " |",
        "|---|" + "---|---|" * len(EDGES)] + code_rows + [
        "",
        "Bench model's own figures at each crossing, model against the transistor channel "
        "(the extracted core): worst gain gap over the 32 states at 2.4 GHz (row `model`), at "
        "2.2 and 2.6 GHz (row `model_band`), and over states (1, k) and (0, k), k = 15, 8, 4, 1, "
        "at 2.2, 2.4 and 2.6 GHz at the bench's second band code, 3 (row `model_code`). The rows bind at the five corners; "
        "here they are recorded.",
        "",
        "| crossing | gain gap, 2.4 GHz (dB) | gain gap, 2.2 and 2.6 GHz (dB) | gain gap, second band code (dB) |",
        "|---|---|---|---|"] + x_rows + [
        "",
        "## Two-tone and the largest operating input",
        "",
        "Bench model_drive at each corner, on the model and on transistors. IIP3 of state "
        "(1, 15): tones at 2.400 and 2.410 GHz of -25 dBm each from the 100 ohm source, the "
        "output's lines by DFT over one beat period (100 ns) once settled, the lower side.",
        "",
        "| corner | IIP3, model (dBm) | IIP3, transistors (dBm) | gap (dB) |",
        "|---|---|---|---|"] + drive_rows + [
        "",
        "Gain from the source EMF to the load at each range's largest operating input (dBm "
        "available, from doc/stress.md), one tone of 8 ns "
        "measured over its last 4 ns.",
        "",
        "| corner | state | input (dBm) | gain, model (dB) | gain, transistors (dB) | gap (dB) |",
        "|---|---|---|---|---|---|"] + maxin_rows + [
        "",
        "## Compression of every state",
        "",
        f"Input 1-dB point (dBm available from the 100 ohm source) of the 30 states with "
        f"k > 0 at each corner (code 0 passes only a leak, and is not compressed): one "
        f"staircase from {P_LEVELS[0]:.0f} to {P_LEVELS[-1]:+.0f} dBm in 1 dB steps of "
        f"{T_LEVEL * 1e9:.0f} ns, 2.4 GHz. Limit held: {IP1DB_MIN:.0f} dBm, the "
        "specification's row at maximum gain. The transistors' column holds bench model_p1db's "
        "transistor staircases (two levels 0.75 dB either side of the model's knee) at its four states. "
        + ("Compressors left out of the model because their block sweep never reaches 1 dB: "
           + "; ".join(left_out) + ". " if left_out else "")
        + f"Failures: {n_comp_fail} of {len(comp_rows)}.",
        "",
        "| corner | state (rng, k) | IP1dB, model (dBm) | IP1dB, transistors (dBm) | against -15 dBm |",
        "|---|---|---|---|---|"] + comp_rows + [
        "",
        "## Band: the rows across 2.2 to 2.6 GHz",
        "",
        "Maximum gain, span, largest step and RMS phase error (relative to (1, 15), states "
        "within 20 dB of maximum) at each frequency, pins to load; limits of the "
        "specification's rows (6 dB, 20 dB, 3 dB, 4 deg); the verdict is the model's. "
        "Transistors: bench model_p1db's ac at 2.2, 2.4 and 2.6 GHz; not run at 2.3 and 2.5 GHz. "
        f"Failures: {n_band_fail} of {len(band_rows)}.",
        "",
        "| corner | GHz | gain max, model (dB) | transistors | span, model (dB) | transistors | "
        "step, model (dB) | transistors | phase RMS, model (deg) | transistors | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|"] + band_rows + [
        "",
        "## Band: every state",
        "",
        "Gain (dB) of every state at 2.2, 2.4 and 2.6 GHz on the model and on transistors, "
        f"and the model's least over the band ({BAND.size} points).",
        "",
        "| corner | state | 2.2 GHz, model | transistors | 2.4 GHz, model | transistors | "
        "2.6 GHz, model | transistors | band minimum, model |",
        "|---|---|---|---|---|---|---|---|---|"] + edge_rows + [
        "",
        "## Range overlap",
        "",
        f"Offset between the ranges' code-15 gains at 2.4 GHz on the model; the span holds "
        f"for offsets of {OFFSET_RANGE[0]:.0f} to {OFFSET_RANGE[1]:.0f} dB (the architecture's budget).",
        "",
        "| corner | offset (dB) | verdict |",
        "|---|---|---|"] + ovl_rows
    for c, text in ovl_tables:
        out += ["", f"### Overlap at {c}", "", text.rstrip("\n")]
    with open(args.out, "w") as fh:
        fh.write("\n".join(out) + "\n")
    print(f"records: {args.out}; compression failures {n_comp_fail}, band failures {n_band_fail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
