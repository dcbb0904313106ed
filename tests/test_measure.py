"""Tests of gibat.measure: known answers, both orders of a worst pick, bad input."""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from gibat import measure as m

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FC = 1.0 / (2 * math.pi * 1e3 * 1e-12)


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- known RC response

def test_rc_response_at_corner():
    f, h = m.read_ac_ratio(case("rc_ac.txt"))
    hc = m.at_frequency(f, h, FC)
    # -3.0103 dB and -45 deg at the corner: tight enough to catch a factor of 2 in
    # either the gain (6 dB) or the frequency (it would read -1 or -7 dB)
    assert m.gain_db(hc) == pytest.approx(-3.0103, abs=0.01)
    assert m.phase_deg(hc) == pytest.approx(-45.0, abs=0.05)


def test_rc_response_above_corner():
    f, h = m.read_ac_ratio(case("rc_ac.txt"))
    h1 = m.at_frequency(f, h, 1e9)
    x = 2 * math.pi * 1e9 * 1e3 * 1e-12
    assert m.gain_db(h1) == pytest.approx(-10 * math.log10(1 + x * x), abs=0.01)
    assert m.phase_deg(h1) == pytest.approx(-math.degrees(math.atan(x)), abs=0.05)


def test_frequency_not_in_analysis_fails():
    f, h = m.read_ac_ratio(case("rc_ac.txt"))
    with pytest.raises(m.MeasureError):
        m.at_frequency(f, h, 2.4e9)


# ------------------------------------------------------------ swapped output pin

def test_swapped_pin_flips_sign():
    f, h = m.read_ac_ratio(case("rc_ac.txt"))
    fs, hs = m.read_ac_ratio(case("rc_ac_swapped.txt"))
    a, b = m.at_frequency(f, h, FC), m.at_frequency(fs, hs, FC)
    assert m.gain_db(b) == pytest.approx(m.gain_db(a), abs=1e-9)
    # the ratio changes sign: -45 deg becomes +135 deg
    assert m.phase_deg(b) == pytest.approx(135.0, abs=0.05)
    assert abs(m.wrap_deg(m.phase_deg(b) - m.phase_deg(a))) == pytest.approx(180.0, abs=1e-6)


# ------------------------------------------------------------- bad ngspice output

def test_truncated_output_fails():
    with pytest.raises(m.MeasureError):
        m.read_ac_ratio(case("rc_ac_truncated.txt"))


def test_garbled_output_fails():
    with pytest.raises(m.MeasureError):
        m.read_ac_ratio(case("rc_ac_garbled.txt"))


def test_missing_file_fails():
    with pytest.raises(m.MeasureError):
        m.read_ac_ratio(case("no_such_file.txt"))


