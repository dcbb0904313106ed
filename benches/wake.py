"""Bench wake: power-down current, wake-up and sleep entry at state (1, 15), band code 4."""
import os
import resource
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat import wake as w  # noqa: E402

F0 = 2.4e9
P_TONE_DBM = -25.0
PERIOD = 1.0 / F0

# On-chip coupling from an LNA, in place of the fixture's 100 nF bench blocks: those
# recharge the input pins' DC through 100 ohm with a 10 us time constant at every
# wake-up (vatt, the pins' DC, is at vss in power-down). 5 pF a side is 13 ohm at
# 2.4 GHz and 0.5 ns with the source.
C_COUPLE = 5e-12

T_PIN = 100e-12            # en's edges at the pin source, then the fixture's 1 kohm
T_EDGE = 2e-9              # en rises: the tone is on for 4.8 cycles before
T_ENV = 0.5e-9             # tone envelope edges
TOL_DB = 0.5               # gain band about the ac value
T_GAIN_TAIL = 10e-9        # the gain stays in its band this long before the tone ends
TOL_IDD = 0.01             # supply current band, of its settled value
T_IDD_TAIL = 200e-9        # the supply current stays in its band this long
T_AWAKE = 2.5e-6           # en high: past the 2 us limit and the tail
T_SETTLED = 200e-9         # averages: the last 200 ns before each edge and the end
T_ASLEEP = 1.0e-6          # en low after the falling edge
BAND_OFF = 1e-6            # power-down level: within 1 uA of the settled current
T_OFF_TAIL = 200e-9
T_OFF_AVG = 10e-9          # supply current in 10 ns averages after the entry
T_GLITCH = 100e-9          # output glitch window after the falling edge
TONE_MARGIN = 20e-9        # tone kept past the planned settling

# Planning from a run without the tone: the VGA core's current within this band.
# At 5 % the gain still read 0.6 dB low at ss_cold; 1 % holds a few tens of ns past
# the gain's settling at tt.
CORE_BAND = 0.01

# Steps: ngspice's own, at most 2 ns. The tone holds them at 23 ps on average (39 ps
# at most) and they grow once it ends. Settled at tt, this step read the gain 0.05 dB
# under the ac value (0.01 dB with the benches' 7.77 ps largest step): low, so the
# wake-up reads late, never early.
TSTEP = 2e-9

SAVE = ["i(vdd)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(xdut.vss_vga)",
        "v(xdut.xbias.ns)"]
