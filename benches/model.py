"""Bench model: the Verilog-A model from this corner's block runs, against the transistor channel."""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat.ngspice import DT, TMAX  # noqa: E402

F0 = 2.4e9
W0 = 2 * math.pi * F0
STATES = [(r, k) for r in (1, 0) for k in range(15, -1, -1)]
PARAMS = []          # (name, value, unit, what, source)


def param(name, value, unit, what, source):
    PARAMS.append((name, float(value), unit, what, source))


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise m.MeasureError("not run by signoff: SIGNOFF_DIR is not set")
    return d


def blocks_head():
    """Corner models and the five blocks, as this corner's netlist has them."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        raise m.MeasureError(f"not run by signoff: {exc.args[0]} is not set") from None
    return [f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}"]


def osdi():
    """Compile model/gibat.va into this run's folder."""
    out = os.path.join(run_dir(), "gibat.osdi")
    log = os.path.join(run_dir(), "openvaf.log")
    with open(log, "w") as fh:
        proc = subprocess.run(["openvaf", os.path.join(ROOT, "model", "gibat.va"), "-o", out],
                              stdout=fh, stderr=subprocess.STDOUT, timeout=300)
    if proc.returncode != 0 or not os.path.isfile(out):
        raise m.MeasureError(f"openvaf failed on model/gibat.va; see {log}")
    return out


# ---------------------------------------------------------------- wire loads

def wire_loads():
    """Wire capacitances of the RF nets between blocks, as spice/gibat.spice has them."""
    text = open(os.path.join(ROOT, "spice", "gibat.spice")).read()
    caps = {}
    for name, node, value in re.findall(r"(?im)^(Cw_\w+)\s+(\w+)\s+vss\s+(\S+)", text):
        caps[node.lower()] = value
    out = {}
    for key, pair in (("cw_in", ("inp", "inn")), ("cw_ap", ("ap", "an")),
                      ("cw_op", ("op", "on")), ("cw_out", ("outp", "outn"))):
        if pair[0] not in caps or pair[1] not in caps:
            raise m.MeasureError(f"spice/gibat.spice has no wire load on {pair}")
        if caps[pair[0]] != caps[pair[1]]:
            raise m.MeasureError(f"spice/gibat.spice: unequal wire loads on {pair}")
        value = spice_number(caps[pair[0]])
        out[key] = value
        param(key, value, "F", f"wire load on {pair[0]} and {pair[1]}, each to vss",
              "spice/gibat.spice")
    return out


def ground_straps():
    """Each block's ground strap to vss, as spice/gibat.spice has them: the straps'
    DC drops shift the blocks' bias against each other."""
    text = open(os.path.join(ROOT, "spice", "gibat.spice")).read()
    res = {n.lower(): spice_number(v)
           for n, v in re.findall(r"(?im)^Rw_\w+\s+(\w+)\s+vss\s+(\S+)", text)}
    out = {}
    for cell in ("gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"):
        mt = re.search(rf"(?im)^X\w+\s+(.*?)\s+{cell}\s*$", text)
        if not mt:
            raise m.MeasureError(f"spice/gibat.spice does not instantiate {cell}")
        node = mt[1].split()[-1].lower()
        out[cell] = 0.0 if node == "vss" else res.get(node)
        if out[cell] is None:
            raise m.MeasureError(f"spice/gibat.spice: {cell}'s ground {node} has no strap to vss")
    print("# block runs: ground straps as spice/gibat.spice has them: "
          + ", ".join(f"{c} {r:g} ohm" for c, r in out.items()))
    return out


STRAPS = {}


def gnd(cell, tag):
    """The ground node of one block copy, and its strap."""
    r = STRAPS[cell]
    if r == 0:
        return "0", []
    return f"gv_{cell}_{tag}", [f"Rgv_{cell}_{tag} gv_{cell}_{tag} 0 {r:g}"]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    mt = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not mt:
        raise m.MeasureError(f"not a SPICE number: {text}")
    return float(mt[1]) * scale.get(mt[2], 1.0)


