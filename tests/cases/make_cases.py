"""Generates the .txt cases in this folder: python3 tests/cases/make_cases.py."""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
R, C = 1e3, 1e-12
RS = 1e3
FC = 1.0 / (2 * math.pi * R * C)
FREQS = [1e8, FC, 1e9]


def rc_rows(sign=1.0):
    rows = []
    for f in FREQS:
        h = 1.0 / complex(1.0, 2 * math.pi * f * R * C)
        vin = complex(0.5, 0.0)          # a source of 0.5 V at zero phase
        vout = sign * h * vin
        rows.append(f"{f:.12e} {vout.real:.12e} {vout.imag:.12e} "
                    f"{f:.12e} {vin.real:.12e} {vin.imag:.12e}")
    return rows


def rc_src_rows():
    rows = []
    vsrc = 0.5 * complex(math.cos(math.radians(30)), math.sin(math.radians(30)))
    for f in [FC / 2, FC, 1e9]:
        zc = 1.0 / complex(0.0, 2 * math.pi * f * C)
        vin = vsrc * (R + zc) / (RS + R + zc)
        vout = vin * zc / (R + zc)
        rows.append(" ".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for v in (vout, vin, vsrc)))
    return rows


# band select: one tank a code, peaks as the scratch sweep's (tt), loaded Q 4
TRIM_F0 = [2.671e9, 2.598e9, 2.531e9, 2.469e9, 2.406e9, 2.353e9, 2.302e9, 2.255e9]
TRIM_FREQS = [2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9]


def trim_rows(f0, freqs=TRIM_FREQS):
    rows = []
    for f in freqs:
        vin = complex(0.4, -0.1)
        vout = vin * 3.0 / complex(1.0, 4.0 * (f / f0 - f0 / f))
        rows.append(f"{f:.12e} {vout.real:.12e} {vout.imag:.12e} "
                    f"{f:.12e} {vin.real:.12e} {vin.imag:.12e}")
    return rows


def wake_rows(t_stop):
    """A wake-up record as wrdata writes it (time, value for each of idd, outp, outn):
    en rises at 20 ns; idd = 10 mA (1 - exp(-t/50 ns)), settling within 1 % at
    50 ln(100) = 230.26 ns after the edge; outputs at 1.0 V."""
    rows, t = [], 0.0
    while t <= t_stop * (1 + 1e-9):
        x = max(0.0, t - 20e-9)
        idd = 1e-2 * (1.0 - math.exp(-x / 50e-9))
        rows.append(" ".join(f"{t:.12e} {v:.12e}" for v in (idd, 1.0, 1.0)))
        t += 2e-9
    return rows


def write(name, lines, end="\n"):
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("\n".join(lines) + end)


LOGS = {
    "ngspice_ok_log.txt": [
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 12943",
        "Note: Simulation executed from .control section"],
    "ngspice_aborted_log.txt": [
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        'doAnalyses: TRAN:  Timestep too small; time = 7e-08, timestep = 1e-23: '
        'trouble with node "v.xdut.xbias.vlo#branch"',
        "tran simulation(s) aborted",
        "No. of Data Rows : 8798",
        "Note: Simulation executed from .control section"],
    "ngspice_noanalysis_log.txt": [
        "Circuit: gibat p1db staircase",
        'Note: No ".ac", ".dc", ".tran" or ".op" analysis in the deck'],
}


def main():
    good = rc_rows()
    write("rc_ac.txt", good)                     # RC 1 kohm, 1 pF; 100 MHz, fc, 1 GHz
    write("rc_ac_swapped.txt", rc_rows(-1.0))    # output pins swapped
    write("rc_src_ac.txt", rc_src_rows())        # from a 0.5 V, 30 deg EMF through 1 kohm
    cut = good[:-1] + [good[-1][: len(good[-1]) // 2]]
    write("rc_ac_truncated.txt", cut, end="")
    garbled = list(good)
    f = garbled[1].split()
    f[1] = "nan"
    garbled[1] = " ".join(f)
    garbled[2] = " ".join(garbled[2].split()[:5])
    write("rc_ac_garbled.txt", garbled)
    write("wake_record.txt", wake_rows(800e-9))   # 401 rows to 800 ns
    write("wake_record_short.txt", wake_rows(300e-9))
    for name, lines in LOGS.items():
        write(name, lines)
    os.makedirs(os.path.join(HERE, "trim"), exist_ok=True)
    for code, f0 in enumerate(TRIM_F0):
        write(f"trim/c{code}.txt", trim_rows(f0))
    write("trim/short.txt", trim_rows(TRIM_F0[4], TRIM_FREQS[:-1]))   # 2.6 GHz missing


if __name__ == "__main__":
    main()
