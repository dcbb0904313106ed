"""Bench model: the Verilog-A model from this corner's block runs, against the transistor channel."""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import bandfit  # noqa: E402
from gibat import compress  # noqa: E402
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat.ngspice import DT, TMAX  # noqa: E402

F0 = 2.4e9
W0 = 2 * math.pi * F0
STATES = [(r, k) for r in (1, 0) for k in range(15, -1, -1)]
FIT = np.linspace(2.2e9, 2.6e9, 5)          # block runs: every coefficient fitted here
EDGES = (2.2e9, 2.4e9, 2.6e9)               # model against transistors
P1_STATES = [(1, 15), (1, 8), (1, 1), (0, 15), (0, 1)]
P_REFS = [-40.0, -37.0]                     # small-signal levels of the model's staircase
T_LEVEL = 8e-9                              # as bench p1db: the tank settles in ~1 ns
IP1DB_HEAD = "ip1db rng k tr_dbm model_dbm gap_db"
BAND_HEAD = "band GHz rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg"
PARAMS = []          # (name, value, unit, what, source)
LEFT_OUT = []        # compressors whose block sweep never reaches 1 dB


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
    """A floating port: 1 V (ac) or a short (ac 0) through a DC block, metered. The
    block is 1 uF (66 uohm at 2.4 GHz): with 1 F the port current came from two node
    voltages equal to 1e-13 V and read noise (+/-3 % of y21 at code 3, whose outputs
    float 14 mV in common mode)."""
    return [f"V{n}_{tag} {pos} y{n}_{tag} dc 0 ac {ac}", f"C{n}_{tag} y{n}_{tag} {neg} 1u"]


def bias(tag, core=False):
    """A bias copy. Its replica half is drawn in gibat_vga: a copy with a core copy
    takes the core's (port rd); one without takes a schematic half on its own, which
    only closes the loop (vbn feeds nothing there)."""
    g, strap = gnd("gibat_bias", tag)
    lines = [f"Xb_{tag} vbn_{tag} vbsf_{tag} vatt_{tag} vlo_{tag} rd_{tag} vdd {g} gibat_bias"] + strap
    if not core:
        lines += [f"XMrs_{tag} rd_{tag} vdd xr_{tag} 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 "
                  "ad=0.58 as=1.16 pd=4.58 ps=9.16",
                  f"XMrg_{tag} xr_{tag} vbn_{tag} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 "
                  "ad=1.16 as=1.74 pd=9.16 ps=13.74"]
    return lines


def inst(name, nodes, cell, tag):
    """A block copy on its own ground strap."""
    g, strap = gnd(cell, tag)
    return [f"{name} {nodes} vdd {g} {cell}"] + strap


def pin(tag, name, level):
    return [f"Vp{name}_{tag} p{name}_{tag} 0 {{vdd*{level}}}",
            f"Rp{name}_{tag} p{name}_{tag} {name}_{tag} 1k"]


def y_of(cur, t1, t2):
    """Y parameters from the port currents of the copy driven at port 1 (t1) and at
    port 2 (t2): current into the block at each port's p pin, for 1 V on the driven port."""
    return {"y11": -cur[f"i(V1_{t1})"], "y21": -cur[f"i(V2_{t1})"],
            "y12": -cur[f"i(V1_{t2})"], "y22": -cur[f"i(V2_{t2})"]}


def ac_line():
    return f"ac lin {FIT.size} {FIT[0]:g} {FIT[-1]:g}"


def check_band(f, name):
    if f.size != FIT.size or not np.allclose(f, FIT, rtol=1e-9):
        raise m.MeasureError(f"{name}: frequencies {f}")


def blocks_ac():
    """The attenuator in each range, the follower and the tank: one copy a driven port."""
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
    meters = [f"i(V{n}_{t})" for tags in runs.values() for t in tags for n in (1, 2)]
    meters.append("i(V1_tank)")
    deck = ["GIBAT model: block runs, small signal"] + blocks_head() + lines + [
        ".control", "set num_threads=1", ac_line(),
        "wrdata blocks_ac.txt " + " ".join(meters), ".endc", ".end"]
    ngspice.run("blocks_ac.sp", "\n".join(deck) + "\n", timeout_s=1800)
    f, vec = m.read_ac_vectors(os.path.join(run_dir(), "blocks_ac.txt"), len(meters))
    check_band(f, "blocks_ac.txt")
    cur = dict(zip(meters, vec))
    y = {name: y_of(cur, *tags) for name, tags in runs.items()}
    y["tank"] = -cur["i(V1_tank)"]
    return f, y