# ---------------------------------------------------------------- block runs, small signal

def port(tag, n, pos, neg, ac):
    """A floating port: 1 V (ac) or a short (ac 0) through a DC block, metered."""
    return [f"V{n}_{tag} {pos} y{n}_{tag} dc 0 ac {ac}", f"C{n}_{tag} y{n}_{tag} {neg} 1"]


def bias(tag):
    g, strap = gnd("gibat_bias", tag)
    return [f"Xb_{tag} vbn_{tag} vbsf_{tag} vatt_{tag} vlo_{tag} vdd {g} gibat_bias"] + strap


def inst(name, nodes, cell, tag):
    """A block copy on its own ground strap."""
    g, strap = gnd(cell, tag)
    return [f"{name} {nodes} vdd {g} {cell}"] + strap


def pin(tag, name, level):
    return [f"Vp{name}_{tag} p{name}_{tag} 0 {{vdd*{level}}}",
            f"Rp{name}_{tag} p{name}_{tag} {name}_{tag} 1k"]


def two_port_copies():
    """One copy of a block per driven port; returns deck lines and {run: (tag1, tag2)}."""
    lines, runs = [], {}
    for r in (1, 0):
        tags = []
        for d in (1, 2):
            t = f"att{r}d{d}"
            tags.append(t)
            lines += bias(t) + pin(t, "rng", r)
            lines += inst(f"Xa_{t}", f"a_{t} b_{t} c_{t} e_{t} rng_{t} vatt_{t}", "gibat_att", t)
            lines += port(t, 1, f"a_{t}", f"b_{t}", int(d == 1))
            lines += port(t, 2, f"c_{t}", f"e_{t}", int(d == 2))
        runs[f"att{r}"] = tags
    for k in (15, 0):
        tags = []
        for d in (1, 2):
            t = f"core{k}d{d}"
            tags.append(t)
            lines += bias(t)
            for i, name in enumerate(("g3", "g2", "g1", "g0")):
                lines += pin(t, name, (k >> (3 - i)) & 1)
            lines += inst(f"Xc_{t}", f"a_{t} b_{t} c_{t} e_{t} g3_{t} g2_{t} g1_{t} g0_{t} "
                          f"vbn_{t} vlo_{t}", "gibat_vga", t)
            lines += [f"La_{t} a_{t} vatt_{t} 1", f"Lb_{t} b_{t} vatt_{t} 1",   # DC feeds
                      f"Lc_{t} c_{t} vdd 1", f"Le_{t} e_{t} vdd 1"]
            lines += port(t, 1, f"a_{t}", f"b_{t}", int(d == 1))
            lines += port(t, 2, f"c_{t}", f"e_{t}", int(d == 2))
        runs[f"core{k}"] = tags
    tags = []
    for d in (1, 2):
        t = f"sf{d}"
        tags.append(t)
        lines += bias(t)
        lines += inst(f"Xs_{t}", f"a_{t} b_{t} c_{t} e_{t} vbsf_{t}", "gibat_sf", t)
        lines += [f"La_{t} a_{t} vdd 1", f"Lb_{t} b_{t} vdd 1"]
        lines += port(t, 1, f"a_{t}", f"b_{t}", int(d == 1))
        lines += port(t, 2, f"c_{t}", f"e_{t}", int(d == 2))
    runs["sf"] = tags
    lines += inst("Xo_tank", "a_tank b_tank", "gibat_out", "tank")
    lines += port("tank", 1, "a_tank", "b_tank", 1)
    return lines, runs


