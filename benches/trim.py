"""Bench trim: the band code of most gain at each frequency, and the phase RMS there."""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from gibat import measure as m  # noqa: E402
from gibat import ngspice  # noqa: E402
from gibat import trim  # noqa: E402

PINS = ("rng", "g3", "g2", "g1", "g0")
BAND = ("b2", "b1", "b0")
SPAN_MIN_DB = 0.1         # codes that differ less: the band pins did not reach the tank
# every state over the whole band: 'ac lin 2 2.5e9 2.6e9' gave one point, 2.5 GHz
SWEEP = f"ac lin {len(trim.FREQS)} {trim.FREQS[0]:g} {trim.FREQS[-1]:g}"


def pin_levels(state, code):
    rng, k = state
    lv = {"rng": rng, "g3": (k >> 3) & 1, "g2": (k >> 2) & 1, "g1": (k >> 1) & 1, "g0": k & 1}
    lv.update({"b2": (code >> 2) & 1, "b1": (code >> 1) & 1, "b0": code & 1})
    return lv


def head(title):
    """Source, enable and pins at (1, 15), code 4; control lines then alter the pins'
    DC sources (an op + ac a state, no reset)."""
    lines = [title] + ngspice.deck_head(ROOT, modes=False, klu=True) + [
        "Vs ep en dc 0 ac 1", "Ven pen 0 {vdd}"]
    lines += [f"V{p} p{p} 0 {{vdd*{v}}}" for p, v in pin_levels(m.MAX_STATE, 4).items()]
    return lines + [".control", "set num_threads=1"]


def alters(vdd, lv, prev=None):
    return [f"alter v{p} = {vdd * v:g}" for p, v in lv.items() if prev is None or prev[p] != v]


def search_deck(vdd):
    lines = head("GIBAT trim: state (1, 15) at each band code")
    for code in trim.CODES:
        lines += alters(vdd, {p: v for p, v in pin_levels(m.MAX_STATE, code).items() if p in BAND})
        lines += [SWEEP, f"wrdata search_c{code}.txt v(outp,outn) v(inp,inn)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def states():
    return [(r, k) for r in (1, 0) for k in range(15, -1, -1)]


def phase_deck(vdd, at):
    """The 32 states at each chosen code; at is {code: the frequencies it was chosen for}."""
    lines, prev = head("GIBAT trim: the 32 states at each chosen band code"), None
    for code in sorted(at):
        for s in states():
            lv = pin_levels(s, code)
            lines += alters(vdd, lv, prev)
            lines += [SWEEP, f"wrdata phase_c{code}_r{s[0]}_k{s[1]}.txt "
                      "v(outp,outn) v(inp,inn)", "destroy all"]
            prev = lv
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise m.MeasureError("not run by signoff: SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice.run("search.sp", search_deck(vdd))
    table = {c: trim.read_sweep(os.path.join(run, f"search_c{c}.txt")) for c in trim.CODES}
    for fq in trim.FREQS:
        g = [m.gain_db(table[c][fq]) for c in trim.CODES]
        if max(g) - min(g) < SPAN_MIN_DB:
            raise m.MeasureError(f"the codes' gains at {fq / 1e9:.2f} GHz differ by "
                                 f"{max(g) - min(g):.4f} dB: the band pins did not act")
    picks = trim.best_codes(table)
    at = {}
    for fq, (code, _) in picks.items():
        at.setdefault(code, []).append(fq)
    ngspice.run("phase.sp", phase_deck(vdd, at))
    h = {}
    for code, freqs in at.items():
        for s in states():
            path = os.path.join(run, f"phase_c{code}_r{s[0]}_k{s[1]}.txt")
            for fq, v in trim.read_sweep(path, freqs).items():
                h.setdefault((code, fq), {})[s] = v
        for fq in freqs:
            gap = m.gain_db(h[(code, fq)][m.MAX_STATE]) - picks[fq][1]
            if abs(gap) > 0.01:
                raise m.MeasureError(f"code {code}, {fq / 1e9:.2f} GHz: (1, 15) reads "
                                     f"{gap:+.3f} dB off the search")
    phase = trim.phase_at_picks(picks, h)
    g_min, f_min = trim.least_gain(picks)
    p_max, f_p = m.worst(phase)
    print(m.fig("band_gain_min_db", g_min))
    print(m.fig("band_phase_rms_deg", p_max))
    print(f"# least best-code gain at {f_min / 1e9:.2f} GHz (code {picks[f_min][0]}); "
          f"worst phase RMS at {f_p / 1e9:.2f} GHz (code {picks[f_p][0]})")
    print("\n".join(trim.table_lines(table, picks, phase)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
