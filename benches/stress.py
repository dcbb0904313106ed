"""Bench stress: every junction and device voltage of the channel against the kit's ratings."""
import math
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat import stress as st  # noqa: E402
from gibat.ngspice import DT, TMAX_FINE as TMAX  # noqa: E402

F0 = 2.4e9
T_START = 2e-9
T_LEVEL = 8e-9       # binding peaks within 4 mV of a 24 ns hold by 6 ns (tt, (0, 1))
T_MEAS = 3e-9        # peaks over the last 7 cycles of a level
T_RAMP = 0.5e-9
RELTOL = "1e-3"      # peaks within 2 mV of reltol 1e-4 at 0.7 of its CPU (tt, (1, 15))

# Coarse staircases, available dBm: every crossing lies inside at the five corners
COARSE = {1: [-2.0, 2.0, 6.0, 10.0], 0: [4.0, 8.0, 12.0, 16.0, 20.0]}
# 15: the tank, followers and steering pairs swing most; 1: fourteen off steering
# gates (vlo) under the tank's swing, and the low range's latest compression
CODES = (15, 1)
N_FINE = 3           # fine levels a coarse bracket, its lower end first: 4/3 dB apart
NEAR_DB = 1.0        # a state within this of a range's lowest coarse crossing is refined too
SETTLE_DB = 0.1      # a figure from either half of the window agrees within this

# The kit's ratings (SkyWater SKY130 PDK documentation, "Device Details")
KIT_V = 1.95         # 1.8V NMOS FET, 1.8V PMOS FET: V_DS, V_GS 0 to (-)1.95 V
KIT_JF = 0.3         # 1.8V NMOS FET: V_BS up to +0.3 V
KIT_MIM = 5.0        # MiM Capacitor: |Vc0 - Vc1| 0 to 5.0 V
KIT_JF_PFET = 0.1    # 1.8V PMOS FET: V_BS down to -0.1 V (reported beside the figures)
# absolute: forward conduction at the junction's built-in potential (the kit's models:
# nfet_01v8 and pfet_01v8 pbs; parasitic_diode_ps2dn pb, the lowest of the wells');
# reverse, the lower spec limits of BVNE and BVPE (Diodes, E-test table)
PB = {"n+/p": 0.729, "p+/n": 0.6587, "well": 0.5348}
BV = {"n+/p": 9.5, "p+/n": 9.0, "well": 9.0}
RANGES = {1: "high", 0: "low"}
LIMITS = {"op": "maxin", "abs": "absmax"}
CPU = [0]


def ratings():
    return st.Ratings(mos_v=KIT_V, mos_v_abs=KIT_V, jf=KIT_JF, jf_abs=PB, jr_abs=BV,
                      mim=KIT_MIM, mim_abs=KIT_MIM)


