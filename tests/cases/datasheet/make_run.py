"""A small synthetic sign-off run for the datasheet tests."""
import cmath
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": 0.0, "ss_hot": -2.4, "ff_cold": 0.9}     # gain offset (dB)
FREQS = [2.2e9, 2.4e9, 2.6e9]
F_TANK, Q = 2.44e9, 4.0
G_MAX, STEP = 10.26, 10.77       # dB
SAMPLES = 3
SETTLE = {"tt": (81.25, 58.3, 4.17, 4.17), "ss_hot": (107.1, 61.7, 9.6, 11.25),
          "ff_cold": (77.9, 52.1, 3.75, 4.58)}      # long holds, ns
POWERUP_NAMES = ["idd", "icore", "isf", "ibias", "icgm", "isu", "irep", "ihold"]


def state(rng, k, f, dg=0.0, dphi=0.0):
    """Output over pins of a channel that follows the gain law exactly."""
    mag = 10 ** ((G_MAX + dg) / 20) * (k / 15 if k else 0.0036) * (1 if rng else 10 ** (-STEP / 20))
    ph = (0.13 * (15 - k) - (0 if rng else 0.44) + dphi) if k else -268.0
    tank = 1 / complex(1, Q * (f / F_TANK - F_TANK / f))
    return mag * tank * cmath.exp(1j * math.radians(158.8 + ph))


def ac_file(path, rng, k, dg=0.0, dphi=0.0):
    rows = []
    for f in FREQS:
        vin = complex(0.478, -0.115)
        vout = state(rng, k, f, dg, dphi) * vin
        vals = [vout, vin, complex(1, 0), 0.95 * vin]
        rows.append(" ".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for v in vals))
    write(path, "\n".join(rows) + "\n")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def model_log(dg):
    lines = [f"gain_err_db = {0.06 + abs(dg) * 0.03:.4f}", "phase_err_deg = 0.41",
             f"ip1db_model_dbm = {-9.3 + dg / 3:.2f}", f"ip1db_low_model_dbm = {1.7 + dg / 3:.2f}",
             "# param gm_unit = 1.44 mS: one unit's transconductance, from block run core_unit",
             "# param att_step = 10.77 dB: attenuator step, from block run att",
             "# param q_tank = 8 : inductor Q, from the tank's design value",
             "# rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg"]
    for rng in (1, 0):
        for k in range(15, -1, -1):
            h = state(rng, k, 2.4e9, dg)
            g = 20 * math.log10(abs(h))
            p = math.degrees(cmath.phase(h))
            lines.append(f"# {rng} {k} {g:.3f} {g - 0.05:.3f} {p:.2f} {p + 0.2:.2f}")
    return "\n".join(lines) + "\n"


def powerup_txt(path, t_on, idd):
    t = np.linspace(0, 12e-6, 241)
    ramp = np.clip((t - t_on) / 0.4e-6, 0, 1)
    cols = {"idd": idd * ramp, "icore": 4e-3 * ramp, "isf": 5.1e-3 * ramp, "ibias": 0.52e-3 * ramp,
            "icgm": 25e-6 * ramp, "isu": 1e-12 + 0 * t, "irep": 136e-6 * ramp, "ihold": 0 * t}
    rows = [" ".join(f"{x:.6e} {cols[n][i]:.6e}" for n in POWERUP_NAMES) for i, x in enumerate(t)]
    write(path, "\n".join(" " + r for r in rows) + "\n")


def trim_log(dg):
    """Bench trim's figures and comment lines: code c peaks at 2.67 GHz less 2.7 % a code."""
    freqs = (2.2, 2.3, 2.4, 2.5, 2.6)
    lines = ["# band gain of state (1, 15), input pins to load, dB; columns f_ghz "
             + " ".join(f"{f:.2f}" for f in freqs)]
    gains = {}
    for c in range(8):
        fc = 2.67 * (1 - 0.027 * c)
        gains[c] = [10.0 + dg - 40 * (f / fc - 1) ** 2 for f in freqs]
        lines.append(f"# band_code {c} " + " ".join(f"{g:.3f}" for g in gains[c]))
    lines.append("# band_pick f_ghz code gain_db phase_rms_deg")
    least = None
    for i, f in enumerate(freqs):
        c = max(range(8), key=lambda k: gains[k][i])
        lines.append(f"# band_pick {f:.2f} {c} {gains[c][i]:.3f} 1.100")
        least = gains[c][i] if least is None else min(least, gains[c][i])
    return f"band_gain_min_db = {least:.4f}\nband_phase_rms_deg = 1.1\n" + "\n".join(lines) + "\n"


