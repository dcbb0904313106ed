"""Benches model, model_p1db and model_drive: the Verilog-A model from this corner's block runs, against the transistor channel."""
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import modelfit as mf  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat import twotone  # noqa: E402
from gibat.ngspice import DT, TMAX, TMAX_FINE  # noqa: E402

F0 = 2.4e9
W0 = 2 * math.pi * F0
STATES = [(r, k) for r in (1, 0) for k in range(15, -1, -1)]
FIT = np.linspace(2.2e9, 2.6e9, 5)          # block runs: every coefficient fitted here
EDGES = (2.2e9, 2.4e9, 2.6e9)               # model against transistors
P1_STATES = [(1, 15), (1, 8), (1, 1), (0, 15)]
P_REFS = [-40.0, -37.0]                     # small-signal levels of the model's staircase
T_LEVEL = 8e-9                              # as bench p1db: the tank settles in ~1 ns
# two-tone of row model_iip3: -25 dBm a tone, measured over one beat period (100 ns)
# from 6 ns, when the tank and the bias have settled
TT_STATE, TT_TONES, TT_DBM, TT_START = (1, 15), (2.400e9, 2.410e9), -25.0, 6e-9
# the blocks' two-tones: 100 MHz apart, one 10 ns beat (the follower's cubic is the same
# at 10 MHz apart, design notes, 72)
BLOCK_TONES, BLOCK_START = (2.4e9, 2.5e9), 4e-9
# Largest operating input of each range (dBm available from the 100 ohm source):
# doc/stress.md, the least over bench stress's corners (high range ss_cold, low range
# ss_hot)
MAX_INPUT_DBM = {1: 0.90, 0: 9.05}
MAXIN_STATES = [(0, 1), (0, 15), (1, 1)]
IP1DB_HEAD = "ip1db rng k tr_dbm model_dbm gap_db"
MAXIN_HEAD = "maxin rng k p_dbm gain_tr_db gain_model_db gap_db"
CODE_HEAD = "code band GHz rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg"
BAND_HEAD = "band GHz rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg"
PINS = "inp inn outp outn rng g3 g2 g1 g0 b2 b1 b0 en vdd vss"
CARD = mf.Card()
STRAPS = {}


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise m.MeasureError("not run by signoff: SIGNOFF_DIR is not set")
    return d


