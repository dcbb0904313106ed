"""Reading bench model's log into the records."""
import numpy as np
import pytest

from gibat import measure as m
from gibat import records

STATES = [(r, k) for r in (1, 0) for k in range(15, -1, -1)]


def log_text():
    lines = ["gain_err_db = 0.005", "band_err_db = 0.07", "ip1db_err_db = 0.5",
             "# compressor left out: a0 (attenuator, range 0, at the pins): never",
             "# ip1db rng k tr_dbm model_dbm gap_db"]
    for r, k in [(1, 15), (1, 8), (1, 1), (0, 15)]:
        lines.append(f"# ip1db {r} {k:2d} {k - 9.5:8.2f} {k - 9.0:8.2f} +0.50")
    lines.append("# band GHz rng k gain_tr_db gain_model_db phase_tr_deg phase_model_deg")
    for f in ("2.2", "2.4", "2.6"):
        for r, k in STATES:
            lines.append(f"# band {f} {r} {k:2d} {k / 2:8.3f} {k / 2 + 0.1:8.3f} {-90.0:9.3f} {-91.0:9.3f}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    return str(tmp_path)


def test_log_read(tmp_path):
    got = records.bench_log(write(tmp_path, log_text()))
    assert got["figs"]["band_err_db"] == 0.07
    assert got["ip1db"][(1, 1)] == (-8.5, -8.0)            # transistors first
    h_tr, h_model = got["band"][2.6e9][(1, 15)]
    assert m.gain_db(h_tr) == pytest.approx(7.5) and m.gain_db(h_model) == pytest.approx(7.6)
    assert m.phase_deg(h_tr) == pytest.approx(-90.0)
    assert got["left"] == ["a0 (attenuator, range 0, at the pins): never"]


@pytest.mark.parametrize("cut", ["band_err_db = ", "# band 2.6 0  3 ", "# ip1db 0 15 "])
def test_log_missing_line_fails(tmp_path, cut):
    text = "\n".join(ln for ln in log_text().splitlines() if not ln.startswith(cut)) + "\n"
    with pytest.raises(m.MeasureError):
        records.bench_log(write(tmp_path, text))


def test_log_garbled_line_fails(tmp_path):
    text = log_text().replace("# band 2.2 1  7    3.500", "# band 2.2 1  7    3.5x0")
    with pytest.raises(m.MeasureError, match="garbled"):
        records.bench_log(write(tmp_path, text))


def test_log_absent_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="no such file"):
        records.bench_log(str(tmp_path))


def drive_text():
    return "\n".join([
        "iip3_err_db = 0.3", "iip3_model_dbm = 1.06", "iip3_tr_dbm = 0.76", "gain_maxin_err_db = 0.16",
        "# maxin rng k p_dbm gain_tr_db gain_model_db gap_db",
        "# maxin 0  1 +10.00  -30.159  -30.322  -0.163",
        "# maxin 0 15 +10.00  -13.078  -13.192  -0.114",
        "# maxin 1  1  +0.00  -19.406  -19.559  -0.153"]) + "\n"


def test_drive_log_read(tmp_path):
    got = records.drive_log(write(tmp_path, drive_text()))
    assert got["figs"]["iip3_tr_dbm"] == 0.76
    assert got["maxin"][(0, 15)] == (10.0, -13.078, -13.192)       # level, transistors, model
    assert got["maxin"][(1, 1)][0] == 0.0


@pytest.mark.parametrize("edit", [("iip3_err_db = 0.3\n", ""), ("# maxin 1  1 ", "# maxin 1  1 x"),
                                  ("# maxin 0 15 +10.00  -13.078  -13.192  -0.114\n", ""),
                                  ("-30.159", "-30.1.59")])
def test_drive_log_garbled_fails(tmp_path, edit):
    with pytest.raises(m.MeasureError):
        records.drive_log(write(tmp_path, drive_text().replace(*edit)))


# ---------------------------------------------------------------- band codes

def peaks(centres, f):
    """A made-up gain per band code: a resonance at each code's centre, peak 10 dB."""
    f = np.asarray(f)
    return {b: 10 ** 0.5 / (1 + 1j * 4 * (f / fc - fc / f)) for b, fc in centres.items()}


F5 = [2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9]


def test_best_code_known_table():
    # code b centred at 2.6 GHz less 0.1 GHz a code: code 4 best at 2.2 GHz, code 0 at 2.6
    centres = {b: 2.6e9 - 0.1e9 * b for b in range(5)}
    best = records.best_codes(peaks(centres, F5), F5)
    assert [best[fe][0] for fe in F5] == [4, 3, 2, 1, 0]
    assert all(best[fe][1] == pytest.approx(10.0) for fe in F5)
    # the codes in the other order: the same picks
    rev = dict(reversed(list(peaks(centres, F5).items())))
    assert records.best_codes(rev, F5) == best


def test_best_code_unequal_gains_both_orders():
    h = {0: np.array([1.0, 2.0]), 1: np.array([2.0, 1.0])}
    best = records.best_codes(h, [2.2e9, 2.6e9], edges=(2.2e9, 2.6e9))
    assert best[2.2e9] == (1, pytest.approx(6.0206, abs=1e-3))
    assert best[2.6e9] == (0, pytest.approx(6.0206, abs=1e-3))
    h2 = {1: np.array([2.0, 1.0]), 0: np.array([1.0, 2.0])}
    assert records.best_codes(h2, [2.2e9, 2.6e9], edges=(2.2e9, 2.6e9)) == best


def test_best_code_tie_to_the_lower():
    h = {3: np.array([2.0]), 1: np.array([2.0])}
    assert records.best_codes(h, [2.4e9], edges=(2.4e9,))[2.4e9][0] == 1


def test_best_code_missing_frequency_fails():
    with pytest.raises(m.MeasureError, match="not swept"):
        records.best_codes({0: np.array([1.0])}, [2.4e9], edges=(2.4e9, 2.6e9))


def crossed_text():
    return "gain_err_db = 0.004\nband_err_db = 0.07\ncode_err_db = 0.08\n# band code 3: worst\n"


def test_crossed_log_read(tmp_path):
    (tmp_path / "gibat_model.inc").write_text(".model gibat_m gibat\n")
    got = records.crossed_log(write(tmp_path, crossed_text()))
    assert got["code_err_db"] == 0.08 and got["gain_err_db"] == 0.004


def test_crossed_log_without_card_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="gibat_model.inc"):
        records.crossed_log(write(tmp_path, crossed_text()))


@pytest.mark.parametrize("cut", ["code_err_db", "band_err_db", "gain_err_db"])
def test_crossed_short_log_fails(tmp_path, cut):
    (tmp_path / "gibat_model.inc").write_text(".model gibat_m gibat\n")
    text = "".join(ln + "\n" for ln in crossed_text().splitlines() if not ln.startswith(cut))
    with pytest.raises(m.MeasureError, match=cut):
        records.crossed_log(write(tmp_path, text))


def test_crossed_garbled_log_fails(tmp_path):
    (tmp_path / "gibat_model.inc").write_text(".model gibat_m gibat\n")
    with pytest.raises(m.MeasureError, match="garbled"):
        records.crossed_log(write(tmp_path, crossed_text().replace("0.08", "0.0x8")))


def test_crossed_log_absent_fails(tmp_path):
    (tmp_path / "gibat_model.inc").write_text(".model gibat_m gibat\n")
    with pytest.raises(m.MeasureError, match="no such file"):
        records.crossed_log(str(tmp_path))
