"""ngspice runs of the command benches."""
from __future__ import annotations

import os
import subprocess
from typing import List, Sequence, Tuple

from .measure import MeasureError

# Transient grid of the RF benches: 8 ps written out (52 samples a 2.4 GHz cycle);
# the largest step is kept at 7.77 ps, off the benches' edges, since a time point
# landing on a pulse edge stopped ngspice with "timestep too small".
DT = 8e-12
TMAX = 7.77e-12

# Words in an ngspice log that mean the run did not do what it was asked.
FAILURE_WORDS = ("error", "aborted", "timestep too small", "singular matrix")


def deck_head(root: str) -> List[str]:
    """Lines that bring in the corner's models, the blocks, the top level, the bench
    fixture and the supply."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        raise MeasureError(f"not run by signoff: {exc.args[0]} is not set") from None
    return [f".include {header}",
            f".include {netlist}",
            f".include {root}/spice/gibat.spice",
            f".include {root}/benches/fixture.inc",
            "Vdd vdd 0 {vdd}"]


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


def run(name: str, text: str, timeout_s: int = 3600) -> str:
    """Write deck `name` into $SIGNOFF_DIR, run it there, check its log; return the
    deck's path."""
    run_dir = os.environ.get("SIGNOFF_DIR")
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