def blocks_head(klu=False):
    """Corner models and the five blocks, as this corner's netlist has them; with klu,
    the op and ac decks' solver."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        raise m.MeasureError(f"not run by signoff: {exc.args[0]} is not set") from None
    return [f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}"] + (
        [ngspice.SOLVER] if klu else [])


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


# ---------------------------------------------------------------- block copies

# each block's bias ports, fed by the copy's own bias block
BIAS_PORTS = {"gibat_att": ("vatt",), "gibat_vga": ("vbn", "vlo", "rd"), "gibat_sf": ("vbsf",),
              "gibat_out": ("vpl",)}
# mode pins of a block copy: enabled, the band at its nominal code (benches/modes.inc)
MODE_PINS = {"gibat_out": "vdd 0 0", "gibat_sf": "", "gibat_att": "", "gibat_vga": ""}
EN_PIN = {"gibat_sf": "vdd"}
# the tank's block runs: every bit off, each bit alone, and two codes of several bits
# that check that the bits add (the nominal code has one bit)
TANK_CODES = (0, 1, 2, 4, 3, 7)
# the band code compared besides the nominal one: 3 has every bit opposite to code 4,
# so each bit's fit is in the channel once switched in and once out (and it is tt's
# code of most gain at 2.4 GHz, doc/records.md)
OTHER_BAND = 3
# its states: both ranges at four codes (the tank moves every state alike; (0, 15) held
# the worst gap at code 4)
OTHER_STATES = [(r, k) for r in (1, 0) for k in (15, 8, 4, 1)]


def gnd(cell, tag):
    """The ground node of one block copy, and its strap."""
    r = STRAPS[cell]
    if r == 0:
        return "0", []
    return f"gv_{cell}_{tag}", [f"Rgv_{cell}_{tag} gv_{cell}_{tag} 0 {r:g}"]


def band_pins(code):
    """Pins b2 b1 b0 of a band code, as a block copy takes them."""
    return " ".join("vdd" if (code >> i) & 1 else "0" for i in (2, 1, 0))


def block_copy(cell, tag, signal, modes=None):
    """One copy of a block for a block run: its signal ports on the nodes `signal`, its
    bias ports on its own bias block (nodes vbn_TAG, vbsf_TAG, vatt_TAG, vlo_TAG, vpl_TAG, rd_TAG),
    and each on its ground strap as spice/gibat.spice has them. The bias block's replica
    half is drawn in gibat_vga: a copy with the core takes the core's (port rd); one
    without takes a schematic half of its own, which only closes the loop (vbn feeds
    nothing there)."""
    lines = []
    ports = BIAS_PORTS[cell]
    if ports:
        g, strap = gnd("gibat_bias", tag)
        lines += [f"Xb_{tag} vbn_{tag} vbsf_{tag} vatt_{tag} vlo_{tag} vpl_{tag} rd_{tag} vdd vdd {g} "
                  "gibat_bias"] + strap
        if cell != "gibat_vga":
            lines += [f"XMrs_{tag} rd_{tag} vdd xr_{tag} 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 "
                      "ad=0.58 as=1.16 pd=4.58 ps=9.16",
                      f"XMrg_{tag} xr_{tag} vbn_{tag} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 "
                      "ad=1.16 as=1.74 pd=9.16 ps=13.74"]
    g, strap = gnd(cell, tag)
    bias = " ".join(f"{p}_{tag}" for p in ports)
    modes = MODE_PINS[cell] if modes is None else modes
    pins = " ".join(x for x in (modes, bias, EN_PIN.get(cell, "")) if x)
    lines += [f"X{cell[6:]}_{tag} {signal} {pins} vdd {g} {cell}".replace("  ", " ")] + strap
    return lines


def pin(tag, name, level):
    return [f"Vp{name}_{tag} p{name}_{tag} 0 {{vdd*{level}}}",
            f"Rp{name}_{tag} p{name}_{tag} {name}_{tag} 1k"]


# ---------------------------------------------------------------- block runs, small signal

def port(tag, n, pos, neg, ac):
    """A floating port: 1 V (ac) or a short (ac 0) through a DC block, metered. The
    block is 1 uF: with 1 F the port current came from two node voltages equal to
    1e-13 V and read noise (+/-3 % of y21 at code 3)."""
    return [f"V{n}_{tag} {pos} y{n}_{tag} dc 0 ac {ac}", f"C{n}_{tag} y{n}_{tag} {neg} 1u"]


def ac_line():
    return f"ac lin {FIT.size} {FIT[0]:g} {FIT[-1]:g}"


def check_band(f, name):
    if f.size != FIT.size or not np.allclose(f, FIT, rtol=1e-9):
        raise m.MeasureError(f"{name}: frequencies {f}")


def blocks_ac():
    """The attenuator in each range, the follower and the tank at each of TANK_CODES: one
    copy a driven port; and the follower's output level (op)."""
    lines, runs = [], {}
    for r in (1, 0):
        tags = []
        for d in (1, 2):
            t = f"att{r}d{d}"
            tags.append(t)
            lines += pin(t, "rng", r)
            lines += block_copy("gibat_att", t, f"a_{t} b_{t} c_{t} e_{t} rng_{t}")
            lines += port(t, 1, f"a_{t}", f"b_{t}", int(d == 1))
            lines += port(t, 2, f"c_{t}", f"e_{t}", int(d == 2))
        runs[f"att{r}"] = tags
    tags = []
    for d in (1, 2):
        t = f"sf{d}"
        tags.append(t)
        lines += block_copy("gibat_sf", t, f"a_{t} b_{t} c_{t} e_{t}")
        lines += [f"La_{t} a_{t} vdd 1", f"Lb_{t} b_{t} vdd 1"]
        lines += port(t, 1, f"a_{t}", f"b_{t}", int(d == 1))
        lines += port(t, 2, f"c_{t}", f"e_{t}", int(d == 2))
    runs["sf"] = tags
    for code in TANK_CODES:
        t = f"tank{code}"
        lines += block_copy("gibat_out", t, f"a_{t} b_{t}", band_pins(code))
        lines += port(t, 1, f"a_{t}", f"b_{t}", 1)
    meters = [f"i(V{n}_{t})" for tags in runs.values() for t in tags for n in (1, 2)]
    meters += [f"i(V1_tank{code})" for code in TANK_CODES]
    deck = ["GIBAT model: block runs, small signal"] + blocks_head(klu=True) + lines + [
        ".control", "set num_threads=1", "op", "wrdata blocks_op.txt v(c_sf1) v(e_sf1)",
        ac_line(), "wrdata blocks_ac.txt " + " ".join(meters), ".endc", ".end"]
    ngspice.run("blocks_ac.sp", "\n".join(deck) + "\n", timeout_s=1800)
    f, vec = m.read_ac_vectors(os.path.join(run_dir(), "blocks_ac.txt"), len(meters))
    check_band(f, "blocks_ac.txt")
    cur = dict(zip(meters, vec))
    y = {name: mf.y_of(cur, *tags) for name, tags in runs.items()}
    y["tank"] = {code: -cur[f"i(V1_tank{code})"] for code in TANK_CODES}
    op = m.read_table(os.path.join(run_dir(), "blocks_op.txt"), 4, 1)
    if op.shape[0] != 1:
        raise m.MeasureError(f"blocks_op.txt: {op.shape[0]} rows, one expected")
    y["sf_vo"] = 0.5 * (op[0, 1] + op[0, 3])
    return y