def wake_txt(path, t_wake, idd):
    """Bench wake's record: eight columns as benches/wake.py writes them, en rising at 2 ns."""
    t = np.linspace(0, 1.2e-6, 301)
    on = np.clip((t - 2e-9) / (t_wake * 1e-6), 0, 1)
    cols = [idd * on, 1.0 + 0 * t, 1.0 + 0 * t, 0.35 * on, 0.35 * on, 4e-3 * on, 2e-5 * on, 1.3e-4 * on]
    write(path, "\n".join(" ".join(f"{ti:.6e} {c[i]:.6e}" for c in cols) for i, ti in enumerate(t)) + "\n")


def make_run(dest, model=True):
    """A tree at dest (git, signoff/ configurations) with a finished run in build/signoff."""
    shutil.copytree(os.path.join(HERE, "signoff"), os.path.join(dest, "signoff"))
    git = ["git", "-C", dest, "-c", "user.name=test", "-c", "user.email=test@localhost",
           "-c", "commit.gpgsign=false"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "signoff"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "case"], check=True)
    b = os.path.join(dest, "build", "signoff")
    spec = os.path.join(b, "gibat", "spec")
    rng_ = np.random.default_rng(7)
    for c, dg in CORNERS.items():
        for r in (1, 0):
            for k in range(16):
                ac_file(os.path.join(spec, "ac", c, f"ac_r{r}_k{k}.txt"), r, k, dg)
        write(os.path.join(spec, "ac", c, "post.log"),
              f"gain_max_db = {G_MAX + dg:.4f}\nphase_rms_deg = 1.04\n# rng k gain_db phase_deg\n")
        write(os.path.join(spec, "p1db", c, "command.log"),
              f"ip1db_dbm = {-9.44 + dg / 3:.4f}\nip1db_low_dbm = {1.55 + dg / 3:.4f}\n"
              "vgd_sf_v = 0.41\n# vgd_sf_v: follower gate to drain\n"
              "# high range, fine sweep: -27.0 dBm 4.08 dB, -24.0 dBm 4.06 dB, -11.0 dBm 3.48 dB, "
              "-10.0 dBm 3.25 dB, -9.5 dBm 3.09 dB, -9.0 dBm 2.91 dB\n"
              "# low range, fine sweep: -18.0 dBm -6.87 dB, -15.0 dBm -6.88 dB, 1.0 dBm -7.70 dB, "
              "1.5 dBm -7.85 dB, 2.0 dBm -8.05 dB\n")
        write(os.path.join(spec, "noise", c, "post.log"),
              "nf_db = 10.59\n# f=2.2e+09 Hz  inoise=4.3e-09 V/rtHz  onoise=5.3e-09 V/rtHz  NF=10.629 dB\n"
              "# f=2.4e+09 Hz  inoise=4.2e-09 V/rtHz  onoise=6.8e-09 V/rtHz  NF=10.589 dB\n")
        t_on = 0.8e-6 if c != "ss_hot" else 0.9e-6
        powerup_txt(os.path.join(spec, "powerup", c, "powerup.txt"), t_on, 9.7e-3 + dg * 1e-3)
        write(os.path.join(spec, "powerup", c, "post.log"),
              f"idd_ma = {9.7 + dg:.3f}\nt_start_us = {t_on * 1e6 + 0.4:.3f}\novershoot_pct = 0.4\n"
              "# isf_ma is per follower\n")
        write(os.path.join(spec, "bias_loop", c, "command.log"), "pm_deg = 93.6\nugf_mhz = 58.3\n")
        write(os.path.join(spec, "flat_loop", c, "command.log"),
              f"pm_deg = {73.6 + dg:.1f}\ngm_db = 13.9\nugf_mhz = 28.7\n")
        write(os.path.join(spec, "func", c, "command.log"),
              "# state rng=1 k=15 (measured 10.5..14.5 ns): ac 10.256 dB transient 10.246 dB gap -0.009 dB\n"
              "gain_err_db = 0.0875\n# worst gain gap at rng=0 k=15; settling allowed: "
              "10 ns after a code change, 60 ns after a range change; gain window 4 ns\nquiet_mv = 0.0156\n")
        write(os.path.join(spec, "trim", c, "command.log"), trim_log(dg))
        wake_txt(os.path.join(spec, "wake", c, "wake.txt"), 0.4 - dg / 20, 9.7e-3)
        write(os.path.join(spec, "wake", c, "command.log"),
              f"idd_off_ua = {0.02 + dg / 100:.4f}\nt_wake_us = {0.4 - dg / 20:.3f}\n"
              "wake_overshoot_pct = 0.6\nt_sleep_us = 0.05\nglitch_dm_mv = 0.01\n"
              "glitch_cm_mv = 820\n# ac gain 10.054 dB\n")
        if model:
            write(os.path.join(spec, "model_p1db", c, "command.log"), model_log(dg))
    write(os.path.join(spec, "func_all", "tt", "command.log"),
          "gain_err_db = 0.0943\n# worst gain gap at rng=0 k=15; settling allowed: "
          "5 ns after a code change, 60 ns after a range change; gain window 3 ns\n")
    for n in range(1, SAMPLES + 1):
        dphi = {(r, k): float(rng_.normal(0, 0.3)) for r in (1, 0) for k in range(16)}
        for r in (1, 0):
            for k in range(16):
                ac_file(os.path.join(spec, "ac", f"tt_sample_{n}", f"ac_r{r}_k{k}.txt"), r, k,
                        dphi=dphi[(r, k)] if (r, k) != (1, 15) else 0.0)
    values = open(os.path.join(HERE, "values.csv")).read()
    if not model:
        values = "".join(ln for ln in values.splitlines(True) if not ln.startswith("model,"))
    write(os.path.join(spec, "values.csv"), values)
    write(os.path.join(b, "gibat_vga", "spec", "values.csv"),
          open(os.path.join(HERE, "core_values.csv")).read())
    for name, verdict in (("gibat", "OPEN"), ("gibat_vga", "PASS")):
        digest = hashlib.sha256(open(os.path.join(dest, "signoff", f"{name}.toml"), "rb").read()).hexdigest()
        write(os.path.join(b, name, "report.json"),
              json.dumps({"verdict": verdict, "inputs": {f"signoff/{name}.toml": digest,
                                                         "build/gds/gibat_vga.gds": "0" * 64}}))
    # the layout picture that the datasheet links: any small PNG
    from PIL import Image
    os.makedirs(os.path.join(dest, "doc", "plots"))
    Image.new("RGB", (8, 8), "white").save(os.path.join(dest, "doc", "plots", "gibat_vga_layout.png"))
    write(os.path.join(dest, "doc", "switching.md"), switching_md())
    write(os.path.join(dest, "doc", "stress.md"), STRESS_MD)
    return b


