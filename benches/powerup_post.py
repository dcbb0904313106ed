"""Post script of bench powerup: settled currents, start-up time and overshoot.

powerup.txt holds, on a 2 ns grid from the start of the supply ramp (t = 0), the
supply current and the currents of the VGA core, the followers, the bias block, the
constant-gm core, the start-up device and the replica stack. Settled values are the means over the
last 1 us (11..12 us).
- idd_ma: settled supply current.
- t_start_us: from t = 0 until the supply current stays within 1 % of its settled
  value.
- overshoot_pct: the larger peak, above its settled value, of the two bias loops'
  currents: the constant-gm core's and the replica stack's (the loop that sets the
  units' gate bias), in % of that settled value; 0 when neither rises above it.
- icore_peak_pct (unlocked): the same for the VGA core's current, which also moves
  when vatt steps up at the bias's start and lifts the gm gates through the coupling
  MIMs until the gate feed recovers.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

T_SETTLE = (11e-6, 12e-6)


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = m.read_table(os.path.join(run, "powerup.txt"), 14, min_rows=5000)
    t = d[:, 0]
    if t[-1] < T_SETTLE[1] * 0.999:
        raise m.MeasureError(f"powerup.txt ends at {t[-1]:g} s")
    names = ["idd", "icore", "isf", "ibias", "icgm", "isu", "irep"]
    cur = {n: d[:, 2 * i + 1] for i, n in enumerate(names)}
    last = (t >= T_SETTLE[0]) & (t <= T_SETTLE[1])
    settled = {n: float(np.mean(v[last])) for n, v in cur.items()}
    idd = settled["idd"]
    if idd <= 0:
        raise m.MeasureError("settled supply current is not positive")
    outside = np.flatnonzero(np.abs(cur["idd"] - idd) > 0.01 * idd)
    if outside.size == 0:
        raise m.MeasureError("the supply current never left its settled band: no ramp seen")
    t_start = t[outside[-1] + 1] if outside[-1] + 1 < t.size else t[-1]
    if t_start >= T_SETTLE[0]:
        raise m.MeasureError(f"not settled before {T_SETTLE[0]:g} s")
    over = {}
    for n in ("icgm", "irep", "icore"):
        if settled[n] <= 0:
            raise m.MeasureError(f"{n}: settled current is not positive")
        over[n] = max(0.0, (float(np.max(cur[n])) - settled[n]) / settled[n] * 100.0)
    core_peak = over.pop("icore")
    ov, which = m.worst(over)
    print(m.fig("idd_ma", idd * 1e3))
    print(m.fig("t_start_us", t_start * 1e6))
    print(m.fig("overshoot_pct", ov))
    print(m.fig("icore_ma", settled["icore"] * 1e3))
    print(m.fig("isf_ma", settled["isf"] * 1e3 / 2.0))
    print(m.fig("ibias_ma", settled["ibias"] * 1e3))
    print(m.fig("isu_ua", settled["isu"] * 1e6))
    print(m.fig("irep_ua", settled["irep"] * 1e6))
    print(m.fig("icore_peak_pct", core_peak))
    print(f"# isf_ma is per follower (half the followers' ground current); overshoot worst in {which}")
    print(f"# overshoot: constant-gm core {over['icgm']:.2f} %, replica stack {over['irep']:.2f} %; "
          f"VGA core peak {core_peak:.2f} % above its settled current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