def core_ac():
    """The core at each of the 16 codes: two copies (one a driven port), the pins
    stepped through the codes."""
    lines = [".param p_g3=1 p_g2=1 p_g1=1 p_g0=1"]
    tags = ("cored1", "cored2")
    for d, t in enumerate(tags, 1):
        lines += bias(t, core=True)
        for name in ("g3", "g2", "g1", "g0"):
            lines += pin(t, name, f"p_{name}")
        lines += inst(f"Xc_{t}", f"a_{t} b_{t} c_{t} e_{t} g3_{t} g2_{t} g1_{t} g0_{t} "
                      f"vbn_{t} vlo_{t} rd_{t}", "gibat_vga", t)
        lines += [f"La_{t} a_{t} vatt_{t} 1", f"Lb_{t} b_{t} vatt_{t} 1",   # DC feeds
                  f"Lc_{t} c_{t} vdd 1", f"Le_{t} e_{t} vdd 1"]
        lines += port(t, 1, f"a_{t}", f"b_{t}", int(d == 1))
        lines += port(t, 2, f"c_{t}", f"e_{t}", int(d == 2))
    meters = [f"i(V{n}_{t})" for t in tags for n in (1, 2)]
    deck = ["GIBAT model: the core at each code, small signal"] + blocks_head() + lines + [
        ".control", "set num_threads=1",
        "foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
        "let b3 = floor($k/8)", "let b2 = floor(($k - 8*b3)/4)",
        "let b1 = floor(($k - 8*b3 - 4*b2)/2)", "let b0 = $k - 8*b3 - 4*b2 - 2*b1",
        "alterparam p_g3 = $&b3", "alterparam p_g2 = $&b2",
        "alterparam p_g1 = $&b1", "alterparam p_g0 = $&b0", "reset", ac_line(),
        "wrdata core_ac_k{$k}.txt " + " ".join(meters),
        "destroy all", "end", ".endc", ".end"]
    ngspice.run("core_ac.sp", "\n".join(deck) + "\n", timeout_s=1800)
    y = {}
    for k in range(16):
        f, vec = m.read_ac_vectors(os.path.join(run_dir(), f"core_ac_k{k}.txt"), len(meters))
        check_band(f, f"core_ac_k{k}.txt")
        y[k] = y_of(dict(zip(meters, vec)), *tags)
    return y


def two_port_params(prefix, yset, what, source):
    """g + j w c of each Y parameter, fitted over the band; prints the worst miss."""
    worst, big = 0.0, max(float(np.max(np.abs(v))) for v in yset.values())
    for key in ("y11", "y12", "y21", "y22"):
        g, c, miss = bandfit.gc(FIT, yset[key])
        worst = max(worst, miss)
        param(f"{prefix}_{key}_g", g, "S", f"{what} {key}, conductance", source)
        param(f"{prefix}_{key}_c", c, "F", f"{what} {key}, susceptance over w", source)
    print(f"# fit {prefix}: worst miss {worst:.3g} S over {FIT[0] / 1e9:g} to {FIT[-1] / 1e9:g} GHz "
          f"({100 * worst / big:.2f} % of its largest |y|)")


def tank_params(yt):
    g, c, l, r, miss = bandfit.tank(FIT, yt)
    src = (f"block run of gibat_out alone (ac, {FIT.size} points over "
           f"{FIT[0] / 1e9:g} to {FIT[-1] / 1e9:g} GHz)")
    param("t_g", g, "S", "tank conductance across op-on (the de-Q resistors)", src)
    param("t_c", c, "F", "tank capacitance across op-on", src)
    param("t_l", l, "H", "tank inductance, differential", src)
    param("t_r", r, "ohm", "inductor's series resistance, differential", src)
    f_res = 1 / (2 * math.pi * math.sqrt(c * l))
    print(f"# tank: resonance {f_res / 1e9:.3f} GHz (lossless), conductance "
          + ", ".join(f"{y.real * 1e3:.3f} mS at {f / 1e9:g} GHz" for f, y in zip(FIT, yt))
          + f"; fit miss {miss:.3g} S")


