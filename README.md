# GIBAT: 2.4 GHz receive-channel variable-gain block on SKY130

GIBAT is the variable-gain block of one receive channel of a 2.4 GHz phased-array
presence and motion radar chip, on SKY130 at transistor level. It spans more than
20 dB of gain in two overlapping ranges while its insertion phase stays still, since
a gain state that moves phase skews the array's beam; and its switched attenuator
stays linear ahead of the amplifier behind it.

One gain stage does the work: a pseudo-differential transconductor split into 15
equal units a side, whose constant currents are steered unit by unit between an LC
load and the supply. Its bias, its input impedance and its load are the same in every
state, so the phase holds while the gain moves. A one-bit bridged-T attenuator in
front gives the second range, with a lead MIM that holds its phase to the bypass
state's.

```
 inp ─┐ ┌──────────┐ ap ┌──────────────────┐ op ┌──────────┐ op ┌────────┐ outp
      ├─┤ gibat_att├────┤ gibat_vga        ├────┤ gibat_out├────┤gibat_sf├──── 200 ohm
 inn ─┘ │ bridged-T├────┤ 15 gm units a    ├────┤ LC load  ├────┤ source ├──── || 150 fF
        │ + 100 ohm│ an │ side, cascode    │ on │ 4 nH Q=8 │ on │follower│ outn (mixer)
        └────┬─────┘    │ steering, 4 bits │    └──────────┘    └───┬────┘
        rng  │ vatt     └──┬─────────┬─────┘                        │ vbsf
             │       g3..g0 pins     │ vbn, vlo                     │
             └───────────────────────┴──────┬───────────────────────┘
                                      ┌─────┴──────┐
                                      │ gibat_bias │ constant-gm core, replica loop,
                                      └────────────┘ flat follower branch, start-up
```

Pins of `gibat` (`spice/gibat.spice`): `inp inn` RF input, 100 ohm differential,
AC-coupled (DC at vatt, ~0.35 V); `outp outn` RF output to the mixer, DC ~vdd-0.8 V;
`rng` 1 = high range (attenuator bypassed), 0 = low range; `g3..g0` gain code k,
gain ~ k/15; `vdd vss` 1.62 to 1.98 V, -40 to 85 C.

## Results

Schematic (no block is drawn yet), all five blocks as transistors with estimated
wire loads. Every figure is from one run: the CI check (`.ci/run`, which calls
`signoff run signoff/gibat.toml`: five corners and 30 fixed-seed mismatch samples
at tt) on a clean clone of commit f4f4e75, 2026-12-20; the circuits and benches have
not changed since. Its tables are `build/signoff/gibat/spec/table.md` and
`values.csv`.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| maximum gain, high range (dB) | >= 6 | 10.26 | 7.47 (ss_hot) | schematic |
| span (dB) | >= 20 | 23.84 | 23.54 (ss_hot); 23.46 (mismatch) | schematic |
| largest step (dB) | <= 3 | 1.92 | 1.93 (ff_cold); 1.99 (mismatch) | schematic |
| RMS phase error (deg) | <= 4 (stretch 2) | 1.03 | 1.16 (ss_hot); 1.28 (mismatch) | schematic |
| input 1-dB compression (dBm) | >= -15 | -9.33 | -9.41 (ss_hot) | schematic |
| noise figure (dB) | <= 13 (stretch 9) | 10.42 | 11.70 (ss_hot) | schematic |
| supply current (mA) | <= 11 at tt | 9.59 | (tt only) | schematic |
| function, all 32 states (dB) | <= 0.5 at tt | 0.08 | (tt only) | schematic |
| function, 8 states (dB) | <= 0.5 | 0.07 | 0.10 (ff_cold) | schematic |
| stability, rest-window peak (mV) | <= 1 | 0.016 | 0.018 (ff_hot) | schematic |
| start-up (us) | <= 5 | 1.00 | 1.23 (ss_cold) | schematic |
| bias loop overshoot (%) | <= 10 | 0.55 | 19.4 (ss_cold): **not met, pending** | schematic |
| model agreement (dB) | <= 0.5 | not built: **pending** | | |
| gain law, codes 2..15 (dB), project row | <= 1 | 0.23 | 0.25 (ss_hot) | schematic |

The low range sits 10.1 dB below the high range at tt (attenuator); the gain states'
table and the datasheet are not built yet (see `signoff/pending`). Switching times
that the function rows allow: 6 ns after a code change (10 ns with the tone
restarting), 60 ns after a range change (docs/design-notes.md, item on the range
change).

## Tools the project needs

- `signoff`, the project's sign-off command (on this machine's PATH; `signoff help`).
  It runs the benches at every corner and holds each figure to the locked limits.
  Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF
  OPEN means that everything that failed is on the pending list, `signoff/pending`.
- ngspice 45 (one thread a run), the SKY130 kit under `PDK_ROOT` (sky130A), GNU
  make, Python 3 with numpy and pytest.

## Commands

- `make`: every bench at tt on the schematic; prints the results table.
- `make test`: the measurement tests (pytest), then `signoff run` on every
  configuration in `signoff/`. `.ci/run` installs what these use and calls it.
- `make corners`: every bench at every corner, while designing (the CI check does
  the same and more).

## CPU time (the CI check of 2026-12-20 on an 8-core machine, -j 8)

| bench | runs | CPU minutes |
|---|---|---|
| ac (32 states, 2.2 to 2.6 GHz) | 5 corners + 30 mismatch samples | about 8.5 |
| noise | 5 | about 0.3 |
| powerup | 5 | about 1 |
| p1db (coarse then fine, both ranges) | 5 | about 11 |
| func (8 states with rest windows) | 5 | about 10 |
| func_all (32 states) | 1 (tt) | about 1.5 |
| whole check | | 31 (290 s wall for `make test`) |

The whole check's CPU and wall time are measured (`time`, and the wall time that
`.ci/run` prints). Per-bench minutes are estimated from single-bench runs at tt scaled
by their runs, so they add up only roughly. The bench stages (the gain budget's
terms) runs with `make` only: no row reads it, so the check leaves it out.

## Layout of the repository

- `spice/`: one block a file (`gibat_att`, `gibat_vga`, `gibat_out`, `gibat_sf`,
  `gibat_bias`) and the top level `gibat.spice`, hand-written SPICE on kit devices.
- `benches/`: ngspice decks and the command benches (p1db, func) with their post
  scripts; `fixture.inc` is the source, load and pin drive every bench shares.
- `gibat/measure.py`: the measurement code the benches print through, and
  `gibat/ngspice.py`, which writes and runs the command benches' decks; `tests/` their
  tests, with their inputs in `tests/cases/` (written by `tests/cases/make_cases.py`).
- `signoff/`: `gibat.toml` (kind models), the locked `gibat.limits.toml` and the
  pending list.
- `docs/`: `design-notes.md` (failures met, cause and fix; gain budget),
  `review.md` (the design review's findings and what keeps each);
  `doc/design_review.rst` (cases from the plan's second review).

## References

- "Design of Wideband Millimeter-Wave Beamformers and Transceivers in Advanced CMOS
  SOI Technology" (doctoral dissertation, 2020), section 2.2.3, "Wideband VGA and
  Switched Attenuator": the current-steering VGA with switched attenuator technique.
- "Design of millimeter-wave transmitter in silicon-based technologies" (doctoral
  thesis, 2021): CMOS switch power handling.
