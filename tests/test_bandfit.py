"""Admittances fitted over 2.2 to 2.6 GHz."""
import math

import numpy as np
import pytest

from gibat import bandfit as b
from gibat.measure import MeasureError

F = np.linspace(2.2e9, 2.6e9, 5)


def test_gc_of_a_known_rc():
    # 1 kohm || 0.3 pF
    y = 1e-3 + 2j * math.pi * F * 0.3e-12
    g, c, miss = b.gc(F, y)
    assert g == pytest.approx(1e-3, rel=1e-9)
    assert c == pytest.approx(0.3e-12, rel=1e-9)
    assert miss < 1e-15


def test_gc_of_a_negative_capacitance():
    # a transconductance with a 10 ps delay: -gm tau as c, the sign kept
    y = 0.01 * (1 - 2j * math.pi * F * 10e-12)
    g, c, _ = b.gc(F, y)
    assert c == pytest.approx(-0.01 * 10e-12, rel=1e-9)


def test_tank_of_a_known_tank():
    # the channel's tank: 940 ohm de-Q, 0.44 pF, 8 nH with 15.08 ohm in series
    y = b.tank_y(F, 1.064e-3, 0.44e-12, 8e-9, 15.08)
    g, c, l, r, miss = b.tank(F, y)
    assert (g, c, l, r) == pytest.approx((1.064e-3, 0.44e-12, 8e-9, 15.08), rel=1e-5)
    assert miss < 1e-9
    # its conductance falls with frequency: a constant G would miss by the loss's slope
    assert y.real[0] - y.real[-1] > 0.2e-3


def test_tank_without_loss_in_the_inductor():
    y = b.tank_y(F, 2e-3, 0.5e-12, 8e-9, 0.0)
    g, c, l, r, _ = b.tank(F, y)
    assert g == pytest.approx(2e-3, rel=1e-4) and r == pytest.approx(0.0, abs=1e-3)


def test_capacitor_alone_is_not_a_tank():
    with pytest.raises(MeasureError):
        b.tank(F, 1e-3 + 2j * math.pi * F * 1e-12)


@pytest.mark.parametrize("bad", ["short", "nan", "falling"])
def test_garbled_input_fails(bad):
    f, y = F.copy(), 1e-3 + 2j * math.pi * F * 1e-12
    if bad == "short":
        f, y = f[:2], y[:2]
    elif bad == "nan":
        y[2] = complex("nan")
    else:
        f = f[::-1]
    with pytest.raises(MeasureError):
        b.gc(f, y)


def test_series_rc_of_a_known_bit():
    # a band bit: 104 fF through 21.4 ohm; its loss rises with w^2, which g + j w c misses
    y = b.series_rc_y(F, 21.4, 104e-15)
    r, c, miss = b.series_rc(F, y)
    assert (r, c) == pytest.approx((21.4, 104e-15), rel=1e-9)
    assert miss < 1e-15
    assert b.gc(F, y)[2] > 1e-7


def test_series_rc_refuses_an_inductor():
    with pytest.raises(MeasureError, match="not a capacitor"):
        b.series_rc(F, 1 / (10 + 2j * math.pi * F * 1e-9))


def test_series_rc_refuses_a_short_input():
    with pytest.raises(MeasureError):
        b.series_rc(F[:2], b.series_rc_y(F[:2], 20.0, 1e-13))
