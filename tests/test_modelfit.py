"""The model's parameters: the card, the top level's parsers, Y parameters, compressors."""
import math
import os

import numpy as np
import pytest

from gibat import compress
from gibat import modelfit as mf
from gibat.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "modelfit")
TOP = open(os.path.join(CASES, "top.spice")).read()


def test_card_text_and_log():
    card = mf.Card()
    card.add("t_l", 8e-9, "H", "tank inductance", "a run")
    card.add("s_vs", 0.74, "V", "follower: level", "another run")
    assert card.text() == ".model gibat_m gibat\n+ t_l=8e-09\n+ s_vs=0.74"
    assert card["s_vs"] == 0.74 and card.get("c_vs", 0.0) == 0.0
    assert card.log_lines()[0] == "# param t_l = 8e-09 H: tank inductance; from a run"


@pytest.mark.parametrize("bad", ["twice", "nan", "missing"])
def test_card_refuses(bad):
    card = mf.Card()
    card.add("t_l", 8e-9, "H", "x", "y")
    with pytest.raises(MeasureError):
        if bad == "twice":
            card.add("t_l", 9e-9, "H", "x", "y")
        elif bad == "nan":
            card.add("t_c", float("nan"), "F", "x", "y")
        else:
            card["t_c"]


def test_wire_loads_and_straps():
    card = mf.Card()
    wl = mf.wire_loads(card, TOP)
    assert wl == pytest.approx({"cw_in": 30e-15, "cw_ap": 20e-15, "cw_op": 30e-15, "cw_out": 20e-15})
    assert card.names() == ["cw_in", "cw_ap", "cw_op", "cw_out"]
    straps = mf.ground_straps(TOP)
    assert straps == {"gibat_att": 0.0, "gibat_vga": 0.5, "gibat_out": 0.0, "gibat_sf": 0.7,
                      "gibat_bias": 0.5}


@pytest.mark.parametrize("edit", [("Cw_on   on   vss 30f", "Cw_on   on   vss 31f"),
                                  ("Cw_ap   ap   vss 20f\n", ""),
                                  ("Rw_vss_sf   vss_sf   vss 0.7\n", ""),
                                  ("Cw_inp  inp  vss 30f", "Cw_inp  inp  vss 3Xf"),
                                  ("gibat_out\n", "gibat_outx\n")])
def test_garbled_top_level_fails(edit):
    text = TOP.replace(*edit)
    with pytest.raises(MeasureError):
        mf.wire_loads(mf.Card(), text)
        mf.ground_straps(text)


def test_y_of_meters():
    # meters read the current out of the block: Y is their negative, ports in their place
    cur = {"i(V1_a)": np.array([-1.0]), "i(V2_a)": np.array([-2.0]),
           "i(V1_b)": np.array([-3.0]), "i(V2_b)": np.array([-4.0])}
    y = mf.y_of(cur, "a", "b")
    assert (y["y11"][0], y["y21"][0], y["y12"][0], y["y22"][0]) == (1.0, 2.0, 3.0, 4.0)
    with pytest.raises(MeasureError):
        mf.y_of(cur, "a", "c")


def test_two_port_fit_and_line():
    f = np.linspace(2.2e9, 2.6e9, 5)
    w = 2 * math.pi * f
    ys = {"y11": 1e-3 + 1j * w * 2e-13, "y12": -1e-5 + 1j * w * -3e-15,
          "y21": 5e-3 + 1j * w * -1e-14, "y22": 2e-4 + 1j * w * 4e-14}
    card = mf.Card()
    line = mf.two_port(card, "c7", f, ys, "core, code 7:", "a run")
    assert card["c7_y21_g"] == pytest.approx(5e-3) and card["c7_y22_c"] == pytest.approx(4e-14)
    assert line.startswith("# fit c7: worst miss")


def staircase(k3, vs, p, lo=-40.0, hi=12.0):
    lv = np.array([lo, lo + 3] + list(np.arange(-20.0, hi + 1e-9, 0.5)))
    return lv, np.array([compress.gain_db(10 ** (x / 20), vs, p, k3) - 3.0 for x in lv])


