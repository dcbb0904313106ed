"""Compression points of a sweep, and the two-parameter compressor fitted at them."""
import math

import numpy as np
import pytest

from gibat import compress as c
from gibat.measure import MeasureError


def sweep(vs, p, lo=-40.0, hi=10.0, step=0.25):
    """Levels (dBV of amplitude) and gains (dB) of a known compressor."""
    lv = np.arange(lo, hi + 1e-9, step)
    return lv, np.array([c.rapp_gain_db(10 ** (x / 20), vs, p) for x in lv])


def test_hard_clip_points():
    # a hard clip at 1 V: fundamental 1 dB down at 1.26 V and 3 dB down at 1.69 V
    # (2/pi (asin(1/A) + sqrt(1 - 1/A^2)/A))
    def clip_db(a):
        return 20 * math.log10(2 / math.pi * (math.asin(1 / a) + math.sqrt(1 - 1 / a ** 2) / a))
    for d, a in ((1.0, 1.258), (3.0, 1.686)):
        assert clip_db(a) == pytest.approx(-d, abs=0.01)
        assert c.rapp_gain_db(a, 1.0, c.P_MAX) == pytest.approx(-d, abs=0.03)


def test_drops_of_a_known_curve():
    lv, g = sweep(0.5, 2.0)
    got = c.drops(lv, g + 7.0)              # a gain offset changes nothing
    # vs = 0.5, p = 2: 1 dB at 0.5 x 1.0014 V, 3 dB at 0.5 x 1.5522 V
    assert 10 ** (got[1.0] / 20) == pytest.approx(0.5007, rel=0.01)
    assert 10 ** (got[3.0] / 20) == pytest.approx(0.7761, rel=0.01)


@pytest.mark.parametrize("vs,p", [(0.3, 0.8), (1.2, 2.0), (0.05, 6.0)])
def test_fit_recovers_the_compressor(vs, p):
    lv, g = sweep(vs, p, lo=20 * math.log10(vs) - 40, hi=20 * math.log10(vs) + 12)
    pts = c.drops(lv, g)
    fvs, fp, miss = c.fit(10 ** (pts[1.0] / 20), 10 ** (pts[3.0] / 20))
    assert fvs == pytest.approx(vs, rel=0.02)
    assert fp == pytest.approx(p, rel=0.05)
    assert abs(miss) < 1e-6


def test_fit_tanh_points():
    # tanh(x): 1 dB at 0.7127, 3 dB at 1.3705; the fitted shape meets both
    vs, p, miss = c.fit(0.7127, 1.3705)
    assert c.rapp_gain_db(0.7127, vs, p) == pytest.approx(-1.0, abs=0.01)
    assert c.rapp_gain_db(1.3705, vs, p) == pytest.approx(-3.0, abs=0.01)
    assert abs(miss) < 1e-6


def test_sharper_than_a_clip_is_held_and_said():
    vs, p, miss = c.fit(1.0, 1.2)            # a clip cannot go from 1 to 3 dB in 1.6 dB
    assert p == c.P_MAX
    # the clip's 3-dB point, 1.34 x its 1-dB point, lies 0.96 dB above the asked 1.2
    assert miss == pytest.approx(20 * math.log10(1.341 / 1.2), abs=0.02)


def test_never_reaching_1db_is_reported_not_fitted():
    lv = np.arange(-20.0, 16.01, 2.0)
    g = -0.55 - 0.005 * np.maximum(lv, 0)     # 0.08 dB at the top
    with pytest.raises(c.NotReached, match="never compresses by 1 dB"):
        c.drops(lv, g)


def test_reaching_1_but_not_3db_is_reported():
    lv, g = sweep(1.0, 2.0, hi=1.5)           # 1 dB at 0.01 dBV, 3 dB beyond the top
    with pytest.raises(c.NotReached, match="by 3 dB"):
        c.drops(lv, g)


@pytest.mark.parametrize("bad", ["short", "falling", "nan", "compressed"])
def test_garbled_sweeps_fail(bad):
    lv, g = sweep(1.0, 2.0)
    if bad == "short":
        lv, g = lv[:3], g[:3]
    elif bad == "falling":
        lv = lv[::-1]
    elif bad == "nan":
        g = g.copy()
        g[5] = float("nan")
    else:
        lv, g = lv[-30:], g[-30:]
    with pytest.raises(MeasureError):
        c.drops(lv, g)


def test_fit_refuses_unordered_points():
    with pytest.raises(MeasureError):
        c.fit(1.0, 0.9)