STRESS_MD = """# Stress record

Generated by `gibat/stressdoc.py` from the runs of bench stress.

| run | corner | source | a (dBm) | b (dBm) |
|---|---|---|---|---|
| bench stress, commit abc1234 | tt | extracted core | 5.12 | 9.76 |

Least over the corners run: maxin_high 5.12 dBm (tt); maxin_low 9.76 dBm (tt).

| corner | figure |
|---|---|
| tt | maxin_high |
"""


def switching_md():
    """A switching record as gibat.switching writes it."""
    rows = "".join(f"| {c} | x | 1.8 | 27 | typical/typical | " + " | ".join(f"{v:.1f}" for v in t) + " |\n"
                   for c, t in SETTLE.items())
    return ("# GIBAT switching times\n\nGenerated by `python3 -m gibat.switching --runs R --out doc/switching.md` "
            "from bench switching (`make switching`) on commit abc1234, run of 2026-12-21: the channel.\n\n"
            "| corner | process | vdd (V) | temp (C) | resistors/capacitors | a (ns) | b (ns) | c (ns) | d (ns) |\n"
            "|---|---|---|---|---|---|---|---|---|\n" + rows)


if __name__ == "__main__":
    if len(sys.argv) != 2 or os.path.exists(sys.argv[1]):
        sys.exit("usage: make_run.py DEST (a folder that does not exist yet)")
    print(make_run(sys.argv[1]))
