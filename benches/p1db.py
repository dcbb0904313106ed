"""Bench p1db: input 1-dB compression at maximum gain, both ranges."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat.ngspice import DT, TMAX  # noqa: E402

F0 = 2.4e9
T_LEVEL = 8e-9       # each level: ~19 cycles; the tank settles in ~1 ns (loaded Q 4)
T_MEAS = 4e-9        # measured over the last 9 whole cycles of each level
T_RAMP = 0.5e-9      # real edges between levels
T_START = 2e-9
PROBES = {}


def x_node():
    """Source node of a steering pair at code 15: named as drawn or as in the schematic."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    if ".subckt gibat_vga_unit" in text.lower():
        return "xdut.xvga.xu3a.xp"
    named = sorted(set(re.findall(r"\b(xu[0-3][a-h]_xp)\b", text)))
    if not named:
        raise m.MeasureError("no steering source node is named in the extracted core")
    return "xdut.xvga." + named[-1]


def stress_probes():
    x = x_node()
    return {
        # name: (expression, what)
        "vgd_steer": ("v(xdut.xvga.s3)-v(xdut.op)", "signal steering nfet of bit 3, p side: gate to drain"),
        "vds_steer": (f"v(xdut.op)-v({x})", f"signal steering nfet over {x}: drain to source"),
        "vgd_dump": ("v(xdut.xvga.sb3)-v(vdd)", "dump steering nfet of bit 3, p side: gate to drain"),
        "vds_dump": (f"v(vdd)-v({x})", f"dump steering nfet over {x}: drain to source"),
        "vgd_sf": ("v(xdut.op)-v(vdd)", "follower, p side: gate to drain"),
        "vds_sf": ("v(vdd)-v(outp)", "follower, p side: drain to source"),
    }


def deck(levels_dbm, rng, probes):
    """The transient deck for one staircase of levels at code 15."""
    env, t_stop = ngspice.staircase_pwl([m.vemf_for_dbm(p) for p in levels_dbm],
                                        T_START, T_LEVEL, T_RAMP)
    save = ["v(outp,outn)", "v(inp,inn)"] + ([e for e, _ in PROBES.values()] if probes else [])
    lines = ["GIBAT p1db staircase"] + ngspice.deck_head(ROOT) + [
        f"Venv env 0 {env}",
        f"Bs ep en v = v(env)*sin(2*pi*{F0:g}*time)",
        f"Vrng prng 0 {{vdd*{rng}}}",
        "Vg3 pg3 0 {vdd}", "Vg2 pg2 0 {vdd}", "Vg1 pg1 0 {vdd}", "Vg0 pg0 0 {vdd}",
        ".control",
        "set num_threads=1",
        f"tran {DT:g} {t_stop:.4e} 0 {TMAX:g}",
        "linearize",
        "wrdata tran.txt " + " ".join(save),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t_stop, len(save)


def run(levels, rng, tag, probes=False):
    text, _, nvec = deck(levels, rng, probes)
    ngspice.run(f"p1db_{tag}.sp", text, timeout_s=1800)
    data = m.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "tran.txt"), 2 * nvec, 1000)
    os.replace(os.path.join(os.environ["SIGNOFF_DIR"], "tran.txt"),
               os.path.join(os.environ["SIGNOFF_DIR"], f"p1db_{tag}.txt"))
    t = data[:, 0]
    gains, windows = [], []
    for i, p in enumerate(levels):
        t1 = T_START + (i + 1) * T_LEVEL
        t0 = t1 - T_MEAS
        vout = m.tone(t, data[:, 1], F0, t0, t1)
        gains.append(m.gain_db(vout / m.vemf_for_dbm(p)))
        windows.append((t0, t1))
    return np.array(gains), data, windows


# Search by count: two small-signal levels, a coarse staircase in 3 dB steps that
# starts near the knee (the low range compresses ~10 dB higher: its attenuator is
# ahead), then 0.5 dB steps about the coarse estimate, moved out while they miss it.
REF = {1: [-30.0, -27.0], 0: [-21.0, -18.0]}
COARSE = {1: [-15.0, -12.0, -9.0, -6.0, -3.0], 0: [-6.0, -3.0, 0.0, 3.0, 6.0]}
FINE_STEP = 0.5
FINE_SIDE = 2          # fine levels either side of the estimate
FINE_TRIES = 3         # fine staircases at most


def estimate(levels, gains):
    """First 1-dB crossing, interpolated between the levels of a coarse staircase."""
    drop = np.mean(gains[:2]) - np.asarray(gains)
    over = np.flatnonzero(drop >= 1.0)
    if over.size == 0:
        return None
    i = int(over[0])
    if i < 2:
        raise m.MeasureError("compressed at the small-signal levels")
    x = (1.0 - drop[i - 1]) / (drop[i] - drop[i - 1])
    return levels[i - 1] + x * (levels[i] - levels[i - 1])


def sweep(rng, tag, probes=False):
    coarse = REF[rng] + COARSE[rng]
    g, _, _ = run(coarse, rng, tag + "_coarse")
    est = estimate(coarse, g)
    if est is None:
        raise m.MeasureError(f"rng={rng}: no 1 dB compression up to {coarse[-1]} dBm")
    centre = FINE_STEP * round(est / FINE_STEP)
    for n in range(FINE_TRIES):
        fine = REF[rng] + [centre + FINE_STEP * j for j in range(-FINE_SIDE, FINE_SIDE + 1)]
        g, data, windows = run(fine, rng, f"{tag}_fine{n}", probes)
        drop = g[:2].mean() - g
        if drop[2] >= 1.0:
            centre -= 2 * FINE_STEP * FINE_SIDE
        elif drop[-1] < 1.0:
            centre += 2 * FINE_STEP * FINE_SIDE
        else:
            break
    else:
        raise m.MeasureError(f"rng={rng}: {FINE_TRIES} fine staircases missed the 1-dB point")
    p1 = m.p1db(fine, g)
    stress = {}
    if probes:
        # the first level past the 1-dB point
        j = next(n for n, p in enumerate(fine) if p >= p1)
        t0, t1 = windows[j]
        sel = (data[:, 0] >= t0) & (data[:, 0] <= t1)
        for n, name in enumerate(PROBES):
            stress[name] = float(np.max(np.abs(data[sel, 2 * (n + 2) + 1])))
    return p1, g, fine, stress


def main():
    PROBES.update(stress_probes())
    p_hi, g_hi, lv_hi, stress = sweep(1, "high", probes=True)
    p_lo, g_lo, lv_lo, _ = sweep(0, "low")
    print(m.fig("ip1db_dbm", p_hi))
    print(m.fig("ip1db_low_dbm", p_lo))
    for name, value in stress.items():
        print(m.fig(name + "_v", value))
    for name, (expr, what) in PROBES.items():
        print(f"# {name}_v: peak |{expr}| over the level past the 1-dB point: {what}")
    for tag, lv, g in (("high", lv_hi, g_hi), ("low", lv_lo, g_lo)):
        print(f"# {tag} range, fine sweep: " + ", ".join(f"{p:.1f} dBm {x:.2f} dB" for p, x in zip(lv, g)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
