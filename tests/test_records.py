"""Reading bench model's log into the records."""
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
