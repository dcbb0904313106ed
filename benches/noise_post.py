"""Post script of bench noise."""
import os
import sys

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

F0 = 2.4e9


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    table = m.read_table(os.path.join(run, "noise.txt"), 4, min_rows=5)
    f, vin = table[:, 0], table[:, 1]
    vin0 = m.at_frequency(f, vin, F0).real
    print(m.fig("nf_db", m.nf_db(vin0)))
    for fi, vi, vo in zip(f, vin, table[:, 3]):
        print(f"# f={fi:.4g} Hz  inoise={vi:.4g} V/rtHz  onoise={vo:.4g} V/rtHz  "
              f"NF={m.nf_db(vi):.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