def test_empty_file_fails(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("")
    with pytest.raises(m.MeasureError):
        m.read_table(str(p), 6)


# --------------------------------------------------------- worst pick, both orders

def test_worst_pick_both_orders():
    a = {(1, 15): 0.1, (0, 8): -0.7, (1, 1): 0.3}
    b = dict(reversed(list(a.items())))
    assert m.worst(a) == (0.7, (0, 8))
    assert m.worst(b) == (0.7, (0, 8))


def test_worst_pick_tie_is_order_free():
    a = {"x": 0.5, "y": -0.5}
    b = {"y": -0.5, "x": 0.5}
    assert m.worst(a) == m.worst(b)


def test_worst_pick_fails_on_nan_and_empty():
    with pytest.raises(m.MeasureError):
        m.worst({})
    with pytest.raises(m.MeasureError):
        m.worst({"a": float("nan")})


# ---------------------------------------------------------- state statistics

def ideal_states(a_db=10.0, gmax_db=9.0, phase=-170.0):
    """The architecture's gain law: G = Gmax + 20 log10(k/15) - (1 - rng) A."""
    h = {}
    for rng in (0, 1):
        for k in range(16):
            g = gmax_db + 20 * math.log10(max(k, 1e-3) / 15.0) - (1 - rng) * a_db
            h[(rng, k)] = 10 ** (g / 20) * complex(math.cos(math.radians(phase)),
                                                    math.sin(math.radians(phase)))
    return h


def test_span_and_step_of_the_plan():
    h = ideal_states()
    # sorted, the two ranges interleave; the step that crosses the line 20 dB down is
    # low range 5 -> 4, 20 log10(5/4) = 1.94 dB, the largest down to there
    assert m.step_max_db(h) == pytest.approx(20 * math.log10(5 / 4), abs=1e-9)
    # the walk stops below low range k = 3 (-24.0 dB): the next step, to low k = 2,
    # is 3.52 dB (20 log10(3/2))
    assert m.span_db(h) == pytest.approx(10 + 20 * math.log10(15 / 3), abs=1e-9)


def test_span_stops_at_large_step():
    h = {(1, 15): 1.0, (1, 14): 10 ** (-1 / 20), (1, 13): 10 ** (-5 / 20)}
    assert m.span_db(h) == pytest.approx(1.0, abs=1e-9)


def test_phase_rms_known():
    h = ideal_states()
    assert m.phase_rms_deg(h) == pytest.approx(0.0, abs=1e-9)
    h[(1, 14)] *= complex(math.cos(math.radians(3)), math.sin(math.radians(3)))
    n = sum(1 for v in h.values() if m.gain_db(v) >= m.gain_db(h[(1, 15)]) - 20)
    assert m.phase_rms_deg(h) == pytest.approx(math.sqrt(9 / n), abs=1e-6)


def test_phase_wraps_across_180():
    h = {(1, 15): complex(-1, 0.01), (1, 14): complex(-0.9, -0.01)}
    assert m.phase_rms_deg(h) < 1.0


def test_law_catches_crossed_bits():
    h = ideal_states()
    assert m.law_err_db(h)[0] == pytest.approx(0.0, abs=1e-9)
    # g3 and g0 crossed inside the core: code k reads the weight of the swapped code
    crossed = dict(h)
    for rng in (0, 1):
        for k in range(16):
            b = [(k >> i) & 1 for i in range(4)]
            kk = b[3] | b[1] << 1 | b[2] << 2 | b[0] << 3
            crossed[(rng, k)] = h[(rng, kk)]
    gap, where = m.law_err_db(crossed)
    assert gap > 10.0
    # span and step alone do not see it (the same set of gains exists)
    assert m.span_db(crossed) == pytest.approx(m.span_db(h), abs=1e-9)


# ------------------------------------------------------------- transient tools

def test_tone_amplitude_and_phase():
    f0 = 2.4e9
    t = np.arange(0, 10e-9, 5e-12)
    v = 0.3 * np.cos(2 * np.pi * f0 * t - math.radians(30)) + 0.05
    a = m.tone(t, v, f0, 2e-9, 8e-9)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert m.phase_deg(a) == pytest.approx(-30.0, abs=0.1)


def test_tone_uneven_samples_fail():
    t = np.sort(np.random.default_rng(1).uniform(0, 10e-9, 4000))
    with pytest.raises(m.MeasureError):
        m.tone(t, np.sin(t), 2.4e9, 1e-9, 9e-9)


def test_p1db_known_compressor():
    # a gain that falls as a known function of input level: the 1-dB point is at
    # -10 dBm exactly, where the drop crosses 1 dB on a straight segment
    p = np.arange(-30.0, 0.1, 1.0)
    drop = np.where(p < -14, 0.0, (p + 14) * 0.25)
    g = 9.0 - drop
    assert m.p1db(p, g) == pytest.approx(-10.0, abs=1e-9)


def test_p1db_never_compressed_fails():
    p = np.arange(-30.0, 0.1, 1.0)
    with pytest.raises(m.MeasureError):
        m.p1db(p, np.full_like(p, 9.0))


def test_dbm_conversions():
    assert m.dbm_available(m.vemf_for_dbm(-15.0)) == pytest.approx(-15.0, abs=1e-9)
    # 0 dBm available from 100 ohm: EMF 0.894 V peak (half of it on a matched load)
    assert m.vemf_for_dbm(0.0) == pytest.approx(math.sqrt(0.8), rel=1e-9)


def test_nf_of_a_noiseless_amplifier_is_0db():
    k = 1.380649e-23
    assert m.nf_db(math.sqrt(4 * k * 290 * 100)) == pytest.approx(0.0, abs=1e-9)
    # double the noise power: 3 dB
    assert m.nf_db(math.sqrt(8 * k * 290 * 100)) == pytest.approx(3.0103, abs=1e-3)


# ------------------------------------------------------------ ngspice logs

def read_case(name):
    with open(case(name)) as fh:
        return fh.read()


def test_ngspice_log_that_ran_passes():
    from gibat import ngspice
    ngspice.check_log(read_case("ngspice_ok_log.txt"), "ok")


@pytest.mark.parametrize("name", ["ngspice_aborted_log.txt", "ngspice_noanalysis_log.txt"])
def test_ngspice_log_that_failed_fails(name):
    from gibat import ngspice
    with pytest.raises(m.MeasureError):
        ngspice.check_log(read_case(name), name)


PRINTED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(vbn) = 8.121700e-01
v(xb.hold) = 1.234000e-06
h_xpbg = 2.262500e-01
"""


def test_printed_values_by_name():
    from gibat import ngspice
    got = ngspice.printed(PRINTED, ["v(xb.hold)", "v(vbn)"])
    assert got == {"v(xb.hold)": 1.234e-06, "v(vbn)": 0.81217}


@pytest.mark.parametrize("text,names", [
    (PRINTED, ["v(vb)"]),                                         # not printed
    (PRINTED.replace("8.121700e-01", "nan"), ["v(vbn)"]),         # not finite
    (PRINTED.replace("8.121700e-01", "8.12e-01x"), ["v(vbn)"]),   # garbled
    (PRINTED.replace("v(vbn) = 8.121700e-01", "v(vbn) ="), ["v(vbn)"])])
def test_printed_missing_or_garbled_fails(text, names):
    from gibat import ngspice
    with pytest.raises(m.MeasureError):
        ngspice.printed(text, names)


def test_signoff_env_missing_fails(monkeypatch):
    from gibat import ngspice
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/run/cells.spice")
    assert ngspice.signoff_env("NETLIST", "DIR") == ["/tmp/run/cells.spice", "/tmp/run"]
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(m.MeasureError, match="SIGNOFF_NETLIST"):
        ngspice.signoff_env("DIR", "NETLIST")


# ------------------------------------------------------- source-referred ratio

def test_source_referred_rc():
    f, (vout, vin, vsrc) = m.read_ac_vectors(case("rc_src_ac.txt"), 3)
    # from the source, R + Rs = 2 kohm: -3.01 dB, -45 deg at fc/2; from the pins
    # the RC's own -0.97 dB, -26.57 deg (a source left out, or taken twice, misses)
    hs = m.at_frequency(f, m.ratio(vout, vsrc), FC / 2)
    hp = m.at_frequency(f, m.ratio(vout, vin), FC / 2)
    assert m.gain_db(hs) == pytest.approx(-3.0103, abs=0.01)
    assert m.phase_deg(hs) == pytest.approx(-45.0, abs=0.05)
    assert m.gain_db(hp) == pytest.approx(-10 * math.log10(1.25), abs=0.01)
    assert m.phase_deg(hp) == pytest.approx(-math.degrees(math.atan(0.5)), abs=0.05)


def test_read_ac_vectors_wrong_count_fails():
    with pytest.raises(m.MeasureError):
        m.read_ac_vectors(case("rc_ac.txt"), 3)
    with pytest.raises(m.MeasureError):
        m.read_ac_vectors(case("rc_src_ac.txt"), 2)


def test_zero_reference_fails():
    with pytest.raises(m.MeasureError):
        m.ratio(np.array([1.0 + 0j]), np.array([0j]))


def test_phase_rms_from_source_known():
    # ideal pin-referred states; the low range lags 3 deg at the pins. The input
    # impedance differs between the ranges (100 ohm source), so from the source
    # the low range's error is d - 3, d = +6.1 deg: 3.1 deg. A flipped sign of the
    # source term gives 9.1, a doubled one 9.2.
    zin = {1: complex(87, -37), 0: complex(95, -19)}
    vsrc = 0.7 * complex(math.cos(1.0), math.sin(1.0))
    pin = ideal_states()
    hs = {}
    for (rng, k), h in pin.items():
        if rng == 0:
            h *= complex(math.cos(math.radians(-3)), math.sin(math.radians(-3)))
        vin = vsrc * zin[rng] / (zin[rng] + 100.0)
        hs[(rng, k)] = complex(m.ratio(np.array([h * vin]), np.array([vsrc]))[0])
    d = math.degrees(cmath_phase(zin[0] / (zin[0] + 100)) - cmath_phase(zin[1] / (zin[1] + 100)))
    assert d == pytest.approx(6.11, abs=0.01)
    # 14 high-range states (k = 2..15) and 11 low-range ones (k = 5..15) lie within
    # 20 dB of the maximum
    assert m.phase_rms_deg(hs) == pytest.approx(abs(d - 3) * math.sqrt(11 / 25), abs=1e-6)


def cmath_phase(z):
    return math.atan2(z.imag, z.real)


def test_s11_known():
    # 50 ohm on a 100 ohm source: Gamma = -1/3; 100 - j100 ohm: |Gamma| = 1/sqrt(5)
    assert m.s11_db(1 / 3, 1.0) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    z = complex(100, -100)
    vsrc = complex(0, 2)
    assert m.s11_db(vsrc * z / (z + 100), vsrc) == pytest.approx(-6.9897, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.s11_db(0.5, 1.0)


def test_band_min_known():
    f, h = m.read_ac_ratio(case("rc_ac.txt"))
    g, fmin = m.band_min_db(f, h, 1e8, 1e9)
    x = 2 * math.pi * 1e9 * 1e3 * 1e-12
    assert fmin == pytest.approx(1e9)
    assert g == pytest.approx(-10 * math.log10(1 + x * x), abs=0.01)
    # a band whose edge is not an analysis point fails
    with pytest.raises(m.MeasureError):
        m.band_min_db(f, h, 1e8, 2e9)


def test_phase_diff_sign_and_wrap():
    assert m.phase_diff_deg(1j, 1.0) == pytest.approx(90.0, abs=1e-9)
    assert m.phase_diff_deg(1.0, 1j) == pytest.approx(-90.0, abs=1e-9)
    assert abs(m.phase_diff_deg(complex(-1, 0.01), complex(-1, -0.01))) < 1.2
    with pytest.raises(m.MeasureError):
        m.phase_diff_deg(0j, 1.0)


# ------------------------------------------------------ operating point, gm halves

def test_raw_op_from_ngspice(tmp_path):
    # a missing simulator fails this test, never skips it
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    proc = subprocess.run(["ngspice", "-b", case("divider_op.sp")], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    op = m.read_raw_op(str(tmp_path / "divider_op.raw"))
    assert op["v(mid)"] == pytest.approx(0.75, rel=1e-9)
    assert op["v(in)"] == pytest.approx(1.0, rel=1e-9)
    assert abs(op["i(@r1[i])"]) == pytest.approx(0.25e-3, rel=1e-6)


def test_raw_op_bad_input(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_raw_op(str(tmp_path / "none.raw"))
    good = ("Title: t\nDate: d\nPlotname: Operating Point\nFlags: real\n"
            "No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
            "\t1\tv(b)\tvoltage\nValues:\n 0\t1.5e+00\n\t-2.0e-01\n")
    p = tmp_path / "good.raw"
    p.write_text(good)
    assert m.read_raw_op(str(p)) == {"v(a)": 1.5, "v(b)": -0.2}
    bad = {
        "truncated": good[:good.index("\t-2.0e-01")],
        "complex": good.replace("Flags: real", "Flags: complex"),
        "garbled": good.replace("-2.0e-01", "-2.0e-O1"),
        "ac plot": good.replace("Operating Point", "AC Analysis"),
        "count": good.replace("No. Variables: 2", "No. Variables: 3"),
    }
    for name, text in bad.items():
        q = tmp_path / f"{name.replace(' ', '_')}.raw"
        q.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_raw_op(str(q))


def test_gm_halves_grouped_with_their_sources():
    with open(case("core_halves.spice")) as fh:
        h = m.gm_halves(fh.read())
    # X2 has drain and source swapped: its source is still the vss end
    assert h == {("gp", "xa"): [("x1", "vss__label8xt1"), ("x2", "vss__label8xt2")],
                 ("gn", "net_9_5_2_2"): [("x3", "vss__label8xt3"), ("x4", "vss__label8xt4")]}


def test_gm_halves_replica_apart():
    with open(case("core_halves.spice")) as fh:
        text = fh.read()
    # the replica's fingers (gate on vbn) are not gm halves, and are found on their own;
    # its steering finger (gate at vdd) is neither
    assert ("vbn", "xrep_rx") not in m.gm_halves(text)
    assert m.gm_halves(text, gates=("vbn",)) == {
        ("vbn", "xrep_rx"): [("x7", "vss__label4xt332"), ("x8", "vss__label4xt338")]}


def test_gm_halves_bad_netlists():
    with open(case("core_halves.spice")) as fh:
        text = fh.read()
    with pytest.raises(m.MeasureError):      # one finger lost: unequal halves
        m.gm_halves(text.replace("X4 ", "* X4 "))
    with pytest.raises(m.MeasureError):      # a finger with no end on vss
        m.gm_halves(text.replace("vss__label8xt3 vss__label8xt0", "xq vss__label8xt0"))
    with pytest.raises(m.MeasureError):      # a schematic: no finger found
        m.gm_halves("Xu3a op on vdd gp gn s3 sb3 vss gibat_vga_unit\n")


# ------------------------------------------------------------------- settling

F0 = 2.4e9
T_CHG = 3e-9


def hold_record(envelope, t_end=153e-9, dt=8e-12):
    """Pins and load of a hold: the load carries 2 x envelope(t) x the pins' tone, with
    a phase and a DC offset of its own."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    vin = 0.05 * np.sin(2 * np.pi * F0 * t)
    vout = 2.0 * envelope(t) * 0.05 * np.sin(2 * np.pi * F0 * t + 1.1) + 0.7
    return t, vout, vin


def exp_envelope(d, tau):
    return lambda t: 1.0 + d * np.exp(-np.clip(t - T_CHG, 0.0, None) / tau)


@pytest.mark.parametrize("d", [0.3, -0.3])
def test_settle_time_of_a_known_exponential(d):
    tau = 32e-9
    t, vout, vin = hold_record(exp_envelope(d, tau))
    ends, g = m.gain_track(t, vout, vin, F0, T_CHG, 153e-9)
    # each window reads the envelope at its middle, over 20 log10(2) = +6.02 dB (vout
    # over vin, not the reverse)
    mid = ends - 1.0 / F0
    assert np.allclose(g, 20 * np.log10(2 * exp_envelope(d, tau)(mid)), atol=0.005)
    err = g - 6.0206
    ts = m.settle_time(ends, err, T_CHG, 0.1, 30e-9)
    # |20 log10(1 + d e^(-x/tau))| = 0.1 dB at x = tau ln(|d| / |10^(+-0.005) - 1|);
    # a window reads its middle, and its end is reported: half a window later
    edge = 10 ** (0.005 if d > 0 else -0.005) - 1
    expect = tau * math.log(abs(d) / abs(edge)) + 1.0 / F0
    assert expect == pytest.approx(104.6e-9 if d > 0 else 104.9e-9, abs=0.5e-9)
    assert ts == pytest.approx(expect, abs=0.5e-9)


def test_settle_time_of_a_step_is_exact():
    t, vout, vin = hold_record(lambda t: np.where(t < 50e-9, 0.5, 1.0))
    ends, g = m.gain_track(t, vout, vin, F0, T_CHG, 153e-9)
    ts = m.settle_time(ends, g - 6.0206, T_CHG, 0.1, 30e-9)
    # the first window wholly past 50 ns starts 113 cycles after the change and ends 2 later
    assert ts == pytest.approx(115 / F0, abs=1e-12)


def test_never_settles_is_not_a_number():
    # tau 300 ns in a 150 ns hold: still 1.1 dB off at the end
    t, vout, vin = hold_record(exp_envelope(0.3, 300e-9))
    ends, g = m.gain_track(t, vout, vin, F0, T_CHG, 153e-9)
    with pytest.raises(m.NotSettled, match="still"):
        m.settle_time(ends, g - 6.0206, T_CHG, 0.1, 30e-9)
    # settled, but 0.15 dB away from the reference
    t, vout, vin = hold_record(lambda t: np.full_like(t, 10 ** (0.15 / 20)))
    ends, g = m.gain_track(t, vout, vin, F0, T_CHG, 153e-9)
    with pytest.raises(m.NotSettled):
        m.settle_time(ends, g - 6.0206, T_CHG, 0.1, 30e-9)
    # within tolerance only for the last 10 ns of the record
    t, vout, vin = hold_record(lambda t: np.where(t < 143e-9, 0.5, 1.0))
    ends, g = m.gain_track(t, vout, vin, F0, T_CHG, 153e-9)
    with pytest.raises(m.NotSettled, match="less than"):
        m.settle_time(ends, g - 6.0206, T_CHG, 0.1, 30e-9)


def test_garbled_hold_fails():
    t, vout, vin = hold_record(exp_envelope(0.3, 32e-9))
    bad = vout.copy()
    bad[5000] = np.nan
    with pytest.raises(m.MeasureError, match="not finite"):
        m.gain_track(t, bad, vin, F0, T_CHG, 153e-9)
    with pytest.raises(m.MeasureError, match="length"):
        m.gain_track(t, vout[:-10], vin, F0, T_CHG, 153e-9)
    tb = t.copy()
    tb[100], tb[101] = tb[101], tb[100]
    with pytest.raises(m.MeasureError, match="rise"):
        m.gain_track(tb, vout, vin, F0, T_CHG, 153e-9)
    with pytest.raises(m.MeasureError, match="outside"):
        m.gain_track(t[: t.size // 2], vout[: t.size // 2], vin[: t.size // 2], F0, T_CHG, 153e-9)
    with pytest.raises(m.MeasureError, match="16 samples"):
        m.gain_track(t[::8], vout[::8], vin[::8], F0, T_CHG, 153e-9)
    with pytest.raises(m.MeasureError, match="no input tone"):
        m.gain_track(t, vout, 0 * vin, F0, T_CHG, 153e-9)
    ends = np.linspace(10e-9, 100e-9, 50)
    with pytest.raises(m.MeasureError, match="not finite"):
        m.settle_time(ends, np.where(ends > 50e-9, np.nan, 0.0), T_CHG, 0.1, 10e-9)
    with pytest.raises(m.MeasureError, match="before the change"):
        m.settle_time(ends, np.zeros(50), 20e-9, 0.1, 10e-9)
    with pytest.raises(m.MeasureError, match="length"):
        m.settle_time(ends, np.zeros(49), T_CHG, 0.1, 10e-9)
