# GIBAT design notes: failures met, with cause and fix

Each entry names the block, what failed, why, and what changed. Figures are from
the schematic at tt (1.8 V, 27 C) unless a corner is named; the deck that showed
each is named where it is a project bench, and "block deck" where it was a
block's own test deck, run while the block was designed and not kept in the
project.

## gibat_vga

1. **Transconductance short of 20 mS a side.** A first unit of nfet W=4 L=0.15 at
   133 uA gave gm = 1.07 mS (gm/Id = 8), 16 mS a side with 15 units, against the
   plan's 20 mS (gain and noise). Cause: at 33 uA/um the device is past moderate
   inversion. Fix: W=8 (4 fingers of 2 um): 16.6 uA/um, gm = 1.44 mS, 21.6 mS a
   side, at the same current (unit stack sweep, block deck).

## gibat_out

2. **De-Q resistor left at a placeholder size.** W=1 L=1 res_high_po is 704 ohm,
   not the 470 ohm that brings the tank to ~240 ohm a side: the contact head alone
   is ~300 ohm at W = 1 um. Cause: res_high_po's head resistance (345.8 ohm um /
   W) dominates short resistors. Fix: W=2.85 L=2.86 (head ~115 ohm + body).
3. **Tank tuned against a stand-in load.** Tuned with 40 fF standing for the
   follower gate, the tank sat off 2.4 GHz once the real follower (76 fF seen at op,
   plus its 55 fF well load on the source, which the gate sees through Cgs) and
   the attenuator were joined. Fix: the tuning MIM is set on the whole channel
   (bench ac, 2.2 to 2.6 GHz at code 15), not on the block alone.

## gibat_att (block decks)

4. **Shared gate of the two bypass switches spoiled the input match** (bypass S11
   -9.6 dB, Zin 69 - j49 ohm). Cause: a gate shared by both halves is a
   differential virtual ground, so each 300 um channel's capacitance loaded inp and
   ap. Fix: a 10 kohm res_high_po feed to each switch gate, so the gate floats at
   RF and follows its channel: S11 -13.9 dB, and Vgs holds under large signal.
5. **A 10 dB design ratio gave a 9.55 dB step.** Cause: the step is relative to the
   bypass state, which itself loses 0.53 dB in the bypass switch. Fix: design
   ratio 10.5 dB (bridge 117 ohm, shunt 16 ohm + Ron/2 of the shunt switch).
6. **Lead MIM sized by hand over-compensated** (+0.6 deg at 128 fF). Cause: the
   off bypass nfet's overlap capacitance, through its floating gate, adds to the
   lead MIM. Fix: 7.2 x 7.2 um (~0.1 pF), set in simulation.

## gibat_sf (block decks)

7. **First follower size short of its gain** (W=120: -3.12 dB, -3.15 dB with the
   well load, against -3.1 dB). Cause: gain is gm / (gm + |Y_L|) with the mixer's
   admittance fixed. Fix: W=140 (28 fingers of 5 um), -3.02 dB; Cgg at op rises
   from 67 to 76 fF.
8. **Well capacitance first guessed at 0.1 fF/um^2**, a third of the kit's p-well
   to deep n-well junction (0.29 fF/um^2 at 0.8 V reverse). Fix: the well loads use
   the kit's junction figures, 55 fF a side on the source.

## gibat_bias (block decks)

9. **Constant-gm core at the unit's L = 0.15** moved -17/+16 % over 1.62 to
    1.98 V. Cause: DIBL in the core nfet whose drain follows vdd. Fix: core nfets at
    L = 1 (-4/+3 %); they keep the unit's 2 um fingers but are no longer a
    unit-length copy.
10. **The Vgs/R current came out flat with temperature** and compensated nothing.
    Cause: its nfet (W=1 L=2 at 7 uA) was in strong inversion, where Vgs rises with
    temperature. Fix: W=40 L=0.5 in weak inversion (-0.66 mV/K); the vbsf branch
    then holds 100 uA within 1 % from -40 to 85 C at tt.
