"""The Verilog-A model against its own equations, solved by hand at 2.2, 2.4 and 2.6 GHz."""
import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RL = 200.0
RDC = 1e6

# made-up blocks: each coefficient g (S) + j w c (F)
ATT = {1: {"y11": (0.16, 2e-13), "y12": (-0.159, -7e-14), "y21": (-0.158, -1.3e-13), "y22": (0.17, 2e-13)},
       0: {"y11": (0.012, 3.3e-13), "y12": (-0.006, -7e-14), "y21": (-0.006, -6e-14), "y22": (0.022, 1.3e-13)}}


def core(k):
    """Code k's two-port: unequal codes (not a straight line in k), so a code mixed up
    with its neighbour or with the code-0/15 line shows."""
    return {"y11": (9e-5 + 1e-6 * k, 1.3e-13 + 1e-16 * k * k),
            "y12": (-1e-6 * k / 15, -7e-16 * k),
            "y21": (2e-6 + 6.5e-4 * k + 4e-5 * (k % 3), -1e-16 - 1.4e-14 * k - 2e-15 * (k & 5)),
            "y22": (5e-5 * (1 + k / 15) + 3e-6 * (k & 2), 3.6e-14 + 1e-16 * k)}


CORE = {k: core(k) for k in range(16)}
TANK = {"g": 1.1e-3, "c": 4.4e-13, "l": 8.0e-9, "r": 15.1}
# band bits: (R, C) a bit, unequal so that a bit read from the wrong pin shows
BITS = {0: (70.0, 25e-15), 1: (40.0, 51e-15), 2: (21.0, 104e-15)}
SF = {"y11": (3e-6, 8.6e-14), "y12": (-4e-6, -6.6e-14), "y21": (-0.0152, 5e-14), "y22": (0.0162, 2e-13)}
S_VO = 0.99
# (rng, k, band)
CASES = [(1, 15, 4), (1, 8, 4), (1, 6, 4), (0, 15, 4), (0, 1, 4), (1, 0, 4), (1, 15, 3), (1, 15, 0),
         (0, 8, 5), (1, 15, 7)]


def card():
    p = []
    for r, ys in ATT.items():
        for key, (g, c) in ys.items():
            p += [f"a{r}_{key}_g={g:.9g}", f"a{r}_{key}_c={c:.9g}"]
    for k, ys in CORE.items():
        for key, (g, c) in ys.items():
            p += [f"c{k}_{key}_g={g:.9g}", f"c{k}_{key}_c={c:.9g}"]
    p += [f"t_{n}={v}" for n, v in TANK.items()]
    for i, (r, c) in BITS.items():
        p += [f"t_b{i}_r={r}", f"t_b{i}_c={c}"]
    for key, (g, c) in SF.items():
        p += [f"s_{key}_g={g}", f"s_{key}_c={c}"]
    p += [f"s_vo={S_VO}"]
    p += [f"rdc={RDC}"]
    return ".model gm gibat\n" + "\n".join("+ " + x for x in p)


def y(pair, w):
    return pair[0] + 1j * w * pair[1]


def pins(k, band, en=1):
    """Sources of the gain code, band code and enable pins."""
    return ([f"Vg{i} g{i} 0 {1.8 * ((k >> i) & 1)}" for i in (3, 2, 1, 0)]
            + [f"Vb{i} b{i} 0 {1.8 * ((band >> i) & 1)}" for i in (2, 1, 0)]
            + [f"Ven en 0 {1.8 * en}"])


INST = "N1 inp inn outp outn rng g3 g2 g1 g0 b2 b1 b0 en vdd 0 gm"


