"""Figures of bench ac from its 32 state files."""
import os
import sys

sys.path.insert(0, os.getcwd())
from gibat import measure as m  # noqa: E402

F0 = 2.4e9
BAND = (2.2e9, 2.6e9)


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    h, hs, ha, s11 = {}, {}, {}, {}
    band = None
    for rng in (0, 1):
        for k in range(16):
            f, (vout, vin, vsrc, vap) = m.read_ac_vectors(
                os.path.join(run, f"ac_r{rng}_k{k}.txt"), 4)
            h[(rng, k)] = m.at_frequency(f, m.ratio(vout, vin), F0)
            hs[(rng, k)] = m.at_frequency(f, m.ratio(vout, vsrc), F0)
            ha[(rng, k)] = m.at_frequency(f, m.ratio(vap, vin), F0)
            s11[(rng, k)] = m.s11_db(m.at_frequency(f, vin, F0), m.at_frequency(f, vsrc, F0))
            if (rng, k) == m.MAX_STATE:
                band = m.band_min_db(f, m.ratio(vout, vin), *BAND)
    if band is None:
        raise m.MeasureError("the maximum-gain state was not read")
    law, where = m.law_err_db(h)
    att = m.phase_diff_deg(ha[(0, 15)], ha[(1, 15)])
    print("\n".join([
        m.fig("gain_max_db", m.gain_db(h[m.MAX_STATE])),
        m.fig("span_db", m.span_db(h)),
        m.fig("step_max_db", m.step_max_db(h)),
        m.fig("phase_rms_deg", m.phase_rms_deg(h)),
        m.fig("law_err_db", law),
        m.fig("phase_rms_src_deg", m.phase_rms_deg(hs)),
        m.fig("gain_band_min_db", band[0]),
        m.fig("att_phase_diff_deg", att),
        m.fig("s11_max_db", max(s11.values())),
    ]))
    print(f"# law worst at rng={where[0]} k={where[1]}")
    print(f"# band minimum at {band[1] / 1e9:.2f} GHz")
    print(f"# attenuator: bypass {m.gain_db(ha[(1, 15)]):.3f} dB, "
          f"step {m.gain_db(ha[(1, 15)]) - m.gain_db(ha[(0, 15)]):.3f} dB")
    print("# rng k gain_db phase_deg src_gain_db src_phase_deg")
    for rng in (1, 0):
        for k in range(15, -1, -1):
            v, w = h[(rng, k)], hs[(rng, k)]
            print(f"# {rng} {k:2d} {m.gain_db(v):8.3f} {m.phase_deg(v):9.3f} "
                  f"{m.gain_db(w):8.3f} {m.phase_deg(w):9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
