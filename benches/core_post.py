"""Post script of bench core: figures from the files that core.sp wrote."""
import os
import sys

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

F0 = 2.4e9
CODES = range(2, 16)
ID = "i(@m.xdut.{}.msky130_fd_pr__nfet_01v8[id])"


def need(op, key):
    if key not in op:
        raise m.MeasureError(f"core_op.raw: no vector {key}")
    return op[key]


def units(run):
    """Each gm half's current against the replica's, and its worst source rise. The
    replica's fingers are the drawn ones whose gate is on vbn."""
    op = m.read_raw_op(os.path.join(run, "core_op.raw"))
    with open(os.path.join(run, "cells.spice"), encoding="ascii") as handle:
        netlist = handle.read()
    halves = m.gm_halves(netlist)
    rep = m.gm_halves(netlist, gates=("vbn",))
    if len(rep) != 1:
        raise m.MeasureError(f"cells.spice: {len(rep)} replica halves on vbn, not one")
    (rep_key, rep_fingers), = rep.items()
    if len(rep_fingers) != len(next(iter(halves.values()))):
        raise m.MeasureError(f"cells.spice: the replica has {len(rep_fingers)} fingers, "
                             f"a gm half {len(next(iter(halves.values())))}")
    i_rep = sum(abs(need(op, ID.format("xvga." + x))) for x, _ in rep_fingers)
    v_ref = need(op, "v(xdut.vss_vga)")

    def rise(fingers):
        # a source on the port node itself (no resistance extracted) has no rise
        return max(need(op, f"v(xdut.xvga.{s})") - v_ref if s != "vss" else 0.0
                   for _, s in fingers)
    out = {}
    for half, fingers in halves.items():
        i_half = sum(abs(need(op, ID.format("xvga." + x))) for x, _ in fingers)
        out[half] = (i_half / i_rep, rise(fingers))
    return i_rep, rise(rep_fingers), rep_key[1], out


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    h, chan = {}, {}
    for k in CODES:
        f, (vo, vi, vl) = m.read_ac_vectors(os.path.join(run, f"core_k{k}.txt"), 3)
        h[k] = m.at_frequency(f, m.ratio(vo, vi), F0)
        chan[k] = m.at_frequency(f, m.ratio(vl, vi), F0)
    err = {k: m.phase_diff_deg(h[k], h[15]) for k in CODES}
    worst, where = m.worst(err)
    print(m.fig("phase_rms_deg", m.phase_err_rms_deg(h.values(), h[15])))
    print(m.fig("phase_max_deg", worst))
    print(m.fig("gain_db", m.gain_db(h[15])))
    print(m.fig("gain_max_db", m.gain_db(chan[15])))
    i_rep, rep_rise, rep_x, u = units(run)
    ratios = {k: r for k, (r, _) in u.items()}
    dev, at = m.worst({k: r - 1.0 for k, r in ratios.items()})
    rise, at_rise = m.worst({k: v for k, (_, v) in u.items()})
    print(m.fig("unit_ratio_min", min(ratios.values())))
    print(m.fig("unit_ratio_max", max(ratios.values())))
    print(m.fig("unit_ratio_err_pct", 100.0 * dev))
    print(m.fig("src_rise_mv", 1e3 * rise))
    rises = [v for _, v in u.values()]
    print(m.fig("src_spread_mv", 1e3 * (max(rises) - min(rises))))
    print(m.fig("irep_ua", i_rep * 1e6))
    print(f"# replica (drawn, x node {rep_x}) {i_rep*1e6:.2f} uA, source rise "
          f"{1e3*rep_rise:.3f} mV; {len(u)} gm halves; worst ratio {ratios[at]:.4f} "
          f"({at[0]} side, {at[1]}); worst source rise at {at_rise[0]} side, {at_rise[1]}")
    print("# gm half (gate, drain net): current / replica, source rise mV")
    for k in sorted(u, key=lambda k: u[k][0]):
        print(f"# {k[0]} {k[1]:<18s} {u[k][0]:.4f} {1e3*u[k][1]:7.3f}")
    print(f"# phase worst at k={where}")
    print("# gain_max_db: the channel, v(outp,outn) / v(inp,inn) at (1, 15); gain_db: the core's v(op,on)")
    print("# code table: k gain_db phase_err_deg (v(xdut.op,xdut.on) / v(inp,inn))")
    for k in reversed(CODES):
        print(f"# {k:2d} {m.gain_db(h[k]):8.3f} {err[k]:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