def small_signal():
    lines, runs = two_port_copies()
    meters = []
    for tags in runs.values():
        for t in tags:
            meters += [f"i(V1_{t})", f"i(V2_{t})"]
    meters.append("i(V1_tank)")
    deck = ["GIBAT model: block runs, small signal"] + blocks_head() + lines + [
        ".control", "set num_threads=1",
        "ac lin 3 2.2e9 2.6e9",
        "wrdata blocks_ac.txt " + " ".join(meters),
        ".endc", ".end"]
    ngspice.run("blocks_ac.sp", "\n".join(deck) + "\n", timeout_s=1800)
    f, vec = m.read_ac_vectors(os.path.join(run_dir(), "blocks_ac.txt"), len(meters))
    if f.size != 3 or abs(f[1] - F0) > 1.0:
        raise m.MeasureError(f"blocks_ac.txt: frequencies {f}")
    cur = dict(zip(meters, vec))
    y = {}
    for name, (t1, t2) in runs.items():
        # current into the block at each port's p pin, for 1 V on the driven port
        y[name] = {"y11": -cur[f"i(V1_{t1})"], "y21": -cur[f"i(V2_{t1})"],
                   "y12": -cur[f"i(V1_{t2})"], "y22": -cur[f"i(V2_{t2})"]}
    y["tank"] = -cur["i(V1_tank)"]
    return f, y


def two_port_params(prefix, yset, what, source):
    for key in ("y11", "y12", "y21", "y22"):
        v = yset[key][1]
        param(f"{prefix}_{key}_g", v.real, "S", f"{what} {key}, real part at 2.4 GHz", source)
        param(f"{prefix}_{key}_b", v.imag, "S", f"{what} {key}, imaginary part at 2.4 GHz", source)


def tank_params(f, yt):
    """G at 2.4 GHz; C and L from B at 2.4 GHz and its slope over 2.2 to 2.6 GHz."""
    w = 2 * math.pi * f
    b = yt.imag
    a = np.array([[w[1], -1 / w[1]], [w[2] - w[0], -(1 / w[2] - 1 / w[0])]])
    c, inv_l = np.linalg.solve(a, np.array([b[1], b[2] - b[0]]))
    if c <= 0 or inv_l <= 0:
        raise m.MeasureError(f"tank fit gives C = {c:g} F, 1/L = {inv_l:g} 1/H")
    src = "block run of gibat_out alone (ac, 2.2/2.4/2.6 GHz)"
    param("t_g", yt[1].real, "S", "tank conductance, differential, at 2.4 GHz", src)
    param("t_c", c, "F", "tank capacitance, differential (B and its slope at 2.4 GHz)", src)
    param("t_l", 1 / inv_l, "H", "tank inductance, differential", src)
    f_res = 1 / (2 * math.pi * math.sqrt(c / inv_l))
    print(f"# tank resonance {f_res / 1e9:.3f} GHz, "
          f"R = {1 / yt[1].real:.1f} ohm differential at 2.4 GHz")


def follower_params(ys):
    y11, y12, y21, y22 = (ys[k][1] for k in ("y11", "y12", "y21", "y22"))
    av, zo = -y21 / y22, 1 / y22
    src = "block runs of gibat_sf, each port driven (ac at 2.4 GHz)"
    for key, v in (("y11", y11), ("y12", y12)):
        param(f"s_{key}_g", v.real, "S", f"follower {key}, real part", src)
        param(f"s_{key}_b", v.imag, "S", f"follower {key}, imaginary part", src)
    param("s_av_re", av.real, "", "follower open-circuit gain -y21/y22, real part", src)
    param("s_av_im", av.imag, "", "follower open-circuit gain, imaginary part", src)
    param("s_zo_re", zo.real, "ohm", "follower output impedance 1/y22, real part", src)
    param("s_zo_im", zo.imag, "ohm", "follower output impedance, imaginary part", src)
    print(f"# follower: open-circuit gain {m.gain_db(av):.2f} dB, {m.phase_deg(av):.1f} deg; "
          f"Zo = {zo.real:.1f} {zo.imag:+.1f}j ohm")