def expected(rng, k, f, band=4):
    """V(out)/V(in) of the model's network: node equations at ap, op and out."""
    w = 2 * math.pi * f
    a, c, s = ATT[rng], CORE[k], SF
    yt = TANK["g"] + 1j * w * TANK["c"] + 1 / (TANK["r"] + 1j * w * TANK["l"])
    for i, (r, cb) in BITS.items():
        if (band >> i) & 1:
            yt += 1j * w * cb / (1 + 1j * w * cb * r)
    g_dc = 1 / (2 * RDC)                 # one resistor a side to vss
    m = np.array([
        [y(a["y22"], w) + y(c["y11"], w) + g_dc, y(c["y12"], w), 0],
        [y(c["y21"], w), y(c["y22"], w) + yt + y(s["y11"], w), y(s["y12"], w)],
        [0, y(s["y21"], w), y(s["y22"], w) + 1 / RL + g_dc]])
    rhs = np.array([-y(a["y21"], w), 0, 0])
    return np.linalg.solve(m, rhs)[2]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "gibat.osdi"
    proc = subprocess.run(["openvaf", os.path.join(ROOT, "model", "gibat.va"), "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return str(out)


def ac_rows(osdi, tmp_path, rng, k, band, en=1):
    """The model's v(outp,outn)/v(inp,inn) at 2.2, 2.4 and 2.6 GHz, and its outputs' DC."""
    deck = "\n".join([
        "model equations", card(),
        "Vdd vdd 0 1.8",
        "Vin inp inn dc 0 ac 1", "Rref inn 0 1e9",
        f"Vr rng 0 {1.8 * rng}"] + pins(k, band, en) + [
        "Rl outp outn 200", INST,
        ".control", f"pre_osdi {osdi}", "op", "print v(outp) v(outn)", "ac lin 3 2.2e9 2.6e9",
        "let h = v(outp,outn)/v(inp,inn)",
        "print real(h) imag(h)", ".endc", ".end"])
    path = tmp_path / "m.sp"
    path.write_text(deck + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120).stdout
    rows, dc = [], {}
    for ln in out.splitlines():
        f = ln.split()
        if len(f) == 4 and f[0].isdigit():
            rows.append((float(f[1]), float(f[2]) + 1j * float(f[3])))
        elif len(f) == 3 and f[1] == "=" and f[0] in ("v(outp)", "v(outn)"):
            dc[f[0]] = float(f[2])
    assert [r[0] for r in rows] == pytest.approx([2.2e9, 2.4e9, 2.6e9]), out
    assert len(dc) == 2, out
    return rows, dc


@pytest.mark.parametrize("rng,k,band", CASES)
def test_small_signal_matches_equations(osdi, tmp_path, rng, k, band):
    rows, dc = ac_rows(osdi, tmp_path, rng, k, band)
    for freq, h in rows:
        want = expected(rng, k, freq, band)
        assert abs(h - want) <= 1e-4 * abs(want), (freq, h, want)
    # enabled: the outputs at the follower's level
    assert dc["v(outp)"] == pytest.approx(S_VO, abs=1e-3)
    assert dc["v(outn)"] == pytest.approx(S_VO, abs=1e-3)


def test_disabled_nil_gain_outputs_at_vdd(osdi, tmp_path):
    rows, dc = ac_rows(osdi, tmp_path, 1, 15, 4, en=0)
    on = abs(expected(1, 15, 2.4e9))
    for _, h in rows:
        assert abs(h) < 1e-4 * on              # the core's y12 and the follower's leak alone
    assert dc["v(outp)"] == pytest.approx(1.8, abs=1e-3)
    assert dc["v(outn)"] == pytest.approx(1.8, abs=1e-3)


def test_codes_are_told_apart():
    # the check above would miss a code mixed up with its neighbour only if these met
    for k in range(1, 16):
        assert abs(expected(1, k, 2.4e9) - expected(1, k - 1, 2.4e9)) > 1e-3 * abs(expected(1, k, 2.4e9))
    # and a band code with another of one bit flipped
    for band in range(8):
        for i in range(3):
            other = band ^ (1 << i)
            assert abs(expected(1, 15, 2.4e9, band) - expected(1, 15, 2.4e9, other)) > 1e-2 * abs(
                expected(1, 15, 2.4e9, band))


def run_tran(osdi, tmp_path, extra, source, t_stop, name):
    """The model at (1, 15) with the pins forced by an ideal source; v(outp,outn) over time."""
    deck = "\n".join([
        "model compressor", card() + "\n" + "\n".join("+ " + x for x in extra),
        "Vdd vdd 0 1.8", f"Bin inp inn v = {source}", "Rref inn 0 1e9",
        "Vr rng 0 1.8"] + pins(15, 4) + [
        "Rl outp outn 200", INST,
        ".control", f"pre_osdi {osdi}", "option method=gear",
        f"tran 8e-12 {t_stop:g} 0 7.77e-12", "linearize",
        f"wrdata {name}.txt v(outp,outn)", ".endc", ".end"])
    (tmp_path / f"{name}.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True,
                   cwd=tmp_path, timeout=120)
    d = np.loadtxt(tmp_path / f"{name}.txt")
    return d[:, 0], d[:, 1]


@pytest.mark.parametrize("h", [0.0, 0.06])
def test_compressor_as_its_equation(osdi, tmp_path, h):
    # the attenuator's compressor alone (the pins forced): the fundamental falls as
    # gibat/compress.py's shape does, with its cubic, its plateau and its knee
    from gibat import compress
    from gibat import measure as m
    k3, vs, p = 0.2, 1.0, 2.0
    extra = [f"a1_k3={k3}", f"a1_h={h}", f"a1_vs={vs}", f"a1_p={p}"]
    gains = []
    for a in (0.01, 0.6, 1.2):
        t, v = run_tran(osdi, tmp_path, extra, f"{a}*sin(2*pi*2.4e9*time)", 12e-9, f"a{a}")
        gains.append(m.gain_db(m.tone(t, v, 2.4e9, 6e-9, 12e-9) / a))
    for a, g in zip((0.6, 1.2), gains[1:]):
        assert g - gains[0] == pytest.approx(compress.gain_db(a, vs, p, k3, h), abs=0.02)
    assert compress.gain_db(1.2, vs, p, k3, h) < -2.0       # a real drop, not noise


def test_cubic_through_the_model(osdi, tmp_path):
    # two tones of 0.05 V at the pins: the model's products give back its own cubic
    from gibat import twotone
    k3, a = 0.3, 0.05
    extra = [f"a1_k3={k3}", "a1_vs=2.0", "a1_p=3"]
    f1, f2 = 2.4e9, 2.5e9
    t, v = run_tran(osdi, tmp_path, extra,
                    f"{a}*(sin(2*pi*{f1:g}*time) + sin(2*pi*{f2:g}*time))", 16e-9, "tt")
    lo = twotone.lines(t, v, f1, f2, 6e-9)
    # the pins carry the two tones alone; the network after the compressor is linear
    ratio = abs(lo["im3_1"]) / abs(lo["f1"])
    gain_im3 = abs(expected(1, 15, 2 * f1 - f2)) / abs(expected(1, 15, f1))
    assert ratio / gain_im3 == pytest.approx(0.75 * k3 * a * a, rel=0.03)


@pytest.mark.parametrize("rng,k", [(1, 15), (0, 15), (1, 6)])
def test_levels_solve_the_model(osdi, tmp_path, rng, k):
    # gibat/modelfit.levels against the model itself: 100 ohm source, mixer load, wire loads
    from gibat import modelfit as mf
    wires = {"cw_in": 30e-15, "cw_ap": 20e-15, "cw_op": 30e-15, "cw_out": 20e-15}
    c = mf.Card()
    for line in card().splitlines()[1:]:
        name, value = line[2:].split("=")
        if name not in ("rdc", "s_vo"):
            c.add(name, float(value), "", "", "")
    for name, value in wires.items():
        c.add(name, value, "F", "", "")
    want = mf.levels(c, (rng, k), 0.05, 2.4e9)
    deck = "\n".join([
        "levels", card() + "\n" + "\n".join(f"+ {n}={v}" for n, v in wires.items()),
        "Vdd vdd 0 1.8", "Vs ep en dc 0 ac 0.05", "Rsp ep inp 50", "Rsn en inn 50", "Rref en 0 1e9",
        f"Vr rng 0 {1.8 * rng}"] + pins(k, 4) + [
        "Rl outp outn 200", "Cl outp outn 150f", INST,
        ".control", f"pre_osdi {osdi}", "ac lin 1 2.4e9 2.4e9",
        "let vi = v(inp,inn)", "let vo = v(outp,outn)",
        "print real(vi) imag(vi) real(vo) imag(vo)", ".endc", ".end"])
    (tmp_path / "l.sp").write_text(deck + "\n")
    out = subprocess.run(["ngspice", "-b", "l.sp"], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120).stdout
    got = {}
    for ln in out.splitlines():
        f = ln.split()
        if len(f) == 3 and f[1] == "=":
            got[f[0]] = float(f[2])
    assert len(got) == 4, out
    vi = got["real(vi)"] + 1j * got["imag(vi)"]
    vo = got["real(vo)"] + 1j * got["imag(vo)"]
    # the model's dc references (1 Mohm a node) are not in levels: 1e-4 is their size
    assert abs(want["pins"] - vi) <= 1e-3 * abs(vi)
    assert abs(want["out"] - vo) <= 1e-3 * abs(vo)
