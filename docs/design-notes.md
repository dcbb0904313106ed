# GIBAT design notes: failures met, with cause and fix

Each entry names the block, what failed, why, and what changed. Figures are from
the schematic at tt (1.8 V, 27 C) unless a corner is named; the deck that showed
each is named where it is a project bench, and "block deck" where it was a
designer's block test outside the project.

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

## gibat_att (from the block designer's runs, block decks)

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

## gibat_sf (from the block designer's runs, block decks)

7. **First follower size short of its gain** (W=120: -3.12 dB, -3.15 dB with the
   well load, against -3.1 dB). Cause: gain is gm / (gm + |Y_L|) with the mixer's
   admittance fixed. Fix: W=140 (28 fingers of 5 um), -3.02 dB; Cgg at op rises
   from 67 to 76 fF.
8. **Well capacitance first guessed at 0.1 fF/um^2**, a third of the kit's p-well
   to deep n-well junction (0.29 fF/um^2 at 0.8 V reverse). Fix: the well loads use
   the kit's junction figures, 55 fF a side on the source.

## Benches

9. **ngspice stopped with "timestep too small"** in the func and func_all
   transients, at a pin or tone edge (at 28 ns or 70 ns). Cause: with the largest
   step equal to the output grid (8 ps), a time point fell on a pulse edge that is a
   whole multiple of 8 ps, and the breakpoint could not be stepped past; 7 ps or
   8.1 ps ran clean. Fix: the transients keep the 8 ps output grid but limit the
   step to 7.77 ps, off every edge in the benches.