# ---------------------------------------------------------------- block runs, compression

T_START, T_RAMP = ngspice.T_START, ngspice.T_RAMP


def x_tanh_1db():
    """Amplitude, relative to vsat, at which tanh's fundamental gain is 1 dB down."""
    th = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    lo, hi = 1e-3, 5.0
    for _ in range(60):
        a = 0.5 * (lo + hi)
        gain = 2 * np.mean(np.tanh(a * np.sin(th)) * np.sin(th)) / a
        lo, hi = (a, hi) if gain > 10 ** (-1 / 20) else (lo, a)
    return lo


def staircase(name, lines, amps, t_level, vin, vout):
    """A transient staircase of tone amplitudes on v(env); returns the input amplitude
    (peak) and the gain (dB) of vout/vin at each level."""
    env, t = ngspice.staircase_pwl(amps, T_START, t_level, T_RAMP)
    deck = [f"GIBAT model: {name}"] + lines + [
        f"Venv env 0 {env}",
        ".control", "set num_threads=1",
        f"tran {DT:g} {t:.4e} 0 {TMAX:g}", "linearize",
        f"wrdata {name}.txt {vin} {vout}", ".endc", ".end"]
    ngspice.run(f"{name}.sp", "\n".join(deck) + "\n", timeout_s=1800)
    d = m.read_table(os.path.join(run_dir(), f"{name}.txt"), 4, 100)
    vi, g = [], []
    for i in range(len(amps)):
        t1 = T_START + (i + 1) * t_level
        t0 = t1 - 0.6 * t_level
        a_in = m.tone(d[:, 0], d[:, 1], F0, t0, t1)
        a_out = m.tone(d[:, 2], d[:, 3], F0, t0, t1)
        vi.append(abs(a_in))
        g.append(m.gain_db(a_out / a_in))
    return np.array(vi), np.array(g)


def db_steps(lo, hi, step):
    return [10 ** (x / 20) for x in np.arange(lo, hi + 1e-9, step)]


def vsat_from(name, vi, g, what, src):
    """vsat of a tanh compressor with the same 1-dB input amplitude."""
    lv = 20 * np.log10(vi)
    try:
        p1 = m.p1db(lv, g)
        note = ""
    except m.MeasureError as exc:
        if "never compresses" not in str(exc):
            raise
        p1 = lv[-1]
        note = " (no 1 dB compression up to the top level: a lower bound)"
    vs = 10 ** (p1 / 20) / x_tanh_1db()
    param(name, vs, "V", f"{what}; 1 dB at {10 ** (p1 / 20):.3g} V peak{note}", src)
    print(f"# {name}: " + ", ".join(f"{a:.3g} V {x:.2f} dB" for a, x in zip(vi, g)))