def test_compressor_from_a_known_block():
    lv, g = staircase(0.18, 0.74, 2.7)
    card = mf.Card()
    notes = mf.compressor(card, "s", lv, g, complex(0.18, 0.05), -54.0, "follower", "stairs",
                           "two-tone")
    assert notes == []
    assert card["s_k3"] == pytest.approx(0.18)
    assert card["s_vs"] == pytest.approx(0.74, rel=0.02) and card["s_p"] == pytest.approx(2.7, rel=0.05)


def test_compressor_left_out_when_never_1db():
    lv = np.array([-40.0, -37.0] + list(np.arange(-20.0, 20.01, 1.0)))
    g = -11.3 + 0.01 * np.maximum(lv, 0)           # rises, never falls
    card = mf.Card()
    mf.compressor(card, "a0", lv, g, 0.0, 0.0, "attenuator, range 0", "stairs", "two-tone")
    assert (card["a0_k3"], card["a0_vs"]) == (0.0, 0.0)
    assert len(card.left_out) == 1 and not mf.compresses(lv, g)


def test_expansive_cubic_left_out_and_said():
    lv, g = staircase(0.0, 1.0, 3.0)
    card = mf.Card()
    notes = mf.compressor(card, "c", lv, g, complex(-0.05, 0), -60.0, "gm units", "stairs", "two-tone")
    assert card["c_k3"] == 0.0 and "expansive" in notes[0]
    assert card["c_vs"] == pytest.approx(1.0, rel=0.02)


def test_cubic_under_the_floor_left_out_and_said():
    lv, g = staircase(0.0, 3.5, 4.9, hi=16.0)
    card = mf.Card()
    notes = mf.compressor(card, "a1", lv, g, complex(0.0144, 0.004), -104.8, "attenuator",
                          "stairs", "two-tone")
    assert card["a1_k3"] == 0.0 and "under the floor" in notes[0]
    # just over the floor, carried
    card = mf.Card()
    mf.compressor(card, "a1", lv, g, complex(0.0144, 0.004), -89.0, "attenuator", "stairs", "two-tone")
    assert card["a1_k3"] == pytest.approx(0.0144)


def bank_runs(bits):
    """Tank runs at codes 0, 1, 2, 4 and 7 of a made-up bank: (R, C) a bit."""
    from gibat import bandfit
    base = bandfit.tank_y(F5, 1.08e-3, 0.355e-12, 8e-9, 15.1)
    return {code: base + sum(bandfit.series_rc_y(F5, *bits[i]) for i in range(3) if (code >> i) & 1)
            for code in (0, 1, 2, 4, 7)}


F5 = np.linspace(2.2e9, 2.6e9, 5)
BITS = {0: (70.0, 25e-15), 1: (40.0, 51e-15), 2: (21.0, 104e-15)}


def test_tank_bank_from_its_codes():
    card = mf.Card()
    lines = mf.tank_bank(card, F5, bank_runs(BITS), "runs")
    for i, (r, c) in BITS.items():
        assert card[f"t_b{i}_r"] == pytest.approx(r, rel=1e-6)
        assert card[f"t_b{i}_c"] == pytest.approx(c, rel=1e-6)
    assert card["t_c"] == pytest.approx(0.355e-12, rel=1e-6)
    # code 7 is the bits' sum; the nominal code takes bit 2 alone
    assert any("code 7" in ln and "(0.00 %" in ln for ln in lines)
    w = 2 * math.pi * 2.4e9
    y4 = mf.band_y(card, 4, w)
    assert y4 == pytest.approx(1j * w * 104e-15 / (1 + 1j * w * 104e-15 * 21.0), rel=1e-6)
    assert mf.band_y(card, 0, w) == 0


def test_tank_bank_needs_each_bit_and_a_check():
    runs = bank_runs(BITS)
    with pytest.raises(MeasureError, match="code 2"):
        mf.tank_bank(mf.Card(), F5, {k: v for k, v in runs.items() if k != 2}, "runs")
    with pytest.raises(MeasureError, match="several bits"):
        mf.tank_bank(mf.Card(), F5, {k: v for k, v in runs.items() if k != 7}, "runs")
