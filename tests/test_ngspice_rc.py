"""The ac reader on ngspice's own output: a known RC low-pass simulated here."""
import math
import os
import shutil
import subprocess

import pytest

from gibat import measure as m

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "rc_lowpass.sp")
R, C = 1e3, 1.5915494309e-12


def test_rc_simulated_by_ngspice(tmp_path):
    # a missing simulator fails this test, never skips it
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    proc = subprocess.run(["ngspice", "-b", DECK], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    f, h = m.read_ac_ratio(str(tmp_path / "rc_ngspice.txt"))
    assert len(f) == 10
    # at fc: -3.0103 dB, -45 deg (a factor of 2 in R or C reads -1 or -7 dB)
    hc = m.at_frequency(f, h, 1e8)
    assert m.gain_db(hc) == pytest.approx(-3.0103, abs=0.01)
    assert m.phase_deg(hc) == pytest.approx(-45.0, abs=0.05)
    # at 1 GHz, ten times fc
    x = 2 * math.pi * 1e9 * R * C
    h1 = m.at_frequency(f, h, 1e9)
    assert m.gain_db(h1) == pytest.approx(-10 * math.log10(1 + x * x), abs=0.01)
    assert m.phase_deg(h1) == pytest.approx(-math.degrees(math.atan(x)), abs=0.05)