def follower_params(ys):
    two_port_params("s", ys, "follower:", "block runs of gibat_sf, each port driven "
                    f"(ac, {FIT.size} points over the band)")
    i0 = int(np.argmin(np.abs(FIT - F0)))
    av, zo = -ys["y21"][i0] / ys["y22"][i0], 1 / ys["y22"][i0]
    print(f"# follower at 2.4 GHz: open-circuit gain {m.gain_db(av):.2f} dB, "
          f"{m.phase_deg(av):.1f} deg; Zo = {zo.real:.1f} {zo.imag:+.1f}j ohm")


# ---------------------------------------------------------------- block runs, compression

def staircase(name, lines, amps, t_level, vecs):
    """A transient staircase of tone amplitudes on v(env); returns the complex tone of
    each vector at each level (levels x vectors), measured over the level's last 60 %."""
    env, t = ngspice.staircase_pwl(amps, ngspice.T_START, t_level, ngspice.T_RAMP)
    deck = [f"GIBAT model: {name}"] + lines + [
        f"Venv env 0 {env}",
        ".control", "set num_threads=1",
        f"tran {DT:g} {t:.4e} 0 {TMAX:g}", "linearize",
        f"wrdata {name}.txt " + " ".join(vecs), ".endc", ".end"]
    ngspice.run(f"{name}.sp", "\n".join(deck) + "\n", timeout_s=1800)
    d = m.read_table(os.path.join(run_dir(), f"{name}.txt"), 2 * len(vecs), 100)
    out = np.zeros((len(amps), len(vecs)), dtype=complex)
    for i in range(len(amps)):
        t1 = ngspice.T_START + (i + 1) * t_level
        for j in range(len(vecs)):
            out[i, j] = m.tone(d[:, 0], d[:, 2 * j + 1], F0, t1 - 0.6 * t_level, t1)
    return out


def curve(name, level, gain):
    """Level (dBV of peak amplitude) and gain (dB), printed."""
    lv = 20 * np.log10(np.abs(level))
    g = np.array([m.gain_db(x) for x in gain])
    print(f"# {name}: " + ", ".join(f"{10 ** (a / 20):.3g} V {x:.2f} dB" for a, x in zip(lv, g)))
    return lv, g


def dbv(lo, hi, step):
    return [10 ** (x / 20) for x in np.arange(lo, hi + 1e-9, step)]


def compressor(prefix, lv, g, what, src):
    """Rapp's compressor at the block's 1 and 3 dB points; left out (vs = 0) when the
    sweep never compresses by 1 dB."""
    try:
        compress.drops(lv, g, want=(1.0,))
    except compress.NotReached as exc:
        param(f"{prefix}_vs", 0, "V", f"{what}: left out, {exc} dBV", src)
        param(f"{prefix}_p", 2, "", f"{what}: unused (left out)", src)
        LEFT_OUT.append(f"{prefix} ({what}): {exc} dBV")
        return
    # the 3-dB point; a sweep that ends short of it, its deepest drop if 2 dB or more
    deepest = float(np.mean(g[:2]) - np.min(g))
    d2 = 3.0 if deepest >= 3.0 else math.floor(deepest * 10) / 10
    if d2 < 2.0:
        raise m.MeasureError(f"{what}: compresses 1 dB but only {deepest:.2f} dB at the top "
                             "level; no second point to fit")
    pts = compress.drops(lv, g, want=(1.0, d2))
    a1, a3 = 10 ** (pts[1.0] / 20), 10 ** (pts[d2] / 20)
    vs, p, miss = compress.fit(a1, a3, d2)
    note = "" if abs(miss) < 0.01 else f"; knee held at p = {p:g}, its {d2:g}-dB point off by {miss:+.2f} dB"
    if d2 != 3.0:
        note += f"; the sweep ends at {deepest:.2f} dB, so fitted at 1 and {d2:g} dB"
    param(f"{prefix}_vs", vs, "V", f"{what}: level; 1 dB at {a1:.3g} V peak, "
          f"{d2:g} dB at {a3:.3g} V{note}", src)
    param(f"{prefix}_p", p, "", f"{what}: knee", src)