def core_ac(codes):
    """The core at each of the codes: two copies (one a driven port), the pins stepped
    through the codes."""
    lines = [".param p_g3=1 p_g2=1 p_g1=1 p_g0=1"]
    tags = ("cored1", "cored2")
    for d, t in enumerate(tags, 1):
        for name in ("g3", "g2", "g1", "g0"):
            lines += pin(t, name, f"p_{name}")
        lines += block_copy("gibat_vga", t, f"a_{t} b_{t} c_{t} e_{t} g3_{t} g2_{t} g1_{t} g0_{t}")
        lines += [f"La_{t} a_{t} vatt_{t} 1", f"Lb_{t} b_{t} vatt_{t} 1",   # DC feeds
                  f"Lc_{t} c_{t} vdd 1", f"Le_{t} e_{t} vdd 1"]
        lines += port(t, 1, f"a_{t}", f"b_{t}", int(d == 1))
        lines += port(t, 2, f"c_{t}", f"e_{t}", int(d == 2))
    meters = [f"i(V{n}_{t})" for t in tags for n in (1, 2)]
    deck = ["GIBAT model: the core at each code, small signal"] + blocks_head(klu=True) + lines + [
        ".control", "set num_threads=1",
        "foreach k " + " ".join(str(k) for k in codes),
        "let b3 = floor($k/8)", "let b2 = floor(($k - 8*b3)/4)",
        "let b1 = floor(($k - 8*b3 - 4*b2)/2)", "let b0 = $k - 8*b3 - 4*b2 - 2*b1",
        "alterparam p_g3 = $&b3", "alterparam p_g2 = $&b2",
        "alterparam p_g1 = $&b1", "alterparam p_g0 = $&b0", "reset", ac_line(),
        "wrdata core_ac_k{$k}.txt " + " ".join(meters),
        "destroy all", "end", ".endc", ".end"]
    ngspice.run("core_ac.sp", "\n".join(deck) + "\n", timeout_s=1800)
    y = {}
    for k in codes:
        f, vec = m.read_ac_vectors(os.path.join(run_dir(), f"core_ac_k{k}.txt"), len(meters))
        check_band(f, f"core_ac_k{k}.txt")
        y[k] = mf.y_of(dict(zip(meters, vec)), *tags)
    return y


def small_signal(codes):
    """Every block's two-port, the tank and the follower into the card."""
    y = blocks_ac()
    yc = core_ac(codes)
    src = "block runs of gibat_att, each port driven, rng = {} (ac, 5 points over the band)"
    print(mf.two_port(CARD, "a1", FIT, y["att1"], "attenuator, high range:", src.format(1)))
    print(mf.two_port(CARD, "a0", FIT, y["att0"], "attenuator, low range:", src.format(0)))
    for k in codes:
        print(mf.two_port(CARD, f"c{k}", FIT, yc[k], f"core, code {k}:",
                          f"block runs of gibat_vga at code {k}, each port driven "
                          f"(ac, 5 points over the band)"))
    for line in mf.tank_bank(CARD, FIT, y["tank"], f"block runs of gibat_out alone (ac, "
                             f"{FIT.size} points over {FIT[0] / 1e9:g} to {FIT[-1] / 1e9:g} GHz)"):
        print(line)
    print(mf.two_port(CARD, "s", FIT, y["sf"], "follower:", "block runs of gibat_sf, each port "
                      f"driven (ac, {FIT.size} points over the band)"))
    CARD.add("s_vo", y["sf_vo"], "V", "follower's output level, enabled (each side to vss)",
             "block run of gibat_sf (op)")
    print(mf.follower_line(FIT, y["sf"], F0))
    return yc


