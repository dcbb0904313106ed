"""Tests of gibat.datasheet: known tables, both orders of a worst pick, bad input."""
import importlib.util
import math
import os
import shutil

import pytest

from gibat import datasheet as ds
from gibat import measure as m

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet")


def load_make_run():
    spec = importlib.util.spec_from_file_location("make_run", os.path.join(CASES, "make_run.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def values_file(tmp_path, keep=lambda line: True, edit=lambda line: line, reverse=False):
    lines = open(os.path.join(CASES, "values.csv")).read().splitlines()
    body = [edit(ln) for ln in lines[1:] if keep(ln)]
    if reverse:
        body.reverse()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0]] + body) + "\n")
    return str(path)


def rows(cfg, path, no_model=False):
    return ds.md_table(["row", "limit", "tt", "worst corner", "mismatch", "source", "status",
                        "signoff rows"], ds.summarise(cfg, ds.read_values(path), no_model)).splitlines()[2:]


# ------------------------------------------------------------- a known small table

EXPECTED = [
    "| maximum gain, high range (dB) | >= 6 | 10.26 | 7.80 (ss_hot) |  | extracted core | met | `gain_max` |",
    "| RMS phase error, from the pins (deg) | <= 4 (stretch 2) | 1.04 | 2.17 (ff_cold) | "
    "1.16 (worst of 3; mean 1.08, sigma 0.092) | extracted core | met; stretch missed | "
    "`phase_rms`, `phase_rms_stretch`, `phase_rms_mismatch` |",
    "| supply current (mA) | <= 11 at tt | 9.73 | (tt only) |  | extracted core | met | `idd` |",
    "| model agreement (dB) | <= 0.5 | 0.061 | 0.14 (ss_hot) |  | model against the extracted channel | met | `model` |",
    "| vbn loop phase margin (deg), project row | >= 60 | 93.63 | 93.26 (ff_cold) |  | "
    "schematic (gibat_bias alone) | met | `bias_loop_pm` |",
]