def compression(y, wl):
    """Compression points of the attenuator (each range), the gm units and the follower."""
    tone = f"sin(2*pi*{F0:g}*time)"
    yc = y["core15"]["y11"][1]
    for r in (1, 0):
        t = f"satt{r}"
        lines = blocks_head() + bias(t) + pin(t, "rng", r) + [
            f"Bs ep en v = v(env)*{tone}",
            "Rsp ep sp 50", "Rsn en sn 50", "Rref en 0 1G", "Cbp sp inp 100n", "Cbn sn inn 100n",
        ] + inst("Xa", f"inp inn ap an rng_{t} vatt_{t}", "gibat_att", t) + [
            # the core's input at code 15 as its load, and the wire loads
            f"Rl ap an {1 / yc.real:.6g}", f"Cl ap an {yc.imag / W0:.6g}",
            f"Cwip inp 0 {wl['cw_in']:g}", f"Cwin inn 0 {wl['cw_in']:g}",
            f"Cwap ap 0 {wl['cw_ap']:g}", f"Cwan an 0 {wl['cw_ap']:g}"]
        amps = [m.vemf_for_dbm(p) for p in np.arange(-20.0, 16.01, 2.0)]
        vi, g = staircase(f"comp_att{r}", lines, amps, 3e-9, "v(inp,inn)", "v(ap,an)")
        vsat_from(f"a{r}_vsat", vi, g, f"attenuator, range {r}: compressor at the pins",
                  "transient staircase of gibat_att alone from the 100 ohm source, "
                  "loaded by the core's code-15 input admittance")
    t = "score"
    lines = blocks_head() + bias(t) + [
        f"Bap ap 0 v = v(vatt_{t}) + 0.5*v(env)*{tone}",
        f"Ban an 0 v = v(vatt_{t}) - 0.5*v(env)*{tone}",
        "Vmp op vdd 0", "Vmn on vdd 0",
    ] + inst("Xc", f"ap an op on vdd vdd vdd vdd vbn_{t} vlo_{t}", "gibat_vga", t)
    # two small-signal levels, then the knee; no tank to settle
    amps = [10 ** (x / 20) for x in (-40, -37, -20, -15, -11, -8, -5, -3, -1, 1, 3, 5)]
    vi, g = staircase("comp_core", lines, amps, 2e-9, "v(ap,an)", "i(Vmp)-i(Vmn)")
    vsat_from("c_vsat", vi, g, "gm units at code 15: compressor at ap-an",
              "transient staircase of gibat_vga alone, driven at ap-an, outputs held at vdd")
    t = "ssf"
    lines = blocks_head() + bias(t) + [
        f"Bop op 0 v = v(vdd) + 0.5*v(env)*{tone}",
        f"Bon on 0 v = v(vdd) - 0.5*v(env)*{tone}",
    ] + inst("Xs", f"op on outp outn vbsf_{t}", "gibat_sf", t) + [
        "Rload outp outn 200", "Cload outp outn 150f",
        f"Cwop outp 0 {wl['cw_out']:g}", f"Cwon outn 0 {wl['cw_out']:g}"]
    amps = db_steps(-34, 6, 2.0)
    vi, g = staircase("comp_sf", lines, amps, 3e-9, "v(op,on)", "v(outp,outn)")
    vsat_from("s_vsat", vi, g, "follower: compressor at op-on",
              "transient staircase of gibat_sf alone driven at op-on, into the mixer load")


# ---------------------------------------------------------------- the two channels

def model_card():
    return "\n".join([".model gibat_m gibat"] + [f"+ {n}={v:.9g}" for n, v, *_ in PARAMS])


def states_ac(name, top, pre):
    """The 32-state ac at 2.4 GHz through the shared fixture."""
    deck = [f"GIBAT model: {name}, 32 states at 2.4 GHz"] + top + [
        f".include {ROOT}/benches/fixture.inc",
        ".param p_rng=1 p_g3=1 p_g2=1 p_g1=1 p_g0=1",
        "Vs ep en dc 0 ac 1", "Vrng prng 0 {vdd*p_rng}",
        "Vg3 pg3 0 {vdd*p_g3}", "Vg2 pg2 0 {vdd*p_g2}",
        "Vg1 pg1 0 {vdd*p_g1}", "Vg0 pg0 0 {vdd*p_g0}",
        ".control"] + pre + ["set num_threads=1",
        "foreach r 1 0", "foreach k 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0",
        "let b3 = floor($k/8)", "let b2 = floor(($k - 8*b3)/4)",
        "let b1 = floor(($k - 8*b3 - 4*b2)/2)", "let b0 = $k - 8*b3 - 4*b2 - 2*b1",
        "alterparam p_rng = $r", "alterparam p_g3 = $&b3", "alterparam p_g2 = $&b2",
        "alterparam p_g1 = $&b1", "alterparam p_g0 = $&b0", "reset",
        "ac lin 1 2.4e9 2.4e9",
        f"wrdata {name}_r{{$r}}_k{{$k}}.txt v(outp,outn) v(inp,inn)",
        "destroy all", "end", "end", ".endc", ".end"]
    ngspice.run(f"{name}.sp", "\n".join(deck) + "\n", timeout_s=3600)
    h = {}
    for r, k in STATES:
        f, (vo, vi) = m.read_ac_vectors(os.path.join(run_dir(), f"{name}_r{r}_k{k}.txt"), 2)
        h[(r, k)] = m.at_frequency(f, m.ratio(vo, vi), F0)
    return h


