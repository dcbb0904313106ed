"""Tests of gibat.stress: the netlist's devices, peaks over a window, the crossing level."""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from gibat import measure as m
from gibat import stress as st

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
R = st.Ratings(mos_v=1.95, mos_v_abs=1.95, jf=0.3,
               jf_abs={"n+/p": 0.729, "p+/n": 0.6587, "well": 0.5348},
               jr_abs={"n+/p": 9.5, "p+/n": 9.0, "well": 9.0}, mim=5.0, mim_abs=5.0)


def text(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def devices():
    return st.channel_devices(text("stress_netlist.spice"), "", text("stress_fixture.inc"))


# ------------------------------------------------------------------ the netlist

def test_devices_flattened_with_ngspice_names():
    d = {x.name: x for x in devices()}
    assert sorted(d) == ["xdut.x1.xc", "xdut.x1.xmn", "xdut.x1.xmp", "xdut.x2.xmf"]
    assert d["xdut.x1.xmn"] == st.Device("xdut.x1.xmn", "nmos",
                                         ("inp", "xdut.x1.g", "xdut.vss_x", "xdut.vss_x"))
    # continuation line read, pfet's body on vdd
    assert d["xdut.x1.xmp"].nodes == ("inp", "xdut.x1.g", "vdd", "vdd")
    assert d["xdut.x1.xc"] == st.Device("xdut.x1.xc", "mim", ("inp", "xdut.mid"))
    # the fixture's 0 reaches the follower's vss; its body is its source
    assert d["xdut.x2.xmf"].nodes == ("vdd", "xdut.mid", "out", "out")


def test_quantities_of_each_device():
    qs = st.quantities(devices(), R)
    by = {}
    for q in qs:
        by.setdefault(q.device, []).append((q.kind, q.what))
    # the nfet in the substrate: its source is on its body, so only the drain junction
    assert sorted(by["xdut.x1.xmn"]) == sorted([
        ("gs", "gate to source"), ("gd", "gate to drain"), ("ds", "drain to source"),
        ("jf", "drain junction"), ("jr", "drain junction")])
    # the follower in an isolated p-well: its well and deep n-well junctions count
    assert ("jf", "isolated p-well to deep n-well") in by["xdut.x2.xmf"]
    assert ("jf", "deep n-well to substrate") in by["xdut.x2.xmf"]
    assert ("jf", "n-well to substrate") in by["xdut.x1.xmp"]
    assert [k for k, _ in by["xdut.x1.xc"]] == ["mim"]
    assert len(qs) == 22
    assert st.probe_nodes(qs) == ["inp", "out", "vdd", "xdut.mid", "xdut.vss_x", "xdut.x1.g"]


def test_substrate_nets():
    assert st.is_substrate("0") and st.is_substrate("xdut.vss_vga")
    assert st.is_substrate("xdut.xvga.vss__label8xt1")
    assert not st.is_substrate("outp") and not st.is_substrate("xdut.vssx".replace("vss", "v"))


@pytest.mark.parametrize("netlist, fixture", [
    (".subckt chan inp out vdd vss\nX1 inp out vdd vss leaf\n", "xdut inp out vdd 0 chan\n"),
    (".subckt chan inp out vdd vss\n.ends chan\n", "xdut inp out vdd chan\n"),
    (".subckt chan inp out vdd vss\nXM a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1\n.ends\n",
     "xdut inp out vdd 0 chan\n"),
    (".subckt chan inp out vdd vss\nD1 inp vss dmod\n.ends\n", "xdut inp out vdd 0 chan\n"),
    (".subckt chan inp out vdd vss\nXM a b c sky130_fd_pr__nfet_01v8 w=1\n.ends\n",
     "xdut inp out vdd 0 chan\n"),
    (".subckt chan inp out vdd vss\nX1 a b nothing\n.ends\n", "xdut inp out vdd 0 chan\n"),
    (".subckt chan inp out vdd vss\nXC a b sky130_fd_pr__cap_mim_m3_1 w=1\n.ends\n",
     "vx a 0 1\n"),
], ids=["no_ends", "port_count", "unknown_kit_device", "diode", "three_nodes",
        "unknown_subckt", "no_instance"])
def test_garbled_netlist_fails(netlist, fixture):
    with pytest.raises(m.MeasureError):
        st.channel_devices(netlist, "", fixture)


# ------------------------------------------------------------------- the peaks

def waveforms(t):
    w = 2 * math.pi * 1e9 * t
    v = {"inp": 0.35 + 0.8 * np.sin(w), "xdut.x1.g": 0.81 + 0 * t, "xdut.vss_x": 0 * t,
         "vdd": 1.8 + 0 * t, "xdut.mid": 1.8 + 0.5 * np.sin(w)}
    v["out"] = v["xdut.mid"] - 0.9
    return v


def peaks_by(qs, values):
    return {(q.device, q.kind, q.what): x for q, x in zip(qs, values)}


def test_peaks_known_answers():
    qs = st.quantities(devices(), R)
    nodes = st.probe_nodes(qs)
    t = np.linspace(0, 2e-9, 4001)
    v = waveforms(t)
    p = peaks_by(qs, st.peak_values(qs, nodes, np.array([v[n] for n in nodes]), t >= 0))
    # the pin swings 0.45 V below the substrate: its junction 0.45 V forward
    assert p[("xdut.x1.xmn", "jf", "drain junction")] == pytest.approx(0.45, abs=1e-4)
    assert p[("xdut.x1.xmn", "jr", "drain junction")] == pytest.approx(1.15, abs=1e-4)
    # gate at 0.81 V against a pin from -0.45 to 1.15 V
    assert p[("xdut.x1.xmn", "gd", "gate to drain")] == pytest.approx(1.26, abs=1e-4)
    assert p[("xdut.x1.xmp", "ds", "drain to source")] == pytest.approx(2.25, abs=1e-4)
    # a pfet's drain under its well: reverse only (its forward peak is negative)
    assert p[("xdut.x1.xmp", "jf", "drain junction")] == pytest.approx(-0.65, abs=1e-4)
    assert p[("xdut.x1.xc", "mim", "across")] == pytest.approx(
        np.max(np.abs(v["inp"] - v["xdut.mid"])), abs=1e-9)
    assert p[("xdut.x2.xmf", "jf", "isolated p-well to deep n-well")] == pytest.approx(-0.4, abs=1e-4)
    assert p[("xdut.x2.xmf", "jf", "deep n-well to substrate")] == pytest.approx(-1.8, abs=1e-9)


def test_window_selects_the_samples():
    qs = st.quantities(devices(), R)
    nodes = st.probe_nodes(qs)
    t = np.linspace(0, 4e-9, 8001)
    v = waveforms(t)
    v["inp"] = np.where(t < 2e-9, 0.35 + 0 * t, v["inp"])   # the tone starts at 2 ns
    tab = st.level_peaks(qs, nodes, t, np.array([v[n] for n in nodes]),
                         [(0.5e-9, 1.5e-9), (2.5e-9, 3.5e-9)])
    j = next(i for i, q in enumerate(qs) if q.device == "xdut.x1.xmn" and q.kind == "jf")
    assert tab[0, j] == pytest.approx(-0.35, abs=1e-9)
    assert tab[1, j] == pytest.approx(0.45, abs=1e-4)
    with pytest.raises(m.MeasureError):
        st.level_peaks(qs, nodes, t, np.array([v[n] for n in nodes]), [(3e-9, 5e-9)])


def test_missing_waveform_fails():
    qs = st.quantities(devices(), R)
    nodes = st.probe_nodes(qs)
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(m.MeasureError):
        st.peak_values(qs, nodes[:-1], np.zeros((len(nodes) - 1, t.size)), t >= 0)
    bad = np.zeros((len(nodes), t.size))
    bad[0, 3] = np.nan
    with pytest.raises(m.MeasureError):
        st.peak_values(qs, nodes, bad, t >= 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_kind_in_both_orders(order):
    mk = lambda dev, kind: st.Quantity(dev, kind, "w", "a", "b", True, 1.95, 1.95)
    qs = [mk("xa", "gs"), mk("xb", "gs"), mk("xc", "ds"), mk("xd", "ds")]
    vals = [1.2, 2.1, 1.7, 1.7]          # xb's gs is worst; xc and xd tie on ds
    idx = list(range(4))[::order]
    w = st.worst_of_kind([qs[i] for i in idx], [vals[i] for i in idx])
    assert w["gs"][0] == 2.1 and [qs[i] for i in idx][w["gs"][1]].device == "xb"
    assert [qs[i] for i in idx][w["ds"][1]].device == "xc"


# -------------------------------------------------------------- the crossing

def linear(levels, k=2.0, dc=0.0):
    return [dc + k * m.vemf_for_dbm(p) for p in levels]


def test_first_crossing_known_answer():
    levels = [-18.0, -12.0, -6.0, 0.0, 6.0]
    # 2 x the EMF crosses 1.0 V at an EMF of 0.5 V: 0.25 / (8 x 100 ohm) = -5.05 dBm
    c = st.first_crossing(levels, linear(levels), 1.0)
    assert c == pytest.approx(10 * math.log10(0.25 / 800 / 1e-3), abs=1e-9)
    assert c == pytest.approx(-5.0515, abs=1e-4)
    assert c == pytest.approx(m.dbm_available(0.5), abs=1e-9)
    assert st.first_crossing(levels, linear(levels, k=4.0), 1.0) == pytest.approx(c - 6.0206, abs=1e-3)
    assert st.first_crossing(levels, linear(levels), 100.0) == math.inf


def test_first_crossing_takes_the_first():
    levels = [0.0, 2.0, 4.0, 6.0]
    vals = [0.1, 0.5, 0.2, 0.9]     # over 0.3 at 2 dBm, back under, over again
    c = st.first_crossing(levels, vals, 0.3)
    assert 0.0 < c < 2.0


@pytest.mark.parametrize("levels, vals, lim", [
    ([0.0, 1.0], [0.5, 0.6], 0.3),          # over at the lowest level
    ([1.0, 0.0], [0.1, 0.6], 0.3),          # levels fall
    ([0.0, 1.0, 2.0], [0.1, 0.6], 0.3),     # one value short
    ([0.0, 1.0], [0.1, float("nan")], 0.3),
    ([0.0], [0.1], 0.3),
])
def test_first_crossing_bad_input_fails(levels, vals, lim):
    with pytest.raises(m.MeasureError):
        st.first_crossing(levels, vals, lim)


def test_value_at_interpolates_in_amplitude():
    levels = [0.0, 6.0]
    p = m.dbm_available(0.5 * (m.vemf_for_dbm(0.0) + m.vemf_for_dbm(6.0)))
    assert st.value_at(levels, [1.0, 3.0], p) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(m.MeasureError):
        st.value_at(levels, [1.0, 3.0], 7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_crossings_lowest_first(order):
    qs = [st.Quantity("xa", "jf", "w", "a", "b", False, 0.3, 0.7),
          st.Quantity("xb", "gs", "w", "a", "b", True, 1.95, 1.95),
          st.Quantity("xc", "jr", "w", "a", "b", False, math.inf, 9.0)]
    levels = [0.0, 4.0, 8.0, 12.0]
    cols = [linear(levels, 0.3), linear(levels, 1.2, 0.8), linear(levels, 3.0)]
    idx = list(range(3))[::order]
    q2 = [qs[i] for i in idx]
    tab = np.array([cols[i] for i in idx]).T
    op = st.limit_crossings(levels, tab, q2, "op")
    assert [q2[j].device for _, j in op] == ["xb", "xa"]   # jr has no operating limit
    # xa: 0.3 x EMF reaches 0.3 V + 1 mV at EMF 1.00333 V
    assert op[1][0] == pytest.approx(m.dbm_available(0.301 / 0.3), abs=1e-9)
    ab = st.limit_crossings(levels, tab, q2, "abs")
    # xa reaches 0.7 V at 8.3 dBm, xc 9 V at 10.5 dBm
    assert [q2[j].device for _, j in ab] == ["xb", "xa", "xc"]
    assert ab[2][0] == pytest.approx(m.dbm_available(9.001 / 3.0), abs=1e-9)
    with pytest.raises(m.MeasureError):
        st.limit_crossings(levels, tab[:2], q2, "op")


# ----------------------------------------------------------- ngspice's output

def test_waveforms_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    proc = subprocess.run(["ngspice", "-b", os.path.join(CASES, "stress_wave.sp")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    t, v = st.read_waveforms(str(tmp_path / "stress_wave.txt"), ["a", "b"], 100)
    q = st.Quantity("x", "jf", "w", "0", "a", False, 0.3, 0.7)
    # 0.35 V + 0.8 V sine: 0.45 V below ground at its trough
    assert st.peak_values([q], ["a", "b"], v, t >= 1e-9)[0] == pytest.approx(0.45, abs=2e-3)
    qb = st.Quantity("x", "gs", "w", "b", "0", True, 1.95, 1.95)
    assert st.peak_values([qb], ["a", "b"], v, t >= 1e-9)[0] == pytest.approx(2.3, abs=2e-3)
    # read as two vectors with their scales, the columns do not add up
    with pytest.raises(m.MeasureError):
        st.read_waveforms(str(tmp_path / "stress_wave.txt"), ["a", "b", "c"], 100)


def test_truncated_or_missing_waveforms_fail(tmp_path):
    good = "0 0.1 0.2\n1e-12 0.1 0.2\n"
    (tmp_path / "cut.txt").write_text(good + "2e-12 0.1")
    (tmp_path / "word.txt").write_text(good + "3e-12 0.1 nan?\n")
    for name in ("cut.txt", "word.txt", "none.txt"):
        with pytest.raises(m.MeasureError):
            st.read_waveforms(str(tmp_path / name), ["a", "b"], 2)