def compression(yc15, wl):
    """The attenuator in each range, the gm units and the follower, each alone."""
    tone = f"sin(2*pi*{F0:g}*time)"
    yc = complex(yc15["y11"][int(np.argmin(np.abs(FIT - F0)))])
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
        amps = [m.vemf_for_dbm(p) for p in [-20.0, -17.0] + list(np.arange(-10.0, 26.01, 1.0))]
        v = staircase(f"comp_att{r}", lines, amps, 3e-9, ["v(inp,inn)", "v(ap,an)"])
        lv, g = curve(f"comp_att{r} (pins; ap-an over pins)", v[:, 0], v[:, 1] / v[:, 0])
        compressor(f"a{r}", lv, g, f"attenuator, range {r}, at the pins",
                   "transient staircase of gibat_att alone from the 100 ohm source "
                   "(-20 to +26 dBm), loaded by the core's code-15 input admittance")
    t = "score"
    lines = blocks_head() + bias(t, core=True) + [
        f"Bap ap 0 v = v(vatt_{t}) + 0.5*v(env)*{tone}",
        f"Ban an 0 v = v(vatt_{t}) - 0.5*v(env)*{tone}",
        "Vmp op vdd 0", "Vmn on vdd 0",
    ] + inst("Xc", f"ap an op on vdd vdd vdd vdd vbn_{t} vlo_{t} rd_{t}", "gibat_vga", t)
    # two small-signal levels, then 1 dB steps over the knee; no tank to settle
    v = staircase("comp_core", lines, dbv(-40, -37, 3) + dbv(-5, 8, 1), 2e-9,
                  ["v(ap,an)", "i(Vmp)-i(Vmn)"])
    lv, g = curve("comp_core (ap-an; output current over ap-an)", v[:, 0], v[:, 1] / v[:, 0])
    compressor("c", lv, g, "gm units, at ap-an",
               "transient staircase of gibat_vga alone at code 15, driven at ap-an, "
               "outputs held at vdd")
    t = "ssf"
    lines = blocks_head() + bias(t) + [
        f"Bop op 0 v = v(vdd) + 0.5*v(env)*{tone}",
        f"Bon on 0 v = v(vdd) - 0.5*v(env)*{tone}",
    ] + inst("Xs", f"op on outp outn vbsf_{t}", "gibat_sf", t) + [
        "Rload outp outn 200", "Cload outp outn 150f",
        f"Cwop outp 0 {wl['cw_out']:g}", f"Cwon outn 0 {wl['cw_out']:g}"]
    v = staircase("comp_sf", lines, dbv(-34, -31, 3) + dbv(-12, 8, 1), 3e-9,
                  ["v(op,on)", "v(outp,outn)"])
    lv, g = curve("comp_sf (op-on; outp-outn over op-on)", v[:, 0], v[:, 1] / v[:, 0])
    compressor("s", lv, g, "follower, at op-on",
               "transient staircase of gibat_sf alone driven at op-on, into the mixer load")


# ---------------------------------------------------------------- the two channels

def model_card():
    return "\n".join([".model gibat_m gibat"] + [f"+ {n}={v:.9g}" for n, v, *_ in PARAMS])


def states_ac(name, top, pre):
    """The 32-state ac at 2.2, 2.4 and 2.6 GHz through the shared fixture."""
    deck = [f"GIBAT model: {name}, 32 states at 2.2, 2.4 and 2.6 GHz"] + top + [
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
        f"ac lin 3 {EDGES[0]:g} {EDGES[-1]:g}",
        f"wrdata {name}_r{{$r}}_k{{$k}}.txt v(outp,outn) v(inp,inn)",
        "destroy all", "end", "end", ".endc", ".end"]
    ngspice.run(f"{name}.sp", "\n".join(deck) + "\n", timeout_s=3600)
    h = {}
    for r, k in STATES:
        f, (vo, vi) = m.read_ac_vectors(os.path.join(run_dir(), f"{name}_r{r}_k{k}.txt"), 2)
        hr = m.ratio(vo, vi)
        h[(r, k)] = {fe: m.at_frequency(f, hr, fe) for fe in EDGES}
    return h


def model_ip1db(top, pre, state):
    """The model's input 1-dB point of one state, 0.5 dB steps."""
    levels = P_REFS + list(np.arange(-24.0, 28.01, 0.5))
    r, k = state
    # gear: trapezoidal stopped at the first step at ff_cold, (0, 15) (design notes, 57)
    g = ngspice.channel_gains(f"model_p1db_r{r}_k{k}", top, pre + ["option method=gear"], state,
                              levels, T_LEVEL, ROOT)
    p1 = m.p1db(levels, g)
    print(f"# model staircase ({r}, {k}): " + ", ".join(
        f"{p:.1f} dBm {x:.2f} dB" for p, x in zip(levels, g) if abs(p - p1) <= 3))
    return p1


