"""Band trim: a known best code, ties, both orders of a pick, short and missing files."""
import math
import os

import pytest

from gibat import measure as m
from gibat import trim

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "trim")
F0 = [2.671e9, 2.598e9, 2.531e9, 2.469e9, 2.406e9, 2.353e9, 2.302e9, 2.255e9]


def tank_db(f, f0):
    return 20 * math.log10(3.0 / abs(complex(1.0, 4.0 * (f / f0 - f0 / f))))


def read_all():
    return {c: trim.read_sweep(os.path.join(CASES, f"c{c}.txt")) for c in trim.CODES}


def flat(gains_db):
    """A table of real ratios from {code: {f: dB}}."""
    return {c: {f: 10 ** (g / 20) for f, g in row.items()} for c, row in gains_db.items()}


# ------------------------------------------------------------------ known tanks

def test_known_best_codes():
    picks = trim.best_codes(read_all())
    # the tank nearest each frequency on a log scale (2.5 GHz: 2.531 by 1 % of a step)
    assert {f: c for f, (c, _) in picks.items()} == {
        2.2e9: 7, 2.3e9: 6, 2.4e9: 4, 2.5e9: 2, 2.6e9: 1}
    # ratio to the pins, not to the output: 9.54 dB at the peak, a factor 2 reads 6 dB off
    assert picks[2.4e9][1] == pytest.approx(tank_db(2.4e9, F0[4]), abs=1e-3)
    assert picks[2.4e9][1] == pytest.approx(9.54, abs=0.01)


def test_least_gain_known():
    picks = trim.best_codes(read_all())
    g, f = trim.least_gain(picks)
    want = {fq: tank_db(fq, F0[c]) for fq, c in
            {2.2e9: 7, 2.3e9: 6, 2.4e9: 4, 2.5e9: 2, 2.6e9: 1}.items()}
    f_want = min(want, key=want.get)
    assert f == f_want
    assert g == pytest.approx(want[f_want], abs=1e-3)


# ------------------------------------------------------------- ties and orders

def test_tie_goes_to_lower_code_in_either_order():
    row = {f: 5.0 for f in trim.FREQS}
    for order in (list(trim.CODES), list(reversed(trim.CODES))):
        table = flat({c: dict(row) for c in order})
        table[6][2.4e9] = table[2][2.4e9] = 10 ** (8.0 / 20)
        picks = trim.best_codes(table)
        assert picks[2.4e9][0] == 2
        assert picks[2.4e9][1] == pytest.approx(8.0, abs=1e-9)
        assert picks[2.2e9][0] == 0


@pytest.mark.parametrize("a,b", [(3, 5), (5, 3)])
def test_unequal_gains_both_orders(a, b):
    row = {f: 5.0 for f in trim.FREQS}
    gains = {c: dict(row) for c in trim.CODES}
    gains[a][2.3e9], gains[b][2.3e9] = 7.5, 7.0
    picks = trim.best_codes(flat(gains))
    assert picks[2.3e9] == (a, pytest.approx(7.5, abs=1e-9))


@pytest.mark.parametrize("lo,hi", [(2.2e9, 2.6e9), (2.6e9, 2.2e9)])
def test_least_gain_both_orders(lo, hi):
    picks = {f: (4, 9.0) for f in trim.FREQS}
    picks[lo], picks[hi] = (7, 6.5), (1, 6.6)
    assert trim.least_gain(picks) == (6.5, lo)


def states(offsets):
    """32 states of equal gain at zero phase, some moved: {state: (dB, deg)}."""
    h = {(r, k): 1.0 + 0j for r in (0, 1) for k in range(16)}
    for s, (db, deg) in offsets.items():
        h[s] = 10 ** (db / 20) * complex(math.cos(math.radians(deg)), math.sin(math.radians(deg)))
    return h


def test_phase_at_picks_known_and_worst_both_orders():
    picks = {2.2e9: (7, 8.0), 2.6e9: (1, 8.0)}
    one = states({(0, 3): (0.0, 8.0)})                      # 8 / sqrt(32) = 1.414 deg
    two = states({(0, 3): (0.0, 8.0), (0, 4): (0.0, -8.0),
                  (0, 1): (-30.0, 90.0)})                   # (0, 1) lies 30 dB down: left out
    for h22, h26, worst_f in ((one, two, 2.6e9), (two, one, 2.2e9)):
        ph = trim.phase_at_picks(picks, {(7, 2.2e9): h22, (1, 2.6e9): h26})
        assert ph[worst_f] == pytest.approx(8.0 * math.sqrt(2 / 31), abs=1e-6)
        assert m.worst(ph) == (pytest.approx(2.032, abs=1e-3), worst_f)
    # a swapped sign on the moved state reads the same RMS, a doubled phase twice it
    assert trim.phase_at_picks(picks, {(7, 2.2e9): states({(0, 3): (0.0, 16.0)}),
                                       (1, 2.6e9): one})[2.2e9] == pytest.approx(
        16 / math.sqrt(32), abs=1e-6)


def test_table_lines_read_back():
    table = read_all()
    picks = trim.best_codes(table)
    ph = {f: 1.0 + i / 10 for i, f in enumerate(trim.FREQS)}
    lines = trim.table_lines(table, picks, ph)
    rows = [ln.split() for ln in lines if ln.startswith("# band_code ")]
    assert len(rows) == 8
    assert float(rows[4][3 + 2]) == pytest.approx(tank_db(2.4e9, F0[4]), abs=1e-3)
    pk = [ln.split() for ln in lines if ln.startswith("# band_pick ") and "f_ghz" not in ln]
    assert [(p[2], p[3]) for p in pk] == [("2.20", "7"), ("2.30", "6"), ("2.40", "4"),
                                          ("2.50", "2"), ("2.60", "1")]
    assert float(pk[4][5]) == pytest.approx(1.4)


# ------------------------------------------------------------------ bad input

def test_short_file_fails():
    with pytest.raises(m.MeasureError, match="2.6"):
        trim.read_sweep(os.path.join(CASES, "short.txt"))


def test_missing_file_fails():
    with pytest.raises(m.MeasureError):
        trim.read_sweep(os.path.join(CASES, "c8.txt"))


def test_garbled_file_fails(tmp_path):
    lines = open(os.path.join(CASES, "c4.txt")).read().splitlines()
    lines[2] = " ".join(lines[2].split()[:4])
    p = tmp_path / "garbled.txt"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError):
        trim.read_sweep(str(p))


def test_missing_code_fails():
    table = read_all()
    del table[5]
    with pytest.raises(m.MeasureError, match="code 5"):
        trim.best_codes(table)


def test_missing_frequency_fails():
    table = read_all()
    del table[2][2.5e9]
    with pytest.raises(m.MeasureError):
        trim.best_codes(table)


def test_zero_gain_fails():
    table = read_all()
    table[3][2.4e9] = 0j
    with pytest.raises(m.MeasureError):
        trim.best_codes(table)


def test_short_state_set_fails():
    h = states({})
    del h[(0, 0)]
    with pytest.raises(m.MeasureError, match="31 states"):
        trim.phase_at_picks({2.4e9: (4, 9.0)}, {(4, 2.4e9): h})
