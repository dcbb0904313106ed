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
        │ + 100 ohm│ an │ side, cascode    │ on │ 4 nH Q=8,├────┤follower│ outn (mixer)
        └────┬─────┘    │ steering, 4 bits │    │ band bank│    └───┬────┘
        rng  │ vatt     └──┬─────────┬─────┘    └──┬───────┘        │ vbsf, en
             │       g3..g0 pins     │ vbn, vlo    │ b2..b0 pins,   │
             │                       │             │ vpl            │
             └───────────────────────┴──────┬──────┴────────────────┘
                                      ┌─────┴──────┐
                                 en ──┤ gibat_bias │ constant-gm core, replica loop,
                                      └────────────┘ flat follower branch, start-up
```

Pins of `gibat` (`spice/gibat.spice`), and the ports of its blocks:

| pin or port | what |
|---|---|
| `inp inn` | RF input, 100 ohm differential, AC-coupled (DC at vatt through the termination) |
| `outp outn` | RF output to the mixer (200 ohm in parallel with 150 fF differential), DC ~vdd - 0.8 V |
| `rng` | 1 = high range (attenuator bypassed), 0 = low range |
| `g3..g0` | gain code k = 0..15, gain ~ k/15; a state is (rng, k), maximum gain (1, 15) |
| `b2..b0` | band code 0..7 on the tank; a set bit adds capacitance (7 tunes lowest); code 4 (1, 0, 0) centres 2.4 GHz at tt and is the code every locked row is judged at |
| `en` | enable, active high; low stops every bias current (power-down) |
| `vdd vss` | 1.62 to 1.98 V; -40 to 85 C |

| block | ports | what they carry |
|---|---|---|
| `gibat_att` | `inp inn ap an rng vatt vdd vss` | pins in; `ap an` out to the core; `vatt` sets every signal node's DC |
| `gibat_vga` | `ap an op on g3 g2 g1 g0 vbn vlo rd vdd vss` | `op on` steering outputs into the tank (DC at vdd); `vbn` gm gate bias; `vlo` the steering drivers' low rail; `rd` the drain of the bias block's replica half, drawn in the array |
| `gibat_out` | `op on b2 b1 b0 vpl vdd vss` | tank nodes; inductor centre tap at vdd; the band code's switched MIM pairs, their plates biased from `vpl` when off |
| `gibat_sf` | `op on outp outn vbsf en vdd vss` | gates on the tank, sources to the mixer; `vbsf` sets the sinks |
| `gibat_bias` | `vbn vbsf vatt vlo vpl rd en vdd vss` | at tt: vbn 0.81 V, vbsf 0.90 V, vatt 0.35 V, vlo 0.45 V, vpl 0.92 V; no DC load on any; with `en` low every current stops and each node goes to its off rail; `rd` held at 1.36 V, where the replica's 136 uA comes in; 0.39 mA besides |

The VGA core is drawn (`layout/gibat_vga.tcl`, Magic, from the kit's device
generators): 35 half units at 4 um pitch, the bias block's replica half in the
centre and two dummy halves at each end. Bits 3, 2 and 1 are common-centroid on each
side (each bit's p and n units symmetric about the replica); bit 0 has one unit a
side, so its two halves sit either side of the replica and are centred only as a
pair. The gate tracks cross over once, beside the replica, so that each bit's p
halves see gp as its n halves see gn. The gm sources are strapped into a vss
bus on metals 1 to 3 under the array, a vdd bus on metals 2 and 3 above it takes the
off units' dumped current, op and on run on metal 3 between two vdd lines (equal
neighbours), vss and vdd are labelled at both ends and the centre, and tap rings
surround the array and the drivers; the two 40 um coupling MIMs and the gate-bias
resistors sit below; 11684 um^2. `signoff/gibat_vga.toml` extracts the core with
resistance; the channel's configuration, `signoff/gibat.toml`, with capacitance only,
since resistance made its ac bench seven times slower (`make rc` runs the channel's
ac and noise with it; doc/design-notes.md, entries 49 to 54, 68, 70 and 72 to 76).

![gibat_vga layout](doc/plots/gibat_vga_layout.png)

There is no logic: the pins drive CMOS inverters inside gibat_att, gibat_vga,
gibat_out, gibat_bias and gibat_sf, which are transistors in the netlist. So there is no logic bench, no OpenROAD flow
and no logic fault.

## Modes

**Band select.** Three binary bits of switched MIM pairs sit across the tank
(`gibat_out`): each bit is a MIM from op, an nfet switch and a MIM to on, so the
switch sees the differential swing halved, and its plates are fed through 100 kohm
from vss when on and from vpl when off (about 0.9 V, a node of its own in
gibat_bias), which keeps an off switch's junctions reversed and its gate-drain
voltage under the kit's rating at full tank swing. A set
bit adds capacitance; code 0 tunes highest and code 7 lowest, 2.0 to 2.7 % a code,
and code 4 (b2 b1 b0 = 1 0 0) centres the tank on 2.4 GHz at tt. Every locked row is
judged at code 4. The MIM's high corner and the slow devices tune the tank about 6 %
low, the fast corners 6 % high, so a user picks the code for the frequency in use
and the part's corner from a calibration: bench `trim` makes it at each corner
(the code of most gain of (1, 15) at 2.2, 2.3, 2.4, 2.5 and 2.6 GHz), and
`make records` makes it on the model at every corner and crossing
(doc/records.md). The switches (10, 20 and 40 um) give each bit a Q of about 32;
the bank costs 0.26 dB of gain at code 4 (design note 86).

**Power-down.** With en low every bias current stops: the constant-gm core and its
start-up, the replica loop, the flat branch, the vatt and vlo followers, and with
vbn and vbsf at vss the gm units and the followers' sinks. Every bias node is pulled
to its off rail (pg, vb, pc and the clamp's hold node to vdd; ng, vbn, vbsf, vatt,
vlo, vpl and the branches' inner nodes to vss), the outputs sit at vdd
through two small pfets and the input pins' DC at vss. On en's rising edge the start-up kicks the
core, the flat branch and the followers follow, and the clamp releases vbn once the
flat branch runs, as at power-up. The wake-up's length is set by the gm gates'
10 kohm feeds and 3.2 pF coupling MIMs inside the drawn core. An input coupling
capacitor C recharges the pins' DC through 100 ohm at every wake-up: bench wake
couples through 5 pF a side (an on-chip coupling from an LNA), and a larger external
C adds about 5 x 100 ohm x C (0.5 us for 1 nF; design note 92).

| mode figure | limit | tt | worst corner |
|---|---|---|---|
| model agreement at band code 3 (dB), project row | <= 0.5 | 0.0724 | 0.101 (ss_hot) |
| least gain over 2.2 to 2.6 GHz at the best band code (dB), project row | >= 6 (stretch 7) | 9.24 | 7.79 (ss_hot) |
| RMS phase error at each chosen band code (deg), project row | <= 4 | 1.26 | 1.65 (ss_hot) |
| stability at the band codes, rest-window peak (mV), project row | <= 1 | 0.00809 | 0.00893 (ff_hot) |
| supply current, enable low (uA), project row | <= 1 at tt | 0.0182 | (tt only) |
| supply current, enable low, every corner (uA), project row | <= 10 | 0.0182 | 1.21 (ff_hot) |
| wake-up (us), project row | <= 2 | 0.38 | 0.55 (ss_cold) |
| bias loop overshoot on wake-up (%), project row | <= 10 | 1.27 | 4.33 (ff_cold) |
| power-down entry (us), project row | <= 1 | 0.06 | 0.07 (ss_cold) |
| band codes for 2.2 / 2.3 / 2.4 / 2.5 / 2.6 GHz (bench trim) | | 7 5 3 2 0 | ss: 5 3 1 0 0; ff: 7 7 6 4 3 (ff_cold), 7 7 6 4 2 (ff_hot) |

All from the CI check of commit 3efcc35 (extracted core, capacitance only; the other
blocks as schematics). The power-down current is read over the last 200 ns of the
microsecond after en falls, as the charge of the simulator's whole steps (18.2 nA at
tt, 1.21 uA at ff_hot); the wake-up runs from en's edge with the supply up, under a
-25 dBm tone; the entry's output glitch is printed in the datasheet.

## Model

`model/gibat.va` (Verilog-A, compiled by OpenVAF; `make model` writes
build/gibat.osdi) is the channel as its blocks load each other: the attenuator as a
differential two-port per range, the core as its own two-port at each of the 16
codes (weighed by the pins' levels), the tank as G || C || (L in series with its
loss R), the follower as a Thevenin source into the load, and a compressor on the
forward transfer of the attenuator's high range, the gm units (from code 15) and the
follower. Each compressor carries its block's small-signal cubic k3 (f = x - k3 x^3 +
...), from a two-tone of the block alone at the level it has in the channel's
two-tone, and Rapp's knee fitted at the block's 1-dB and 3-dB points; its cubic
either runs into the knee or levels off at a loss h before it, whichever follows the
block's own staircase better under its 1-dB point:

    f(x) = x / (1 + 2 p k3 x^2 + (x/vs)^(2p))^(1/(2p))                      (h = 0)
    f(x) = x (1 - k3 x^2 / (1 + k3 x^2 / h)) / (1 + (x/vs)^(2p))^(1/(2p))   (h > 0)

A block whose sweep never compresses by 1 dB (the attenuator's low range, whose gain
only rises) has no compressor, a block whose two-tone products lie under -90 dBc (the
attenuator) no cubic, and the bench's log says so. Every admittance is g + j w c
fitted over 2.2 to 2.6 GHz. The pins are read as levels; the model is
continuous-time only. The band code's bits each add a series R and C across the
tank (fitted from the tank's block runs at codes 0, 1, 2 and 4, and checked at codes
3 and 7); en gates the core's and the follower's forward admittance and moves the
outputs to vdd when low (the wake-up's transient is not modelled). `gibat/modelfit.py` turns the block runs into the model card
(`gibat/bandfit.py` and `gibat/compress.py` its fits, `gibat/twotone.py` the
two-tone's lines and intercept).

Three benches in `benches/model.py` take every parameter from block runs at the
corner they run at, with the core extracted, and run the model and the transistor
channel through the same fixture. Bench `model` (`model.py ac`, small signal) runs
the 32 states at 2.2, 2.4 and 2.6 GHz: the locked row `model` is the worst gain gap
at 2.4 GHz, the project row `model_band` the worst at 2.2 and 2.6 GHz, both at
band code 4, and the project row `model_code` the worst over eight states at band
code 3 (every bit the opposite of code 4's). Bench
`model_p1db` (`model.py p1db`) adds the blocks' staircases and two-tones, then the
input 1-dB point of states (1, 15), (1, 8), (1, 1) and (0, 15) on both channels, one
tone staircase a state (row `model_ip1db`). Bench `model_drive` (`model.py drive`)
makes the same block runs (the core at codes 1 and 15 only) and gives row
`model_iip3`, the IIP3 of (1, 15) from tones at 2.400 and 2.410 GHz of -25 dBm each,
by DFT of the settled output over one beat period, and row `model_gain_maxin`, the
gain of (0, 1), (0, 15) and (1, 1) at each range's largest operating input:
+0.90 dBm in the high range and +9.05 dBm in the low, the least of bench stress's
corners (`doc/stress.md`; one constant in `benches/model.py`). The small-signal bench stands apart so that
planted fault 1 reruns only it; the check runs benches model_p1db and model_drive at
tt, and `make records` at every corner. Each log says what each parameter is and
which block run gave it. `make records` then writes the long records on the model
(compression of every state, 2.2 to 2.6 GHz sweeps, the range overlap, the two-tone
and the largest-input gains) into `doc/records.md`, failures included, with the
transistors' figures from the same benches beside the model's where both exist.

## Results

The datasheet, `doc/datasheet.md` (generated by `gibat/datasheet.py` from the CI run
below, with its plots in `doc/plots/`), holds every row with its mismatch figure,
the full 32-state table, the overlap of the two ranges, the band edges at every
corner, compression, the input ratings, start-up, the switching times and the
model's parameters. Three records come from make targets outside the check, each
naming its run: `doc/records.md` (`make records`: the model's rows in compression
at every corner, and the long records on the model), `doc/stress.md` (`make
stress`: each range's largest operating input and absolute maximum input against
the kit's device ratings) and `doc/switching.md` (`make switching`: range and code
changes timed from long holds).

Every channel row runs on the extracted core (Magic, capacitance only) with the
other four blocks as schematics; the rows of `signoff/gibat_vga.toml` run on the core
extracted with resistance in the channel's circuit; the model rows compare the model
with the channel. Every figure in this table is from one run: the CI check (`.ci/run`
on a clean clone of commit 3efcc35 beside the shared lock, 2026-12-21, exit 0, 440 s
for `make test` and 7 min 35 s in all on an otherwise idle 8-core machine): five
corners and 30 fixed-seed mismatch samples at tt, the mode pins at band code 4 and
enabled except in benches trim and wake. Its tables are `build/signoff/gibat/spec/table.md` and `values.csv`.
signoff's row lines read "on the schematic" in a configuration of kind models even
where a cell is extracted; its notes list the blocks that were simulated from the
schematic, and gibat_vga is not among them.

| row | limit | tt | worst corner |
|---|---|---|---|
| maximum gain, high range (dB) | >= 6 | 10.05 | 7.25 (ss_hot) |
| span (dB) | >= 20 | 24.54 | 24.20 (ss_hot); 23.98 (mismatch) |
| largest step (dB) | <= 3 | 1.57 | 1.92 (ss_hot); 2.01 (mismatch) |
| RMS phase error, from the pins (deg) | <= 4 (stretch 2) | 0.95 | 1.19 (ff_hot); 1.11 (mismatch) |
| RMS phase error, from the source EMF (deg), project row | <= 4 | 1.00 | 1.33 (ff_hot); 1.10 (mismatch) |
| input 1-dB compression (dBm) | >= -15 | -9.51 | -9.51 (tt) |
| noise figure (dB) | <= 13 (stretch 9) | 10.57 | 11.90 (ss_hot) |
| supply current (mA) | <= 11 at tt | 9.83 | (tt only) |
| function, all 32 states (dB) | <= 0.5 at tt | 0.0293 | (tt only) |
| function, 8 states (dB) | <= 0.5 | 0.0242 | 0.16 (ss_hot) |
| stability, rest-window peak (mV) | <= 1 | 0.00335 | 0.00566 (ff_cold) |
| start-up (us) | <= 5 | 1.13 | 1.38 (ss_cold) |
| bias loop overshoot (%) | <= 10 | 0.00394 | 3.09 (ss_cold) |
| gain law, codes 2..15 (dB), project row | <= 1 | 0.22 | 0.22 (tt) |
| vbn loop phase margin (deg), project row | >= 60 | 93.33 | 92.61 (ff_hot) |
| flat branch loop phase margin (deg), project row | >= 45 | 77.29 | 68.74 (ff_cold) |
| flat branch loop gain margin (dB), project row | >= 6 | 12.95 | 10.66 (ss_cold) |
| model agreement, 32 states at 2.4 GHz (dB) | <= 0.5 | 0.00389 | 0.0129 (ff_hot) |
| model agreement at 2.2 and 2.6 GHz (dB), project row | <= 0.5 | 0.0681 | 0.0985 (ss_hot) |
| model agreement at band code 3 (dB), project row | <= 0.5 | 0.0724 | 0.101 (ss_hot) |
| model IP1dB gap (dB), project row, tt | <= 1 at tt | 0.91 | (tt only) |
| model IIP3 gap, (1, 15) (dB), project row, tt | <= 1 at tt | 0.81 | (tt only) |
| model gain gap at the largest operating input (dB), project row, tt | <= 1 at tt | 0.24 | (tt only) |
| least gain over 2.2 to 2.6 GHz at the best band code (dB), project row | >= 6 (stretch 7) | 9.24 | 7.79 (ss_hot) |
| RMS phase error at each chosen band code (deg), project row | <= 4 | 1.26 | 1.65 (ss_hot) |
| stability at the band codes, rest-window peak (mV), project row | <= 1 | 0.00809 | 0.00893 (ff_hot) |
| supply current, enable low (uA), project row | <= 1 at tt | 0.0182 | (tt only) |
| supply current, enable low, every corner (uA), project row | <= 10 | 0.0182 | 1.21 (ff_hot) |
| wake-up (us), project row | <= 2 | 0.38 | 0.55 (ss_cold) |
| bias loop overshoot on wake-up (%), project row | <= 10 | 1.27 | 4.33 (ff_cold) |
| power-down entry (us), project row | <= 1 | 0.06 | 0.07 (ss_cold) |
| core phase RMS, codes 2..15 (deg), `gibat_vga.toml` | <= 4 | 1.40 | 1.73 (ff_hot) |
| unit current against the replica (%), `gibat_vga.toml`, project row | <= 3 | 1.42 | 2.09 (ff_hot) |
| maximum gain, high range (dB), `gibat_vga.toml`, project row | >= 6 | 9.57 | 6.81 (ss_hot) |
| noise figure (dB), `gibat_vga.toml`, project row | <= 13 | 11.60 | 12.74 (ss_hot) |

Both configurations end **SIGNOFF PASS**: every row of the check met at every corner
it runs at, the three planted circuit faults caught, DRC zero and LVS match on the
core, the planted layout fault caught. The CI check took 7 min 35 s here (spec 331 s
and faults 104 s in the channel's configuration), on a machine whose ngspice runs
took about a quarter of the CPU time of the check of commit 8b3db70, which took
27 min 23 s on an idle 8-core machine (bench wake: 510 CPU s over the five corners
here, 2236 s there; the longest bench run here, model_p1db at tt, 148 s); the
benches are the same but for bench flat_loop, about 5 CPU s a corner. So the check's
time follows the machine, and the 25-minute aim stays in
`signoff/pending` on the slower figure: the modes' benches (trim, wake, func's band
rests) added about 40 CPU minutes, and the cuts that keep every figure
(doc/design-notes.md, entries 100 and 105) took back part: KLU on the op and ac decks
brought the check from 31 min 52 s (commit 3406ab0) to 27 min 23 s. The
stretch noise figure (9 dB) is missed at every corner; the stretch phase row and the
band's 7 dB goal are met. Rows model_ip1db, model_iip3 and model_gain_maxin are
judged at tt in the check; `make records` runs them at every corner, and its run on
commit d81961f (doc/records.md; not rerun since RZ's change, design note 107, which
moved the model's fitted parameters in the fourth digit in the check) reads model_ip1db 0.95 dB at worst
(ss_hot) and model_gain_maxin 0.85 dB (ff_cold), within their 1 dB, and model_iip3
1.20 dB at ff_cold, over it: the model leaves out the gm units' products under their
outputs' swing (entry 106). `signoff/pending` holds that miss and the check's time
over its 25-minute aim.

The rows of `signoff/gibat_vga.toml` run on the core extracted with resistance, and
those figures are conservative: Magic's resistance extraction adds each finger's
source and drain diffusion and contacts, about 100 ohm a 2 um finger, to the kit's
nfet_01v8 model, which already holds that path (rsh * nrs, 34 ohm a side). So gain
there is lower and noise higher than on silicon: with the duplicate removed, a review
of the core of commit 3b668d3 read gain_max 8.14 dB (not 7.58) and NF 12.48 dB (not
12.70) at ss_hot, and the capacitance-only channel lay within 0.06 dB of that
corrected figure (doc/design-notes.md, entry 73). The bias block's replica half is
drawn in the core's array, between bit 0's halves and inside the dummies, so that it
extracts as the units do (entry 72): unit current within 3 % at the five corners and
at 0.90 to 2.20 % at the 21 crossings (`make crossed` on commit 84e3196, entry 75).

Outside the check (each record names its run; all on the extracted core,
capacitance only):

| record | figure | tt | worst |
|---|---|---|---|
| doc/stress.md (`make stress`, commit 1828278) | largest operating input, high range (dBm) | +2.66 | +0.90 (ss_cold) |
| | largest operating input, low range (dBm) | +9.77 | +9.05 (ss_hot) |
| | absolute maximum input, high range (dBm) | +2.66 | +2.66 (tt) |
| | absolute maximum input, low range (dBm) | +12.58 | +12.58 (tt) |
| doc/switching.md (`make switching`, commit d81961f) | range 0 to 1 at code 15 (ns) | 19.6 | 44.2 (sf_cold_lo_rchi) |
| | range 1 to 0 at code 15 (ns) | 25.0 | 48.8 (sf_cold_lo_rchi) |
| | code 7 to 8 (ns) | 4.6 | 11.7 (ss_cold) |
| | code 0 to 15 (ns) | 4.6 | 14.6 (ss_cold) |

In the high range the band select's switches set both input figures: an off
switch's drain to source (the tank's differential swing across it) at tt, the on
switch's junction under the tank's common-mode swing at ss_cold (design note 102;
before the band select the steering devices' 1.95 V set +2.32 dBm there); in the low
range the bypass switches' junctions at the pins go 0.3 V forward first. A switching time runs from the pins'
edge until the gain stays within 0.1 dB of its ac value under a -25 dBm tone; a dummy
switch on vatt takes back the range switches' channel charge (entry 55).

Unlocked figures of the CI run (the band edges at the nominal code, the attenuator's
low range against bypass, S11, the low range's compression, the followers' current)
are in the datasheet, each with its corner. The CPU each bench took is in
doc/design-notes.md, entries 84, 104 and 105.

## Tools the project needs

- `signoff`, the project's sign-off command (on this machine's PATH; `signoff help`).
  It runs the benches at every corner and holds each figure to the locked limits.
  Its last line is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF
  OPEN means that everything that failed is on the pending list, `signoff/pending`.
- ngspice 45 (one thread a run), Magic and netgen (layout, extraction, LVS through
  signoff), OpenVAF (the model), KLayout's Python module (the layout picture), the
  SKY130 kit under `PDK_ROOT` (sky130A), GNU make, git, Python 3 with numpy, pytest
  and matplotlib (`.ci/run` puts them in a virtual environment, build/venv).

## Commands

- `make`: draws the core, then every bench at tt; prints the results table.
- `make test`: builds the model, runs the tests (pytest), then `signoff run` on
  every configuration in `signoff/` (the channel, `gibat.toml`; the drawn core,
  `gibat_vga.toml`), then writes the datasheet from that run into build/datasheet.
  `.ci/run` installs what these use and calls it.
- `make layout`: build/gds/gibat_vga.gds from layout/gibat_vga.tcl.
- `make model`: build/gibat.osdi from model/gibat.va.
- `make datasheet`: doc/datasheet.md and its plots from the last `make test` run.
- `make records`: benches model_p1db and model_drive at every corner and bench model
  at the crossed corners, then the long records on the model into doc/records.md,
  the band code table at every corner and crossing among them (about 100 CPU
  minutes).
- `make switching`: bench switching (the long holds: range and code changes under a
  tone) at the five corners and sf_cold_lo_rchi, then doc/switching.md from that run
  (about 5 CPU minutes a corner).
- `make rc`: the channel's benches ac and noise at every corner with the core
  extracted with resistance (build/signoff/gibat.rc).
- `make corners`: every bench at every corner, while designing.
- `make stress`: bench stress at tt, ss_cold and ss_hot (its worst corners), then
  doc/stress.md from that run (about 6 CPU minutes a corner).
- `make crossed`: the shortest benches at the crossed corners (signoff/crossed/).
- `python3 doc/plots/layout_png.py`: the layout picture, after `make layout`.

## Layout of the repository

- `spice/`: one block a file (`gibat_att`, `gibat_vga`, `gibat_out`, `gibat_sf`,
  `gibat_bias`) and the top level `gibat.spice`, hand-written SPICE on kit devices.
- `layout/gibat_vga.tcl`: the drawn core; `doc/plots/`: its picture and generator.
- `benches/`: ngspice decks and the command benches (p1db, func, bias_loop, flat_loop,
  stress, trim, wake, and model.py for benches model, model_p1db and model_drive) with their
  post scripts; `fixture.inc` is the source, load and pin drive every bench shares,
  `modes.inc` the mode pins as the locked rows take them (enabled, band code 4);
  `core.sp` is the drawn core's bench.
- `model/gibat.va`: the Verilog-A model.
- `gibat/measure.py`: the measurement code the benches print through;
  `gibat/ngspice.py`, which writes and runs the command benches' decks;
  `gibat/loop.py`, a bias loop's cut, its two injections' loop gain and its margins;
  `gibat/bandfit.py` and `gibat/compress.py`, the model's fits over the band and of
  its compressors; `gibat/modelfit.py`, which turns the block runs into the model
  card; `gibat/twotone.py`, a two-tone's lines, intercept and a block's cubic;
  `gibat/stress.py`, bench stress's device voltages against the kit's ratings;
  `gibat/trim.py`, bench trim's code search; `gibat/wake.py`, bench wake's readings;
  `gibat/datasheet.py`, `gibat/records.py`, `gibat/stressdoc.py` and
  `gibat/switching.py`, the generators of doc/datasheet.md, doc/records.md,
  doc/stress.md and doc/switching.md. `tests/` holds their tests, with their inputs in
  `tests/cases/` (written by the scripts there, or typed in).
- `signoff/`: `gibat.toml` (kind models, the channel), `gibat_vga.toml` (kind
  analog, the drawn core), their locked limits, the pending list, and `crossed/`
  (the crossed corners, outside CI).
- `tests/faults/`: the planted faults, patches applied to copies by signoff.
- `doc/`: `datasheet.md`, `records.md` and `stress.md` (generated), `design-notes.md`
  (failures met, cause and fix; gain budget; crossed corners; how the model bench
  and the stress bench work, with the ratings' sources) and `design_review.rst` (every review finding, its fix and what keeps it);
  `doc/plots/` the datasheet's plots and the layout picture.

## References

- "Design of Wideband Millimeter-Wave Beamformers and Transceivers in Advanced CMOS
  SOI Technology" (doctoral dissertation, 2020), section 2.2.3, "Wideband VGA and
  Switched Attenuator": the current-steering VGA with switched attenuator technique.
- "Design of millimeter-wave transmitter in silicon-based technologies" (doctoral
  thesis, 2021): CMOS switch power handling.