def tr_ip1db(top, state, knee):
    """The transistors' input 1-dB point of one state: two small-signal levels, then
    two levels 0.75 dB either side of the model's knee, moved out in 1.5 dB steps until
    they hold the 1-dB point."""
    r, k = state
    refs = [knee - 20.0, knee - 17.0]
    drop, offsets = {}, [-0.75, 0.75]
    for attempt in range(4):
        levels = refs + [knee + o for o in offsets]
        g = ngspice.channel_gains(f"tr_p1db_r{r}_k{k}_{attempt}", top, [], state, levels,
                                  T_LEVEL, ROOT)
        if abs(g[0] - g[1]) > 0.1:
            raise m.MeasureError(f"({r}, {k}): the small-signal levels differ by {g[0] - g[1]:.2f} dB")
        g0 = 0.5 * (g[0] + g[1])
        drop.update({o: g0 - x for o, x in zip(offsets, g[2:])})
        seen = sorted(drop)
        if drop[seen[0]] >= 1.0:
            offsets = [seen[0] - 3.0, seen[0] - 1.5]
        elif max(drop.values()) < 1.0:
            offsets = [seen[-1] + 1.5, seen[-1] + 3.0]
        else:
            lv = refs + [knee + o for o in seen]
            p1 = m.p1db(lv, [0.0, 0.0] + [-drop[o] for o in seen])
            print(f"# transistor staircase ({r}, {k}): " + ", ".join(
                f"{knee + o:.1f} dBm -{drop[o]:.2f} dB" for o in seen))
            return p1
    raise m.MeasureError(f"({r}, {k}): no 1-dB point within {knee + seen[0]:.1f} to "
                         f"{knee + seen[-1]:.1f} dBm on transistors")


