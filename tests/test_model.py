"""The Verilog-A model against its own equations, solved by hand at 2.4 GHz."""
import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 2.4e9
W0 = 2 * math.pi * F0
RL = 200.0
RDC = 1e6

# made-up blocks: y = g + j b at 2.4 GHz
ATT = {1: {"y11": 0.16 + 0.003j, "y12": -0.159 - 0.001j, "y21": -0.158 - 0.002j, "y22": 0.17 + 0.003j},
       0: {"y11": 0.012 + 0.005j, "y12": -0.006 - 0.001j, "y21": -0.006 - 0.0009j, "y22": 0.022 + 0.002j}}
CORE = {15: {"y11": 9e-5 + 0.002j, "y12": -1e-6 - 1e-5j, "y21": 0.0098 - 0.0021j, "y22": 5e-5 + 6e-4j},
        0: {"y11": 9e-5 + 0.002j, "y12": 7e-7 - 4e-7j, "y21": 7e-6 + 3e-5j, "y22": 2e-7 + 5.5e-4j}}
TANK = {"g": 2.1e-3, "c": 4.4e-13, "l": 8.2e-9}
SF = {"y11": 3e-6 + 1.3e-3j, "y12": -4e-6 - 1e-3j, "av": 0.94 - 0.07j, "zo": 62 - 8j}


def card():
    p = []
    for r, ys in ATT.items():
        for key, v in ys.items():
            p += [f"a{r}_{key}_g={v.real:.9g}", f"a{r}_{key}_b={v.imag:.9g}"]
    for k, ys in CORE.items():
        for key, v in ys.items():
            p += [f"c{k}_{key}_g={v.real:.9g}", f"c{k}_{key}_b={v.imag:.9g}"]
    p += [f"t_g={TANK['g']}", f"t_c={TANK['c']}", f"t_l={TANK['l']}"]
    for key in ("y11", "y12"):
        p += [f"s_{key}_g={SF[key].real}", f"s_{key}_b={SF[key].imag}"]
    p += [f"s_av_re={SF['av'].real}", f"s_av_im={SF['av'].imag}",
          f"s_zo_re={SF['zo'].real}", f"s_zo_im={SF['zo'].imag}", f"rdc={RDC}"]
    return ".model gm gibat\n" + "\n".join("+ " + x for x in p)


def expected(rng, k):
    """V(out)/V(in) of the model's network, node equations at ap, op and out."""
    a, w = ATT[rng], k / 15
    c = {key: CORE[0][key] + w * (CORE[15][key] - CORE[0][key]) for key in CORE[0]}
    yt = TANK["g"] + 1j * W0 * TANK["c"] + 1 / (1j * W0 * TANK["l"])
    yo = 1 / SF["zo"]
    g_dc = 1 / (2 * RDC)                 # one resistor a side to vss
    y = np.array([
        [a["y22"] + c["y11"] + g_dc, c["y12"], 0],
        [c["y21"], c["y22"] + yt + SF["y11"], SF["y12"]],
        [0, -yo * SF["av"], yo + 1 / RL + g_dc]])
    rhs = np.array([-a["y21"], 0, 0])
    return np.linalg.solve(y, rhs)[2]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "gibat.osdi"
    proc = subprocess.run(["openvaf", os.path.join(ROOT, "model", "gibat.va"), "-o", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return str(out)


@pytest.mark.parametrize("rng,k", [(1, 15), (1, 6), (0, 15), (0, 1), (1, 0)])
def test_small_signal_matches_equations(osdi, tmp_path, rng, k):
    bits = [(k >> (3 - i)) & 1 for i in range(4)]
    deck = "\n".join([
        "model equations", card(),
        "Vdd vdd 0 1.8",
        "Vin inp inn dc 0 ac 1", "Rref inn 0 1e9",
        f"Vr rng 0 {1.8 * rng}"] +
        [f"Vg{3 - i} g{3 - i} 0 {1.8 * b}" for i, b in enumerate(bits)] + [
        "Rl outp outn 200",
        "N1 inp inn outp outn rng g3 g2 g1 g0 vdd 0 gm",
        ".control", f"pre_osdi {osdi}", "ac lin 1 2.4e9 2.4e9",
        "let h = v(outp,outn)/v(inp,inn)",
        "print real(h) imag(h)", ".endc", ".end"])
    path = tmp_path / "m.sp"
    path.write_text(deck + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120).stdout
    re_h = [ln for ln in out.splitlines() if ln.strip().startswith("real(h)")]
    im_h = [ln for ln in out.splitlines() if ln.strip().startswith("imag(h)")]
    assert re_h and im_h, out
    h = float(re_h[0].split("=")[1]) + 1j * float(im_h[0].split("=")[1])
    want = expected(rng, k)
    assert abs(h - want) <= 1e-4 * abs(want), (h, want)
