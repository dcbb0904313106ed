"""Two-tone intercept: a known cubic, tones in either order, garbled records."""
import math

import numpy as np
import pytest

from gibat import measure as m
from gibat import twotone as tt

F1, F2 = 2.400e9, 2.410e9
DT = 8e-12
T0 = 4e-9


def record(a, c, t_end=110e-9, extra=0.0):
    """x = a (sin w1 t + sin w2 t) through y = 3 (x - c x^3); extra adds a line at 2 f1 - f2
    in phase with the cubic's own there (whose line is -9/4 c a^3 sin((2 w1 - w2) t))."""
    t = np.arange(0.0, t_end + DT / 2, DT)
    x = a * (np.sin(2 * math.pi * F1 * t) + np.sin(2 * math.pi * F2 * t))
    y = 3.0 * (x - c * x ** 3) - extra * np.sin(2 * math.pi * (2 * F1 - F2) * t)
    return t, y


def test_known_cubic():
    # y = x - c x^3: intercept amplitude sqrt(4 / (3 c)); at a = 0.01 V and c = 2 the
    # fundamental moves by 9/4 c a^2 = 0.045 %, so the figure holds to 0.01 dB
    a, c = 0.01, 2.0
    t, y = record(a, c)
    low, side, amps = tt.iip3_from_record(t, y, F1, F2, m.dbm_available(a), T0)
    want = m.dbm_available(math.sqrt(4 / (3 * c)))
    assert low == pytest.approx(want, abs=0.01)
    assert side["f1"] == pytest.approx(side["f2"], abs=1e-3)
    assert abs(amps["f1"]) == pytest.approx(3 * a, rel=1e-3)
    assert abs(amps["im3_1"]) == pytest.approx(3 * 0.75 * c * a ** 3, rel=1e-3)


def test_twice_the_cubic_is_3db_lower():
    t, y1 = record(0.01, 1.0)
    _, y2 = record(0.01, 2.0)
    p = m.dbm_available(0.01)
    d = tt.iip3_from_record(t, y1, F1, F2, p, T0)[0] - tt.iip3_from_record(t, y2, F1, F2, p, T0)[0]
    assert d == pytest.approx(10 * math.log10(2), abs=0.01)


def test_tones_in_either_order_and_the_lower_side():
    # a line added at 2 f1 - f2 makes that side's product larger: its side is the figure
    a, c = 0.01, 2.0
    t, y = record(a, c, extra=3 * 0.75 * c * a ** 3)
    p = m.dbm_available(a)
    low12, side12, _ = tt.iip3_from_record(t, y, F1, F2, p, T0)
    low21, side21, _ = tt.iip3_from_record(t, y, F2, F1, p, T0)
    assert low12 == pytest.approx(low21, abs=1e-9)
    assert side12["f1"] == pytest.approx(side12["f2"] - 10 * math.log10(2), abs=0.01)  # twice the product
    assert low12 == pytest.approx(side12["f1"])
    # swapped: the same side is now called f2
    assert side21["f2"] == pytest.approx(side12["f1"]) and side21["f1"] == pytest.approx(side12["f2"])


@pytest.mark.parametrize("bad", ["short", "uneven", "nan", "not_a_multiple", "linear",
                                 "part_sample", "lengths"])
def test_garbled_records_fail(bad):
    t, y = record(0.01, 2.0)
    f1, f2, t0 = F1, F2, T0
    if bad == "short":
        t, y = t[:10000], y[:10000]                   # ends before the beat period
    elif bad == "uneven":
        t = t.copy()
        t[700] += 3e-12
    elif bad == "nan":
        y = y.copy()
        y[900] = float("nan")
    elif bad == "not_a_multiple":
        f2 = 2.4103e9
    elif bad == "linear":
        _, y = record(0.01, 0.0)
    elif bad == "part_sample":
        t = np.arange(0.0, 110e-9, 7e-12)             # 14285.7 samples a beat period
        y = 3.0 * 0.01 * (np.sin(2 * math.pi * F1 * t) + np.sin(2 * math.pi * F2 * t)) ** 3
    else:
        y = y[:-5]
    with pytest.raises(m.MeasureError):
        tt.iip3_from_record(t, y, f1, f2, m.dbm_available(0.01), t0)


@pytest.mark.parametrize("k3", [0.18, -0.05, 0.36])
def test_cubic_of_a_block(k3):
    # y = G (x - k3 x^3) with G = 0.7 at -40 deg, and the input's own product 1e-7 V:
    # k3 comes back with its sign, on both sides
    a = 0.1
    t = np.arange(0.0, 20e-9, DT)
    f2 = 2.5e9
    x = a * (np.sin(2 * math.pi * F1 * t) + np.sin(2 * math.pi * f2 * t)) \
        + 1e-7 * np.sin(2 * math.pi * (2 * F1 - f2) * t)
    g, ph = 0.7, math.radians(-40)
    y = g * (x - k3 * x ** 3)
    # the gain's phase as a delay of the whole output, same at every line: shift in time
    tau = -ph / (2 * math.pi * F1)
    ys = np.interp(t - tau, t, y)
    li = tt.lines(t, x, F1, f2, 4e-9)
    lo = tt.lines(t, ys, F1, f2, 4e-9)
    k1, k2 = tt.cubic(li, lo)
    assert k1.real == pytest.approx(k3, rel=0.02) and k2.real == pytest.approx(k3, rel=0.02)
    assert abs(k1.imag) < 0.1 * abs(k3)