11. **The Vgs/R loop oscillated at power-up.** Cause: three poles, two of them low;
    5 pF on the high-impedance node left 54 % overshoot and a 0.8 pF Miller
    capacitor alone still rang (right-half-plane zero). Fix: 0.8 pF Miller plus a
    23 kohm zero resistor: no overshoot.
12. **Replica pfet out of saturation**: with its gate-bias current cut to 5.6 uA the
    replica drain rose to 1.61 V and the unit current fell 8 %. Fix: 9 uA bias,
    drain at vdd - 0.28 V.
13. **pfet |Vth| near 1 V at L >= 0.25 um**: no two-Vgs stack fits at 1.62 V, and a
    PMOS follower cannot make 0.45 V (it sat at 0.77 V). So vatt and vlo are nfet
    followers with nfet sinks.

## Benches

14. **ngspice stopped with "timestep too small"** in the func and func_all
   transients, at a pin or tone edge (at 28 ns or 70 ns). Seen: with the largest
   step equal to the output grid (8 ps) and the edges at whole multiples of 8 ps, the
   run stopped at an edge; with 7 ps or 8.1 ps the same deck ran clean, so a time
   point landing on the breakpoint is the likely cause. Fix: the transients keep the
   8 ps output grid but limit the step to 7.77 ps.

## Gain budget on the schematic (bench stages, state (1, 15), 2.4 GHz)

From `signoff sim signoff/gibat.toml stages --corner tt,ss_hot` on the schematic
(`make` runs it at tt; the CI check leaves it out, as no row reads it):

| term | plan (tt) | tt | ss_hot |
|---|---|---|---|
| attenuator, bypassed | -0.7 | -0.54 | -0.71 |
| coupling MIM into the gm gates | -0.4 | -0.49 | -0.42 |
| gm x R_tank, with the x-node loss | +13.3 | +14.34 | +12.05 |
| follower into the mixer model | -3.1 | -3.05 | -3.46 |
| total (row gain_max) | 9.1 | 10.26 | 7.47 |

The core's term falls 2.3 dB at ss_hot: the units' current is set by the constant-gm
core and tracks its resistor, and the tank detunes with the high-capacitance corner.

## Open items met in this cut

15. **Range change moves the gm gates.** A range change dumps the attenuator
    switches' channel charge (about 0.5 pC net: 600 um of bypass nfet turning off,
    100 um of shunt turning on) into its common mode and so into vatt; the gm gates
    follow through the 3.2 pF coupling MIMs. With vatt's follower at 27 uA the
    gates fell 80 mV and the transient gain of the first low-range state was 3.5 dB
    low 10 ns after the change, recovering over about 150 ns (bench func_all at
    tt). Fix in this cut: vatt's follower at 110 uA with a 112 uA sink (4 x), and
    the gate feed cut from 20 to 10 kohm (tau 32 ns); the walk benches allow 60 ns
    of settling after a range change (6 to 10 ns after a code change), a switching
    time that the datasheet will state. Still open: a range change settling within
    10 ns would need a low-impedance vatt driver or charge-balanced switch drives.
16. **VGA core current at power-up.** At ss_cold the bias starts late in the supply
    ramp and vatt steps from 0 to 0.35 V in a few ns; through the coupling MIMs the
    gm gates rise with it and the core draws 2.7 x its settled current for about
    30 ns (bench powerup, `icore_peak_pct`). It does not come from a loop, and the
    row bias_overshoot reads the two loops' own currents (constant-gm core and
    replica stack). The replica loop itself overshoots 19.4 % at ss_cold: pending.

## Checks made once (block decks, tt)

- The on bypass switch (nfet_01v8, W=300 um, Ron 3.3 ohm) in .noise: positive,
  0.83 x 4kT/Ron in power (0.913 in voltage) at 10 MHz; not negative or nan as the
  kit's thick-oxide switch is known to be.
- The poly resistors make noise in .noise: the attenuator's output noise matched
  4kT Re(Zout) to 0.998 in both states at 2.4 GHz.