def model_ip1db(top, pre, rng):
    """Input 1-dB point of the model channel at code 15, 1 dB steps."""
    levels = list(np.arange(-36.0, 6.01, 1.0) + (10.0 if rng == 0 else 0.0))
    # 8 ns levels: the tank settles in ~1 ns
    g = ngspice.channel_gains(f"model_p1db_r{rng}", top, pre, (rng, 15), levels, 8e-9, ROOT)
    return m.p1db(levels, g)


def main():
    osdi_path = osdi()
    STRAPS.update(ground_straps())
    wl = wire_loads()
    f, y = small_signal()
    src = "block runs of gibat_att, each port driven, rng = {} (ac at 2.4 GHz)"
    two_port_params("a1", y["att1"], "attenuator, high range:", src.format(1))
    two_port_params("a0", y["att0"], "attenuator, low range:", src.format(0))
    src = "block runs of gibat_vga, each port driven, code {} (ac at 2.4 GHz)"
    two_port_params("c15", y["core15"], "core, code 15:", src.format(15))
    two_port_params("c0", y["core0"], "core, code 0:", src.format(0))
    tank_params(f, y["tank"])
    follower_params(y["sf"])
    compression(y, wl)
    with open(os.path.join(run_dir(), "gibat_model.inc"), "w") as fh:
        fh.write("* model card from this corner's block runs, written by benches/model.py\n")
        fh.write(model_card() + "\n")

    header, netlist, vdd = blocks_head()
    pre = [f"pre_osdi {osdi_path}"]
    model_top = [header, vdd, ".subckt gibat inp inn outp outn rng g3 g2 g1 g0 vdd vss",
                 "Nm inp inn outp outn rng g3 g2 g1 g0 vdd vss gibat_m",
                 ".ends gibat", ".include gibat_model.inc"]
    hm = states_ac("model_ac", model_top, pre)
    ht = states_ac("tr_ac", [header, netlist, vdd, f".include {ROOT}/spice/gibat.spice"], [])
    gap = {s: m.gain_db(hm[s]) - m.gain_db(ht[s]) for s in STATES}
    dph = {s: m.phase_diff_deg(hm[s], ht[s]) for s in STATES}
    g_worst, g_where = max((abs(v), s) for s, v in gap.items())
    p_worst, p_where = max((abs(v), s) for s, v in dph.items())
    p1_hi = model_ip1db(model_top, pre, 1)
    p1_lo = model_ip1db(model_top, pre, 0)
    print("\n".join([
        m.fig("gain_err_db", g_worst),
        m.fig("phase_err_deg", p_worst),
        m.fig("ip1db_model_dbm", p1_hi),
        m.fig("ip1db_low_model_dbm", p1_lo),
    ]))
    print(f"# gain gap worst at rng={g_where[0]} k={g_where[1]}; "
          f"phase gap worst at rng={p_where[0]} k={p_where[1]}")
    print("# model channel: blocks from this corner's runs; transistor channel: "
          "spice/gibat.spice on this corner's netlist")
    for name, value, unit, what, source in PARAMS:
        print(f"# param {name} = {value:.6g} {unit}: {what}; from {source}")
    print("# rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg")
    for s in STATES:
        print(f"# {s[0]} {s[1]:2d} {m.gain_db(ht[s]):8.3f} {m.gain_db(hm[s]):8.3f} "
              f"{m.phase_deg(ht[s]):9.3f} {m.phase_deg(hm[s]):9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
