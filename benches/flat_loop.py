"""Bench flat_loop: the flat branch's loop gain in the whole channel, cut at XMN3's gate."""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import loop  # noqa: E402
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402

CELL = "gibat_bias"
CUT_DEV, CUT_NODE = "XMN3", "va"     # load side XMN3's gate, driver side XMN1's drain
F_START, F_STOP, PER_DEC = 1e3, 20e9, 40
OP_NODES = ("xbias.va", "xbias.vb", "xbias.vx", "vbsf")
VLBV, ILBI = "v.xdut.xbias.vlbv", "i.xdut.xbias.ilbi"


def deck(netlist_cut):
    """State (1, 15), band code 4, enabled, the source's EMF silent: the voltage
    injection's ac run, then the current injection's."""
    head = ngspice.deck_head(ROOT, klu=True, netlist=netlist_cut)
    sweep = f"ac dec {PER_DEC} {F_START:g} {F_STOP:g}"
    lines = ["GIBAT flat_loop: the flat branch's loop gain"] + head + [
        "Vs ep en dc 0",
        "Vrng prng 0 {vdd}", "Vg3 pg3 0 {vdd}", "Vg2 pg2 0 {vdd}", "Vg1 pg1 0 {vdd}",
        "Vg0 pg0 0 {vdd}",
        ".control", "set num_threads=1", "op"] + [
        f"print v(xdut.{n})" for n in OP_NODES] + [
        sweep,
        f"wrdata flat_v.txt v(xdut.xbias.{CUT_NODE}) v(xdut.xbias.{CUT_NODE}_cut)",
        f"alter @{VLBV}[acmag] = 0",
        f"alter @{ILBI}[acmag] = 1",
        sweep,
        f"wrdata flat_i.txt i({VLBV})",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    run, netlist = ngspice.signoff_env("DIR", "NETLIST")
    with open(netlist) as fh:
        cut = loop.cut(fh.read(), CELL, CUT_DEV, CUT_NODE)
    cut_path = os.path.join(run, "netlist_cut.spice")
    with open(cut_path, "w") as fh:
        fh.write(cut)
    path = ngspice.run("flat_loop.sp", deck(cut_path), timeout_s=1200)
    with open(os.path.splitext(path)[0] + ".log") as fh:
        op = ngspice.printed(fh.read(), [f"v(xdut.{n})" for n in OP_NODES])
    fv, (v_drv, v_load) = m.read_ac_vectors(os.path.join(run, "flat_v.txt"), 2)
    fi, (i_vlbv,) = m.read_ac_vectors(os.path.join(run, "flat_i.txt"), 1)
    if fv.shape != fi.shape or not (fv == fi).all():
        raise m.MeasureError("the two injections' sweeps differ")
    if fv[0] > F_START * 1.01 or fv[-1] < F_STOP * 0.99:
        raise m.MeasureError(f"ac sweep covers {fv[0]:g} to {fv[-1]:g} Hz")
    ugf, pm, gm, t0 = loop.margins(fv, loop.from_injections(v_drv, v_load, i_vlbv))
    print(m.fig("pm_deg", pm))
    print(m.fig("gm_db", gm))
    print(m.fig("ugf_mhz", ugf / 1e6))
    print(m.fig("t0_db", t0))
    for n in OP_NODES:
        print(m.fig(f"{n.split('.')[-1]}_v", op[f"v(xdut.{n})"]))
    print(f"# loop gain of the flat branch (vx, XMN1, va, XMN3, vb, XPB2), cut at {CUT_DEV}'s "
          "gate, from a series voltage and a shunt current injection (Middlebrook), in the "
          f"whole channel at (1, 15), band code 4; DC gain at {fv[0]:g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
