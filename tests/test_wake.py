"""Tests of gibat.wake: known settling curves, an overshoot, both orders of the later
settling, records that never settle, and missing or short records."""
import math
import os

import numpy as np
import pytest

from gibat import measure as m
from gibat import wake as w

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
COLS = ["idd", "outp", "outn"]
T_EDGE = 20e-9
TAU = 50e-9


def case(name):
    return os.path.join(CASES, name)


def curve(tau_idd=TAU, tau_gain=30e-9, t_stop=1e-6, dt=1e-9):
    """idd = 10 mA (1 - exp(-x/tau_idd)); gain error -20 dB exp(-x/tau_gain), x from
    the edge."""
    t = np.arange(T_EDGE, t_stop, dt)
    x = t - T_EDGE
    return t, 1e-2 * (1 - np.exp(-x / tau_idd)), -20.0 * np.exp(-x / tau_gain)


# ------------------------------------------------------------- known settling

def test_record_settles_as_written():
    t, c = w.read_record(case("wake_record.txt"), COLS, 800e-9, min_rows=100)
    sel = t >= T_EDGE
    ts = m.settle_time(t[sel], (c["idd"][sel] - 1e-2) / 1e-2, T_EDGE, 0.01, 100e-9)
    # 50 ns ln(100) = 230.3 ns, on a 2 ns grid; a factor of 2 in tau reads 115 or 461
    assert ts == pytest.approx(TAU * math.log(100), abs=2.1e-9)


def test_wake_time_takes_the_later():
    t, idd, err = curve(tau_idd=50e-9, tau_gain=30e-9)
    r = w.wake_time(T_EDGE, t, err, 0.5, 10e-9, t, idd, 1e-2, 0.01, 100e-9)
    assert r["gain"] == pytest.approx(30e-9 * math.log(40), abs=1.1e-9)     # 110.7 ns
    assert r["idd"] == pytest.approx(50e-9 * math.log(100), abs=1.1e-9)     # 230.3 ns
    assert r["wake"] == r["idd"]
    # the other order: the gain settles last
    t, idd, err = curve(tau_idd=10e-9, tau_gain=90e-9)
    r = w.wake_time(T_EDGE, t, err, 0.5, 10e-9, t, idd, 1e-2, 0.01, 100e-9)
    assert r["wake"] == r["gain"] == pytest.approx(90e-9 * math.log(40), abs=1.1e-9)


def test_gain_above_its_band_counts_too():
    t, idd, err = curve()
    r = w.wake_time(T_EDGE, t, -err, 0.5, 10e-9, t, idd, 1e-2, 0.01, 100e-9)
    assert r["gain"] == pytest.approx(30e-9 * math.log(40), abs=1.1e-9)


def test_sleep_time_known_decay():
    t = np.arange(0.0, 2e-6, 1e-9)
    t_fall = 100e-9
    idd = np.where(t < t_fall, 1e-2, 1e-8 + 1e-2 * np.exp(-(t - t_fall) / 20e-9))
    ts = w.sleep_time(t_fall, t, idd, 1e-8, 1e-6, 200e-9, 1e-9)
    assert ts == pytest.approx(20e-9 * math.log(1e4), abs=1.1e-9)        # 184.2 ns


def test_sleep_time_through_ringing():
    # +/-2 uA point to point, as the trapezoidal rule rings at 2 ns steps
    t = np.arange(0.0, 2e-6, 2e-9)
    t_fall = 100e-9
    ring = 2e-6 * (-1.0) ** np.arange(t.size)
    idd = np.where(t < t_fall, 1e-2, 1e-8 + 1e-2 * np.exp(-(t - t_fall) / 20e-9)) + ring
    sel = t >= t_fall
    with pytest.raises(m.NotSettled):                              # raw points ring out
        m.settle_time(t[sel], idd[sel] - 1e-8, t_fall, 1e-6, 200e-9)
    ts = w.sleep_time(t_fall, t, idd, 1e-8, 1e-6, 200e-9, 20e-9)
    assert 180e-9 <= ts <= 200e-9


# ----------------------------------------------------------------- overshoot

def test_overshoot_known_peak():
    t = np.arange(0.0, 1e-6, 1e-9)
    x = 100e-6 * (1 + 0.15 * np.exp(-t / 50e-9) * np.sin(2 * np.pi * t / 200e-9))
    pk = float(np.max(x))
    assert w.overshoot_pct(x, 100e-6) == pytest.approx((pk - 100e-6) / 100e-6 * 100, rel=1e-9)
    assert 6.0 < w.overshoot_pct(x, 100e-6) < 7.0        # 0.15 e^-0.8 sin(0.4 pi) near 40 ns


def test_no_overshoot_is_zero():
    t, idd, _ = curve()
    assert w.overshoot_pct(idd, 1e-2) == 0.0


def test_overshoot_needs_positive_settled():
    with pytest.raises(m.MeasureError):
        w.overshoot_pct(np.ones(10), 0.0)


# ---------------------------------------------------------- averages, glitch

def test_cycle_means_remove_a_tone():
    f0 = 2.4e9
    t = np.arange(0.0, 20e-9, 8e-12)
    x = 5e-3 + 1e-3 * np.sin(2 * np.pi * f0 * t + 0.3)
    ends, means = w.cycle_means(t, x, 1 / f0, 1e-9, 19e-9)
    assert np.allclose(means, 5e-3, atol=2e-6)
    assert ends.size == math.floor(18e-9 * f0 + 1e-6)