# ---------------------------------------------------------------- block runs, compression

def att_deck(r, drive, wl, yc):
    """The attenuator in range r from the 100 ohm source (EMF `drive`), loaded by the
    core's code-15 input admittance and the wire loads."""
    t = f"satt{r}"
    return blocks_head() + pin(t, "rng", r) + [
        f"Bs ep en v = {drive}",
        "Rsp ep sp 50", "Rsn en sn 50", "Rref en 0 1G", "Cbp sp inp 100n", "Cbn sn inn 100n",
    ] + block_copy("gibat_att", t, f"inp inn ap an rng_{t}") + [
        f"Rl ap an {1 / yc.real:.6g}", f"Cl ap an {yc.imag / W0:.6g}",
        f"Cwip inp 0 {wl['cw_in']:g}", f"Cwin inn 0 {wl['cw_in']:g}",
        f"Cwap ap 0 {wl['cw_ap']:g}", f"Cwan an 0 {wl['cw_ap']:g}"]


def core_deck(drive):
    """The core at code 15 driven at ap-an (differential `drive` about vatt), outputs
    held at vdd and metered."""
    t = "score"
    return blocks_head() + [
        f"Bap ap 0 v = v(vatt_{t}) + 0.5*({drive})",
        f"Ban an 0 v = v(vatt_{t}) - 0.5*({drive})",
        "Vmp op vdd 0", "Vmn on vdd 0",
    ] + block_copy("gibat_vga", t, "ap an op on vdd vdd vdd vdd")


def sf_deck(drive, wl):
    """The follower driven at op-on (differential `drive` about vdd), into the mixer load."""
    t = "ssf"
    return blocks_head() + [
        f"Bop op 0 v = v(vdd) + 0.5*({drive})",
        f"Bon on 0 v = v(vdd) - 0.5*({drive})",
    ] + block_copy("gibat_sf", t, "op on outp outn") + [
        "Rload outp outn 200", "Cload outp outn 150f",
        f"Cwop outp 0 {wl['cw_out']:g}", f"Cwon outn 0 {wl['cw_out']:g}"]


STAIR = f"v(env)*sin(2*pi*{F0:g}*time)"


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


def two_tone_drive(a):
    f1, f2 = BLOCK_TONES
    return f"{a:.6e}*(sin(2*pi*{f1:g}*time) + sin(2*pi*{f2:g}*time))"


def block_cubic(name, lines, vecs, what):
    """A block's small-signal cubic from its two-tone: lines at its input and output,
    vecs = (input, output)."""
    f1, f2 = BLOCK_TONES
    t_stop = BLOCK_START + 1 / abs(f2 - f1)
    deck = [f"GIBAT model: {name}"] + lines + [
        ".control", "set num_threads=1",
        f"tran {DT:g} {t_stop:.4e} 0 {TMAX_FINE:g}", "linearize",
        f"wrdata {name}.txt " + " ".join(vecs), ".endc", ".end"]
    ngspice.run(f"{name}.sp", "\n".join(deck) + "\n", timeout_s=1800)
    d = m.read_table(os.path.join(run_dir(), f"{name}.txt"), 4, 100)
    li = twotone.lines(d[:, 0], d[:, 1], f1, f2, BLOCK_START)
    lo = twotone.lines(d[:, 0], d[:, 3], f1, f2, BLOCK_START)
    k1, k2 = twotone.cubic(li, lo)
    dbc = 20 * math.log10(abs(lo["im3_1"]) / abs(lo["f1"]))
    print(f"# {name} ({what}): {abs(li['f1']):.4g} V a tone at the input, products "
          f"{dbc:.1f} dBc at the output; cubic {k1.real:.4g} {k1.imag:+.4g}j, "
          f"{k2.real:.4g} {k2.imag:+.4g}j V^-2 (the two sides)")
    return 0.5 * (k1 + k2), dbc


