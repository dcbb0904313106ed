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
P_LEVELS = np.arange(-40.0, 16.01, 1.0)     # available power, dBm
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


def fixture(root: str) -> List[str]:
    """The benches' fixture as a subcircuit, one copy a state."""
    body = open(os.path.join(root, "benches", "fixture.inc")).read().splitlines()
    return [".subckt fixt ep en prng pg3 pg2 pg1 pg0 vdd"] + body + [".ends fixt"]


def model_top(folder: str) -> List[str]:
    """The corner's supply and temperature, and the model as the top level gibat."""
    return corner_setup(folder) + [
        ".subckt gibat inp inn outp outn rng g3 g2 g1 g0 vdd vss",
        "Nm inp inn outp outn rng g3 g2 g1 g0 vdd vss gibat_m",
        ".ends gibat",
        f".include {os.path.abspath(os.path.join(folder, 'gibat_model.inc'))}",
        "Vdd vdd 0 {vdd}"]


def sweeps(folder: str, root: str, osdi: str) -> Dict[Tuple[int, int], np.ndarray]:
    """Gain pins-to-load of every state over 2.2 to 2.6 GHz, all states side by side."""
    lines, vecs = model_top(folder) + fixture(root), []
    for r, k in STATES:
        t = f"r{r}k{k}"
        bits = [(k >> (3 - i)) & 1 for i in range(4)]
        lines += [f"Vs_{t} ep_{t} en_{t} dc 0 ac 1", f"Vr_{t} pr_{t} 0 {{vdd*{r}}}"]
        lines += [f"Vg{3 - i}_{t} pg{3 - i}_{t} 0 {{vdd*{b}}}" for i, b in enumerate(bits)]
        lines += [f"X_{t} ep_{t} en_{t} pr_{t} pg3_{t} pg2_{t} pg1_{t} pg0_{t} vdd fixt"]
        vecs += [f"v(x_{t}.outp,x_{t}.outn)", f"v(x_{t}.inp,x_{t}.inn)"]
    deck = ["GIBAT records: sweeps"] + lines + [
        ".control", f"pre_osdi {osdi}", "set num_threads=1",
        f"ac lin {BAND.size} {BAND[0]:g} {BAND[-1]:g}",
        "wrdata sweeps.txt " + " ".join(vecs), ".endc", ".end"]
    ngspice.run("sweeps.sp", "\n".join(deck) + "\n", folder=folder)
    f, v = m.read_ac_vectors(os.path.join(folder, "sweeps.txt"), len(vecs))
    if f.size != BAND.size:
        raise m.MeasureError(f"sweeps.txt: {f.size} frequencies")
    return {s: m.ratio(v[2 * i], v[2 * i + 1]) for i, s in enumerate(STATES)}, f


def compression(folder: str, root: str, osdi: str) -> Dict[Tuple[int, int], float]:
    """Input 1-dB point of every state; None where the staircase ends first. One state
    a run: side by side, ngspice's first step failed on some state."""
    out = {}
    for r, k in STATES:
        g = ngspice.channel_gains(f"compression_r{r}_k{k}", model_top(folder),
                                  [f"pre_osdi {osdi}"], (r, k), list(P_LEVELS), T_LEVEL,
                                  root, folder=folder)
        try:
            out[(r, k)] = m.p1db(list(P_LEVELS), g)
        except m.MeasureError as exc:
            if "never compresses" not in str(exc):
                raise
            out[(r, k)] = None
    return out


