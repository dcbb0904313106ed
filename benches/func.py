"""Benches func, func_all and switching: the channel stepped through its states by the pins."""
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat.ngspice import DT, TMAX, TMAX_FINE  # noqa: E402

F0 = 2.4e9
P_TONE_DBM = -25.0
T_EDGE = 100e-12          # pin edges
T_ENV = 0.2e-9            # tone envelope edges
T_RANGE = 60e-9           # settling allowed after a range change

# Long holds: one change each, from the DC point of its first state, the tone on
# throughout; the time to come within TOL_DB of the second state's ac gain and stay
T_CHANGE = 3e-9           # the tank takes the tone within 1 ns
TOL_DB = 0.1
HOLDS = [  # figure, from, to, hold after the change
    ("t_settle_range_up_ns", (0, 15), (1, 15), 80e-9),    # 41 ns at ss_cold
    ("t_settle_range_down_ns", (1, 15), (0, 15), 80e-9),  # 45 ns at ss_cold
    ("t_settle_code_7_8_ns", (1, 7), (1, 8), 30e-9),      # 12 ns at ss_cold
    ("t_settle_code_0_15_ns", (1, 0), (1, 15), 30e-9),    # 14 ns at ss_cold
]

WALKS = {
    "func_all": dict(states=[(1, k) for k in range(15, -1, -1)] + [(0, k) for k in range(15, -1, -1)],
                     settle=5e-9, meas=3e-9, rest=None),    # code changes settle in 4.6 ns at tt
    "func": dict(states=[(1, 15), (1, 8), (1, 7), (1, 1), (0, 15), (0, 8), (0, 7), (0, 1)],
                 settle=10e-9, meas=4e-9, rest=(6e-9, 8e-9)),   # ring-down, then the quiet window
}
PINS = ("rng", "g3", "g2", "g1", "g0")

# Band rest windows (bench func): state (1, 15) stepped from code 4 through the codes
# that bench trim picks at tt for 2.2, 2.3, 2.4, 2.5 and 2.6 GHz; the walk rests at
# code 4. All eight codes would cost about 1.9 CPU minutes at tt, against 1.5.
BAND_CODES = (7, 5, 3, 2, 0)
BAND = ("b2", "b1", "b0")
T_BURST = 1.5e-9          # tone after each band edge: 3 of the tank's 0.53 ns time constants
# ring-down as the walk's; the window 4 ns (9.6 cycles), not 8: 0.4 CPU minutes less
# a corner (a ring-down of 4 ns left the tone's tail, 39 uV, in the window)
BAND_REST = (6e-9, 4e-9)


def levels(state):
    rng, k = state
    return {"rng": rng, "g3": (k >> 3) & 1, "g2": (k >> 2) & 1, "g1": (k >> 1) & 1, "g0": k & 1}


