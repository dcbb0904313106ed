"""ngspice runs of the command benches."""
from __future__ import annotations

import os
import re
import subprocess
from typing import Dict, List, Optional, Sequence, Tuple

import numpy as np

from . import measure as m
from .measure import MeasureError

# Transient grid of the RF benches: 8 ps written out (52 samples a 2.4 GHz cycle).
# Largest step 15.5 ps (27 a cycle) where gain is read against 0.5 dB: within 0.003
# dB of gain and 0.02 dB of IP1dB of 7.77 ps runs at tt, a third less CPU (design
# note 100); 7.77 ps where peaks, 0.1 dB or two-tone products are read (benches
# stress and switching, the model's two-tones: at 15.5 ps the rule's frequency warping
# read a detuned tank 0.13 dB low, and the two-tones' products moved IIP3 4 dB, note 103).
# Both lie off the benches' edges: a time point landing on a pulse edge stopped
# ngspice with "timestep too small".
DT = 8e-12
TMAX = 15.5e-12
TMAX_FINE = 7.77e-12

# Tone staircases: start and edges between levels
T_START = 2e-9
T_RAMP = 0.3e-9

# Solver of the decks that run op and ac only: KLU, a third less CPU than Sparse at
# the slow corners with the same figures. Transients stay on Sparse (bench wake's
# stopped on KLU) and .noise too (KLU breaks it): design note 105.
SOLVER = ".options klu"

# Words in an ngspice log that mean the run did not do what it was asked.
FAILURE_WORDS = ("error", "aborted", "timestep too small", "singular matrix")


def signoff_env(*names: str) -> List[str]:
    """The values of signoff's variables SIGNOFF_<name>, failing where one is not set."""
    vals = []
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise MeasureError(f"not run by signoff: SIGNOFF_{name} is not set")
        vals.append(value)
    return vals


def deck_head(root: str, modes: bool = True, klu: bool = False,
              netlist: Optional[str] = None) -> List[str]:
    """Lines that bring in the corner's models, the blocks, the top level, the bench
    fixture and the supply; with modes, the mode pins as the locked rows take them
    (benches/modes.inc), else the bench drives pen and pb2..pb0 itself; with klu,
    the op and ac decks' solver; netlist, a copy of the blocks in place of signoff's."""
    header, own = signoff_env("HEADER", "NETLIST")
    return [f".include {header}",
            f".include {netlist or own}",
            f".include {root}/spice/gibat.spice",
            f".include {root}/benches/fixture.inc"] + (
            [f".include {root}/benches/modes.inc"] if modes else []) + [
            "Vdd vdd 0 {vdd}"] + ([SOLVER] if klu else [])


def subckt(text: str, cell: str) -> Tuple[int, int]:
    """Where subcircuit cell's lines, .subckt to .ends, lie in a netlist's text."""
    sub = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not sub:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return sub.start(), sub.end()


def staircase_pwl(amps: Sequence[float], t_start: float, t_level: float,
                  t_ramp: float) -> Tuple[str, float]:
    """A tone envelope: nil until t_start, then each amplitude held t_level after a
    t_ramp edge. Returns the pwl source value and the stop time."""
    pts, t = ["0 0", f"{t_start:.4e} 0"], t_start
    for a in amps:
        pts.append(f"{t + t_ramp:.4e} {a:.6e}")
        t += t_level
        pts.append(f"{t:.4e} {a:.6e}")
    return "pwl(" + " ".join(pts) + ")", t


def check_log(text: str, where: str) -> None:
    """Fail if an ngspice log shows an error or an aborted analysis."""
    low = text.lower()
    for word in FAILURE_WORDS:
        if word in low:
            raise MeasureError(f"ngspice: '{word}' in {where}")
    if "simulation executed" not in low and "data rows" not in low:
        raise MeasureError(f"ngspice: no analysis ran in {where}")