def compression(yc15, wl):
    """The attenuator in each range, the gm units and the follower, each alone: a
    staircase gives the knee, a two-tone at the level the block has in the channel's
    two-tone (-25 dBm a tone, code 15) its small-signal cubic."""
    yc = complex(yc15["y11"][int(np.argmin(np.abs(FIT - F0)))])
    emf = m.vemf_for_dbm(TT_DBM)
    at = {r: mf.levels(CARD, (r, 15), emf, F0) for r in (1, 0)}
    print(f"# the channel's two-tone, {TT_DBM:g} dBm a tone, small-signal level a tone (V peak): "
          + "; ".join(f"state ({r}, 15): pins {abs(v['pins']):.4g}, ap-an {abs(v['ap']):.4g}, "
                      f"op-on {abs(v['op']):.4g}, load {abs(v['out']):.4g}" for r, v in at.items()))
    att_amps = [m.vemf_for_dbm(p) for p in [-20.0, -17.0] + list(np.arange(-10.0, 26.01, 1.0))]
    blocks = [
        # prefix, run, deck of a drive, staircase amplitudes and level time, (input,
        # output), what, source, the two-tone's amplitude a tone (drive) and state
        (f"a{r}", f"att{r}", lambda d, r=r: att_deck(r, d, wl, yc), att_amps, 3e-9,
         ("v(inp,inn)", "v(ap,an)"), f"attenuator, range {r}, at the pins",
         "transient staircase of gibat_att alone from the 100 ohm source (-20 to +26 dBm), "
         "loaded by the core's code-15 input admittance", emf, (r, 15)) for r in (1, 0)] + [
        # two small-signal levels, 4 dB steps to the knee, 1 dB steps over it; no tank
        ("c", "core", core_deck, dbv(-40, -37, 3) + dbv(-25, -9, 4) + dbv(-5, 8, 1), 2e-9,
         ("v(ap,an)", "i(Vmp)-i(Vmn)"), "gm units, at ap-an",
         "transient staircase of gibat_vga alone at code 15, driven at ap-an, outputs held "
         "at vdd", abs(at[1]["ap"]), (1, 15)),
        ("s", "sf", lambda d: sf_deck(d, wl), dbv(-34, -31, 3) + dbv(-12, 8, 1), 3e-9,
         ("v(op,on)", "v(outp,outn)"), "follower, at op-on",
         "transient staircase of gibat_sf alone driven at op-on, into the mixer load",
         abs(at[1]["op"]), (1, 15))]
    for prefix, name, deck, amps, t_level, vecs, what, src, a_tt, state in blocks:
        v = staircase(f"comp_{name}", deck(STAIR), amps, t_level, list(vecs))
        lv, g, line = mf.curve_line(f"comp_{name} ({vecs[0]}; {vecs[1]} over {vecs[0]})",
                                    v[:, 0], v[:, 1] / v[:, 0])
        print(line)
        k3, dbc = 0.0, 0.0
        if mf.compresses(lv, g):
            k3, dbc = block_cubic(f"im3_{name}", deck(two_tone_drive(a_tt)), vecs, what)
        src_k3 = (f"two-tone of the block alone at {BLOCK_TONES[0] / 1e9:g} and "
                  f"{BLOCK_TONES[1] / 1e9:g} GHz, at the level it has in the channel's two-tone "
                  f"({state[0]}, {state[1]}), {TT_DBM:g} dBm a tone")
        for ln in mf.compressor(CARD, prefix, lv, g, k3, dbc, what, src, src_k3):
            print(ln)


def dbv(lo, hi, step):
    return [10 ** (x / 20) for x in np.arange(lo, hi + 1e-9, step)]


# ---------------------------------------------------------------- the two channels