def test_known_table_gives_expected_rows(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    assert rows(cfg, values_file(tmp_path)) == EXPECTED


def test_worst_pick_in_both_orders(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    assert rows(cfg, values_file(tmp_path, reverse=True)) == EXPECTED


def test_core_row_is_extracted_core_alone():
    cfg = ds.Config(CASES, "gibat_vga")
    got = ds.summarise(cfg, ds.read_values(os.path.join(CASES, "core_values.csv")), False)
    assert got == [["core phase RMS, codes 2..15 (deg)", "<= 4", "1.29", "1.39 (ff_cold)", "",
                    "extracted core alone", "met", "`core_phase_rms`"]]


def test_a_missed_limit_reads_missed(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    path = values_file(tmp_path, edit=lambda ln: ln.replace("gain_max,ss_hot,7.80424", "gain_max,ss_hot,5.9"))
    assert rows(cfg, path)[0].startswith("| maximum gain, high range (dB) | >= 6 | 10.26 | 5.90 (ss_hot) |  | extracted core | missed |")


# ------------------------------------------------------------------ bad input

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(tmp_path / "values.csv"))


def test_missing_row_fails(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    with pytest.raises(ds.DatasheetError, match="idd"):
        rows(cfg, values_file(tmp_path, keep=lambda ln: not ln.startswith("idd,")))


def test_missing_corner_fails(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    with pytest.raises(ds.DatasheetError, match="gain_max"):
        rows(cfg, values_file(tmp_path, keep=lambda ln: not ln.startswith("gain_max,ff_cold")))


def test_missing_sample_fails(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    with pytest.raises(ds.DatasheetError, match="samples"):
        rows(cfg, values_file(tmp_path, keep=lambda ln: "sample 2" not in ln))


@pytest.mark.parametrize("bad", ["10.2x", "nan", ""])
def test_value_not_a_number_fails(tmp_path, bad):
    cfg = ds.Config(CASES, "gibat")
    path = values_file(tmp_path, edit=lambda ln: ln.replace("10.2555", bad))
    with pytest.raises(ds.DatasheetError, match="number|finite"):
        rows(cfg, path)


def test_row_without_limit_fails(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    path = values_file(tmp_path)
    with open(path, "a") as handle:
        handle.write("span,tt,24.5,dB,schematic\n")
    with pytest.raises(ds.DatasheetError, match="span"):
        rows(cfg, path)


def test_model_row_not_run_only_when_said(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    without = values_file(tmp_path, keep=lambda ln: not ln.startswith("model,"))
    with pytest.raises(ds.DatasheetError, match="model"):
        rows(cfg, without)
    got = rows(cfg, without, no_model=True)
    assert got[3] == ("| model agreement (dB) | <= 0.5 | not run | not run |  | model bench not run | "
                      "not run | `model` |")
    with pytest.raises(ds.DatasheetError, match="model"):
        rows(cfg, values_file(tmp_path), no_model=True)


def test_figure_line_not_a_number_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("idd_ma = 9.7\nt_start_us = 1.0x\n")
    with pytest.raises(ds.DatasheetError, match="not a number"):
        ds.read_figures(str(path))
    path.write_text("idd_ma = 9.7\nidd_ma 9.7\n")
    with pytest.raises(ds.DatasheetError, match="not a figure line"):
        ds.read_figures(str(path))


def test_garbled_sweep_point_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("ip1db_dbm = -9.4\n# high range, fine sweep: -27.0 dBm 4.08 dB, -24.0 dBm x dB, "
                    "-11.0 dBm 3.48 dB, -10.0 dBm 3.25 dB\n# low range, fine sweep: -18.0 dBm -6.87 dB, "
                    "-15.0 dBm -6.88 dB, 1.0 dBm -7.70 dB, 1.5 dBm -7.85 dB\n")
    with pytest.raises(ds.DatasheetError, match="garbled"):
        ds.p1db_sweeps(str(path))


def test_settling_read_and_missing(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("gain_err_db = 0.09\n# worst gain gap at rng=0 k=15; settling allowed: "
                    "5 ns after a code change, 60 ns after a range change; gain window 3 ns\n")
    assert ds.settling(str(path)) == (5.0, 60.0, 3.0, 0.09)
    path.write_text("gain_err_db = 0.09\n")
    with pytest.raises(ds.DatasheetError, match="settling"):
        ds.settling(str(path))


def test_source_words():
    cfg = ds.Config(CASES, "gibat")
    assert cfg.source({"figure": "model.gain_err_db"}) == "model against the extracted channel"
    assert cfg.source({"figure": "model_drive.iip3_err_db"}) == "model against the extracted channel"
    assert cfg.source({"figure": "func.gain_err_db"}) == "extracted core"


def test_fmt():
    assert [ds.fmt(v) for v in (135.955, 93.6274, 10.2555, -9.44044, 0.0156, 0.00100477)] == \
        ["136.0", "93.63", "10.26", "-9.44", "0.016", "0.001"]
    with pytest.raises(ds.DatasheetError):
        ds.fmt(float("nan"))


# ------------------------------------------------------- states and the overlap

def law(g=1.0, step_db=10.77):
    a = 10 ** (-step_db / 20)
    return {(r, k): complex(g * (k / 15 if k else 1e-3) * (1 if r else a), 0.0)
            for r in (1, 0) for k in range(16)}


def test_overlap_known_answer():
    bottom, top, pairs = ds.overlap(law())
    assert bottom == pytest.approx(20 * math.log10(1 / 15), abs=1e-9)
    assert top == pytest.approx(-10.77, abs=1e-9)
    assert [s for s, *_ in pairs if s[0] == 1] == [(1, 4), (1, 3), (1, 2), (1, 1)]
    assert [s for s, *_ in pairs if s[0] == 0] == [(0, k) for k in range(15, 3, -1)]
    near = {s: (o, d) for s, _, o, _, d in pairs}
    # 7 x 0.2891 = 2.024: (0, 7) is nearest to (1, 2), 0.104 dB above it
    assert near[(1, 2)][0] == (0, 7)
    assert near[(1, 2)][1] == pytest.approx(20 * math.log10(2 / (7 * 10 ** (-10.77 / 20))), abs=1e-9)


def test_overlap_in_both_orders():
    h = law()
    assert ds.overlap(dict(reversed(list(h.items())))) == ds.overlap(h)


def test_state_table_steps():
    text = ds.state_table(law(), law()).splitlines()
    assert text[2] == "| 1 | (1, 15) | 0.00 | 0.60 | 0.00 | +0.00 | 0.00 | +0.00 |"
    assert text[-1].startswith("| 32 | (0, 0) |")


def test_truncated_ac_file_fails(tmp_path):
    b = load_make_run().make_run(str(tmp_path / "tree"))
    path = os.path.join(b, "gibat", "spec", "ac", "tt", "ac_r1_k7.txt")
    text = open(path).read()
    open(path, "w").write(text[: len(text) // 2])
    with pytest.raises(m.MeasureError):
        ds.read_states(os.path.dirname(path))


def test_missing_ac_state_fails(tmp_path):
    b = load_make_run().make_run(str(tmp_path / "tree"))
    os.remove(os.path.join(b, "gibat", "spec", "ac", "tt", "ac_r0_k3.txt"))
    with pytest.raises(ds.DatasheetError, match="ac_r0_k3"):
        ds.read_states(os.path.join(b, "gibat", "spec", "ac", "tt"))


# ------------------------------------------------------------------- the model

def model_log(tmp_path):
    b = load_make_run().make_run(str(tmp_path / "tree"))
    return os.path.join(b, "gibat", "spec", "model_p1db", "tt", "command.log")


def test_model_log_read(tmp_path):
    figs, params, table = ds.read_model(model_log(tmp_path))
    assert set(figs) == set(ds.MODEL_FIGS)
    assert params[1] == ("att_step", 10.77, "dB", "attenuator step, from block run att")
    assert params[2][:3] == ("q_tank", 8.0, "")
    assert len(table) == 32 and table[(1, 15)][1] == pytest.approx(table[(1, 15)][0] - 0.05, abs=1e-3)


@pytest.mark.parametrize("cut", ["# 0 3 ", "gain_err_db", "# rng k gain_tr_db"])
def test_model_log_missing_line_fails(tmp_path, cut):
    path = model_log(tmp_path)
    lines = open(path).read().splitlines(True)
    open(path, "w").write("".join(ln for ln in lines if not ln.startswith(cut)))
    with pytest.raises(ds.DatasheetError):
        ds.read_model(path)


@pytest.mark.parametrize("old, new", [("\n# 1 7 ", "\n# 1 7 x"), ("= 10.77 dB", "= ten dB"),
                                      ("\n# 0 2 ", "\n# 0 15 ")])
def test_model_log_garbled_line_fails(tmp_path, old, new):
    path = model_log(tmp_path)
    text = open(path).read()
    assert old in text
    open(path, "w").write(text.replace(old, new, 1))
    with pytest.raises(ds.DatasheetError):
        ds.read_model(path)


def test_model_parameter_missing_at_one_corner_fails(tmp_path, capsys, monkeypatch):
    tree = str(tmp_path / "tree")
    b = load_make_run().make_run(tree)
    path = os.path.join(b, "gibat", "spec", "model_p1db", "ss_hot", "command.log")
    lines = open(path).read().splitlines(True)
    open(path, "w").write("".join(ln for ln in lines if not ln.startswith("# param att_step")))
    monkeypatch.chdir(tree)
    assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 1
    assert "parameters differ" in capsys.readouterr().err


@pytest.mark.parametrize("keep", ["tt", "ss_hot"])
def test_model_p1db_at_tt_only(tmp_path, capsys, monkeypatch, keep):
    # the check runs bench model_p1db at tt alone: the model's table holds that corner;
    # without tt there is nothing to write from
    import shutil
    tree = str(tmp_path / "tree")
    b = load_make_run().make_run(tree)
    for c in ("tt", "ss_hot", "ff_cold"):                   # the case's corners
        if c != keep:
            shutil.rmtree(os.path.join(b, "gibat", "spec", "model_p1db", c))
    monkeypatch.chdir(tree)
    if keep == "tt":
        assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 0
        assert "Bench model_p1db runs at tt in this run" in open("doc/datasheet.md").read()
    else:
        assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 1
        assert "model_p1db/tt/command.log: no such file" in capsys.readouterr().err


# ------------------------------------------------------------------ whole runs

def test_whole_run(tmp_path, monkeypatch):
    tree = str(tmp_path / "tree")
    load_make_run().make_run(tree)
    monkeypatch.chdir(tree)
    assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 0
    text = open("doc/datasheet.md").read()
    commit = ds.git(tree, "rev-parse", "--short", "HEAD")
    assert f"from the CI sign-off run of commit {commit} " in text
    assert "`python3 -m gibat.datasheet --build build/signoff --out doc`" in text
    for png in ("states_tt.png", "band_corners.png", "phase_error_tt.png", "compression_tt.png",
                "startup.png", "gibat_vga_layout.png"):
        assert f"](plots/{png})" in text
        assert 0 < os.path.getsize(os.path.join("doc", "plots", png)) < 80_000
    assert "| (0, 7) | -7.21 | -7.25 | -0.050 |" in text         # the model's state table
    assert "| ss_hot | x | 1.8 | 27 | typical/typical | 107.1 | 61.7 | 9.6 | 11.2 |" in text  # switching
    assert "(commit abc1234, run of 2026-12-21)" in text
    assert "| bench stress, commit abc1234 | tt | extracted core | 5.12 | 9.76 |" in text
    assert "Least over the corners run: maxin_high 5.12 dBm (tt)" in text
    assert "| tt | maxin_high |" not in text
    assert "60 ns after a range change" not in text
    # the flat branch's loop, one row a corner (ss_hot: 73.6 - 2.4)
    assert "| corner | `pm_deg` | `gm_db` | `ugf_mhz` |" in text
    assert "| ss_hot | 71.20 | 13.90 | 28.70 |" in text


BAD_RECORDS = [("stress.md", lambda t: ""), ("stress.md", lambda t: t.replace("Generated by", "Made by")),
               ("stress.md", lambda t: t.replace("Least over", "Most over")),
               ("stress.md", lambda t: t.split("| run")[0]),
               ("switching.md", lambda t: ""), ("switching.md", lambda t: t.replace("Generated by", "Made by")),
               ("switching.md", lambda t: t.replace("on commit abc1234, ", "")),
               ("switching.md", lambda t: t.split("| corner")[0])]


@pytest.mark.parametrize("record, edit", BAD_RECORDS)
def test_bad_record_fails(tmp_path, capsys, monkeypatch, record, edit):
    tree = str(tmp_path / "tree")
    load_make_run().make_run(tree)
    path = os.path.join(tree, "doc", record)
    open(path, "w").write(edit(open(path).read()))
    monkeypatch.chdir(tree)
    assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 1
    assert record in capsys.readouterr().err
    assert not os.path.exists("doc/datasheet.md")


def test_missing_model_folder_fails_unless_said(tmp_path, capsys, monkeypatch):
    tree = str(tmp_path / "tree")
    load_make_run().make_run(tree, model=False)
    monkeypatch.chdir(tree)
    assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 1
    assert "model bench did not run" in capsys.readouterr().err
    assert not os.path.exists("doc/datasheet.md")
    assert ds.main(["--build", "build/signoff", "--out", "doc", "--no-model"]) == 0
    assert "| model agreement (dB) | <= 0.5 | not run |" in open("doc/datasheet.md").read()


def test_changed_input_fails(tmp_path, capsys, monkeypatch):
    tree = str(tmp_path / "tree")
    load_make_run().make_run(tree)
    with open(os.path.join(tree, "signoff", "gibat.toml"), "a") as handle:
        handle.write("# changed\n")
    monkeypatch.chdir(tree)
    assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 1
    assert "changed since the run" in capsys.readouterr().err


def test_missing_bench_output_fails(tmp_path, capsys, monkeypatch):
    tree = str(tmp_path / "tree")
    b = load_make_run().make_run(tree)
    shutil.rmtree(os.path.join(b, "gibat", "spec", "func", "ss_hot"))
    monkeypatch.chdir(tree)
    assert ds.main(["--build", "build/signoff", "--out", "doc"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_a_missed_sample_keeps_the_stretch_word(tmp_path):
    cfg = ds.Config(CASES, "gibat")
    path = values_file(tmp_path, edit=lambda ln: ln.replace("tt sample 2,1.16183", "tt sample 2,4.2"))
    assert rows(cfg, path)[1].split(" | ")[4:7] == [
        "4.20 (worst of 3; mean 2.09, sigma 1.83)", "extracted core", "missed; stretch missed"]


def trim_case(tmp_path, dg=0.0):
    path = tmp_path / "trim.log"
    path.write_text(load_make_run().trim_log(dg))
    return str(path)


def test_band_table_read(tmp_path):
    freqs, codes, picks = ds.read_band(trim_case(tmp_path))
    assert [round(f / 1e9, 2) for f in freqs] == [2.2, 2.3, 2.4, 2.5, 2.6]
    assert sorted(codes) == list(range(8))
    # code c peaks at 2.67 (1 - 0.027 c) GHz: 2.6 GHz takes code 1, 2.2 GHz code 7
    assert picks[2.6e9][0] == 1 and picks[2.2e9][0] == 7
    assert picks[2.2e9][1] == pytest.approx(codes[7][0], abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("# band_pick 2.60 1", "# band_pick 2.60 x"),       # garbled pick
    ("# band_code 3 ", "# band_code three "),           # garbled code line
    ("columns f_ghz", "columns"),                       # no frequencies
    ("# band_pick 2.40", "# bandpick 2.40"),            # a pick missing
    ("# band_code 5 ", "# bandcode 5 "),                # a code missing
])
def test_band_table_bad_lines_fail(tmp_path, old, new):
    path = trim_case(tmp_path)
    text = open(path).read()
    assert old in text
    open(path, "w").write(text.replace(old, new, 1))
    with pytest.raises(ds.DatasheetError):
        ds.read_band(path)


def test_band_pick_not_the_codes_gain_fails(tmp_path):
    path = trim_case(tmp_path)
    lines = open(path).read().splitlines()
    i = next(n for n, ln in enumerate(lines) if ln.startswith("# band_pick 2.30"))
    w = lines[i].split()
    w[4] = f"{float(w[4]) + 0.5:.3f}"
    lines[i] = " ".join(w)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_band(path)