def printed(log: str, names: Sequence[str]) -> Dict[str, float]:
    """The values that `print NAME` wrote into a log (a line "NAME = value"), by name;
    fails on a name not printed or a value that is not a finite number."""
    vals = {}
    for name in names:
        mm = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if not mm:
            raise MeasureError(f"{name} not printed in the log")
        try:
            vals[name] = float(mm.group(1))
        except ValueError:
            raise MeasureError(f"{name} printed as {mm.group(1)!r}") from None
        if not np.isfinite(vals[name]):
            raise MeasureError(f"{name} printed as {mm.group(1)!r}")
    return vals


def run(name: str, text: str, timeout_s: int = 3600, folder: Optional[str] = None) -> str:
    """Write deck `name` into folder (default $SIGNOFF_DIR), run it there, check its
    log; return the deck's path."""
    run_dir = os.path.abspath(folder) if folder else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasureError("not run by signoff: SIGNOFF_DIR is not set")
    path = os.path.join(run_dir, name)
    with open(path, "w") as fh:
        fh.write(text)
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, stdout=fh,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    with open(log) as fh:
        body = fh.read()
    if proc.returncode != 0:
        raise MeasureError(f"ngspice exited with {proc.returncode} on {path}; see {log}")
    check_log(body, log)
    return path


def channel_deck(name: str, top: List[str], pre: List[str], state: Tuple[int, int],
                 source: str, t_stop: float, root: str, folder: Optional[str] = None,
                 tmax: float = TMAX) -> Tuple[np.ndarray, np.ndarray]:
    """One state through the benches' fixture, driven by the source line `source` (a
    B source between ep and en), from the start to t_stop: the record of v(outp,outn).
    top defines the models, vdd and gibat; pre holds control lines run before the
    circuit is read."""
    rng, k = state
    bits = [(k >> (3 - i)) & 1 for i in range(4)]
    deck = [f"GIBAT channel: {name}"] + top + [
        f".include {root}/benches/fixture.inc", f".include {root}/benches/modes.inc", source,
        f"Vrng prng 0 {{vdd*{rng}}}"] + [
        f"Vg{3 - i} pg{3 - i} 0 {{vdd*{b}}}" for i, b in enumerate(bits)] + [
        ".control"] + pre + ["set num_threads=1",
        f"tran {DT:g} {t_stop:.4e} 0 {tmax:g}", "linearize",
        f"wrdata {name}.txt v(outp,outn)", ".endc", ".end"]
    path = run(f"{name}.sp", "\n".join(deck) + "\n", timeout_s=1800, folder=folder)
    d = m.read_table(os.path.splitext(path)[0] + ".txt", 2, 100)
    return d[:, 0], d[:, 1]


def channel_gains(name: str, top: List[str], pre: List[str], state: Tuple[int, int],
                  levels_dbm: Sequence[float], t_level: float, root: str,
                  folder: Optional[str] = None, f0: float = 2.4e9) -> List[float]:
    """Gain from the source EMF to the load of one state at each level of a tone
    staircase, each level measured over its second half."""
    env, t_stop = staircase_pwl([m.vemf_for_dbm(p) for p in levels_dbm],
                                T_START, t_level, T_RAMP)
    source = f"Venv env 0 {env}\nBs ep en v = v(env)*sin(2*pi*{f0:g}*time)"
    t, v = channel_deck(name, top, pre, state, source, t_stop, root, folder)
    gains = []
    for i, p in enumerate(levels_dbm):
        t1 = T_START + (i + 1) * t_level
        gains.append(m.gain_db(m.tone(t, v, f0, t1 - 0.5 * t_level, t1) / m.vemf_for_dbm(p)))
    return gains


def channel_two_tone(name: str, top: List[str], pre: List[str], state: Tuple[int, int],
                     p_dbm: float, f1: float, f2: float, t_stop: float, root: str,
                     folder: Optional[str] = None):
    """Two tones of p_dbm each (available from the source) into one state, from the
    start: the record of v(outp,outn) (time, volts)."""
    a = m.vemf_for_dbm(p_dbm)
    source = f"Bs ep en v = {a:.6e}*(sin(2*pi*{f1:g}*time) + sin(2*pi*{f2:g}*time))"
    return channel_deck(name, top, pre, state, source, t_stop, root, folder, TMAX_FINE)
