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
SF = {"y11": (3e-6, 8.6e-14), "y12": (-4e-6, -6.6e-14), "y21": (-0.0152, 5e-14), "y22": (0.0162, 2e-13)}
CASES = [(1, 15), (1, 8), (1, 6), (0, 15), (0, 1), (1, 0)]


def card():
    p = []
    for r, ys in ATT.items():
        for key, (g, c) in ys.items():
            p += [f"a{r}_{key}_g={g:.9g}", f"a{r}_{key}_c={c:.9g}"]
    for k, ys in CORE.items():
        for key, (g, c) in ys.items():
            p += [f"c{k}_{key}_g={g:.9g}", f"c{k}_{key}_c={c:.9g}"]
    p += [f"t_{n}={v}" for n, v in TANK.items()]
    for key, (g, c) in SF.items():
        p += [f"s_{key}_g={g}", f"s_{key}_c={c}"]
    p += [f"rdc={RDC}"]
    return ".model gm gibat\n" + "\n".join("+ " + x for x in p)


def y(pair, w):
    return pair[0] + 1j * w * pair[1]


def expected(rng, k, f):
    """V(out)/V(in) of the model's network: node equations at ap, op and out."""
    w = 2 * math.pi * f
    a, c, s = ATT[rng], CORE[k], SF
    yt = TANK["g"] + 1j * w * TANK["c"] + 1 / (TANK["r"] + 1j * w * TANK["l"])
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


@pytest.mark.parametrize("rng,k", CASES)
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
        ".control", f"pre_osdi {osdi}", "ac lin 3 2.2e9 2.6e9",
        "let h = v(outp,outn)/v(inp,inn)",
        "print real(h) imag(h)", ".endc", ".end"])
    path = tmp_path / "m.sp"
    path.write_text(deck + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120).stdout
    rows = []
    for ln in out.splitlines():
        f = ln.split()
        if len(f) == 4 and f[0].isdigit():
            rows.append((float(f[1]), float(f[2]) + 1j * float(f[3])))
    assert [r[0] for r in rows] == pytest.approx([2.2e9, 2.4e9, 2.6e9]), out
    for freq, h in rows:
        want = expected(rng, k, freq)
        assert abs(h - want) <= 1e-4 * abs(want), (freq, h, want)


def test_codes_are_told_apart():
    # the check above would miss a code mixed up with its neighbour only if these met
    for k in range(1, 16):
        assert abs(expected(1, k, 2.4e9) - expected(1, k - 1, 2.4e9)) > 1e-3 * abs(expected(1, k, 2.4e9))