def verdict(ok: bool) -> str:
    return "pass" if ok else "**fail**"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--runs", required=True, help="model bench run folders, one a corner")
    ap.add_argument("--osdi", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=1)
    args = ap.parse_args(argv)
    root = os.getcwd()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    osdi = os.path.abspath(args.osdi)
    out = [
        "# GIBAT long records on the model",
        "",
        "Generated by `make records` (gibat/records.py); do not edit. "
        f"Run of commit {commit}{' with uncommitted changes' if dirty else ''}, {when}.",
        "Source of every figure here: **the model** (model/gibat.va compiled by OpenVAF), "
        "with each corner's parameters from bench model's block runs at that corner "
        "(`signoff sim signoff/gibat.toml model`, the core extracted). The specification's "
        "binding rows are at 2.4 GHz on transistors; here their limits are held against "
        "the whole band and every state, as records, and a miss is recorded, not gated.",
        ""]
    comp_rows, band_rows, edge_rows, ovl_rows, ovl_tables = [], [], [], [], []
    folders = [os.path.join(args.runs, c) for c in CORNERS]
    for folder in folders:
        if not os.path.isfile(os.path.join(folder, "gibat_model.inc")):
            raise m.MeasureError(f"{folder}: no gibat_model.inc (run the model bench first)")
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        swept = list(pool.map(sweeps, folders, [root] * 5, [osdi] * 5))
        compressed = list(pool.map(compression, folders, [root] * 5, [osdi] * 5))
    for c, (h, f), p1 in zip(CORNERS, swept, compressed):
        # compression, every state
        for s in STATES:
            v = p1[s]
            txt = f"{v:.2f}" if v is not None else f"none up to {P_LEVELS[-1]:+.0f}"
            ok = v is None or v >= IP1DB_MIN
            comp_rows.append(f"| {c} | ({s[0]}, {s[1]}) | {txt} | {verdict(ok)} |")
        # band
        for fe in EDGES:
            he = {s: m.at_frequency(f, h[s], fe) for s in STATES}
            gmax = m.gain_db(he[(1, 15)])
            span, step, prms = m.span_db(he), m.step_max_db(he), m.phase_rms_deg(he)
            ok = (gmax >= GAIN_MAX_MIN and span >= SPAN_MIN and step <= STEP_MAX
                  and prms <= PHASE_RMS_MAX)
            band_rows.append(f"| {c} | {fe / 1e9:.1f} | {gmax:.2f} | {span:.2f} | {step:.2f} | "
                             f"{prms:.2f} | {verdict(ok)} |")
        for s in STATES:
            g = [m.gain_db(x) for x in h[s]]
            edge_rows.append(f"| {c} | ({s[0]}, {s[1]}) | {g[0]:.2f} | "
                             f"{m.gain_db(m.at_frequency(f, h[s], F0)):.2f} | {g[-1]:.2f} | "
                             f"{min(g):.2f} |")
        # overlap at 2.4 GHz
        h0 = {s: m.at_frequency(f, h[s], F0) for s in STATES}
        offset = m.gain_db(h0[(1, 15)]) - m.gain_db(h0[(0, 15)])
        ok = OFFSET_RANGE[0] <= offset <= OFFSET_RANGE[1]
        ovl_rows.append(f"| {c} | {offset:.2f} | {verdict(ok)} |")
        ovl_tables.append((c, overlap_md(h0)))
    n_comp_fail = sum("fail" in r for r in comp_rows)
    n_band_fail = sum("fail" in r for r in band_rows)
    out += [
        "## Compression of every state",
        "",
        f"Input 1-dB point (dBm available from the 100 ohm source) of all 32 states at "
        f"each corner: one staircase from {P_LEVELS[0]:.0f} to {P_LEVELS[-1]:+.0f} dBm in 1 dB "
        f"steps of {T_LEVEL * 1e9:.0f} ns, 2.4 GHz. Limit held: {IP1DB_MIN:.0f} dBm, the "
        "specification's row at maximum gain. Where the bench model's attenuator and gm "
        "staircases ended before 1 dB, their compressors are lower bounds, and so are the "
        "figures of the states they set. "
        f"Failures: {n_comp_fail} of {len(comp_rows)}.",
        "",
        "| corner | state (rng, k) | IP1dB (dBm) | against -15 dBm |",
        "|---|---|---|---|"] + comp_rows + [
        "",
        "## Band: the rows across 2.2 to 2.6 GHz",
        "",
        "Maximum gain, span, largest step and RMS phase error (relative to (1, 15), states "
        "within 20 dB of maximum) at each frequency, pins to load; limits of the "
        "specification's rows (6 dB, 20 dB, 3 dB, 4 deg). "
        f"Failures: {n_band_fail} of {len(band_rows)}.",
        "",
        "| corner | GHz | gain max (dB) | span (dB) | step (dB) | phase RMS (deg) | verdict |",
        "|---|---|---|---|---|---|---|"] + band_rows + [
        "",
        "## Band: every state",
        "",
        "Gain (dB) of every state at 2.2, 2.4 and 2.6 GHz and its least over the band "
        f"({BAND.size} points).",
        "",
        "| corner | state | 2.2 GHz | 2.4 GHz | 2.6 GHz | band minimum |",
        "|---|---|---|---|---|---|"] + edge_rows + [
        "",
        "## Range overlap",
        "",
        f"Offset between the ranges' code-15 gains at 2.4 GHz; the span holds for offsets "
        f"of {OFFSET_RANGE[0]:.0f} to {OFFSET_RANGE[1]:.0f} dB (the architecture's budget).",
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
