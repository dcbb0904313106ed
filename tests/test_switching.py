"""Tests of gibat.switching: the record's reading, its worst pick and bad input."""
import os
import subprocess

import pytest

from gibat import datasheet as ds
from gibat import switching as sw

LIMITS = """kind = "models"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
"""
CROSSED = """include = "signoff/base.toml"
[[corner]]
name = "sf_cold_lo_rchi"
process = "sf"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
"""


def log(path, times, extra=""):
    names = [n for n, _ in sw.SWITCHING]
    # printed out of the table's order, as the bench may
    body = "".join(f"{n} = {t}\n" for n, t in reversed(list(zip(names, times))))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("# long holds\n" + body + extra)


def tree(tmp_path, runs):
    (tmp_path / "signoff" / "crossed").mkdir(parents=True)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "base.toml").write_text('include = "signoff/limits.toml"\n')
    (tmp_path / "signoff" / "crossed" / "x.toml").write_text(CROSSED)
    git = ["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost",
           "-c", "commit.gpgsign=false"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "signoff"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "case"], check=True)
    folder = tmp_path / "build" / "switching"
    for corner, times in runs.items():
        log(str(folder / corner / "command.log"), times)
    return str(folder)


def test_times_in_table_order(tmp_path):
    path = tmp_path / "command.log"
    log(str(path), [19.6, 25.0, 4.6, 4.7])
    assert sw.switching_times(str(path)) == [19.6, 25.0, 4.6, 4.7]


def test_missing_time_fails_with_the_bench_words(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("t_settle_range_down_ns = 65\nt_settle_code_7_8_ns = 11.67\n"
                    "t_settle_code_0_15_ns = 13.75\n# t_settle_range_up_ns: not settled within 0.1 dB "
                    "in its 80 ns hold: still -0.120 off at the record's end\n")
    with pytest.raises(ds.DatasheetError, match="no figure t_settle_range_up_ns.*not settled"):
        sw.switching_times(str(path))


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("t_settle_range_up_ns = 19.6\nt_settle_range_down_ns: 25\n")
    with pytest.raises(ds.DatasheetError, match="not a figure line"):
        sw.switching_times(str(path))


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_in_both_orders(order):
    times = {"tt": [19.6, 25.0, 4.6, 14.6], "ss_cold": [40.8, 44.2, 12.1, 4.6]}
    got = sw.worst({c: times[c] for c in order})
    assert got == [(40.8, "ss_cold"), (44.2, "ss_cold"), (12.1, "ss_cold"), (14.6, "tt")]


def test_record_names_corners_and_worst(tmp_path):
    runs = tree(tmp_path, {"tt": [19.6, 25.0, 4.6, 4.6], "ss_cold": [40.8, 44.2, 12.1, 14.6],
                           "sf_cold_lo_rchi": [41.0, 47.5, 12.0, 14.0]})
    text = sw.record(runs, "signoff/crossed/x.toml", "cmd")
    lines = text.splitlines()
    rows = [ln for ln in lines if ln.startswith("| ") and "corner" not in ln and "change" not in ln]
    assert rows[0].startswith("| tt | tt | 1.8 | 27 | typical/typical | 19.6 | 25.0 |")
    assert rows[1].startswith("| ss_cold | ss | 1.62 | -40 | high/high | 40.8 |")
    assert rows[2].startswith("| sf_cold_lo_rchi | sf | 1.62 | -40 | high/high |")
    assert "| range 1 to 0, code 15 | 47.5 | sf_cold_lo_rchi |" in lines
    assert "crossing sf_cold_lo_rchi;" in text
    # the datasheet reads it back
    out = tmp_path / "switching.md"
    out.write_text(text)
    assert "| range 1 to 0, code 15 | 47.5 | sf_cold_lo_rchi |" in ds.record_tables(str(out))


def test_unknown_corner_fails(tmp_path):
    runs = tree(tmp_path, {"tt": [19.6, 25.0, 4.6, 4.6], "zz_cold": [1, 2, 3, 4]})
    with pytest.raises(ds.DatasheetError, match="not a corner"):
        sw.record(runs, "signoff/crossed/x.toml", "cmd")


def test_empty_run_fails(tmp_path):
    runs = tree(tmp_path, {})
    os.makedirs(runs)
    with pytest.raises(ds.DatasheetError, match="no corner ran"):
        sw.record(runs, "signoff/crossed/x.toml", "cmd")
