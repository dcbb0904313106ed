"""Bench powerup: settled currents, start-up time and the bias loops' overshoot."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

T_SETTLE = (11e-6, 12e-6)
NAMES = ["idd", "icore", "isf", "ibias", "icgm", "isu", "irep", "ihold"]


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    d = m.read_table(os.path.join(run, "powerup.txt"), 2 * len(NAMES), min_rows=5000)
    t = d[:, 0]
    if t[-1] < T_SETTLE[1] * 0.999:
        raise m.MeasureError(f"powerup.txt ends at {t[-1]:g} s")
    cur = {n: d[:, 2 * i + 1] for i, n in enumerate(NAMES)}
    last = (t >= T_SETTLE[0]) & (t <= T_SETTLE[1])
    settled = {n: float(np.mean(v[last])) for n, v in cur.items()}
    idd = settled["idd"]
    if idd <= 0:
        raise m.MeasureError("settled supply current is not positive")
    # start: idd stays within 1 % from here on
    outside = np.flatnonzero(np.abs(cur["idd"] - idd) > 0.01 * idd)
    if outside.size == 0:
        raise m.MeasureError("the supply current never left its settled band: no ramp seen")
    t_start = t[outside[-1] + 1] if outside[-1] + 1 < t.size else t[-1]
    if t_start >= T_SETTLE[0]:
        raise m.MeasureError(f"not settled before {T_SETTLE[0]:g} s")
    # overshoot: peak above settled, in % of settled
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
    print(m.fig("ihold_ua", settled["ihold"] * 1e6))
    print(m.fig("irep_ua", settled["irep"] * 1e6))
    print(m.fig("icore_peak_pct", core_peak))
    print(f"# isf_ma is per follower; icore_ma is the drawn core's ground, its replica half "
          f"included (irep_ua: XPBG's current less XPCG's, what rd passes on); overshoot worst in {which}")
    print(f"# overshoot: constant-gm core {over['icgm']:.2f} %, replica stack {over['irep']:.2f} %; "
          f"VGA core peak {core_peak:.2f} % above its settled current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
