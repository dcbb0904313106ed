"""Tests of gibat.stressdoc: the record from bench stress's output."""
import os

import pytest

from gibat import stressdoc as sd
from gibat.measure import MeasureError

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "stress_run", "tt_command.txt")


def log_text():
    with open(CASE) as fh:
        return fh.read().split("\n", 1)[1]      # the case's own first line is its label


def run_folder(tmp_path, corners):
    for c, text in corners.items():
        d = tmp_path / "spec" / "stress" / c
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    return str(tmp_path)


def test_record_known_answer(tmp_path):
    text = sd.render(sd.runs(run_folder(tmp_path, {"tt": log_text()})))
    assert "| bench stress, commit abc1234 | tt | extracted core | 5.12 | 5.12 | 9.76 | 14.52 |" in text
    assert "| tt | maxin_low | (0, 15) | xdut.xatt.xmbn source junction" in text
    assert "| tt | absmax_low | (0, 15) |" in text and "| 0.729 |" in text
    assert "| tt | high | 0.143 | 2.956 | 1.800 | 1.800 | 1.951 | 2.601 |" in text
    assert "| tt | high | 1.83 | state (1, 15), xdut.xvga.x237 drain junction" in text
    assert "| tt | low | 0 | | |" in text


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_over_corners_in_both_orders(tmp_path, order):
    low = log_text().replace("maxin_low_dbm = 9.76392", "maxin_low_dbm = 8.5")
    runs = {order[0]: log_text() if order[0] == "tt" else low,
            order[1]: log_text() if order[1] == "tt" else low}
    data = sd.runs(run_folder(tmp_path, runs))
    assert list(data) == ["tt", "ss_hot"]      # corner order, whatever the folder order
    text = sd.render(data)
    assert "maxin_low 8.50 dBm (ss_hot)" in text
    assert "maxin_high 5.12 dBm (tt)" in text


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("maxin_low_dbm = 9.76392\n", ""),                 # a figure missing
    lambda t: t.replace("maxin_low_dbm = 9.76392", "maxin_low_dbm = nine"),
    lambda t: t.replace("maxin_low_dbm = 9.76392", "maxin_low_dbm = nan"),
    lambda t: t + "maxin_low_dbm = 9.0\n",                                  # given twice
    lambda t: t[: len(t) // 2],                                            # cut short
    lambda t: t.replace("# corner tt", "corner tt"),                       # a stray line
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("# maxin_high_dbm:")),
    lambda t: t.replace("maxin_high_atrest_n = 0", "maxin_high_atrest_n = 3"),  # count, no value
], ids=["missing", "word", "nan", "twice", "cut", "stray", "no_binding_note", "atrest_no_value"])
def test_garbled_log_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        sd.runs(run_folder(tmp_path, {"tt": edit(log_text())}))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        sd.runs(str(tmp_path))
    (tmp_path / "spec" / "stress" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        sd.runs(str(tmp_path))


def test_main_writes_nothing_on_failure(tmp_path):
    out = tmp_path / "stress.md"
    assert sd.main(["--run", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