def states_ac(name, top, pre, band=mf.NOMINAL_BAND, states=STATES):
    """The states' ac at 2.2, 2.4 and 2.6 GHz through the shared fixture, at one band
    code."""
    bb = [(band >> i) & 1 for i in (2, 1, 0)]
    ks = " ".join(str(k) for k in sorted({k for _, k in states}, reverse=True))
    rs = " ".join(str(r) for r in sorted({r for r, _ in states}, reverse=True))
    deck = [f"GIBAT model: {name}, {len(states)} states at 2.2, 2.4 and 2.6 GHz, band code {band}"] + top + [
        f".include {ROOT}/benches/fixture.inc", f".include {ROOT}/benches/modes.inc",
        ngspice.SOLVER, ".param p_rng=1 p_g3=1 p_g2=1 p_g1=1 p_g0=1",
        "Vs ep en dc 0 ac 1", "Vrng prng 0 {vdd*p_rng}",
        "Vg3 pg3 0 {vdd*p_g3}", "Vg2 pg2 0 {vdd*p_g2}",
        "Vg1 pg1 0 {vdd*p_g1}", "Vg0 pg0 0 {vdd*p_g0}",
        ".control"] + pre + ["set num_threads=1",
        f"foreach r {rs}", f"foreach k {ks}",
        "let b3 = floor($k/8)", "let b2 = floor(($k - 8*b3)/4)",
        "let b1 = floor(($k - 8*b3 - 4*b2)/2)", "let b0 = $k - 8*b3 - 4*b2 - 2*b1",
        f"alterparam p_b2 = {bb[0]}", f"alterparam p_b1 = {bb[1]}", f"alterparam p_b0 = {bb[2]}",
        "alterparam p_rng = $r", "alterparam p_g3 = $&b3", "alterparam p_g2 = $&b2",
        "alterparam p_g1 = $&b1", "alterparam p_g0 = $&b0", "reset",
        f"ac lin 3 {EDGES[0]:g} {EDGES[-1]:g}",
        f"wrdata {name}_r{{$r}}_k{{$k}}.txt v(outp,outn) v(inp,inn)",
        "destroy all", "end", "end", ".endc", ".end"]
    ngspice.run(f"{name}.sp", "\n".join(deck) + "\n", timeout_s=3600)
    h = {}
    for r, k in states:
        f, (vo, vi) = m.read_ac_vectors(os.path.join(run_dir(), f"{name}_r{r}_k{k}.txt"), 2)
        hr = m.ratio(vo, vi)
        h[(r, k)] = {fe: m.at_frequency(f, hr, fe) for fe in EDGES}
    return h


# gear: trapezoidal stopped at the first step at ff_cold, (0, 15) (design notes, 66)
GEAR = ["option method=gear"]


