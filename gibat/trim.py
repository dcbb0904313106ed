"""Band select trim: the best code per frequency, and the table a datasheet reads."""
from __future__ import annotations

import math
from typing import Dict, List, Mapping, Sequence, Tuple

from . import measure as m
from .measure import MeasureError, State

CODES = tuple(range(8))
FREQS = (2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9)
# gains this close are a tie, which goes to the lower code (less capacitance
# switched in): the pick then does not depend on the order codes were read
TIE_DB = 1e-6


def read_sweep(path: str, freqs: Sequence[float] = FREQS) -> Dict[float, complex]:
    """v(outp,outn)/v(inp,inn) at each of freqs from one code's ac file (wrdata of
    the two vectors); a missing, short or garbled file fails."""
    f, h = m.read_ac_ratio(path)
    try:
        return {fq: m.at_frequency(f, h, fq) for fq in freqs}
    except MeasureError as exc:
        raise MeasureError(f"{path}: {exc}") from None


def best_codes(table: Mapping[int, Mapping[float, complex]],
               freqs: Sequence[float] = FREQS,
               codes: Sequence[int] = CODES) -> Dict[float, Tuple[int, float]]:
    """For each frequency, the code of most gain and that gain in dB. Every code must
    hold every frequency with a finite, non-zero gain."""
    if not freqs:
        raise MeasureError("no frequency to pick a code for")
    for c in codes:
        if c not in table:
            raise MeasureError(f"code {c} was not measured")
    picks = {}
    for fq in freqs:
        gains = {}
        for c in codes:
            if fq not in table[c]:
                raise MeasureError(f"code {c} has no point at {fq / 1e9:.3f} GHz")
            h = table[c][fq]
            if not math.isfinite(abs(h)) or abs(h) == 0:
                raise MeasureError(f"code {c} at {fq / 1e9:.3f} GHz: gain zero or not finite")
            gains[c] = m.gain_db(h)
        top = max(gains.values())
        code = min(c for c, g in gains.items() if g >= top - TIE_DB)
        picks[fq] = (code, gains[code])
    return picks


def least_gain(picks: Mapping[float, Tuple[int, float]]) -> Tuple[float, float]:
    """The least of the best gains (dB) and its frequency; an equal pair goes to the
    lower frequency."""
    if not picks:
        raise MeasureError("no picks")
    fq = min(sorted(picks), key=lambda x: picks[x][1])
    return picks[fq][1], fq


def phase_at_picks(picks: Mapping[float, Tuple[int, float]],
                   states: Mapping[Tuple[int, float], Mapping[State, complex]]
                   ) -> Dict[float, float]:
    """Phase RMS over the states within 20 dB of the maximum (measure.phase_rms_deg,
    as bench ac) at each frequency's chosen code; states[(code, f)] holds the 32
    states' ratios there."""
    out = {}
    for fq, (code, _) in picks.items():
        if (code, fq) not in states:
            raise MeasureError(f"no states at code {code}, {fq / 1e9:.3f} GHz")
        h = states[(code, fq)]
        if len(h) != 32:
            raise MeasureError(f"code {code}, {fq / 1e9:.3f} GHz: {len(h)} states, not 32")
        out[fq] = m.phase_rms_deg(h)
    return out


def table_lines(table: Mapping[int, Mapping[float, complex]],
                picks: Mapping[float, Tuple[int, float]],
                phase: Mapping[float, float],
                freqs: Sequence[float] = FREQS) -> List[str]:
    """Comment lines: the gain of state (1, 15) by code and frequency, then each
    frequency's pick with its gain and phase RMS."""
    lines = ["# band gain of state (1, 15), input pins to load, dB; columns f_ghz "
             + " ".join(f"{fq / 1e9:.2f}" for fq in freqs)]
    for c in sorted(table):
        lines.append(f"# band_code {c} " + " ".join(f"{m.gain_db(table[c][fq]):.3f}" for fq in freqs))
    lines.append("# band_pick f_ghz code gain_db phase_rms_deg")
    for fq in freqs:
        code, g = picks[fq]
        lines.append(f"# band_pick {fq / 1e9:.2f} {code} {g:.3f} {phase[fq]:.3f}")
    return lines