PBG = "@m.xdut.xbias.xpbg.msky130_fd_pr__pfet_01v8[id]"
PCG = "@m.xdut.xbias.xpcg.msky130_fd_pr__pfet_01v8[id]"
COLS = ["idd", "outp", "outn", "inp", "inn", "icore", "icgm", "irep"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def fixed_pins():
    """State (1, 15), band code 4."""
    return ["Vrng prng 0 {vdd}"] + [f"Vg{i} pg{i} 0 {{vdd}}" for i in (3, 2, 1, 0)] + [
        "Vb2 pb2 0 {vdd}", "Vb1 pb1 0 0", "Vb0 pb0 0 0"]


def couple():
    return [f"alter cbp = {C_COUPLE:g}", f"alter cbn = {C_COUPLE:g}",
            "print @cbp[capacitance] @cbn[capacitance]"]


def ac_deck():
    lines = ["GIBAT wake: ac reference of (1, 15), enabled"] + ngspice.deck_head(
        ROOT, modes=False, klu=True) + [
        "Vs ep en dc 0 ac 1", "Ven pen 0 {vdd}"] + fixed_pins() + [
        ".control", "set num_threads=1"] + couple() + [
        f"ac lin 1 {F0:g} {F0:g}", "wrdata wake_ac.txt v(outp,outn) v(inp,inn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def times(t_tone):
    t_fall = T_EDGE + T_AWAKE
    return dict(tone_off=T_EDGE + t_tone, fall=t_fall, end=t_fall + T_ASLEEP)


def tran_deck(name, t_tone):
    """Asleep from the start (its DC point, en low), en rises at T_EDGE, falls
    T_AWAKE later; the tone on from the start for t_tone after the rising edge
    (none if t_tone is None)."""
    tm = times(t_tone or 0.0)
    a = m.vemf_for_dbm(P_TONE_DBM)
    env = "0" if t_tone is None else pwl([(0.0, 0), (T_ENV, a), (tm["tone_off"], a),
                                          (tm["tone_off"] + T_ENV, 0)])
    vdd = "{vdd}"
    lines = [f"GIBAT wake: {name}"] + ngspice.deck_head(ROOT, modes=False) + [
        f"Venv env 0 {env}",
        f"Bs ep en v = v(env)*sin(2*pi*{F0:g}*time)",
        f"Ven pen 0 {pwl([(0.0, 0), (T_EDGE, 0), (T_EDGE + T_PIN, vdd), (tm['fall'], vdd), (tm['fall'] + T_PIN, 0)])}",
    ] + fixed_pins() + [
        ".control", "set num_threads=1"] + couple() + [
        "save " + " ".join(SAVE + [PBG, PCG]),
        f"tran {TSTEP:g} {tm['end']:.6e}",
        "let idd = -i(vdd)",
        "* the VGA core's ground across its 0.5 ohm strap; the constant-gm core's",
        "* resistor; the replica current, PBG's less the fold's (as bench powerup)",
        "let icore = v(xdut.vss_vga)/0.5",
        "let icgm = v(xdut.xbias.ns)/3.7k",
        f"let irep = {PBG} - {PCG}",
        f"wrdata {name}.txt idd v(outp) v(outn) v(inp) v(inn) icore icgm irep",
        ".endc", ".end"]
    return "\n".join(lines) + "\n", tm


def read_run(run, name, t_end):
    return w.read_record(os.path.join(run, f"{name}.txt"), COLS, t_end)


def plan(run):
    """The tone's length: until the VGA core's current, in a run without the tone,
    stays within CORE_BAND of its settled value, and TONE_MARGIN more."""
    deck, tm = tran_deck("wake_plan", None)
    ngspice.run("wake_plan.sp", deck)
    t, c = read_run(run, "wake_plan", tm["end"])
    settled = w.mean(t, c["icore"], tm["fall"] - T_SETTLED, tm["fall"])
    if settled <= 0:
        raise m.MeasureError("planning run: the VGA core carries no current when enabled")
    sel = (t >= T_EDGE) & (t <= tm["fall"])
    t_core = m.settle_time(t[sel], (c["icore"][sel] - settled) / settled, T_EDGE, CORE_BAND,
                           T_SETTLED)
    return t_core


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise m.MeasureError("not run by signoff: SIGNOFF_DIR is not set")
    ngspice.run("wake_ac.sp", ac_deck())
    f, h = m.read_ac_ratio(os.path.join(run, "wake_ac.txt"))
    g_ac = m.gain_db(m.at_frequency(f, h, F0))

    t_core = plan(run)
    t_tone = t_core + TONE_MARGIN
    deck, tm = tran_deck("wake", t_tone)
    ngspice.run("wake.sp", deck)
    t, c = read_run(run, "wake", tm["end"])
    # gain in windows of two cycles, one cycle apart, from the edge to the tone's end;
    # a gain not in its band for T_GAIN_TAIL before the tone ends fails the bench
    tg = np.arange(t[0], tm["tone_off"], 8e-12)
    vout = np.interp(tg, t, c["outp"] - c["outn"])
    vin = np.interp(tg, t, c["inp"] - c["inn"])
    ends, g = m.gain_track(tg, vout, vin, F0, T_EDGE, tg[-1])
    try:
        t_gain = m.settle_time(ends, g - g_ac, T_EDGE, TOL_DB, T_GAIN_TAIL)
    except m.NotSettled as exc:
        raise m.NotSettled(f"tone of {t_tone * 1e9:.0f} ns after the edge: gain {exc}") from None

    # supply current and bias currents in one-cycle averages (the tone's ripple out)
    ti, idd = w.cycle_means(t, c["idd"], PERIOD, T_EDGE, tm["fall"])
    idd_on = w.charge_mean(t, c["idd"], tm["fall"] - T_SETTLED, tm["fall"])
    if not idd_on > 0:
        raise m.MeasureError("settled supply current is not positive")
    t_idd = m.settle_time(ti, (idd - idd_on) / idd_on, T_EDGE, TOL_IDD, T_IDD_TAIL)
    over = {}
    for k in ("icgm", "irep", "icore"):
        _, x = w.cycle_means(t, c[k], PERIOD, T_EDGE, tm["fall"])
        over[k] = w.overshoot_pct(x, w.mean(t, c[k], tm["fall"] - T_SETTLED, tm["fall"]))
    core_peak = over.pop("icore")
    ov, which = m.worst(over)

    # power-down: the settled current at the end, then the entry
    idd_off = w.charge_mean(t, c["idd"], tm["end"] - T_SETTLED, tm["end"])
    idd_pre = w.charge_mean(t, c["idd"], T_EDGE - 1.5e-9, T_EDGE)
    t_sleep = w.sleep_time(tm["fall"], t, c["idd"], idd_off, BAND_OFF, T_OFF_TAIL, T_OFF_AVG)
    gl = w.glitch(t, c["outp"], c["outn"], tm["fall"], 20e-9, T_GLITCH)

    g_end = float(np.mean(g[ends >= ends[-1] - T_GAIN_TAIL]))
    print(m.fig("idd_off_ua", idd_off * 1e6))
    print(m.fig("t_wake_us", max(t_gain, t_idd) * 1e6))
    print(m.fig("wake_overshoot_pct", ov))
    print(m.fig("t_sleep_us", t_sleep * 1e6))
    print(m.fig("t_wake_gain_us", t_gain * 1e6))
    print(m.fig("t_wake_idd_us", t_idd * 1e6))
    print(m.fig("idd_on_ma", idd_on * 1e3))
    print(m.fig("glitch_dm_mv", gl["dm_peak"] * 1e3))
    print(m.fig("glitch_cm_mv", gl["cm_peak"] * 1e3))
    print(m.fig("icore_peak_pct", core_peak))
    print(f"# state (1, 15), band code 4, {P_TONE_DBM:g} dBm at {F0 / 1e9:g} GHz; coupling "
          f"{C_COUPLE * 1e12:g} pF a side in place of the bench blocks")
    print(f"# ac gain {g_ac:.3f} dB; transient gain over the tone's last "
          f"{T_GAIN_TAIL * 1e9:.0f} ns {g_end:.3f} dB ({g_end - g_ac:+.3f} dB)")
    print(f"# tone on from the start to {t_tone * 1e9:.0f} ns after en's rising edge "
          f"(planned: VGA core current within {CORE_BAND * 100:g} % at {t_core * 1e9:.0f} ns, "
          f"run without the tone), then off; the supply current read after it")
    print(f"# wake-up: gain within {TOL_DB:g} dB at {t_gain * 1e9:.0f} ns, supply current within "
          f"{TOL_IDD * 100:g} % at {t_idd * 1e9:.0f} ns; overshoot worst in {which} "
          f"(constant-gm core {over['icgm']:.2f} %, replica {over['irep']:.2f} %)")
    print(f"# power-down: {idd_off * 1e6:.4f} uA at the end, {idd_pre * 1e6:.4f} uA from the DC "
          f"point before the edge; entry: within {BAND_OFF * 1e6:g} uA of it (10 ns averages) at "
          f"{t_sleep * 1e9:.1f} ns")
    print(f"# output at entry: common mode {gl['cm_before']:.3f} V before, {gl['cm_after']:.3f} V "
          f"{T_GLITCH * 1e9:.0f} ns after")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU in ngspice: {cpu.ru_utime + cpu.ru_stime:.0f} s (ac, planning and wake runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
