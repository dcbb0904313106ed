"""Post script of bench ac: figures from the 32 state files that ac.sp wrote."""
import os
import sys

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

F0 = 2.4e9


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    h = {}
    for rng in (0, 1):
        for k in range(16):
            f, ratio = m.read_ac_ratio(os.path.join(run, f"ac_r{rng}_k{k}.txt"))
            h[(rng, k)] = m.at_frequency(f, ratio, F0)
    lines = [
        m.fig("gain_max_db", m.gain_db(h[m.MAX_STATE])),
        m.fig("span_db", m.span_db(h)),
        m.fig("step_max_db", m.step_max_db(h)),
        m.fig("phase_rms_deg", m.phase_rms_deg(h)),
    ]
    law, where = m.law_err_db(h)
    lines.append(m.fig("law_err_db", law))
    print("\n".join(lines))
    print(f"# law worst at rng={where[0]} k={where[1]}")
    print("# state table: rng k gain_db phase_deg")
    for rng in (1, 0):
        for k in range(15, -1, -1):
            v = h[(rng, k)]
            print(f"# {rng} {k:2d} {m.gain_db(v):8.3f} {m.phase_deg(v):9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