def test_mean_on_uneven_points():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    x = 2.0 * t
    assert w.mean(t, x, 1e-9, 9e-9) == pytest.approx(2.0 * 5e-9, rel=1e-12)


def test_charge_mean_cancels_the_trapezoidal_alternation():
    # 10 nA under a +/-4.7 uA step-to-step alternation (bench wake's record in power-down
    # at ff_cold), the window's edges inside steps
    t = np.arange(0.0, 1.002e-6, 2e-9)
    x = 10e-9 + 4.7e-6 * (-1.0) ** np.arange(t.size)
    for t0, t1 in [(0.801e-6, 0.999e-6), (0.8005e-6, 0.9995e-6)]:
        assert w.charge_mean(t, x, t0, t1) == pytest.approx(10e-9, rel=1e-6)
        # interpolated edges read it negative
        assert w.mean(t, x, t0, t1) < 0


def test_charge_mean_whole_steps_on_uneven_points():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    x = 2.0 * t
    # steps 1..1.5 and 1.5..4 ns lie inside 0.9..9 ns: the mean of 2t over 1..4 ns
    assert w.charge_mean(t, x, 0.9e-9, 9e-9) == pytest.approx(5e-9, rel=1e-12)
    x = np.array([1.0, 3.0, -1.0, 5.0, 0.0])
    # charges 0.5 ns x 1 + 2.5 ns x 2 over 3 ns
    assert w.charge_mean(t, x, 1e-9, 4e-9) == pytest.approx((0.5 * 1 + 2.5 * 2) / 3, rel=1e-12)
    assert w.charge_mean(t[::-1] * -1 + 10e-9, x[::-1], 6e-9, 9e-9) == pytest.approx(
        (0.5 * 1 + 2.5 * 2) / 3, rel=1e-12)


def test_charge_mean_bad_window_fails():
    t = np.arange(0.0, 20e-9, 2e-9)
    x = np.ones_like(t)
    with pytest.raises(m.MeasureError):
        w.charge_mean(t, x, -1e-9, 10e-9)        # starts before the record
    with pytest.raises(m.MeasureError):
        w.charge_mean(t, x, 3e-9, 6.5e-9)        # fewer than three points inside
    x[4] = np.nan
    with pytest.raises(m.MeasureError):
        w.charge_mean(t, x, 1e-9, 15e-9)


def test_glitch_known_pulse_and_step():
    t = np.arange(0.0, 200e-9, 0.1e-9)
    t_fall = 50e-9
    outp = np.where(t < t_fall + 1e-9, 1.0, 1.8) + np.where((t > 60e-9) & (t < 61e-9), 0.02, 0.0)
    outn = np.where(t < t_fall + 1e-9, 1.0, 1.8)     # 1 ns after the edge
    g = w.glitch(t, outp, outn, t_fall, 20e-9, 100e-9)
    assert g["dm_peak"] == pytest.approx(0.02, abs=1e-9)
    assert g["cm_peak"] == pytest.approx(0.81, abs=1e-9)
    assert g["cm_before"] == pytest.approx(1.0, abs=1e-12)
    assert g["cm_after"] == pytest.approx(1.8, abs=1e-12)
    # swapped outputs: the same size, the other sign
    g2 = w.glitch(t, outn, outp, t_fall, 20e-9, 100e-9)
    assert g2["dm_peak"] == pytest.approx(0.02, abs=1e-9)


# --------------------------------------------------------- must fail

def test_never_settles_fails():
    t = np.arange(T_EDGE, 1e-6, 1e-9)
    idd = 1e-2 * (t / 1e-6)                          # still ramping at the end
    err = np.zeros_like(t)
    with pytest.raises(m.NotSettled):
        w.wake_time(T_EDGE, t, err, 0.5, 10e-9, t, idd, 1e-2, 0.01, 100e-9)


def test_gain_that_never_settles_fails():
    t, idd, err = curve(tau_gain=1e-6)
    with pytest.raises(m.NotSettled):
        w.wake_time(T_EDGE, t, err, 0.5, 10e-9, t, idd, 1e-2, 0.01, 100e-9)


def test_settled_too_briefly_fails():
    t, idd, _ = curve(tau_idd=150e-9)                # within 1 % only at 711 ns
    with pytest.raises(m.NotSettled):
        w.sleep_time(T_EDGE, t, idd, 1e-2, 1e-4, 400e-9, 10e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        w.read_record(str(tmp_path / "nothing.txt"), COLS, 800e-9, min_rows=100)


def test_short_record_fails():
    with pytest.raises(m.MeasureError, match="ends at"):
        w.read_record(case("wake_record_short.txt"), COLS, 800e-9, min_rows=100)


def test_too_few_rows_fails():
    with pytest.raises(m.MeasureError):
        w.read_record(case("wake_record_short.txt"), COLS, 300e-9, min_rows=1000)


def test_garbled_record_fails(tmp_path):
    text = open(case("wake_record.txt")).read().splitlines()
    text[10] = " ".join(text[10].split()[:5])
    p = tmp_path / "garbled.txt"
    p.write_text("\n".join(text) + "\n")
    with pytest.raises(m.MeasureError):
        w.read_record(str(p), COLS, 800e-9, min_rows=100)


def test_window_outside_record_fails():
    t, idd, _ = curve()
    with pytest.raises(m.MeasureError):
        w.mean(t, idd, 0.0, 1e-7)                    # starts before the record
    with pytest.raises(m.MeasureError):
        w.cycle_means(t, idd, 1 / 2.4e9, 0.5e-6, 2e-6)