def main(part):
    osdi_path = osdi()
    STRAPS.update(ground_straps())
    wl = wire_loads()
    f, y = blocks_ac()
    yc = core_ac()
    src = "block runs of gibat_att, each port driven, rng = {} (ac, 5 points over the band)"
    two_port_params("a1", y["att1"], "attenuator, high range:", src.format(1))
    two_port_params("a0", y["att0"], "attenuator, low range:", src.format(0))
    for k in range(16):
        two_port_params(f"c{k}", yc[k], f"core, code {k}:",
                        f"block runs of gibat_vga at code {k}, each port driven "
                        f"(ac, 5 points over the band)")
    tank_params(y["tank"])
    follower_params(y["sf"])
    if part == "p1db":
        compression(yc[15], wl)
    with open(os.path.join(run_dir(), "gibat_model.inc"), "w") as fh:
        fh.write("* model card from this corner's block runs, written by benches/model.py\n")
        fh.write(model_card() + "\n")

    header, netlist, vdd = blocks_head()
    pre = [f"pre_osdi {osdi_path}"]
    model_top = [header, vdd, ".subckt gibat inp inn outp outn rng g3 g2 g1 g0 vdd vss",
                 "Nm inp inn outp outn rng g3 g2 g1 g0 vdd vss gibat_m",
                 ".ends gibat", ".include gibat_model.inc"]
    tr_top = [header, netlist, vdd, f".include {ROOT}/spice/gibat.spice"]
    hm = states_ac("model_ac", model_top, pre)
    ht = states_ac("tr_ac", tr_top, [])

    def gaps(fe, codes=range(16)):
        st = [s for s in STATES if s[1] in codes]
        g = {s: m.gain_db(hm[s][fe]) - m.gain_db(ht[s][fe]) for s in st}
        p = {s: m.phase_diff_deg(hm[s][fe], ht[s][fe]) for s in st}
        return m.worst(g), m.worst(p)
    (g_worst, g_where), (p_worst, p_where) = gaps(F0)
    band = [(fe,) + gaps(fe) for fe in EDGES if fe != F0]
    b_worst, b_where, b_f = max((x[1][0], x[1][1], x[0]) for x in band)
    # phase: code 0 passes only the off units' leak, outside every row's 20 dB; apart
    band_p = [(fe,) + gaps(fe, range(1, 16)) for fe in EDGES if fe != F0]
    bp_worst, bp_where, bp_f = max((x[2][0], x[2][1], x[0]) for x in band_p)
    bp0_worst = max(gaps(fe, (0,))[1][0] for fe in EDGES if fe != F0)

    print("\n".join([
        m.fig("gain_err_db", g_worst),
        m.fig("phase_err_deg", p_worst),
        m.fig("band_err_db", b_worst),
        m.fig("band_phase_err_deg", bp_worst),
        m.fig("band_phase_err_k0_deg", bp0_worst)]))
    print(f"# 2.4 GHz: gain gap worst at rng={g_where[0]} k={g_where[1]}; "
          f"phase gap worst at rng={p_where[0]} k={p_where[1]}")
    print(f"# band edges: gain gap worst at rng={b_where[0]} k={b_where[1]}, {b_f / 1e9:g} GHz; "
          f"phase gap worst at rng={bp_where[0]} k={bp_where[1]}, {bp_f / 1e9:g} GHz (codes 1 to 15; "
          "code 0 apart, band_phase_err_k0_deg)")
    if part == "ac":
        print("# small signal only: no compressor in this card (bench model_p1db)")
        tables(hm, ht, {})
        return 0

    p1 = {}
    for s in P1_STATES:
        pm = model_ip1db(model_top, pre, s)
        p1[s] = (pm, tr_ip1db(tr_top, s, pm))
    # (0, 1) apart: its front end swells, then falls over, as no block alone does
    p1_worst, p1_where = m.worst({s: a - b for s, (a, b) in p1.items() if s != (0, 1)})

    print("\n".join([
        m.fig("ip1db_err_db", p1_worst),
        m.fig("ip1db_low1_err_db", abs(p1[(0, 1)][0] - p1[(0, 1)][1])),
        m.fig("ip1db_model_dbm", p1[(1, 15)][0]),
        m.fig("ip1db_low_model_dbm", p1[(0, 15)][0])] + [
        line for (r, k), (a, b) in p1.items() for line in (
            m.fig(f"ip1db_r{r}k{k}_model_dbm", a), m.fig(f"ip1db_r{r}k{k}_tr_dbm", b))]))
    print(f"# IP1dB gap worst at rng={p1_where[0]} k={p1_where[1]} of (1, 15), (1, 8), (1, 1), "
          "(0, 15); (0, 1) apart (ip1db_low1_err_db)")
    print("# model channel: blocks from this corner's runs; transistor channel: "
          "spice/gibat.spice on this corner's netlist")
    print("# IP1dB from the 100 ohm source, one staircase a state, 8 ns levels measured "
          "over their last 4 ns: the model's in 0.5 dB steps, the transistors' at two "
          "small-signal levels and 0.75 dB either side of the model's knee (moved out in "
          "1.5 dB steps if the 1-dB point lies beyond)")
    for line in LEFT_OUT:
        print(f"# compressor left out: {line}")
    tables(hm, ht, p1)
    return 0


def tables(hm, ht, p1):
    """Parameters, and both channels' IP1dB, band and 2.4 GHz tables."""
    for name, value, unit, what, source in PARAMS:
        print(f"# param {name} = {value:.6g} {unit}: {what}; from {source}")
    if p1:
        print(f"# {IP1DB_HEAD}")
        for (r, k), (a, b) in p1.items():
            print(f"# ip1db {r} {k:2d} {b:8.2f} {a:8.2f} {a - b:+7.2f}")
    print(f"# {BAND_HEAD}")
    for fe in EDGES:
        for s in STATES:
            print(f"# band {fe / 1e9:.1f} {s[0]} {s[1]:2d} {m.gain_db(ht[s][fe]):8.3f} "
                  f"{m.gain_db(hm[s][fe]):8.3f} {m.phase_deg(ht[s][fe]):9.3f} "
                  f"{m.phase_deg(hm[s][fe]):9.3f}")
    print("# rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg")
    for s in STATES:
        print(f"# {s[0]} {s[1]:2d} {m.gain_db(ht[s][F0]):8.3f} {m.gain_db(hm[s][F0]):8.3f} "
              f"{m.phase_deg(ht[s][F0]):9.3f} {m.phase_deg(hm[s][F0]):9.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("ac", "p1db"):
        sys.exit("usage: model.py ac|p1db")
    sys.exit(main(sys.argv[1]))
