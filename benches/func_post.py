"""Post script of benches func and func_all.

func_all: 32 states of ts = 10 ns (n < 16: rng 1, else 0; k = 15 - n mod 16); the
gain is read over the last 4 ns of each state.
func: 8 states of ts = 28 ns (codes 15, 8, 7, 1 in range 1, then in range 0); the
gain over 10..14 ns of each state, the rest window over 20..28 ns.
Both compare each state's transient gain (k > 0) with the ac gain that the same deck
wrote, and print gain_err_db; func also prints quiet_mv, the larger of the
differential and common-mode output peaks (mean removed) over the rest windows.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

F0 = 2.4e9
PLANS = {
    "func_all": dict(ts=10e-9, gain=(6e-9, 10e-9), rest=None,
                     states=[(1, 15 - n) for n in range(16)] + [(0, 15 - n) for n in range(16)]),
    "func": dict(ts=28e-9, gain=(10e-9, 14e-9), rest=(20e-9, 28e-9),
                 states=[(1, 15), (1, 8), (1, 7), (1, 1), (0, 15), (0, 8), (0, 7), (0, 1)]),
}


def main(bench: str) -> int:
    plan = PLANS[bench]
    run = os.environ.get("SIGNOFF_DIR", ".")
    data = m.read_table(os.path.join(run, "tran.txt"), 8, min_rows=1000)
    t = data[:, 0]
    for col in (2, 4, 6):
        if not np.allclose(t, data[:, col]):
            raise m.MeasureError("tran.txt: time columns differ")
    outp, outn, inp, inn = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    vout, vin = outp - outn, inp - inn
    ts = plan["ts"]
    if t[-1] < ts * len(plan["states"]) - 1e-12:
        raise m.MeasureError(f"tran.txt ends at {t[-1]:g} s, before the last state")
    errs, quiet = {}, {}
    for n, (rng, k) in enumerate(plan["states"]):
        base = n * ts
        if k > 0:
            f, ratio = m.read_ac_ratio(os.path.join(run, f"ac_r{rng}_k{k}.txt"))
            g_ac = m.gain_db(m.at_frequency(f, ratio, F0))
            t0, t1 = base + plan["gain"][0], base + plan["gain"][1]
            g_tr = m.gain_db(m.tone(t, vout, F0, t0, t1) / m.tone(t, vin, F0, t0, t1))
            errs[(rng, k)] = g_tr - g_ac
            print(f"# state rng={rng} k={k:2d}: ac {g_ac:8.3f} dB  transient {g_tr:8.3f} dB  gap {g_tr - g_ac:+.3f} dB")
        if plan["rest"]:
            sel = (t >= base + plan["rest"][0]) & (t <= base + plan["rest"][1])
            dm = m.peak_dev(vout[sel])
            cm = m.peak_dev(0.5 * (outp[sel] + outn[sel]))
            quiet[(rng, k)] = max(dm, cm) * 1e3
            print(f"# rest after rng={rng} k={k:2d}: differential {dm*1e3:.4f} mV  common mode {cm*1e3:.4f} mV")
    err, where = m.worst(errs)
    print(m.fig("gain_err_db", err))
    print(f"# worst gain gap at rng={where[0]} k={where[1]}")
    if plan["rest"]:
        q, where = m.worst(quiet)
        print(m.fig("quiet_mv", q))
        print(f"# largest rest-window peak after rng={where[0]} k={where[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
