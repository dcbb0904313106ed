"""Tests of gibat.loop: a loop of known gain through ngspice, known margins, bad input."""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from gibat import loop
from gibat import measure as m

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
GM, CO, CI = 1e-3, 1e-12, 1e-12
ROUT = (1e6, 1e3, 2e3)     # XM1 into a, XM2 into b, XM3 into x
RX = 1e9


def ring_gain(f):
    """The ring's true loop gain: gm Z at each output, loaded by the next gate."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    t = np.ones_like(s)
    for k, r in enumerate(ROUT):
        if k == 2:
            r = r * RX / (r + RX)
        t = t * GM * r / (1 + s * r * (CO + CI))
    return t


def reference_margins(fn, f_lo=1e3, f_hi=1e10):
    """Phase margin and gain margin of fn by a dense grid and bisection."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 200001)
    t = fn(f)
    ph = np.degrees(np.unwrap(np.angle(t)))
    mag = 20 * np.log10(np.abs(t))
    i = np.flatnonzero(mag <= 0)[0]
    j = np.flatnonzero(ph <= -180)[0]
    return 180 + ph[i], -mag[j]


def run_ring(tmp_path, node="a", device="XM2"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with open(os.path.join(CASES, "loop_three_stage.sp")) as fh:
        text = loop.cut(fh.read(), "ring", device, node)
    text += "\n".join([
        ".control", "set num_threads=1",
        "ac dec 40 1e3 1e10",
        f"wrdata v.txt v(x1.{node}) v(x1.{node}_cut)",
        "alter @v.x1.vlbv[acmag] = 0", "alter @i.x1.ilbi[acmag] = 1",
        "ac dec 40 1e3 1e10",
        "wrdata i.txt i(v.x1.vlbv)",
        ".endc", ".end"]) + "\n"
    (tmp_path / "ring.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    f, (vd, vl) = m.read_ac_vectors(str(tmp_path / "v.txt"), 2)
    _, (iv,) = m.read_ac_vectors(str(tmp_path / "i.txt"), 1)
    return f, vd, vl, iv


# ------------------------------------------------------- a loop of known gain

@pytest.mark.parametrize("device,node", [("XM2", "a"), ("XM3", "b"), ("XM1", "x")])
def test_injections_give_the_true_loop_gain(tmp_path, device, node):
    f, vd, vl, iv = run_ring(tmp_path, node, device)
    t = loop.from_injections(vd, vl, iv)
    ref = ring_gain(f)
    assert np.allclose(np.abs(t), np.abs(ref), rtol=1e-3)
    assert np.allclose(np.angle(t / ref), 0, atol=1e-3)


def test_voltage_injection_alone_is_not_the_loop_gain(tmp_path):
    # the gate's 1 pF is off the driver in the voltage run: Tv alone moves the pole
    # at a by two, which the check above must not pass
    f, vd, vl, iv = run_ring(tmp_path)
    tv = -vd / vl
    ref = ring_gain(f)
    assert np.max(np.abs(np.abs(tv) / np.abs(ref) - 1)) > 0.5


def test_current_sign_flipped_fails_the_known_gain(tmp_path):
    f, vd, vl, iv = run_ring(tmp_path)
    t = loop.from_injections(vd, vl, -iv)
    assert not np.allclose(np.abs(t), np.abs(ring_gain(f)), rtol=1e-2)


def test_margins_of_the_ring(tmp_path):
    f, vd, vl, iv = run_ring(tmp_path)
    ugf, pm, gm, t0 = loop.margins(f, loop.from_injections(vd, vl, iv))
    pm_ref, gm_ref = reference_margins(ring_gain)
    assert t0 == pytest.approx(20 * math.log10(abs(ring_gain([1e3])[0])), abs=0.01)
    assert pm == pytest.approx(pm_ref, abs=0.3)
    assert gm == pytest.approx(gm_ref, abs=0.1)
    assert abs(ring_gain([ugf])[0]) == pytest.approx(1.0, abs=0.01)


# ------------------------------------------------------------- known margins

def three_poles(k, p):
    """k / (1 + s/p)^3: 180 deg at sqrt(3) p, where the gain is k / 8."""
    return lambda f: k / (1 + 1j * np.asarray(f) / p) ** 3


def test_three_equal_poles():
    f = np.logspace(0, 8, 801)
    k = 100.0
    ugf, pm, gm, t0 = loop.margins(f, three_poles(k, 1e3)(f))
    x = math.sqrt(k ** (2 / 3) - 1)
    assert ugf == pytest.approx(1e3 * x, rel=1e-3)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert gm == pytest.approx(20 * math.log10(8 / k), abs=0.05)   # negative: unstable
    assert t0 == pytest.approx(40.0, abs=0.01)


def shaped(phases):
    """A loop gain drawn by hand, linear in log f: 0 dB crossed at 10^2.4 (down),
    10^4.333 (up) and 10^5.2 (down), with the given phases there; then 180 deg (the
    phase falls to -400 deg by 10^8) where the gain is known."""
    x = np.linspace(0, 8, 8001)
    xc = [2.4, 13 / 3, 5.2]
    mag = np.interp(x, [0, 3, 5, 6, 8], [40, -10, 5, -20, -40])
    ph = np.interp(x, [0] + xc + [8], [0] + list(phases) + [-400])
    return 10 ** x, 10 ** (mag / 20) * np.exp(1j * np.radians(ph)), mag, ph, x


@pytest.mark.parametrize("phases,pm_ref", [((-150, -100, -120), 30), ((-100, -120, -170), 10)])
def test_least_margin_over_every_crossing(phases, pm_ref):
    # the worst crossing first, then last: the margin is the least in either order
    f, t, mag, ph, x = shaped(phases)
    ugf, pm, gm, t0 = loop.margins(f, t)
    assert pm == pytest.approx(pm_ref, abs=0.05)
    assert ugf == pytest.approx(10 ** 2.4, rel=1e-3)
    x180 = np.interp(-180, ph[::-1], x[::-1])
    assert gm == pytest.approx(-np.interp(x180, x, mag), abs=0.05)
    assert t0 == pytest.approx(40, abs=1e-6)


def test_gain_over_0db_at_the_sweeps_end_fails():
    f, t, _, _, _ = shaped((-150, -100, -120))
    with pytest.raises(m.MeasureError, match="sweep's end"):
        loop.margins(f[:4800], t[:4800])


def test_positive_loop_fails():
    f = np.logspace(0, 8, 801)
    with pytest.raises(m.MeasureError, match="not a negative loop"):
        loop.margins(f, -three_poles(100.0, 1e3)(f))


def test_loop_that_never_crosses_fails():
    f = np.logspace(0, 3, 301)
    with pytest.raises(m.MeasureError, match="never crosses"):
        loop.margins(f, three_poles(100.0, 1e6)(f))


def test_garbled_input_fails():
    f = np.logspace(0, 8, 801)
    t = three_poles(100.0, 1e3)(f)
    t[400] = np.nan
    with pytest.raises(m.MeasureError):
        loop.margins(f, t)
    with pytest.raises(m.MeasureError):
        loop.margins(f[::-1], three_poles(100.0, 1e3)(f))
    with pytest.raises(m.MeasureError):
        loop.middlebrook(np.ones(3), np.ones(4))


def test_middlebrook_known_answer():
    # driver: open-circuit gain -a, source impedance zs; load zl: T = a zl / (zl + zs)
    a, zs, zl = 50 * np.exp(-0.7j), 3e3 + 1e3j, 2e3 - 4e3j
    tv = a + zs / zl
    ti = (a + 1) * zl / zs
    assert loop.middlebrook(np.array([tv]), np.array([ti]))[0] == pytest.approx(a * zl / (zl + zs))


# ------------------------------------------------------------------- the cut

def test_cut_moves_one_gate_and_adds_the_sources():
    text = open(os.path.join(CASES, "loop_three_stage.sp")).read()
    out = loop.cut(text, "ring", "XM2", "a")
    assert "XM2 b a_cut 0 stage" in out
    assert "XM1 a x 0 stage" in out
    assert "Vlbv a_cut a dc 0 ac 1" in out and "Ilbi 0 a dc 0 ac 0" in out
    assert out.index("Vlbv") < out.index(".ends ring")


@pytest.mark.parametrize("cell,device,node,msg", [
    ("nocell", "XM2", "a", "no subcircuit"),
    ("ring", "XM9", "a", "0 devices"),
    ("ring", "XM2", "b", "not b")])
def test_cut_that_cannot_be_made_fails(cell, device, node, msg):
    text = open(os.path.join(CASES, "loop_three_stage.sp")).read()
    with pytest.raises(m.MeasureError, match=msg):
        loop.cut(text, cell, device, node)