def deck(name, levels, rng, code, nodes):
    env, t_stop = ngspice.staircase_pwl([m.vemf_for_dbm(p) for p in levels],
                                        T_START, T_LEVEL, T_RAMP)
    bits = [(code >> (3 - i)) & 1 for i in range(4)]
    vecs = " ".join(f"v({n})" for n in nodes)
    lines = [f"GIBAT stress staircase {name}"] + ngspice.deck_head(ROOT) + [
        f".options reltol={RELTOL}",
        f"Venv env 0 {env}",
        f"Bs ep en v = v(env)*sin(2*pi*{F0:g}*time)",
        f"Vrng prng 0 {{vdd*{rng}}}"] + [
        f"Vg{3 - i} pg{3 - i} 0 {{vdd*{b}}}" for i, b in enumerate(bits)] + [
        ".save " + vecs,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {DT:g} {t_stop:.4e} 0 {TMAX:g}",
        f"wrdata {name}.txt " + vecs,
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n", t_stop


def staircase(ctx, rng, code, levels, tag):
    """Peaks of every quantity at each level: over the window, and over its two halves."""
    name = f"stress_r{rng}k{code}_{tag}"
    text, t_stop = deck(name, levels, rng, code, ctx["nodes"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(f"{name}.sp", text, timeout_s=1800)
    CPU[0] += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.txt")
    t, v = st.read_waveforms(path, ctx["nodes"], int(0.5 * t_stop / TMAX))
    os.remove(path)   # waveforms are not kept
    ends = [T_START + (i + 1) * T_LEVEL for i in range(len(levels))]
    tabs = {w: st.level_peaks(ctx["qs"], ctx["nodes"], t, v, [(e - a, e - b) for e in ends])
            for w, (a, b) in {"full": (T_MEAS, 0.0), "h1": (T_MEAS, T_MEAS / 2),
                              "h2": (T_MEAS / 2, 0.0)}.items()}
    # at rest: the DC point, before the tone starts
    rest = st.level_peaks(ctx["qs"], ctx["nodes"], t, v, [(T_START - 1.5e-9, T_START)])[0]
    return {"levels": list(levels), "rest": rest, **tabs}


def first(levels, tab, qs, which, skip):
    c = st.limit_crossings(levels, tab, qs, which, skip)
    return c[0] if c else (math.inf, None)


def merged(coarse, fine):
    """Fine levels with the coarse levels outside them: one staircase profile."""
    keep = [i for i, p in enumerate(coarse["levels"])
            if all(abs(p - q) > 1e-6 for q in fine["levels"])]
    order = sorted([(p, "f", i) for i, p in enumerate(fine["levels"])] +
                   [(coarse["levels"][i], "c", i) for i in keep])
    out = {"levels": [p for p, _, _ in order]}
    for w in ("full", "h1", "h2"):
        out[w] = np.array([(fine if s == "f" else coarse)[w][i] for _, s, i in order])
    return out


def describe(ctx, j):
    q = ctx["qs"][j]
    d = ctx["devs"][q.device]
    if d.kind == "mim":
        where = f"cap_mim_m3_1 {d.nodes[0]} {d.nodes[1]}"
    else:
        where = (f"{'nfet' if d.kind == 'nmos' else 'pfet'}_01v8 d={d.nodes[0]} g={d.nodes[1]} "
                 f"s={d.nodes[2]} b={d.nodes[3]}")
    return f"{q.device} {q.what} ({where})"


def search(ctx, rng):
    """Each limit's lowest crossing over the codes of one range: coarse staircases,
    then fine ones in the brackets of every code near the lowest."""
    qs = ctx["qs"]
    coarse = {k: staircase(ctx, rng, k, COARSE[rng], "coarse") for k in CODES}
    # over a limit with no input (only where the supply itself is over the kit's
    # figure): reported, but no input level is within it, so it sets no figure
    skip = {k: {L: st.over_at_rest(coarse[k]["rest"], qs, L) for L in LIMITS} for k in CODES}
    best = {k: {L: first(coarse[k]["levels"], coarse[k]["full"], qs, L, skip[k][L])
                for L in LIMITS} for k in CODES}
    final, refined = {}, {}
    while True:
        want = {}
        for L in LIMITS:
            now = {k: (final[k][L][0] if k in final else best[k][L][0]) for k in CODES}
            low = min(now.values())
            if math.isinf(low):
                raise m.MeasureError(f"range {rng}: no code crosses its {L} limit by "
                                     f"{COARSE[rng][-1]:g} dBm")
            for k in CODES:
                if k not in refined and best[k][L][0] <= low + NEAR_DB:
                    want.setdefault(k, set()).add(L)
        if not want:
            break
        for k, Ls in want.items():
            lv = coarse[k]["levels"]
            fine = set()
            for L in LIMITS:   # every finite bracket of this code
                c = best[k][L][0]
                if math.isinf(c):
                    continue
                i = next(n for n, p in enumerate(lv) if p >= c - 1e-9)
                lo, hi = lv[i - 1], lv[i]
                fine |= {round(lo + n * (hi - lo) / N_FINE, 6) for n in range(N_FINE)}
            refined[k] = staircase(ctx, rng, k, sorted(fine), "fine")
            prof = merged(coarse[k], refined[k])
            final[k] = {L: first(prof["levels"], prof["full"], qs, L, skip[k][L]) for L in LIMITS}
            for L in LIMITS:
                if math.isinf(final[k][L][0]) and math.isfinite(best[k][L][0]):
                    raise m.MeasureError(f"state ({rng}, {k}): the fine staircase never crosses "
                                         f"the {L} limit that the coarse one did")
            final[k]["prof"] = prof
            # the lower bracket end, run in both: the same peak, or history matters
            lead = refined[k]["levels"][0]
            i = coarse[k]["levels"].index(lead)
            ctx["history_mv"] = max(ctx.get("history_mv", 0.0), 1e3 * float(
                np.max(np.abs(refined[k]["full"][0] - coarse[k]["full"][i]))))
    out = {"coarse": best, "final": final, "skip": skip,
           "rest": {k: coarse[k]["rest"] for k in CODES},
           "prof": {k: final[k]["prof"] if k in final else coarse[k] for k in CODES}}
    for L in LIMITS:
        k = min(final, key=lambda c: (final[c][L][0], -c))
        c, j = final[k][L]
        prof = final[k]["prof"]
        halves = [first(prof["levels"], prof[w], qs, L, skip[k][L])[0] for w in ("h1", "h2")]
        if not all(math.isfinite(h) for h in halves):
            raise m.MeasureError(f"range {rng}, {L}: a half window never crosses")
        settle = abs(halves[0] - halves[1])
        if settle > SETTLE_DB:
            raise m.MeasureError(f"range {rng}, {L}: the window's halves give {halves[0]:.2f} and "
                                 f"{halves[1]:.2f} dBm; the levels are not settled")
        ctx["settle_db"] = max(ctx.get("settle_db", 0.0), settle)
        out[L] = (c, j, k, prof)
    return out


def commit():
    try:
        sha = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
        # the records in doc/ are outputs, not inputs
        dirty = subprocess.run(["git", "-C", ROOT, "diff", "--quiet", "HEAD", "--", ".", ":!doc"],
                               capture_output=True).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return sha + (" with uncommitted changes" if dirty else "")


def pfet_crossing(ctx, res):
    """Lowest level, over a range's states, at which a pfet's source or drain junction
    passes the kit's 0.1 V for pfet_01v8; (inf, None) if none does."""
    qs, best = ctx["qs"], (math.inf, None, None)
    pj = [j for j, q in enumerate(qs) if q.kind == "jf"
          and ctx["devs"][q.device].kind == "pmos" and q.what.endswith(("source junction", "drain junction"))]
    for k, prof in res["prof"].items():
        for j in pj:
            try:
                c = st.first_crossing(prof["levels"], prof["full"][:, j], KIT_JF_PFET + st.RESOLUTION)
            except m.MeasureError:     # over at the staircase's lowest level
                c = -math.inf
            best = min(best, (c, j, k), key=lambda x: x[0])
    return best


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    devs = st.channel_devices(netlist, open(os.path.join(ROOT, "spice", "gibat.spice")).read(),
                              open(os.path.join(ROOT, "benches", "fixture.inc")).read())
    qs = st.quantities(devs, ratings())
    ctx = {"qs": qs, "nodes": st.probe_nodes(qs), "devs": {d.name: d for d in devs}}
    results = {rng: search(ctx, rng) for rng in (1, 0)}

    for rng, res in results.items():
        tag = RANGES[rng]
        for L, word in LIMITS.items():
            print(m.fig(f"{word}_{tag}_dbm", res[L][0]))
    print(m.fig("settle_db", ctx["settle_db"]))
    print(m.fig("history_mv", ctx.get("history_mv", 0.0)))
    for rng, res in results.items():
        tag = RANGES[rng]
        c, j, k, prof = res["op"]
        vals = np.array([st.value_at(prof["levels"], prof["full"][:, i], c)
                         for i in range(len(qs))])
        # the largest of each kind that the input moves; those over with no input apart
        rest = res["skip"][k]["op"]
        rated = [i for i in range(len(qs)) if i not in rest]
        for kind, (v, i) in st.worst_of_kind([qs[i] for i in rated], vals[rated]).items():
            print(m.fig(f"maxin_{tag}_{kind}_v", v))
            print(f"# maxin_{tag}_{kind}_v: {st.KIND_WORDS[kind]}, {describe(ctx, rated[i])}")
        print(m.fig(f"maxin_{tag}_atrest_n", len(rest)))
        if rest:
            i = max(rest, key=lambda x: (vals[x], qs[x].device))
            print(m.fig(f"maxin_{tag}_atrest_v", vals[i]))
            print(f"# maxin_{tag}_atrest_v: over its limit with no input ({len(rest)} quantities, "
                  f"the supply's doing), largest at maxin: {describe(ctx, i)}, "
                  f"{res['rest'][k][i]:.4f} V with no input")
        pc, pj, pk = pfet_crossing(ctx, res)
        if pc == -math.inf:
            print(f"# pfetjf_{tag}_dbm: state ({rng}, {pk}), {describe(ctx, pj)} is over the kit's "
                  f"{KIT_JF_PFET:g} V for pfet_01v8 at the lowest level, {COARSE[rng][0]:g} dBm")
        elif math.isfinite(pc):
            print(m.fig(f"pfetjf_{tag}_dbm", pc))
            print(f"# pfetjf_{tag}_dbm: state ({rng}, {pk}), {describe(ctx, pj)} passes the "
                  f"kit's {KIT_JF_PFET:g} V for pfet_01v8")
        else:
            print(f"# pfetjf_{tag}_dbm: no pfet junction passes {KIT_JF_PFET:g} V up to "
                  f"{COARSE[rng][-1]:g} dBm")

    print(f"# corner {os.environ.get('SIGNOFF_CORNER')}, vdd {vdd:g} V, "
          f"{os.environ.get('SIGNOFF_TEMP')} C; commit {commit()}; the core extracted, "
          f"{'drawn' if '.subckt gibat_vga_unit' not in netlist.lower() else 'schematic'}")
    print(f"# ratings: |gs|, |gd|, |ds| {KIT_V:g} V; junctions {KIT_JF:g} V forward; MIM "
          f"{KIT_MIM:g} V. Absolute: forward to the built-in potential "
          f"({', '.join(f'{a} {b:g} V' for a, b in PB.items())}), reverse to breakdown "
          f"({', '.join(f'{a} {b:g} V' for a, b in BV.items())}), the others as operating")
    for rng, res in results.items():
        tag = RANGES[rng]
        for L, word in LIMITS.items():
            c, j, k, _ = res[L]
            q = qs[j]
            lim = q.op_limit if L == "op" else q.abs_limit
            print(f"# {word}_{tag}_dbm: state ({rng}, {k}), {describe(ctx, j)} reaches {lim:g} V")
        for k in CODES:
            for L, word in LIMITS.items():
                src = res["final"].get(k, res["coarse"][k])
                how = "fine" if k in res["final"] else "coarse"
                c, j = src[L]
                if math.isinf(c):
                    print(f"# state ({rng}, {k}) {word}: over no limit up to {COARSE[rng][-1]:g} dBm")
                else:
                    print(f"# state ({rng}, {k}) {word} {c:.2f} dBm ({how}): {describe(ctx, j)}")
    print(f"# {len(devs)} kit devices, {len(qs)} quantities, {len(ctx['nodes'])} nodes; "
          f"ngspice CPU {CPU[0]:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (m.MeasureError, KeyError, OSError, ValueError) as exc:
        print(f"stress: {exc}", file=sys.stderr)
        sys.exit(1)
