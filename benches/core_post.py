"""Post script of bench core: figures from the 14 code files that core.sp wrote."""
import os
import sys

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

F0 = 2.4e9
CODES = range(2, 16)


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    h = {}
    for k in CODES:
        f, ratio = m.read_ac_ratio(os.path.join(run, f"core_k{k}.txt"))
        h[k] = m.at_frequency(f, ratio, F0)
    err = {k: m.phase_diff_deg(h[k], h[15]) for k in CODES}
    worst, where = m.worst(err)
    print(m.fig("phase_rms_deg", m.phase_err_rms_deg(h.values(), h[15])))
    print(m.fig("phase_max_deg", worst))
    print(m.fig("gain_db", m.gain_db(h[15])))
    print(f"# phase worst at k={where}")
    print("# code table: k gain_db phase_err_deg (v(xdut.op,xdut.on) / v(inp,inn))")
    for k in reversed(CODES):
        print(f"# {k:2d} {m.gain_db(h[k]):8.3f} {err[k]:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