def model_ip1db(top, pre, state):
    """The model's input 1-dB point of one state, 0.5 dB steps."""
    levels = P_REFS + list(np.arange(-24.0, 28.01, 0.5))
    r, k = state
    g = ngspice.channel_gains(f"model_p1db_r{r}_k{k}", top, pre + GEAR, state,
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


def iip3(name, top, pre):
    """IIP3 of the two-tone state: the settled output over one beat period."""
    f1, f2 = TT_TONES
    t, v = ngspice.channel_two_tone(name, top, pre, TT_STATE, TT_DBM, f1, f2,
                                    TT_START + 1 / abs(f2 - f1), ROOT)
    low, side, amps = twotone.iip3_from_record(t, v, f1, f2, TT_DBM, TT_START)
    print(f"# {name}: tones {abs(amps['f1']):.4g}, {abs(amps['f2']):.4g} V, products "
          f"{abs(amps['im3_1']):.4g}, {abs(amps['im3_2']):.4g} V at the load; IIP3 "
          f"{side['f1']:.2f} (below f1), {side['f2']:.2f} dBm (above f2)")
    return low


def maxin_gain(name, top, pre, state):
    """Gain (dB, source EMF to load) of one state at its range's largest operating
    input: one 8 ns level, measured over its last 4 ns."""
    return ngspice.channel_gains(name, top, pre, state, [MAX_INPUT_DBM[state[0]]],
                                 T_LEVEL, ROOT)[0]


def main(part):
    osdi_path = osdi()
    text = open(os.path.join(ROOT, "spice", "gibat.spice")).read()
    STRAPS.update(mf.ground_straps(text))
    print("# block runs: ground straps as spice/gibat.spice has them: "
          + ", ".join(f"{c} {r:g} ohm" for c, r in STRAPS.items()))
    wl = mf.wire_loads(CARD, text)
    # bench model_drive runs states of codes 1 and 15 only
    codes = (1, 15) if part == "drive" else tuple(range(16))
    yc = small_signal(codes)
    if part != "ac":
        compression(yc[15], wl)
    with open(os.path.join(run_dir(), "gibat_model.inc"), "w") as fh:
        fh.write("* model card from this corner's block runs, written by benches/model.py\n")
        fh.write(CARD.text() + "\n")
    if part == "drive":
        print(f"# the core's two-ports at codes {codes[0]} and {codes[1]} only: the states this bench runs")

    header, netlist, vdd = blocks_head()
    pre = [f"pre_osdi {osdi_path}"]
    model_top = [header, vdd, f".subckt gibat {PINS}", f"Nm {PINS} gibat_m",
                 ".ends gibat", ".include gibat_model.inc"]
    tr_top = [header, netlist, vdd, f".include {ROOT}/spice/gibat.spice"]
    if part == "drive":
        drive(model_top, tr_top, pre)
        return 0
    hm = states_ac("model_ac", model_top, pre)
    ht = states_ac("tr_ac", tr_top, [])
    small_signal_gaps(hm, ht)
    if part == "ac":
        other_band_gap(model_top, tr_top, pre)
        print("# small signal only: no compressor in this card (benches model_p1db, model_drive)")
        tables(hm, ht, {})
        return 0
    p1 = {}
    for s in P1_STATES:
        pm = model_ip1db(model_top, pre, s)
        p1[s] = (pm, tr_ip1db(tr_top, s, pm))
    p1_worst, p1_where = m.worst({s: a - b for s, (a, b) in p1.items()})
    print("\n".join([
        m.fig("ip1db_err_db", p1_worst),
        m.fig("ip1db_model_dbm", p1[(1, 15)][0]),
        m.fig("ip1db_low_model_dbm", p1[(0, 15)][0])] + [
        line for (r, k), (a, b) in p1.items() for line in (
            m.fig(f"ip1db_r{r}k{k}_model_dbm", a), m.fig(f"ip1db_r{r}k{k}_tr_dbm", b))]))
    print(f"# IP1dB gap worst at rng={p1_where[0]} k={p1_where[1]} of "
          + ", ".join(f"({r}, {k})" for r, k in P1_STATES))
    print("# model channel: blocks from this corner's runs; transistor channel: "
          "spice/gibat.spice on this corner's netlist")
    print("# IP1dB from the 100 ohm source, one staircase a state, 8 ns levels measured "
          "over their last 4 ns: the model's in 0.5 dB steps, the transistors' at two "
          "small-signal levels and 0.75 dB either side of the model's knee (moved out in "
          "1.5 dB steps if the 1-dB point lies beyond)")
    for line in CARD.left_out:
        print(f"# compressor left out: {line}")
    tables(hm, ht, p1)
    return 0


def table_row(tag, fe, s, ht, hm):
    """One state at one frequency: transistor and model gain and phase."""
    return (f"# {tag} {fe / 1e9:.1f} {s[0]} {s[1]:2d} {m.gain_db(ht[s][fe]):8.3f} "
            f"{m.gain_db(hm[s][fe]):8.3f} {m.phase_deg(ht[s][fe]):9.3f} "
            f"{m.phase_deg(hm[s][fe]):9.3f}")


def small_signal_gaps(hm, ht):
    """Rows model and model_band: the worst gain gaps over the 32 states."""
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


def other_band_gap(model_top, tr_top, pre):
    """Row model_code: the model against transistors at band code OTHER_BAND."""
    name = f"b{OTHER_BAND}"
    hm = states_ac(f"model_ac_{name}", model_top, pre, OTHER_BAND, OTHER_STATES)
    ht = states_ac(f"tr_ac_{name}", tr_top, [], OTHER_BAND, OTHER_STATES)
    g = {(fe,) + s: m.gain_db(hm[s][fe]) - m.gain_db(ht[s][fe]) for s in OTHER_STATES for fe in EDGES}
    p = {(fe,) + s: m.phase_diff_deg(hm[s][fe], ht[s][fe]) for s in OTHER_STATES for fe in EDGES}
    (g_worst, g_where), (p_worst, p_where) = m.worst(g), m.worst(p)
    print("\n".join([m.fig("code_err_db", g_worst), m.fig("code_phase_err_deg", p_worst)]))
    print(f"# band code {OTHER_BAND}: gain gap worst at rng={g_where[1]} k={g_where[2]}, "
          f"{g_where[0] / 1e9:g} GHz; phase gap worst at rng={p_where[1]} k={p_where[2]}, "
          f"{p_where[0] / 1e9:g} GHz; states " + ", ".join(f"({r}, {k})" for r, k in OTHER_STATES)
          + " at 2.2, 2.4 and 2.6 GHz")
    print(f"# {CODE_HEAD}")
    for fe in EDGES:
        for s in OTHER_STATES:
            print(table_row(f"code {OTHER_BAND}", fe, s, ht, hm))


def drive(model_top, tr_top, pre):
    """Rows model_iip3 and model_gain_maxin: the two-tone, and each range's largest
    operating input, on both channels."""
    i_m = iip3("model_im3", model_top, pre + GEAR)
    i_t = iip3("tr_im3", tr_top, [])
    gains = {}
    for r, k in MAXIN_STATES:
        gm = maxin_gain(f"model_maxin_r{r}_k{k}", model_top, pre + GEAR, (r, k))
        gains[(r, k)] = (gm, maxin_gain(f"tr_maxin_r{r}_k{k}", tr_top, [], (r, k)))
    g_worst, g_where = m.worst({s: a - b for s, (a, b) in gains.items()})
    print("\n".join([
        m.fig("iip3_err_db", abs(i_m - i_t)),
        m.fig("iip3_model_dbm", i_m),
        m.fig("iip3_tr_dbm", i_t),
        m.fig("gain_maxin_err_db", g_worst)] + [
        line for (r, k), (a, b) in gains.items() for line in (
            m.fig(f"gain_maxin_r{r}k{k}_model_db", a), m.fig(f"gain_maxin_r{r}k{k}_tr_db", b))]))
    f1, f2 = TT_TONES
    print(f"# IIP3: state {TT_STATE}, tones at {f1 / 1e9:.3f} and {f2 / 1e9:.3f} GHz, "
          f"{TT_DBM:g} dBm each from the 100 ohm source; the output's lines by DFT over one "
          f"beat period from {TT_START * 1e9:g} ns; the lower side")
    print(f"# gain at the largest operating input: {MAX_INPUT_DBM[1]:+g} dBm (high range), "
          f"{MAX_INPUT_DBM[0]:+g} dBm (low range), from doc/stress.md; "
          f"gain from the source EMF to the load, one 8 ns level measured over its "
          f"last 4 ns; worst at rng={g_where[0]} k={g_where[1]}")
    print("# model channel: blocks from this corner's runs; transistor channel: "
          "spice/gibat.spice on this corner's netlist")
    for line in CARD.left_out:
        print(f"# compressor left out: {line}")
    for line in CARD.log_lines():
        print(line)
    print(f"# iip3 model_dbm tr_dbm gap_db {i_m:.2f} {i_t:.2f} {i_m - i_t:+.2f}")
    print(f"# {MAXIN_HEAD}")
    for (r, k), (a, b) in gains.items():
        print(f"# maxin {r} {k:2d} {MAX_INPUT_DBM[r]:+6.2f} {b:8.3f} {a:8.3f} {a - b:+7.3f}")


def tables(hm, ht, p1):
    """Parameters, and both channels' IP1dB, band and 2.4 GHz tables."""
    for line in CARD.log_lines():
        print(line)
    if p1:
        print(f"# {IP1DB_HEAD}")
        for (r, k), (a, b) in p1.items():
            print(f"# ip1db {r} {k:2d} {b:8.2f} {a:8.2f} {a - b:+7.2f}")
    print(f"# {BAND_HEAD}")
    for fe in EDGES:
        for s in STATES:
            print(table_row("band", fe, s, ht, hm))
    print("# rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg")
    for s in STATES:
        print(f"# {s[0]} {s[1]:2d} {m.gain_db(ht[s][F0]):8.3f} {m.gain_db(hm[s][F0]):8.3f} "
              f"{m.phase_deg(ht[s][F0]):9.3f} {m.phase_deg(hm[s][F0]):9.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("ac", "p1db", "drive"):
        sys.exit("usage: model.py ac|p1db|drive")
    sys.exit(main(sys.argv[1]))