def schedule(walk):
    """Start, gain window and rest window of each state, and the end time."""
    plan, t, prev = [], 0.0, None
    for s in walk["states"]:
        settle = walk["settle"]
        if prev is not None and prev[0] != s[0]:
            settle = T_RANGE
        t_tone_on = t + (0.5e-9 if walk["rest"] else 0.0)
        t_gain = (t_tone_on + settle, t_tone_on + settle + walk["meas"])
        t_end = t_gain[1]
        rest = None
        if walk["rest"]:
            rest = (t_end + T_ENV + walk["rest"][0], t_end + T_ENV + walk["rest"][0] + walk["rest"][1])
            t_end = rest[1]
        plan.append(dict(state=s, start=t, tone_on=t_tone_on, gain=t_gain, rest=rest, end=t_end))
        t, prev = t_end, s
    return plan, t


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def ac_deck(states):
    lines = ["GIBAT func: ac reference of every state"] + ngspice.deck_head(ROOT, klu=True) + [
        "Vs ep en dc 0 ac 1",
        ".param p_rng=1 p_g3=1 p_g2=1 p_g1=1 p_g0=1"]
    lines += [f"V{p} p{p} 0 {{vdd*p_{p}}}" for p in PINS]
    lines += [".control", "set num_threads=1"]
    for s in states:
        for p, v in levels(s).items():
            lines.append(f"alterparam p_{p} = {v}")
        lines += ["reset", f"ac lin 1 {F0:g} {F0:g}",
                  f"wrdata ac_r{s[0]}_k{s[1]}.txt v(outp,outn) v(inp,inn)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_tail(name, t_stop, tmax=TMAX):
    """The transient, its pins and output written to name.txt."""
    return [".control", "set num_threads=1",
            f"tran {DT:g} {t_stop:.6e} 0 {tmax:g}",
            "linearize v(outp) v(outn) v(inp) v(inn)",
            f"wrdata {name}.txt v(outp) v(outn) v(inp) v(inn)", ".endc", ".end"]


def band_schedule(rest):
    """Band edge, tone burst and rest window of each code, and the end time."""
    plan, t = [], 2 * T_EDGE
    for code in BAND_CODES:
        on = t + 2 * T_EDGE
        off = on + T_BURST
        r0 = off + T_ENV + rest[0]
        plan.append(dict(code=code, start=t, tone=(on, off), rest=(r0, r0 + rest[1])))
        t = r0 + rest[1]
    return plan, t


def band_deck(plan, t_stop):
    """State (1, 15) from the DC point at code 4; the band pins step with real edges
    through the fixture's 1 kohm, each code rung with a tone burst, then rested."""
    a = m.vemf_for_dbm(P_TONE_DBM)
    env = [(0.0, 0)]
    for st in plan:
        on, off = st["tone"]
        env += [(on, 0), (on + T_ENV, a), (off, a), (off + T_ENV, 0)]
    pins = {}
    for i, p in enumerate(BAND):
        v = [("{vdd}" if (c >> (2 - i)) & 1 else "0") for c in (4,) + BAND_CODES]
        pts = [(0.0, v[0])]
        for n, st in enumerate(plan):
            pts += [(st["start"], v[n]), (st["start"] + T_EDGE, v[n + 1])]
        pins[p] = pts
    lines = ["GIBAT func: the band pins step through the codes at (1, 15)"] + ngspice.deck_head(
        ROOT, modes=False) + [
        f"Venv env 0 {pwl(env)}",
        f"Bs ep en v = v(env)*sin(2*pi*{F0:g}*time)",
        "Ven pen 0 {vdd}"]
    lines += [f"V{p} p{p} 0 {{vdd}}" for p in PINS]
    lines += [f"V{p} p{p} 0 {pwl(pins[p])}" for p in BAND]
    return "\n".join(lines + tran_tail("band", t_stop)) + "\n"


def rest_peaks(t, outp, outn, window):
    """Differential and common-mode peaks, mean removed, over a rest window."""
    sel = (t >= window[0]) & (t <= window[1])
    return m.peak_dev(outp[sel] - outn[sel]), m.peak_dev(0.5 * (outp[sel] + outn[sel]))


def walk_deck(plan, t_stop, gated):
    a = m.vemf_for_dbm(P_TONE_DBM)
    if gated:
        env = [(0.0, 0)]
        for st in plan:
            on, off = st["tone_on"], st["gain"][1]
            env += [(on, 0), (on + T_ENV, a), (off, a), (off + T_ENV, 0)]
    else:
        env = [(0.0, a), (t_stop, a)]
    pins = {p: [] for p in PINS}
    for n, st in enumerate(plan):
        lv = levels(st["state"])
        for p in PINS:
            v = "{vdd}" if lv[p] else "0"
            if n == 0:
                pins[p].append((0.0, v))
            else:
                pins[p] += [(st["start"], pins[p][-1][1]), (st["start"] + T_EDGE, v)]
    lines = ["GIBAT func: the pins walk the states under a 2.4 GHz tone"] + ngspice.deck_head(ROOT) + [
        f"Venv env 0 {pwl(env)}",
        f"Bs ep en v = v(env)*sin(2*pi*{F0:g}*time)"]
    lines += [f"V{p} p{p} 0 {pwl(pins[p])}" for p in PINS]
    return "\n".join(lines + tran_tail("walk", t_stop)) + "\n"


def hold_deck(name, first, second, hold):
    a = m.vemf_for_dbm(P_TONE_DBM)
    lines = [f"GIBAT func: {name}, one change under a 2.4 GHz tone"] + ngspice.deck_head(ROOT) + [
        f"Venv env 0 {pwl([(0.0, 0), (T_ENV, a)])}",
        f"Bs ep en v = v(env)*sin(2*pi*{F0:g}*time)"]
    a_lv, b_lv = levels(first), levels(second)
    for p in PINS:
        v0, v1 = ("{vdd}" if lv[p] else "0" for lv in (a_lv, b_lv))
        lines.append(f"V{p} p{p} 0 {pwl([(0.0, v0), (T_CHANGE, v0), (T_CHANGE + T_EDGE, v1)])}")
    return "\n".join(lines + tran_tail(name, T_CHANGE + hold, TMAX_FINE)) + "\n"


def read_walk(path, t_stop):
    d = m.read_table(path, 8, min_rows=1000)
    t = d[:, 0]
    for col in (2, 4, 6):
        if not np.allclose(t, d[:, col]):
            raise m.MeasureError(f"{path}: time columns differ")
    if t[-1] < t_stop * (1 - 1e-6):
        raise m.MeasureError(f"{path} ends at {t[-1]:g} s, before {t_stop:g} s")
    return t, d[:, 1], d[:, 3], d[:, 5], d[:, 7]


def ac_gain_db(run, state):
    f, ratio = m.read_ac_ratio(os.path.join(run, f"ac_r{state[0]}_k{state[1]}.txt"))
    return m.gain_db(m.at_frequency(f, ratio, F0))


def long_holds(run):
    """Each long hold's settling time, printed as a figure, or a plain line if the
    gain does not settle within the hold."""
    for name, first, second, hold in HOLDS:
        ngspice.run(f"{name}.sp", hold_deck(name, first, second, hold))
        t, outp, outn, inp, inn = read_walk(os.path.join(run, f"{name}.txt"), T_CHANGE + hold)
        ends, g = m.gain_track(t, outp - outn, inp - inn, F0, T_CHANGE, T_CHANGE + hold)
        err = g - ac_gain_db(run, second)
        at = {x: float(err[np.searchsorted(ends, T_CHANGE + x * 1e-9)]) for x in (10, 30, 60)
              if T_CHANGE + x * 1e-9 <= ends[-1]}
        late = np.flatnonzero(ends >= T_CHANGE + 3e-9)     # past the edge itself
        i_pk = late[int(np.argmax(np.abs(err[late])))]
        print(f"# hold {first} -> {second}, {hold*1e9:.0f} ns: gap to ac gain "
              + ", ".join(f"{v:+.3f} dB at {x} ns" for x, v in at.items())
              + f"; largest from 3 ns {err[i_pk]:+.3f} dB at {(ends[i_pk] - T_CHANGE)*1e9:.1f} ns"
              + f"; {err[-1]:+.3f} dB at the end")
        try:
            ts = m.settle_time(ends, err, T_CHANGE, TOL_DB, 0.2 * hold)
        except m.NotSettled as exc:
            print(f"# {name}: not settled within {TOL_DB:g} dB in its {hold*1e9:.0f} ns hold: {exc}")
            continue
        print(m.fig(name, ts * 1e9))


def main(bench):
    walk = WALKS[bench]
    run = os.environ["SIGNOFF_DIR"]
    plan, t_stop = schedule(walk)
    measured = [st["state"] for st in plan if st["state"][1] > 0]
    ngspice.run("ac_ref.sp", ac_deck(measured))
    ngspice.run("walk.sp", walk_deck(plan, t_stop, gated=walk["rest"] is not None))
    t, outp, outn, inp, inn = read_walk(os.path.join(run, "walk.txt"), t_stop)
    vout, vin = outp - outn, inp - inn
    errs, quiet = {}, {}
    for st in plan:
        rng, k = st["state"]
        if k > 0:
            g_ac = ac_gain_db(run, (rng, k))
            t0, t1 = st["gain"]
            g_tr = m.gain_db(m.tone(t, vout, F0, t0, t1) / m.tone(t, vin, F0, t0, t1))
            errs[(rng, k)] = g_tr - g_ac
            print(f"# state rng={rng} k={k:2d} (measured {t0*1e9:.1f}..{t1*1e9:.1f} ns): "
                  f"ac {g_ac:8.3f} dB  transient {g_tr:8.3f} dB  gap {g_tr - g_ac:+.3f} dB")
        if st["rest"]:
            dm, cm = rest_peaks(t, outp, outn, st["rest"])
            quiet[(rng, k)] = max(dm, cm) * 1e3
            print(f"# rest after rng={rng} k={k:2d}: differential {dm*1e3:.4f} mV  "
                  f"common mode {cm*1e3:.4f} mV")
    quiet_band = {}
    if walk["rest"]:
        band, t_band = band_schedule(BAND_REST)
        ngspice.run("band.sp", band_deck(band, t_band))
        t, outp, outn, _, _ = read_walk(os.path.join(run, "band.txt"), t_band)
        for st in band:
            dm, cm = rest_peaks(t, outp, outn, st["rest"])
            quiet_band[st["code"]] = max(dm, cm) * 1e3
            print(f"# rest after band code {st['code']} at rng=1 k=15: differential "
                  f"{dm*1e3:.4f} mV  common mode {cm*1e3:.4f} mV")
    err, where = m.worst(errs)
    print(m.fig("gain_err_db", err))
    print(f"# worst gain gap at rng={where[0]} k={where[1]}; settling allowed: "
          f"{walk['settle']*1e9:.0f} ns after a code change, {T_RANGE*1e9:.0f} ns after a range change; "
          f"gain window {walk['meas']*1e9:.0f} ns")
    if quiet:
        q, where = m.worst(quiet)
        print(m.fig("quiet_mv", q))
        print(f"# largest rest-window peak of the eight states after rng={where[0]} k={where[1]} "
              "(band code 4)")
    if quiet_band:
        q, where = m.worst(quiet_band)
        print(m.fig("quiet_band_mv", q))
        print(f"# largest rest-window peak of the band codes after code {where} at rng=1 k=15")
    return 0


def switching():
    """The long holds alone (make switching): an ac reference of each end state, then
    one transient a change."""
    run = os.environ["SIGNOFF_DIR"]
    ends = []
    for h in HOLDS:
        if h[2] not in ends:
            ends.append(h[2])
    ngspice.run("ac_ref.sp", ac_deck(ends))
    print(f"# long holds: time from the pins' edge until the gain stays within {TOL_DB:g} dB "
          f"of its ac value, read in windows of two cycles, one cycle apart (window ends)")
    long_holds(run)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in list(WALKS) + ["switching"]:
        sys.exit("usage: func.py func|func_all|switching")
    sys.exit(switching() if sys.argv[1] == "switching" else main(sys.argv[1]))
