"""Bench bias_loop: the vbn replica loop's gain, broken at the replica's drain (rd)."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import loop  # noqa: E402
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402

CELL = "gibat_bias"
HEADROOM = ("XPBG", "XNPC", "XPCG")
F_START, F_STOP = 1e3, 10e9


def headroom_models(text):
    """The model of each HEADROOM device in the bias block."""
    start, end = ngspice.subckt(text, CELL)
    models = {}
    for dev in HEADROOM:
        mm = re.search(rf"^{dev}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text[start:end], re.M | re.I)
        if not mm:
            raise m.MeasureError(f"no device {dev} in {CELL}")
        models[dev] = mm.group(1).lower()
    return models


def deck(netlist, models):
    """The bias block and the core (whose array holds the replica half), the rd wire
    cut by a meter, and an ac current into the bias side. Current injection holds here:
    rd's core side is the replica's steering drain (a cascode, megohms), its bias side
    the fold's source (about 1/gm, under a kilohm)."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError:
        raise m.MeasureError("not run by signoff: SIGNOFF_HEADER is not set") from None
    lets, names = [], []
    for dev, model in models.items():
        ref = f"@m.xb.{dev.lower()}.m{model}"
        name = "h_" + dev.lower()
        lets.append(f"let {name} = abs({ref}[vds]) - abs({ref}[vdsat])")
        names.append(name)
    lines = [
        "GIBAT bias_loop: vbn loop gain",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Xb vbn vbsf vatt vlo vpl rdb vdd vdd 0 gibat_bias",
        "* the core at code 15, inputs at vatt and outputs at vdd as the attenuator and",
        "* the tank hold them",
        "Xc vatt vatt vdd vdd vdd vdd vdd vdd vbn vlo rdc vdd 0 gibat_vga",
        "* wire loads, as in gibat.spice",
        "Cwv vbn 0 20f", "Cwr rdb 0 20f", "Cws vbsf 0 20f", "Cwa vatt 0 20f",
        "* the break: rd's current out of the core metered, 1 A (ac) into the bias side",
        "Vm rdc rdb dc 0",
        "Iinj 0 rdb dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        *lets,
        "print v(vbn) v(xb.hold) " + " ".join(names),
        f"ac dec 40 {F_START:g} {F_STOP:g}",
        "wrdata bias_loop.txt i(vm)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def main():
    run, netlist = ngspice.signoff_env("DIR", "NETLIST")
    with open(netlist) as fh:
        models = headroom_models(fh.read())
    text, names = deck(netlist, models)
    path = ngspice.run("bias_loop.sp", text, timeout_s=600)
    with open(os.path.splitext(path)[0] + ".log") as fh:
        op = ngspice.printed(fh.read(), ["v(vbn)", "v(xb.hold)"] + names)
    if op["v(xb.hold)"] > 0.2:
        raise m.MeasureError(f"vbn clamp not released at the operating point: hold {op['v(xb.hold)']:.3f} V")
    f, (iy,) = m.read_ac_vectors(os.path.join(run, "bias_loop.txt"), 1)
    if f[0] > F_START * 1.01 or f[-1] < F_STOP * 0.99:
        raise m.MeasureError(f"ac sweep covers {f[0]:g} to {f[-1]:g} Hz")
    # the current into the bias side is what the core returns plus the 1 A injected
    t = -m.ratio(iy, iy + 1.0)
    ugf, pm, gm, t0 = loop.margins(f, t)
    print(m.fig("pm_deg", pm))
    print(m.fig("ugf_mhz", ugf / 1e6))
    if np.isfinite(gm):
        print(m.fig("gm_db", gm))
    print(m.fig("t0_db", t0))
    print(m.fig("vbn_v", op["v(vbn)"]))
    for dev, name in zip(models, names):
        print(m.fig(f"{dev.lower()}_headroom_mv", op[name] * 1e3))
    print("# loop gain -i(core)/i(bias side), 1 A (ac) injected into rd on the bias side, the "
          f"core's replica half drawn; DC gain at {f[0]:g} Hz; headroom is |Vds| - |Vdsat| at "
          "the operating point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