def test_fit_at_a_second_point_short_of_3db():
    # a sweep that ends at 2 dB: the shape fitted at 1 and 2 dB meets the 3-dB point too
    lv, g = sweep(0.8, 3.0, hi=20 * math.log10(0.8 * 1.45))
    pts = c.drops(lv, g, want=(1.0, 2.0))
    vs, p, _ = c.fit(10 ** (pts[1.0] / 20), 10 ** (pts[2.0] / 20), 2.0)
    assert vs == pytest.approx(0.8, rel=0.02) and p == pytest.approx(3.0, rel=0.08)


@pytest.mark.parametrize("k3,vs,p", [(0.18, 0.74, 2.7), (0.5, 1.0, 6.0), (0.01, 3.5, 4.9)])
def test_fit_with_a_cubic_recovers_the_compressor(k3, vs, p):
    a1 = c._amp_at(1.0, p, vs, k3)
    a3 = c._amp_at(3.0, p, vs, k3)
    fvs, fp, miss = c.fit(a1, a3, 3.0, k3)
    assert fvs == pytest.approx(vs, rel=0.01)
    assert fp == pytest.approx(p, rel=0.03)
    assert abs(miss) < 0.01


def test_shape_small_signal_cubic():
    # f(x) = x - k3 x^3 + ... whatever the knee
    for p in (2.0, 2.5, 9.0):
        x = 1e-3
        assert (x - c.shape(x, 0.8, p, 0.4)) / x ** 3 == pytest.approx(0.4, rel=1e-3)
    assert c.shape(0.5, 0.0, 2.0, 0.0) == 0.5              # nothing: a wire


def test_shape_rises_with_a_cubic():
    x = np.linspace(0, 20, 2001)
    for p in (1.0, 3.0, 20.0):
        assert np.all(np.diff(c.shape(x, 0.7, p, 0.5)) > -1e-12)


def test_fit_refuses_an_expansive_cubic():
    with pytest.raises(MeasureError):
        c.fit(1.0, 1.5, 3.0, -0.1)


def test_cubic_alone_past_the_1db_point_fails():
    # a cubic so large that, at any knee, it takes 1 dB before the asked 1-dB point
    with pytest.raises(MeasureError):
        c.fit(1.0, 1.5, 3.0, 50.0)


def test_plateau_shape_levels_off():
    # the cubic's loss levels off at h, whatever the amplitude short of the knee
    h, k3 = 0.05, 0.7
    assert (0.001 - c.shape(0.001, 0.0, 3.0, k3, h)) / 0.001 ** 3 == pytest.approx(k3, rel=1e-3)
    assert c.shape(100.0, 0.0, 3.0, k3, h) / 100.0 == pytest.approx(1 - h, rel=1e-4)


def test_fit_plateau_recovers_a_levelling_cubic():
    k3, h, vs, p = 0.72, 0.07, 1.47, 3.7
    amps = np.array([0.01, 0.014] + list(np.geomspace(0.06, 2.5, 30)))
    lv = 20 * np.log10(amps)
    g = np.array([c.gain_db(a, vs, p, k3, h) for a in amps])
    pts = c.drops(lv, g)
    a1, a3 = 10 ** (pts[1.0] / 20), 10 ** (pts[3.0] / 20)
    fh, fvs, fp, miss, rms = c.fit_plateau(lv, g, a1, a3, 3.0, k3)
    assert fh == pytest.approx(h, rel=0.05) and fp == pytest.approx(p, rel=0.05)
    assert rms < 0.01


def test_fit_plateau_follows_a_cubic_that_runs_into_the_knee():
    k3, vs, p = 0.18, 0.74, 2.7
    amps = np.array([0.02, 0.028] + list(np.geomspace(0.25, 2.0, 20)))
    lv = 20 * np.log10(amps)
    g = np.array([c.gain_db(a, vs, p, k3) for a in amps])
    pts = c.drops(lv, g)
    fh, fvs, fp, miss, rms = c.fit_plateau(lv, g, 10 ** (pts[1.0] / 20), 10 ** (pts[3.0] / 20), 3.0, k3)
    # either form may win; the fitted shape follows the sweep under the 1-dB point
    assert rms < 0.01 and abs(miss) < 0.01
    for a in amps[amps < 10 ** (pts[1.0] / 20)]:
        assert c.gain_db(a, fvs, fp, k3, fh) == pytest.approx(c.gain_db(a, vs, p, k3), abs=0.02)


def test_plateau_refused_past_the_1db_point():
    with pytest.raises(MeasureError):
        c.fit(1.0, 1.5, 3.0, 0.5, 0.2)
