"""Bench bias_loop: the vbn replica loop's gain, broken at the replica gm nfet's gate."""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402

CELL = "gibat_bias"
BREAK = r"XMRG\d*"        # replica gm fingers; their gates are the loop's break point
HEADROOM = ("XPBG", "XNPC", "XPCG")
F_START, F_STOP = 1e3, 10e9


def broken_copy(text):
    """The netlist with a source in series with BREAK's gate, and the models of HEADROOM.
    Voltage injection holds here: the gate side (~20 fF) loads far less than vbn (3.6 pF)."""
    sub = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not sub:
        raise m.MeasureError(f"no subcircuit {CELL} in the netlist")
    body = sub.group(0)
    # instance: name drain gate source bulk model ...
    pat = re.compile(rf"^({BREAK}\s+\S+\s+)vbn(\s+\S+\s+\S+\s+\S+)", re.M | re.I)
    body, n = pat.subn(r"\1vbn_g\2", body)
    if n < 1:
        raise m.MeasureError(f"no {BREAK} with its gate on vbn")
    body = re.sub(r"^(\.ends\b)", "Vinj vbn_g vbn dc 0 ac 1\n\\1", body, count=1, flags=re.M | re.I)
    models = {}
    for dev in HEADROOM:
        mm = re.search(rf"^{dev}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M | re.I)
        if not mm:
            raise m.MeasureError(f"no device {dev} in {CELL}")
        models[dev] = mm.group(1).lower()
    return text[:sub.start()] + body + text[sub.end():], models


def deck(cells, models):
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
        f".include {cells}",
        "Vdd vdd 0 {vdd}",
        "Xb vbn vbsf vatt vlo vdd 0 gibat_bias",
        "* wire loads, as in gibat.spice",
        "Cwv vbn 0 20f", "Cws vbsf 0 20f", "Cwa vatt 0 20f",
        "* vbn's load: the VGA gate feed, 10 kohm into 3.2 pF a side, ap/an at vatt",
        "XRbp vbn gp 0 sky130_fd_pr__res_high_po W=0.35 L=9",
        "XRbn vbn gn 0 sky130_fd_pr__res_high_po W=0.35 L=9",
        "XCcp vatt gp sky130_fd_pr__cap_mim_m3_1 W=40 L=40",
        "XCcn vatt gn sky130_fd_pr__cap_mim_m3_1 W=40 L=40",
        "* 15 gm gates a side, ~0.16 pF",
        "XCgp gp 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9",
        "XCgn gn 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9",
        ".control",
        "set num_threads=1",
        "op",
        *lets,
        "print v(vbn) v(xb.hold) " + " ".join(names),
        f"ac dec 40 {F_START:g} {F_STOP:g}",
        "wrdata bias_loop.txt v(vbn) v(xb.vbn_g)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def op_values(log, names):
    vals = {}
    for name in ["v(vbn)", "v(xb.hold)"] + names:
        mm = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not mm:
            raise m.MeasureError(f"{name} not printed by the operating point")
        vals[name] = float(mm.group(1))
    return vals


def margins(f, t):
    """Unity-gain frequency, phase margin and gain margin of loop gain t."""
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 45 or mag[0] < 20:
        raise m.MeasureError(f"not a negative loop at {f[0]:g} Hz: {mag[0]:.1f} dB, {ph[0]:.1f} deg")
    down = np.flatnonzero((mag[:-1] > 0) & (mag[1:] <= 0))
    if down.size == 0:
        raise m.MeasureError("loop gain never crosses 0 dB")
    i = down[0]
    # log-linear interpolation between the two points
    x = mag[i] / (mag[i] - mag[i + 1])
    lf = np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))
    ugf = float(np.exp(lf))
    pm = 180.0 + float(ph[i] + x * (ph[i + 1] - ph[i]))
    cross = np.flatnonzero((ph[:-1] > -180) & (ph[1:] <= -180))
    gm = -float(np.interp(-180, [ph[cross[0] + 1], ph[cross[0]]],
                          [mag[cross[0] + 1], mag[cross[0]]])) if cross.size else float("nan")
    return ugf, pm, gm, float(mag[0])


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise m.MeasureError("not run by signoff: SIGNOFF_DIR is not set")
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as fh:
            text = fh.read()
    except KeyError:
        raise m.MeasureError("not run by signoff: SIGNOFF_NETLIST is not set") from None
    cells, models = broken_copy(text)
    cells_path = os.path.join(run, "bias_loop_cells.spice")
    with open(cells_path, "w") as fh:
        fh.write(cells)
    text, names = deck(cells_path, models)
    path = ngspice.run("bias_loop.sp", text, timeout_s=600)
    with open(os.path.splitext(path)[0] + ".log") as fh:
        op = op_values(fh.read(), names)
    if op["v(xb.hold)"] > 0.2:
        raise m.MeasureError(f"vbn clamp not released at the operating point: hold {op['v(xb.hold)']:.3f} V")
    f, (vbn, vg) = m.read_ac_vectors(os.path.join(run, "bias_loop.txt"), 2)
    if f[0] > F_START * 1.01 or f[-1] < F_STOP * 0.99:
        raise m.MeasureError(f"ac sweep covers {f[0]:g} to {f[-1]:g} Hz")
    t = -m.ratio(vbn, vg)
    ugf, pm, gm, t0 = margins(f, t)
    print(m.fig("pm_deg", pm))
    print(m.fig("ugf_mhz", ugf / 1e6))
    if np.isfinite(gm):
        print(m.fig("gm_db", gm))
    print(m.fig("t0_db", t0))
    print(m.fig("vbn_v", op["v(vbn)"]))
    for dev, name in zip(models, names):
        print(m.fig(f"{dev.lower()}_headroom_mv", op[name] * 1e3))
    print(f"# loop gain -v(vbn)/v(vbn_g), injection in series with the replica gm fingers' gates; "
          f"DC gain at {f[0]:g} Hz; headroom is |Vds| - |Vdsat| at the operating point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
