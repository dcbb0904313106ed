# GIBAT design notes: failures met, with cause and fix

Each entry names the block, what failed, why, and what changed. Entries 1 to 16
are from the schematic at tt (1.8 V, 27 C) unless a corner is named; from 17 on,
the channel runs on the extracted core (capacitance only) and the other four
blocks as schematics, unless an entry says otherwise. The deck that showed each
is named where it is a project bench, and "block deck" where it was a block's own
test deck, run while the block was designed and not kept in the project.

## gibat_vga

1. **Transconductance short of 20 mS a side.** A first unit of nfet W=4 L=0.15 at
   133 uA gave gm = 1.07 mS (gm/Id = 8), 16 mS a side with 15 units, against the
   plan's 20 mS (gain and noise). Cause: at 33 uA/um the device is past moderate
   inversion. Fix: W=8 (4 fingers of 2 um): 16.6 uA/um, gm = 1.44 mS, 21.6 mS a
   side, at the same current (unit stack sweep, block deck).

17. **Port labels not seen by LVS** ("port ap has no label on a drawn shape of the
    top cell"). Cause: the metal 4 under the label belonged to the MIM's own cell.
    Fix: an m4 pad in the top cell under each label.
18. **Input coupled to one output.** Magic's side coupling across 4.5 um of metal 2
    gave gn to op 1.5 fF while gp to on was 0.01 fF. Fix: the vdd track nearest the
    devices as a shield, op and on 0.8 um from their neighbours: gn to op 0.04 fF,
    op 44.6 to 35.9 fF; code 2 from 3.5 to 3.1 deg at tt (bench core).
19. **Off units fed the tank.** The generator's full metal-1 stripes coupled each
    unit's x node to op by 0.66 fF per steering device, so switched-off units still
    passed signal; the error goes as (15 - k)/k and lands on code 2. Fix: metal on a
    third of each stripe: 0.31 fF; code 2 from 3.09 to 2.42 deg, RMS 1.18 to 1.10 deg
    at tt (bench core).
20. **MIMs over 30 um clipped.** The kit's MIM generator check clips W and L at
    30 um; the 40 um coupling MIMs are drawn unclipped with `magic::gencell_makecell`,
    and pass DRC and LVS.
21. **Per-code phase budget missed (+/-1 deg of code 15 for codes 2 to 15).** Code 2
    sits 2.42 deg from code 15 at tt extracted, 1.70 deg on the schematic core,
    rising about 0.13 deg for each unit switched off: an on steering device loads
    op differently from an off one. Not fixed; the locked row core_phase_rms (RMS,
    4 deg) holds with 0.9 to 1.5 deg, and the channel's phase rows with 1.2 to 1.6
    deg, at every locked and crossed corner.
49. **The core's vss rail dropped up to 50 mV** (review V1). All 30 gm halves
    returned their current through one 0.5 um metal-1 rail labelled at one end, and
    the core's sign-off extracted capacitance only, so nothing saw it. Extracted with
    resistance (bench core, code 15, commit c2b5b60), the gm fingers' sources sat
    9.0 to 33.9 mV above the vss port at tt and 13.7 to 50.2 mV at ff_hot; the core
    drew 2.94 mA at tt against 4.1 mA extracted without resistance (0.72), and the
    rail would carry 6.5 mA at ff_hot, 4.6 times metal 1's limit. Fix: a vss bus on
    metals 1 to 3 under the array with each half's three source stripes strapped
    in; a vdd bus on metals 2 and 3 over the steering row for the dumped current;
    op and on on metal 3 alone, sized for half the gm current, between the vdd bus
    and a second vdd line 1.2 um either side (mirror-equal neighbours; 1.6 um
    between op and on); vss and vdd labelled at both ends and the centre (Magic's
    resistance extraction makes the first label drawn, the centre, the port); a tap
    ring round the array and one round the drivers, so two tap lines stand between
    them; signoff/gibat_vga.toml extracts with resistance (signoff/gibat.toml keeps
    capacitance only). 11296 um^2 (9505 before). DRC zero (Magic and the kit's
    KLayout deck) and LVS match (`signoff run signoff/gibat_vga.toml --only
    drc,lvs,pex`, a run of 2026-12-20 while designing).

    The buses against the kit's current-density limit: `DCCURRENTDENSITY AVERAGE`
    in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`,
    "Iavg_max at Tj = 90oC": 2.8 mA/um on met1 and met2, 6.8 mA/um on met3, and per
    cut 0.36 mA (mcon), 0.29 mA (via), 0.48 mA (via2). The kit gives no 85 C figure;
    90 C is the harder one. Currents are the plan's 6.5 mA at ff_hot (6.1 mA with
    resistance, bench core).

    | net | metal, width | limit | worst current, ff_hot |
    |---|---|---|---|
    | vss bus | m1 2.8 um, m2 4 um, m3 4 um (m3 open 1.6 um at the four gate feeds) | 46 mA (19 mA at the m3 openings) | 6.5 mA, 3.3 mA each side of the centre port |
    | gm source straps | m1 0.23 um, three a half | 0.64 mA each | 0.11 mA (middle stripe) |
    | vdd bus | m2 2 um, m3 2 um | 19 mA | 6.5 mA at code 0 |
    | op, on | m3 0.6 um each | 4.1 mA | 3.3 mA each at code 15 |
    | a half's output strap | 2 via1 cuts, 1 via2 cut | 0.58, 0.48 mA | 0.22 mA |
    | a half's dump strap | 5 via1 cuts | 1.45 mA | 0.22 mA |
    | before: vss rail | m1 0.5 um | 1.4 mA | 6.5 mA |
    | before: op, on | m2 0.4 um | 1.1 mA | 3.3 mA |

    Bench core on the core extracted with resistance: before (commit c2b5b60, its
    configuration switched to "rc", a copy under build/) and after (this change,
    commit 605fdcf, run of 2026-12-20). Source rise: the gm fingers' source
    terminals against the vss port at code 15, and the metal under them (where the
    straps meet the bus), from an op run of the same extracted netlist in the
    bench's circuit (a scratch deck, not kept). Core current: the vss strap's
    current in that run. The phase RMS moves by under 0.1 deg; the gain rises 1.4
    to 1.8 dB with the current restored.

    | corner | phase RMS before (deg) | after | gain before (dB) | after | source rise before (mV) | after (mV) | core current before / after (mA) |
    |---|---|---|---|---|---|---|---|
    | tt | 1.52 | 1.52 | 11.05 | 12.64 | 9.0 to 33.9 | 2.81 to 3.67 (metal 0.24 to 0.77) | 2.94 / 3.87 |
    | ss_cold | 1.14 | 1.09 | 8.68 | 10.13 | not read | not read | not read |
    | ss_hot | 1.15 | 1.11 | 9.27 | 10.63 | not read | not read | not read |
    | ff_cold | 1.56 | 1.60 | 11.21 | 13.02 | not read | not read | not read |
    | ff_hot | 1.69 | 1.76 | 11.43 | 13.23 | 13.7 to 50.2 | 4.45 to 5.79 (metal 0.38 to 1.21) | 4.39 / 6.11 |

    The vdd bus at code 0, where it carries the whole dumped current: 0.4 to 1.3 mV
    below the vdd port at tt, 0.6 to 2.1 mV at ff_hot (metal at the dump straps).
    Without resistance the core draws 4.06 mA at tt and 6.49 mA at ff_hot. The
    channel (signoff/gibat.toml, capacitance only) on the redrawn core (commit
    605fdcf), bench ac: gain_max 10.27 dB at tt, 7.78 dB at ss_hot (10.26 and 7.80
    in the CI run of c01dc39), band minimum 8.01 and 4.91 dB (7.96 and 4.96); phase
    RMS 1.05 and 1.25 deg. Bench core took
    4.0 CPU minutes at tt on the redrawn core (7985 extracted resistors; 15104 with
    the tap contacts drawn continuous, so they went into patches every 4 um), 2.5
    on the old one (6235).
50. **The bus stayed on metal 1 alone.** Drawn first with one via area along each
    bus, the strap feet rose 0.09 to 1.93 mV at tt: the resistance extraction lumps
    one contact area at one point, so m2 and m3 joined m1 in one place. Fix: vias
    in 0.8 um patches every 2 um: 0.24 to 0.77 mV.
51. **Metal-1 spacing next to the 4 um bus** (met1.3a, Magic's full rules: 10
    errors, most at the dummies' gate straps, 0.175 um from the source straps where both
    enter the bus). Metal 1 over 3 um wide needs 0.28 um to what it meets. Fix: m1
    of the bus 2.8 um; m2 and m3 stay 4 um.
52. **op and on on metals 2 and 3 carried 57 to 62 fF each** against 35.9 fF before
    (0.6 um tracks 0.8 or 1.6 um apart), which would detune the tank. Fix: metal 3
    alone, 1.6 um between op and on, 1.2 um to the vdd lines: 40.7 fF each, equal to
    0.02 fF, op to on 6.0 fF (8.1 before), 12.6 fF to vdd each (8.2 and 1.9 before);
    the differential load a side (ground plus twice op to on) 46.7 fF against 44.0.
53. **Gate tracks 0.4 um apart** (review V6, 13.7 fF between gp and gn). Moved to
    1.2 um apart over the gm row at no cost in area: 8.0 fF. The rest is where the
    gate feeds cross each other and the strap metal; no shield between them, which
    would add to each gate's load.
54. **Source rise goal (under 2 mV) met on the metal, missed at the gm terminals.**
    After entry 49 the metal under the sources rises 0.77 mV at tt and 1.21 mV at
    ff_hot, but the fingers' source terminals sit 2.81 to 3.67 mV (tt) and 4.45 to
    5.79 mV (ff_hot) above the vss port. The difference, about 80 ohm a finger, is the
    diffusion between each finger's gate edge and its contact column as Magic's
    resistance extraction models it (175 and 66 ohm in parallel from one terminal,
    for one), the same in every finger; no bus can remove it. With it and the bus,
    the core draws 0.95 (tt) and 0.94 (ff_hot) of its current extracted without
    resistance.
    Not fixed: it would need another drawing of the gm device.

70. **The channel on the resistive core** (`make rc` on commit 506851a, 2026-12-20:
    benches ac and noise at the five corners, the core extracted with resistance,
    the other blocks as schematics; 94 CPU minutes, against about 5 with the
    capacitance-only core, which is why signoff/gibat.toml keeps "c"). Every row
    that these benches give holds. Against the capacitance-only core of the CI run
    of commit 506851a (the same circuit), gain_max is 0.62 to 0.79 dB lower and NF
    0.92 to 1.28 dB higher: the resistive extraction carries the gm fingers'
    diffusion and gate resistance (entries 54 and 68), and on the capacitance-only
    core the units also run 2.4 to 3.0 % above the replica. So the CI's channel
    figures are that much optimistic; the margins that matter are those of this
    table: gain_max 1.58 dB and NF 0.30 dB at ss_hot. The cause of the NF rise was
    not split between the gates' and the sources' resistance.

    | corner | gain_max dB (>= 6) | span dB | step dB | phase RMS deg | from source deg | nf dB (<= 13) | band min dB |
    |---|---|---|---|---|---|---|---|
    | tt | 9.76 | 24.60 | 1.57 | 1.25 | 1.27 | 11.59 | 7.53 |
    | ss_cold | 7.79 | 24.54 | 1.57 | 1.05 | 0.92 | 11.04 | 5.06 |
    | ss_hot | 7.58 | 24.22 | 1.93 | 1.43 | 0.90 | 12.70 | 4.71 |
    | ff_cold | 10.29 | 25.11 | 1.72 | 1.29 | 1.36 | 10.46 | 7.63 |
    | ff_hot | 9.88 | 24.52 | 1.57 | 1.43 | 1.56 | 11.97 | 7.17 |

72. **The replica half drawn in the array** (review W3: the bias block's schematic
    replica, nrs = 0.23, was fitted to the resistive extraction's diffusion chain,
    entry 73; on the signed-off extraction row unit_current read 3.17 % at ss, 1.98 V,
    85 C, res and cap low, a crossing in neither list; bench core on commit 3b668d3,
    a run of 2026-12-21 while designing). Fix: the replica is a half unit drawn in the
    array's centre (layout/gibat_vga.tcl, `half ... R`; spice/gibat_vga.spice,
    gibat_vga_rep): its gm device is the units' (W = 8, nf = 4, the kit's default nrs),
    its signal steering device has its gate at vdd and its drain on a new port rd, and
    its dump device is off (gate on its source, drain on the vdd bus as in a unit), so
    the two extract alike and share the array's gradient. The array is now 35 halves
    at 4 um: the replica at x = 68 um, bit 0's p half at -4 um and n half at +4 um from
    it (+/-2 um before), the other bits mirrored about it as before, two dummy halves
    at each end; everything centred on the old centre moved to the replica's (MIMs at
    +/-28 um, gate-bias resistors at +/-5 um, the vss and vdd centre labels). vbn
    reaches the replica's gm gate on metal 3 from the bias resistors' bar, through a
    fifth opening in the bus's metal 3 on the centre line; rd leaves straight up
    across the drive tracks (0.06 fF to each) to a metal-2 stub above the top tap
    line, which moved up 0.4 um. gibat_bias loses XMRS and XMRG and takes rd as a
    port; spice/gibat.spice joins it (with an estimated 20 fF wire load). 11684 um^2
    (11296 before). DRC zero (Magic's full rules and the kit's KLayout deck), LVS
    match (`signoff run signoff/gibat_vga.toml`, commit 841daed, 2026-12-21: SIGNOFF
    PASS with the planted layout fault caught). Failure met on the way: rd first ran
    on a metal-2 track beside sb0 out to the east end and coupled 5.6 fF to it; a
    bit-0 code edge (1.35 V) would have put 7.6 fC into the loop. As drawn: 0.47 fF.

73. **The resistive extraction counts each device's source and drain resistance
    twice** (review W2). The kit's nfet_01v8 (models_fet.spice in the kit's combined
    library) holds the diffusion in the model: rsh = 89.1 nf/w + 443.5 ohm/sq with nrs
    = nrd = 0.14/w squares by default, 34 ohm a side for a w = 2 um finger. Magic's
    resistance extraction (`extresist`, as signoff runs it) adds its own chain from
    each gate edge to the contacts, about 100 ohm a 2 um finger (entry 54 read 80 ohm
    on the sources). So every figure on the core extracted with resistance
    (signoff/gibat_vga.toml, `make rc`, entry 70) is conservative: with the chain
    removed the review found gain_max at ss_hot 8.14 dB against 7.58, and NF 12.48 dB
    against 12.70 (the core of commit 3b668d3). Not rerun on the redrawn core. The
    extraction is left as it is; a drawn device is compared only with another drawn
    one (the replica, entry 72), never with a schematic device fitted to the chain.
    The binding gain and noise rows are now also held on the resistive core, in
    signoff/gibat_vga.toml (rows gain_max_rc and nf_rc, benches core and core_noise;
    the channel on the extracted core with the other blocks as schematics; NF from
    .noise on the default solver with the source halves at 290 K, 1.2 CPU minutes a
    corner each):

    | corner | gain_max_rc dB (>= 6) | nf_rc dB (<= 13) | gain_max dB, entry 70 | nf dB, entry 70 |
    |---|---|---|---|---|
    | tt | 9.89 | 11.57 | 9.76 | 11.59 |
    | ss_cold | 7.91 | 11.01 | 7.79 | 11.04 |
    | ss_hot | 7.69 | 12.66 | 7.58 | 12.70 |
    | ff_cold | 10.46 | 10.44 | 10.29 | 10.46 |
    | ff_hot | 10.05 | 11.94 | 9.88 | 11.97 |

    (`signoff run signoff/gibat_vga.toml`, commit 841daed, 2026-12-21.) The gain
    rises 0.11 to 0.17 dB: the units no longer run under a replica that carried the
    chain (entry 75). At the 21 crossings gain_max_rc reads 7.76 dB at least
    (sf_cold_lo_rchi; bench core, commit 9b324a4, same layout); nf_rc was not run at
    the crossings.

74. **The gate tracks coupled unequally to the x nodes** (review W6: a p half's x
    node 0.39 fF to gp and 0.17 fF to gn, an n half's 0.47 fF to gn and 0.09 fF to
    gp; over 15 halves a side 5.89 against 7.06 fF on the own gate). Cause: the upper
    track couples more to every x node, whichever gate it carries; the x metal (the
    drain stripes' bar to the steering sources) lies above both tracks. Tried first,
    not kept: both tracks 0.1 to 0.3 um lower, and the drain stripes' metal run as far
    below the device as above; the upper track's excess stayed 0.055 to 0.08 fF a half.
    Fix: the tracks cross over once, beside the replica (gn down on metal 2, gp over
    it on metal 3): west of it gp runs low, east of it high. Each bit's p halves then
    see gp as near and as far as its n halves see gn, and both gate feeds (MIM and
    bias resistor) meet their tracks on the low side. From the extracted core
    (`signoff extract`, capacitance between nets summed over the resistive pieces):

    | coupling (fF) | before (3b668d3) | after |
    |---|---|---|
    | x node to own gate, sum of the 15 p halves | 5.89 | 6.44 |
    | x node to own gate, sum of the 15 n halves | 7.06 | 6.43 |
    | x node to the other gate, p halves | 2.51 | 1.97 |
    | x node to the other gate, n halves | 1.35 | 1.96 |
    | gp, gn to everything | 225.6, 224.6 | 225.9, 226.0 |
    | gp to gn | 8.01 | 8.04 |
    | op, on to everything | 40.73, 40.75 | 41.23, 41.26 |
    | an x node to everything (mean) | 3.58 | 3.58 |

    A half alone still sees 0.39 and 0.47 fF on its own gate, one west and one east;
    the balance is per bit and per side. Core phase RMS 1.51 deg at tt (1.52 before),
    1.77 at ff_hot (1.76).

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

22. **Common-mode gain from vdd of +10.9 dB** at 2.4 GHz (review H5). Cause: the
    tuning MIMs returned to vss, so vdd saw a series LC (centre tap, half inductor,
    MIM) resonant in the band. Fix: the tuning capacitance differential, two
    anti-parallel MIMs between op and on (equal plates a side); common mode has no
    tank. vdd to the output's common mode: +0.14 to +0.49 dB over the five corners
    (a scratch ac deck with 1 V ac on vdd; not kept).
23. **Tank tuned low on the extracted core.** The core's extracted capacitance on
    op and on pulled the tank about 2 % low: gain_max 6.30 dB at ss_hot with the
    22 um single-ended MIMs. Fixed first at 21.2 um single-ended, then replaced by
    entry 22.
24. **Band edge at the slow corners** (review H3: 4.44 dB at 2.6 GHz, ss_hot). Two
    attempts. (a) Single-ended MIM 22 to 21.5 and 21 um on the schematic: ss_hot
    2.6 GHz 4.43 to 5.39 / 6.38 dB, but ff_cold gain_max 11.24 to 10.90 / 10.49 dB; not
    adopted. (b) With entry 22, the differential MIM's size set for the least gain
    over all locked and crossed corners: W = 10.0 um centred the tank at 2.52 GHz
    (tt) and gave 8.53 dB worst locked but 6.75 dB at ss_cold_rhcl (ss, 1.62 V,
    -40 C, res high, cap low, where the tank sits above 2.6 GHz); W = 10.4 um
    (2.44 GHz at tt) gives 7.80 dB worst locked and 7.46 dB worst crossed. Band
    minimum (2.2 to 2.6 GHz) worst at a locked corner: 4.96 dB (ss_hot, 2.6 GHz),
    from 4.66 dB with the 21.2 um single-ended MIMs. A wider band needs a lower
    loaded Q, which costs the peak gain that the slow corners need.

## gibat_att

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

25. **Insertion phase from the source moved with the range** (review H1): 4.83 deg
    RMS at tt, 5.40 at ss_hot referred to the source EMF. Cause: the VGA's input
    capacitance loads the pins through the on bypass switch only. Fix: a MIM from
    each pin to its own shunt node (XCQP, XCQN, 15.2 um, ~0.47 pF): in the low range
    it loads the pin through the shunt switch's virtual ground; in bypass the shunt
    node sits at the pin's potential and the capacitor carries almost nothing. No
    switch added.
26. **The compensation capacitor also leads.** At 12 um (~0.29 pF) the
    source-referred range step was +2.15 deg and the attenuator's own low-range
    phase rose 0.94 deg: its current crosses Ron/2 of the shunt switch into ap.
    Fix: smaller lead MIMs and a larger compensation MIM, set together.
27. **Low-range phase out of its 1.5 deg budget at ss_hot** (1.58 deg). Cause: the
    bypass Ron rises at ss_hot; the spread over corners is about 2.1 deg. Fix: the
    spread centred on zero.
28. **Span under mismatch 20.79 dB** (limit 20; bench ac, tt, 30 samples, sample 21).
    Cause: with the range step at 9.7 dB, (0,4) lay only 0.8 dB past the 20 dB
    line and the next states, (1,1) and (0,3), about 2.5 dB beyond it: the
    20 log(4/3) step, which a 6 % bit mismatch stretched to 3.01 dB. Fix: design
    ratio 11.2 dB (bridge 131 ohm, shunt 14 ohm + Ron/2), range step 10.4 to 11.2 dB
    over the corners, so that (0,5) falls past the line and the k = 4 to 3 step lies
    beyond it in both ranges; lead MIM 6.0 um. Span under mismatch 24.36 dB worst,
    largest step 1.92 dB.
29. **Low-range phase at a crossing.** ff_cold_rhcl (ff, 1.98 V, -40 C, res high,
    cap low): the attenuator's low range leads bypass by 2.02 deg, beyond its
    1.5 deg budget (no row; the channel's phase rows hold there with 1.42 and
    1.39 deg). Not fixed.

55. **A range change took up to 132 ns to settle, not the 50 ns stated** (review V4;
    entry 38 had 50 ns, from tt and to 0.2 dB). With long holds (bench
    func, runs of 2026-12-20 while designing: one change from the DC point of the first
    state, -25 dBm tone, time until the gain from the pins stays within 0.1 dB of
    the new state's ac gain), (0, 15) to (1, 15) took 80.8 ns at tt and 131.7 ns at
    ss_cold, still 0.28 dB low at 60 ns. Cause: the range switches' channel charge.
    Turning 600 um of bypass nfet on and 100 um of shunt off pours about 0.5 pC
    (entry 15) into the attenuator's nodes, which all return to vatt: vatt rose 52
    mV in 5 ns at tt and came back in 20 ns; the gm gates follow vatt through the
    3.2 pF coupling MIMs and recover with the gate feed's 32 ns, and the gates'
    charge, returned through the 10 kohm feeds, moved vbn by up to 5 mV at ss_cold,
    which the replica loop brought back over about 150 ns. A range change down pours
    the same charge out (vatt -70 mV). Fix: a dummy nfet on vatt (source and drain
    both on it, W = 600 - 100 = 500 um) driven in the shunt's phase through its own
    10 kohm feed, which takes the charge back whatever the corner, since it is the
    same device at the same gate-source voltage. Its feed sets how well the two
    charges meet in time: a switch's channel forms only in the upper half of its
    gate swing, so on a change up the dummy gives up its charge before the bypass
    switches take theirs, and on a change down the other way round. At tt (scratch
    holds of 80 to 100 ns): 5 kohm gave 35.0 / 20.4 ns up / down, 10 kohm 20.0 /
    25.0 ns, 20 kohm 26.7 / 30.4 ns; at ss_cold 10 kohm gave 41.3 / 44.6 ns and 7.5
    kohm 45.0 / 42.1 ns. Kept: 10 kohm, the bypass gates' own feed.
    What is left is the doublet of the two charges' timing: vatt dips 20 to 40 mV,
    then overshoots 10 to 16 mV, and the gain is 0.3 to 1.2 dB high 10 to 15 ns
    after the change. Not tried: a lower-impedance vatt (cutting the disturbance
    tenfold needs about ten times the follower's 110 uA, 1 mA more against 9.7 mA
    drawn and 11 mA allowed) and a shorter gate feed in the core.

    | corner | (0,15) to (1,15), before (ns) | after | (1,15) to (0,15), before | after | code 7 to 8, before | after | code 0 to 15, before | after |
    |---|---|---|---|---|---|---|---|---|
    | tt | 80.8 | 20.0 | 58.3 | 25.0 | 4.2 | 4.2 | 4.2 | 4.2 |
    | ss_cold | 131.7 | 41.3 | 65.0 | 44.6 | 11.7 | 11.3 | 13.8 | 13.8 |
    | ss_hot | 115.0 | 20.4 | 35.4 | 28.3 | 5.8 | 5.8 | 6.3 | 6.3 |
    | ff_cold | 72.5 | 17.5 | 64.2 | 21.3 | 5.0 | 4.6 | 5.4 | 5.0 |
    | ff_hot | 50.4 | 16.7 | 50.8 | 20.8 | 2.9 | 2.9 | 4.2 | 4.2 |

    Before: the channel as of commit c2b5b60 (tt and ss_cold from scratch holds
    of 200 ns through the same measurement; ss_hot, ff_cold and ff_hot from bench
    func's hold code run alone by a scratch script, 160 ns holds); after: bench
    func at the five corners on commit 517d1ab (holds of 80 and 30 ns). The
    code changes are unchanged by the dummy: they settle in 4 to 14 ns, not the
    6 ns once stated (tt only). Rows after the change (benches ac, noise, p1db,
    powerup and func at tt and ss_cold, commit 517d1ab), against the CI run of
    c01dc39 (the same netlist less the dummy): gain_max 10.26 / 7.82 dB, span
    24.57 / 24.52 dB, step 1.57 / 1.57 dB, phase_rms 1.04 / 0.85 deg,
    phase_rms_src 1.10 / 0.83 deg, IP1dB -9.44 / -7.79 dBm, NF 10.59 / 10.39 dB,
    idd 9.73 mA, start-up 1.04 / 1.35 us, all as before to two decimals; bias
    overshoot 0.39 % at ss_cold (0.41 %). Bench func's rows fell, since the
    low-range states have now settled within their 60 ns wait: gain_err_db 0.021
    / 0.051 dB (0.088 / 0.11), quiet_mv 0.0035 / 0.0031 mV (0.016 / 0.012); at
    ss_hot, ff_cold and ff_hot 0.056, 0.040 and 0.039 dB; func_all at tt 0.032 dB
    (0.094). Bench model at tt: 0.006 dB (0.008). The long holds cost
    bench func about 5 CPU minutes a corner more (8.7 to 10.0 minutes a corner
    against 4.7 to 4.9), over the 3 minutes aimed at: 232 simulated ns at about
    1.3 CPU s a ns.

## gibat_sf (block decks)

7. **First follower size short of its gain** (W=120: -3.12 dB, -3.15 dB with the
   well load, against -3.1 dB). Cause: gain is gm / (gm + |Y_L|) with the mixer's
   admittance fixed. Fix: W=140 (28 fingers of 5 um), -3.02 dB; Cgg at op rises
   from 67 to 76 fF.
8. **Well capacitance first guessed at 0.1 fF/um^2**, a third of the kit's p-well
   to deep n-well junction (0.29 fF/um^2 at 0.8 V reverse). Fix: the well loads use
   the kit's junction figures, 55 fF a side on the source.

## gibat_bias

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

30. **Replica loop overshoot at power-up** (row bias_overshoot: 19.4 % at ss_cold,
    30.7 % at sf, 1.62 V, -40 C, res/cap high). Not damping: the loop had 89 to
    94 deg of phase margin (bench bias_loop). Cause: sequencing. At the cold corners
    the vbsf branch starts last, near the end of the supply ramp, and its start
    kicks vatt from 0.12 to 0.54 V in about 10 ns; the gm gates follow through the
    3.2 pF coupling MIMs and the charge returns through the 10 kohm feeds into vbn,
    whose resistance is 1/gm of the replica, so it shows one for one in the replica
    current (with the coupling MIMs grounded in a scratch copy: 0.00 %). Fix: XNCL
    holds vbn at vss until the flat branch conducts (hold rises with vdd through
    0.2 pF, XNHD on vx releases it); settled clamp current at most 13 pA.
    Overshoot 0.73 % worst locked, 1.24 % worst crossed (bench powerup).
31. **First hold attempt moved the constant-gm core by 6.8 %** at ss_cold: holding
    pc at vdd cut PCG off, PBG fell into deep triode and rd's release coupled into
    pg. Fix: clamp vbn instead; PBG keeps its current.
32. **Start-up steps on the sinks' drains kicked ng** (+3.6 % on the core at
    sf_cold_lo_rchi). Fix: 0.5 pF on ng: 1.2 %.
33. **No headroom in the fold at 1.62 V** (review H4: XPBG 42 mV above saturation at
    ss_cold, XNPC in triode at ss_hot). Cause: vdd = Vsd(PBG) + Vsg(PCG) + Vds(NPC)
    with PCG at L = 0.5 needing 1.24 V at ss_cold. First fix: low-Vt pfets for PCG
    and PPC; rejected, the channel is specified on pfet_01v8. Fix: PCG at L = 0.15,
    W = 48 (short-channel Vth, low Vdsat), PPC at L = 0.5, W = 1.5 (L = 1 left NPC at
    -9 mV at ss_hot; L = 0.5, W = 1 left it 122 mV and PBG 189 mV). Headroom above
    Vdsat at the locked corners: PBG 159 mV, NPC 163 mV, PCG 282 mV or more; at the
    crossed corners PBG 144 mV, PCG 183 mV, NPC 40 mV (ss, 1.62 V, 85 C, res low:
    the core's current rises as 1/R^2) (bench bias_loop).
34. **Start-up time** grew by the hold's release delay: 1.04 us at tt, 1.39 us worst
    crossed (limit 5).

68. **Unit current 5 % under the replica's** on the core extracted with resistance
    (bench core, tt, after entry 49; review V5). Two causes. (a) The replica was one
    W = 8, nf = 4 device while the drawn units extract finger by finger (w = 2): the
    kit's corner shift differs with w, 0.87 to 1.13 of the replica's current at the
    crossed process corners on the capacitance-only extraction. Fix: XMRG and XMRS
    written as the units extract, one instance a 2 um finger with the generator's
    junction areas: 0.997 at sf_cold_lo and 1.000 at fs_cold_lo_rchi (bench core,
    capacitance only, scratch run on commit eb802f3's parent). (b) Each drawn gm
    finger has about 76 ohm of source diffusion between its gate edge and its
    contact column in Magic's resistance extraction (entry 54), which no bus
    removes: the units ran at 0.947 to 0.953 of the replica at tt. Fix: the replica
    fingers carry the same source resistance through the kit's own nrs (0.07 of the
    model's default plus 76/488 ohm a square): 0.978 to 0.985 at tt. The rest is the
    bus's 0.2 to 1.2 mV. Bench core prints each half's current against the replica
    and row unit_current (signoff/gibat_vga.toml) holds the worst gap within 3 %:
    1.9 to 2.4 % at the five corners and 1.1 to 3.0 % at the 20 crossings (2.997 %
    at ss_hot_rclo and ss_hot_rlch); the source spread along the array is 0.35 to
    0.80 mV (goal 2 mV), the rise at the terminals 2.4 to 5.8 mV, nearly all of it
    each finger's own diffusion (bench core at the five corners and `make crossed`'s
    core bench at the 20 crossings, commit eb83bcb, 2026-12-20, extracted core with
    resistance). On the channel's capacitance-only extraction, which has no such
    diffusion, the units run 3.0 % (tt) and 2.4 % (ss_hot) above the replica (the
    same bench on a scratch copy of the configuration with "c"), so the channel's CI
    figures carry that much more core current than the drawn core (`make rc` gives
    the channel on the resistive core, below). XPPC's junction areas
    were also set to the rule (17 % under it before; review V6).

75. **Unit current against the drawn replica** (entry 72). Row unit_current
    (signoff/gibat_vga.toml, at most 3 %), bench core, the core extracted with
    resistance. Before: the schematic replica of entry 68 (units under it); after:
    the drawn one (units over it):

    | corner | before % | after % | after, units / replica |
    |---|---|---|---|
    | tt | 2.15 | 1.42 | 1.0068 to 1.0142 |
    | ss_cold | 1.9 to 2.4 | 0.98 | 1.0037 to 1.0098 |
    | ss_hot | 1.9 to 2.4 | 1.00 | 1.0036 to 1.0100 |
    | ff_cold | 1.9 to 2.4 | 2.03 | 1.0115 to 1.0203 |
    | ff_hot | 2.38 | 2.09 | 1.0118 to 1.0209 |
    | 20 crossings | 1.1 to 3.0 | 0.90 (ss_cold_rclo) to 2.20 (ff_hot_rchi) | 1.0010 to 1.0220 |
    | ss_hot_hi_rclo | 3.17, missed | 0.95 | 1.0008 to 1.0095 |

    Before: tt and ff_hot from the CI run of 3e4de03, the other corners and the
    crossings from entry 68 (commit eb83bcb), ss_hot_hi_rclo and a second tt (2.151 %)
    from bench core on 3b668d3 (2026-12-21); then the units ran 0.968 to 0.985 of the
    replica. After: `signoff run signoff/gibat_vga.toml` on 841daed and `make
    crossed`'s core bench on 9b324a4 (the same layout), 2026-12-21. The crossing ss_hot_hi_rclo (ss, 1.98 V, 85 C, res and
    cap low) is now in both files in signoff/crossed/ and in the Makefile's list.
    What is left is systematic: the replica's drain rd sits at 1.36 V at tt, the
    units' at the tank's 1.78 V, so its x node is 26 mV lower (0.799 against 0.825 V)
    and its gm fingers, at L = 0.15, draw 0.7 % less (2 % at the ff corners, where the
    gm device's drain conductance is larger); on it rides the bus's spread (source
    rise 3.41 to 3.99 mV along the array, the replica's 3.30 mV at the centre port).
    The replica loop: phase margin 92.6 to 94.2 deg at the five corners (93.1 at
    ss_hot_hi_rclo), overshoot at power-up 0.71 % worst (ff_cold), start-up 1.36 us
    worst (ss_cold), replica current 87 (ss_cold) to 207 uA (ff_hot) (benches
    bias_loop and powerup on 841daed). On the channel's capacitance-only core the
    units no longer run 3 % over the replica (entry 68): idd 9.81 mA at tt (9.87 in
    the CI run of 3e4de03), gain_max 10.37 dB at tt and 8.13 dB at ss_hot (10.45 and
    8.20) (bench ac, 841daed); IP1dB -9.58 dBm at tt (-9.66) (bench p1db, 355fd9e).

76. **Benches that read the replica.** Bench core takes the replica's current from
    its drawn fingers (the nfets whose gate is on vbn, `measure.gm_halves(..., gates=
    ("vbn",))`) and prints the channel's gain at (1, 15); bench core_noise is new.
    Bench powerup reads it as XPBG's current less XPCG's (KCL at rd; extracted devices
    are renumbered, so the drawn fingers cannot be probed by name there); a first cut
    took the pfets' [id] as negative and failed on a negative replica current. Bench
    bias_loop lists gibat_bias and gibat_vga and breaks the loop in the rd wire with a
    current injected into the bias side (the core side is the replica's cascode
    drain, megohms; the bias side the fold's source, under a kilohm), so vbn now sees
    the core's real gate feed and no stand-in. Bench model's block runs: each bias copy
    that has a core copy takes that core's rd; the others (attenuator and follower
    runs, whose vbn feeds nothing) close their loop on a two-line schematic replica in
    benches/model.py. Failure met: with the replica drawn, bench model's gap at tt rose
    from 0.004 to 0.056 dB, all of it at code 3, whose block-run y21 jumped +/-3 %
    from one frequency to the next. Cause: the ports' 1 F DC blocks; the core copy's
    outputs float 14 mV in common mode at code 3 (0.15 mV at code 2), and the port
    current came out of two node voltages equal to 1e-13 V. Fix: 1 uF blocks (66 uohm
    at 2.4 GHz): 0.004 dB, band 0.067 dB (bench model, tt, 355fd9e); planted fault 1
    still reads 5.99 dB there.

102. **The bank lowered the high range's largest operating input** (`make stress`:
    +5.16 dBm at tt and +2.32 at ss_cold before the bank, set by the steering
    devices' drain to source). With the off plates at vlo (0.45 V) an off switch's
    junction went 0.3 V forward first (+0.29 dBm at ss_cold), and the on switch's
    channel lifted bit 2's gate, and its plate driver's gate, 0.15 V over vdd. Fixes:
    gate drivers of 4 and 8 um on bits 1 and 2, and the off plates on a bias between
    a junction 0.3 V forward and a gate-drain at 1.95 V under the plates' swing. On
    vbsf (0.9 V) that gave +2.67 dBm at tt, set by an off switch's drain to source
    (the differential swing across it, twice the plate's), and +0.89 dBm at ss_cold,
    set by the on switch's junction under the tank's common-mode swing (bench stress
    on commit fdfdd92); but vbsf failed the band codes' rest windows (entry 103), and
    back on vlo the bench found a junction over 0.3 V at its lowest level, -2 dBm, at
    tt. Final: vpl, a node of its own in gibat_bias (one pg finger, 7 uA, into a
    diode-connected nfet at L = 2, 0.8 pF; 0.92 V at tt; pulled to vss in
    power-down). At L = 4 the diode gave 1.07 V, which took the gate-drain margin.
    Bench stress on vpl (commit 1828278, doc/stress.md): +2.66 dBm at tt, +0.90 at
    ss_cold, +2.58 at ss_hot, set as on vbsf; the low range +9.05 dBm worst. Not tried: two switches in series
    a bit (each sees half the swing, about +0.6 dB, for four times the switch area) and
    on plates above vss (a higher on resistance). The same runs found the long holds
    of bench switching 0.12 to 0.15 dB under their ac gain at ss_cold at the end of
    every hold: the trapezoidal rule's frequency warping at a 15.5 ps step (0.4 %) on
    the skirt of a tank tuned 5 % low there. Bench switching, which reads 0.1 dB, and
    bench stress, which reads peaks, step at most 7.77 ps again.
103. **The CI check of commit afb1699 ended SIGNOFF FAIL** (`.ci/run` on a clean
    clone, 2026-12-21, 1404 s). (a) Row stability_band read 0.92 to 2.10 mV (ff_hot)
    with the off plates on vbsf: an off edge charges a bit's plates to 0.9 V through
    their 100 kohm feeds, and that charge, drawn from the followers' sink bias, moved
    the outputs' common mode for tens of ns. Fix: vpl (entry 102), which nothing else
    reads. (b) Row model_iip3 read 4.46 dB at tt: at the 15.5 ps step (entry 100) the
    blocks' and the channel's two-tones read their third-order products high, the
    model's IIP3 -3.57 against the channel's +0.89 dBm. Fix: every two-tone steps at
    most 7.77 ps: 0.82 dB at tt (bench model_drive on commit 5628586). (c) Planted
    fault 1's patch no longer applied to the top level with the mode pins, and
    signoff reported the fault as an error: the patch is regenerated on each change of
    spice/gibat.spice's first lines. (d) The tail: bench model_p1db's single run
    started last and ran alone for 200 s; the model's compression and two-tone rows
    now stand first among the project's rows.

107. **The flat branch's loop had 14.7 deg of phase margin at ss_cold.** The loop
    vx, XMN1, va, XMN3, vb, XPB2 (it sets vbsf, vatt and vlo) had no bench: bench
    bias_loop breaks only the rd wire. Bench flat_loop now cuts it at XMN3's gate in
    the whole channel at (1, 15), band code 4, with a series voltage and a shunt
    current injected there (Middlebrook's two injections), and rows flat_loop_pm (at
    least 45 deg) and flat_loop_gm (at least 6 dB) hold it at every corner. On commit
    3c482fe it read 33.3 deg and 3.9 dB at tt, 14.7 deg and 1.8 dB at ss_cold, 21.1
    deg and 2.6 dB at ff_cold, 10.3 deg and 1.3 dB at ss, 1.98 V, -40 C, passives
    high, crossing at 94 to 128 MHz; a cut at XPB2's gate read the same within 0.03
    deg and 0.003 dB. A 0.5 uA step into vx overshot at vb by 23.1 % at tt and 40.8
    % at ss_cold (scratch transient on the bench's netlist). Cause: CC with RZ puts a
    left-half-plane zero at 1/(CC (RZ - 1/gm(MN1))), about 12 MHz with 23 kohm, which
    sat on vb's pole while the diode XPB3 was one finger (about 14 MHz). Entry 93 made
    XPB3 four fingers and XMN3 four times wider for the wake-up's slew: vb's pole
    moved to about 47 MHz (gm 179 uS on about 0.6 pF of mirror gates at tt), the zero
    lifted the loop gain from 12 MHz on, and the crossing rose from about 35 MHz
    (Gm(MN3)/CC) to 94 MHz, where the poles at va, vx and vb add their phase. Fix:
    RZ 11.4 kohm (res_high_po, L = 35), the zero near 40 MHz on vb's pole again;
    XMN3 and XPB3 keep their size. Worst over the five corners and the 21 crossings
    against RZ's length (bench flat_loop, `signoff/crossed/gibat_crossed.toml`):

    | XRZ L (um) | least phase margin (deg) | least gain margin (dB) |
    |---|---|---|
    | 70 (before) | 10.3 (ss_cold_hi) | 1.3 (ss_cold_hi) |
    | 30 | 55.3 (ss_cold_rhcl) | 10.7 (ss_cold_rhcl) |
    | 32 | 58.7 (ss_cold_rhcl) | 10.6 (ss_cold_rhcl) |
    | 35 (taken) | 62.7 (ss_cold_rhcl) | 10.0 (ff_cold_rhcl) |
    | 38 | 65.0 (ss_cold_rhcl) | 9.2 (ff_cold_rhcl) |
    | 42 | 64.0 (ff_cold_rhcl) | 8.0 (fs_cold_hi) |

    At L = 35 the five corners read 68.7 (ff_cold) to 80.7 deg and 10.7 (ss_cold) to
    14.8 dB, crossing at 21 to 47 MHz. Ten fixed mismatch seeds: 66.9 to 75.9 deg
    and 10.5 to 10.8 dB at ss_cold, 56.5 to 65.4 deg and 9.9 to 10.1 dB at
    ss_cold_rhcl, 70.1 to 76.7 deg at ss_cold_hi. With 20 fF of wiring on each of
    va, vb, vx and vz (a scratch copy): 56.7 deg and 8.6 dB at worst (ss_cold_rhcl,
    ff_cold_rhcl). The step into vx: no overshoot at tt, ss_cold, ff_cold and
    ss_cold_hi, 2.6 % at ss_cold_rhcl. RZ carries no DC, so no operating point moves;
    bench wake at ss_cold read wake-up 0.549 us (0.536 before) and wake overshoot
    3.35 % (3.18), at ff_cold 0.291 us and 4.33 % (0.28, 4.33), bench powerup at
    ss_cold start-up 1.378 us and overshoot 3.09 % (1.37, 2.82). All runs
    2026-12-21, schematic blocks with the core extracted, capacitance only; the CI
    checks of commits 26bcbc4 and 3efcc35 read the same flat_loop figures at the five corners and
    every row met.

## Power-down

Pin en (1 = on) stops every bias current. Inside gibat_bias one inverter makes enb;
with en low, pfets pull pg, vb, pc and hold to vdd and nfets pull ng, sg, su_b, va,
vbsf, ga, gl, vatt and vlo to vss; vx rests on RV, and vbn on the clamp XNCL, which
hold (at vdd) turns on, as at power-up. The core's gm gates follow vbn through their
feeds and its steering inverters lose their low rail vlo, with no change inside the
drawn core. Two small pfets in gibat_sf hold outp and outn at vdd, so the followers
carry nothing. Figures below are from bench wake on the schematic blocks with the
core extracted (capacitance only), unless an entry names another run.

90. **Devices added and why.** gibat_bias: XIEP/XIEN, the enable inverter (about ten
    gates, under 1 ns). XDPG (pg to vdd) and XDNG (ng to vss): every mirror and sink
    off. XMPU's gate moved from vss to enb, so the start-up's weak pull-up stops
    with the rest, and XDSG holds sg (the start-up) off; XDSU holds the start-up's
    series node (entry 94). XDHD holds hold at vdd: the clamp XNCL keeps vbn at vss
    and releases it after the flat branch runs, the power-up sequence. XDVA (va) and
    XDVB (vb) stop the flat branch; XDPC holds pc, the fold's gate (entry 94); XDSF
    takes vbsf down (about 5 pF with the sinks' gates, a few ns); XDGA/XDGL turn the
    vatt and vlo followers off and XDAT/XDLO take vatt (the input pins' DC) and vlo
    to vss. All are minimum devices (nfet W = 0.5 or 1, pfet W = 1, L = 0.15): none
    carries current when en is high, and each adds under 2 fF to its node. gibat_sf:
    XDOP/XDON, pfet W = 1, L = 0.15 from each output to vdd, about 1 fF on a 300 fF
    output, and far stronger than the sinks' off leakage.
91. **Power-down current by where it leaks** (tt, DC point with en low, scratch deck
    on the bench's netlists): 5.9 nA in all; the bias block 1.8 nA, the VGA core 0.7
    nA, the followers 0.03 nA (with the outputs at vdd the followers see no drain
    voltage; the off sinks pass it), and 3.4 nA in the blocks grounded directly
    (attenuator and tank). Bench wake reads its figure at the end of a microsecond
    after the entry: 17.5 nA at tt, since the core's internal steering nodes are
    still recharging through their off devices; the five corners are in the table
    below.
92. **Wake-up sequence** (tt, bench wake's planning run): en's edge; the start-up
    pulls pg from vdd and the constant-gm core is up by about 70 ns; the flat loop
    (va, vb, vx) and with it vbsf, vatt and vlo follow by about 110 ns; vx turns
    XNHD on and hold releases vbn; the replica loop then brings vbn up in about 30
    ns, but the gm gates follow it through the core's 10 kohm feeds and 3.2 pF
    coupling MIMs, and the gain comes within 0.5 dB only when the gates are within
    about 10 mV, some 200 ns later (about 4.5 of the feed's 45 ns time constant, the
    loop's share of the gate current included). The supply current comes within 1 %
    last. The gate feed is inside the drawn core, so it sets the floor of the
    wake-up here. The input pins' DC: with en low, vatt (the pins' DC through the
    attenuator's 50 ohm terminations) is at vss; at wake-up it returns to 0.35 V,
    and a coupling capacitor C between the source and a pin recharges through the
    source and the termination, 100 ohm a side with a 50 ohm source: tau = 100 ohm x
    C. The benches' 100 nF blocks give 10 us (and draw 3.5 mA from the vatt follower
    at first), so bench wake uses 5 pF a side, an on-chip coupling from an LNA (13
    ohm at 2.4 GHz, tau 0.5 ns). An external coupling capacitor adds about 5 x 100
    ohm x C to the wake-up (the pins within 1 % of their DC): 0.5 us for 1 nF, 50 us
    for 100 nF; not simulated beyond the 5 pF case.
93. **The start-up overshot 70 % on a full-supply wake-up** (scratch decks, tt, no
    tone: the constant-gm core 70 %, the replica 43 %). At power-up the supply ramp
    paces the start-up; waking with vdd already up, XMS1/XMS2 (W = 2, L = 0.5)
    pulled pg to 0.38 V (settled 0.59 V) before ng rose enough to end the start-up.
    Fix: XMS2 W = 0.42, L = 2: 1.9 % at tt (L = 1 left 7.7 %). At the five corners
    (bench wake) ff_cold still overshot 23 %: the start-up ended late there. Fix:
    XMDT, which ends it when ng rises, at L = 0.15, W = 4 (was L = 0.5, W = 2): 4.3
    % at ff_cold in a planning run, with no slower start at ss_cold (XMS2 at L = 4
    instead left 7.2 % at ff_cold and started 70 ns later at ss_cold). Two slow
    steps met on the way, with fixes: the flat loop's vb (about 1 pF of mirror
    gates) was slewed by XMN3 at I(RV)/4, which took 50 ns after the core was up;
    XMN3 and XPB3 now run at I(RV) (+13 uA on the supply). And the hold released
    about 230 ns after vx (XNHD a quarter of MN1 on 0.2 pF); XNHD now equals MN1 and
    XCH is 0.05 pF (at power-up the ramp, not XCH, sets the release). Bench powerup
    on the final circuit: bias overshoot 2.66 % worst (ss_cold), start-up 1.37 us
    worst (table below).
94. **Current after the entry 2 uA instead of nanoamperes** (bench wake's first run,
    tt). Two nodes floated: the start-up's series node su_a/su_b was pulled to -0.14
    V at the entry, so XMS1 conducted 1.5 uA from pg (at vdd); and pc, the fold's
    gate, crept up for microseconds. Fix: XDSU (su_b to vss) and XDPC (pc to vdd):
    17.5 nA at the end of the sleep, against 6 nA at the DC point.
95. **Bench wake's cost, not met at the slow corners.** The tone makes every
    nanosecond cost, whatever the step: at tt the benches' 7.77 ps largest step took
    1.3 to 1.8 CPU s a nanosecond with the core on, ngspice's own step 0.9 to 1.2,
    and far less while the core sleeps. The bench takes the own step (23 ps on
    average with the tone; settled, it read the gain 0.05 dB under the ac value, so
    the wake-up reads late, not early). A first planning of the tone's length (the
    core's current within 5 %) ended it with the gain still 0.6 dB low at ss_cold,
    and a retry at 1.5 times the length would have cost about 10 CPU minutes there.
    Fix: one run, planned to the core's current within 1 % and 20 ns more; a gain
    not settled by then fails the bench. Still open: the tone lasts 0.44 us at tt
    and 0.6 us at ss_cold, and the bench took 241 and 344 CPU s there in one run
    (2026-12-21, commit ea461b4, before the XMDT change) and 368 and 556 s in the
    final run (table below): CPU time moved by half with the shared machine's load,
    and ss_cold (556 s) and ss_hot (409 s) are over the 6-minute ceiling. The
    wake-up's length is set by the core's gate feed (entry 92), which this change
    does not touch.

Five corners (benches wake, powerup, bias_loop and ac; commit 890aaf5, run of
2026-12-21; the four blocks as schematics, the core extracted, capacitance only).
Idd off is read at the end of the microsecond after the entry; bench CPU is what
bench wake's ngspice runs took at that corner on a shared machine. Not run here:
noise, p1db, func, the mismatch samples and the crossed corners.

| corner | idd off (nA) | wake-up (us) | gain in 0.5 dB (us) | supply in 1 % (us) | wake overshoot (%) | sleep entry (us) | entry glitch, diff. (mV) | entry step, common mode (mV) | bench CPU (s) | start-up (us) | power-up overshoot (%) | vbn loop PM (deg) | gain max (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.5 | 0.375 | 0.321 | 0.375 | 0.58 | 0.05 | 0.011 | 821 | 368 | 1.120 | 0.00 | 93.3 | 10.05 |
| ss_cold | 9.7 | 0.536 | 0.536 | 0.528 | 3.20 | 0.06 | 0.005 | 864 | 556 | 1.366 | 2.66 | 94.2 | 7.59 |
| ss_hot | 29.2 | 0.505 | 0.505 | 0.502 | 0.02 | 0.07 | 0.005 | 825 | 409 | 1.278 | 0.01 | 93.7 | 7.27 |
| ff_cold | 1.9 | 0.283 | 0.231 | 0.283 | 4.30 | 0.04 | 0.021 | 786 | 216 | 1.004 | 0.48 | 92.9 | 11.08 |
| ff_hot | 1153.8 | 0.279 | 0.215 | 0.279 | 0.01 | 0.05 | 0.018 | 788 | 264 | 1.016 | 0.44 | 92.6 | 10.58 |

108. **Bench wake's power-down current read the trapezoidal rule's alternation.**
    While the channel sleeps ngspice's step grows to 2 ns and i(vdd) alternates by
    +/-4.7 uA from one step to the next (the rule's undamped mode; ff_cold). The
    200 ns average interpolated its two edges inside a step and so took up to half a
    step of that alternation at each edge, tens of nanoamperes: after entry 107 it
    read -0.1 nA at ff_cold, and a figure that meets a lone maximum by being negative
    fails. The charge per whole step gives 11.2 nA there (11.4 nA at ss_cold, against
    3.2 and 2.0 nA at the DC point with en low before the wake-up). Fix: the supply
    current's averages (settled on, power-down, and before the edge) take whole steps
    (`gibat/wake.py`, charge_mean); the other averages keep `mean`. The cold corners'
    leakage, about 10 nA, is a thousandth of row idd_off's 10 uA, which signoff takes
    for a missing prefix: bench wake lists idd_off_ua as printed.

## Benches

14. **ngspice stopped with "timestep too small"** in the func and func_all
   transients, at a pin or tone edge (at 28 ns or 70 ns). Seen: with the largest
   step equal to the output grid (8 ps) and the edges at whole multiples of 8 ps, the
   run stopped at an edge; with 7 ps or 8.1 ps the same deck ran clean, so a time
   point landing on the breakpoint is the likely cause. Fix: the transients keep the
   8 ps output grid but limit the step to 7.77 ps.

35. **Probes of inner nodes on the extracted core.** Magic names most of the
    core's inner nets by place (net_*), so p1db's probe of unit 3a's steering node
    found nothing. Fix: p1db probes the steering node by its schematic name, or on
    the extracted core by whichever unit's node the match named (the bench prints
    which).

56. **Gain read over two cycles jumped by 0.05 dB.** A 2.4 GHz pair of cycles cut
    from the 8 ps grid holds 104 or 105 samples, and the DFT's count moved the
    gain of a settled hold in a saw-tooth. Fix: the settling measurement
    (`measure.gain_track`) interpolates onto 64 points a cycle first.
57. **A coarser step for the long holds moved the settled gain.** With the largest
    step at 16 ps instead of 7.77 ps (a third less CPU) the settled gain of (1, 15)
    read 0.03 dB higher, and the settling time at tt fell from 80.8 to 68.8 ns
    against a 0.1 dB band. Kept at 7.77 ps, so the holds cost about 1.3 CPU s a
    simulated ns.

How the command benches work:
- p1db: for each range at code 15, a coarse staircase of tone levels (3 dB steps),
  then a fine one (0.5 dB) around the knee, each level held 8 ns and measured by
  DFT over its last 4 ns, with 0.5 ns edges between levels. Gain is from the
  source EMF to the load, so the attenuator's compression counts; the level is the
  power available from the 100 ohm source.
- func and func_all: an ac reference deck for every state of the walk (same
  netlist and corner), then one transient with a -25 dBm tone while the pins step
  through 1 kohm with 100 ps edges. Each state with k > 0 is measured over its last
  4 ns. Settling allowed: 6 ns after a code change (func_all; 10 ns in func, whose
  tone restarts), 60 ns after a range change. func rests the tone after each state
  and reads the larger of the differential and common-mode peaks, mean removed.
  func then runs four long holds, each its own transient from the DC point of
  the first state with the tone on throughout: (0, 15) to (1, 15) and back,
  80 ns each, and codes 7 to 8 and 0 to 15 in the high range, 30 ns each. The
  gain from the pins is read over two cycles, one cycle apart; the settling time
  runs from the pins' edge to the end of the first window after which every
  window is within 0.1 dB of the new state's ac gain, and that stay must last a
  fifth of the hold, or the bench says "not settled" and prints no figure.
- bias_loop: the bias block and the core (whose array holds the replica half),
  the rd wire cut by a meter and 1 A (ac) injected into its bias side, the DC point
  solved closed, and T = -i(core)/i(bias side) from an ac run (entry 76); it prints
  the phase margin, the unity-gain frequency and the fold's headroom.

71. **The CI check over its 30 minutes.** With the long holds in bench func and
    the model's IP1dB comparison, the first whole check took 2354 s (CI run of
    506851a, two cores busy with other runs). Causes: the long holds cost about
    5 CPU minutes a corner (entry 55); the transistor staircases of five states about
    5; planted fault 1 reran the whole bench model at five corners; bench core on
    the resistive extraction took 7 to 11 minutes a corner. Fixes: bench model split
    into its small-signal part (`model`, which fault 1 reruns: about 1.6 CPU minutes
    a corner) and its compression part (`model_p1db`); bench core on KLU (six times
    faster, the same figures to 1e-9; the channel's transients gained only 12 % from
    it, a scratch deck, so they keep the default solver); the two configurations run
    side by side. Left: 1883 s for `make test` (CI run of 3e4de03), about 225 CPU
    minutes; bench model_p1db is scheduled last and runs alone for its final 10
    minutes. Not tried: shorter long holds (ss_cold's 45 ns leaves little room in
    80 ns).

84. **The check back under its time** (review W1: `.ci/run` took 1883 s on an idle
    8-core machine; twice loaded, benches func and p1db passed signoff's 30-minute
    command time-out and the channel ended SIGNOFF FAIL). Causes: bench func carried
    the four long holds (about 5 CPU minutes a corner, entry 71); bench p1db's coarse
    staircases started 12 to 18 dB under the knee (11 levels a range, then 9 to 11 fine
    ones); func_all waited 6 ns and read 4 ns in each of 32 states; bench model_p1db
    ran at every corner. Fixes: the long holds are bench switching, outside the check
    (`make switching`, doc/switching.md, which the datasheet states); p1db takes two
    small-signal levels, five coarse levels from 12 dB under the knee and one fine
    staircase of five levels 0.5 dB apart about the coarse estimate (moved out, at most
    three times, while it misses the 1-dB point): IP1dB -9.68 against -9.66 dBm at tt,
    5.7 against about 9 CPU minutes (runs of 2026-12-21 while designing); func_all waits
    5 ns (code changes settle to 0.1 dB in 4.6 ns at tt) and reads 3 ns: 6.3 against
    about 9 CPU minutes, its gap 0.035 against 0.033 dB; benches model_p1db and
    model_drive run at tt in the check and at every corner in `make records`. The CI
    run of commit 30eff68 (`.ci/run` on a clean clone, 2026-12-21, an otherwise idle
    8-core machine; both configurations SIGNOFF PASS) took 1347 s for `make test` and
    1380 s in all, 124 CPU minutes (user time of `.ci/run`). Each bench's minutes in
    that run, the spans of its run folders (first to last file written; with the two
    configurations side by side up to 16 runs shared the 8 cores, so a span can exceed
    the run's CPU time):

| bench | runs | minutes, all runs | longest run |
|---|---|---|---|
| ac (32 states, 2.2 to 2.6 GHz) | 5 corners + 30 mismatch samples | 35.9 | 1.6 (ss_cold) |
| noise | 5 | 0.2 | 0.1 |
| powerup | 5 | 1.2 | 0.3 |
| bias_loop | 5 | 0.2 | 0.1 |
| p1db (both ranges) | 5 | 26.2 | 5.4 (ss_hot) |
| func (8 states with rest windows) | 5 | 24.9 | 5.5 (tt) |
| func_all (32 states) | 1 (tt) | 6.3 | 6.3 |
| model (small signal) | 5 | 6.2 | 1.7 (ss_cold) |
| model_p1db | 1 (tt) | 5.7 | 5.7 |
| model_drive | 1 (tt) | 4.5 | 4.5 |
| core (gibat_vga.toml, resistive extraction) | 5 | 13.3 | 3.0 (ff_cold) |
| core_noise (gibat_vga.toml, resistive extraction) | 5 | 11.7 | 3.3 (ss_cold) |
| faults: g1_g2_crossed (bench model), lead_mim_w60 and shunt_in_phase (bench ac), five corners each | 15 | 12.2 | 1.6 |
| fault bit3_unit_on_bit2 (LVS) | 1 | 0.1 | |

    Outside the check, each a make target: bench switching about 5 CPU minutes a
    corner (`make switching`, six corners), bench stress 4.3 to 6.0 (`make stress`,
    three corners, entry 79), benches model_p1db and model_drive about 6 each at every
    corner (`make records`, about 70 CPU minutes with the records' own model runs).
    Room left: the check used 23 of its 25 minutes; 8 CPU minutes of new benches at
    every corner add about 5 minutes of wall time on 8 cores.

100. **Room for the modes' benches** (the trim search and the wake-up add about 20 CPU
    minutes at five corners). The RF transients took their largest step at 7.77 ps (54
    a 2.4 GHz cycle), which bounded every step while a tone ran. At 15.5 ps (27 a cycle),
    bench func at tt took 3.7 instead of 5.2 CPU minutes with the worst gap to the ac
    gain 0.023 against 0.021 dB, and bench p1db 4.3 instead of 6.9 (two runs sharing a
    loaded machine) with IP1dB -9.485 against -9.466 dBm (runs of 2026-12-21 on commit
    5706ed9 while designing, extracted core). At 23.3 ps the gap grew to 0.041 dB and
    IP1dB moved 0.12 dB, for 2.1 and 4.1 CPU minutes: not taken. Bench stress keeps
    7.77 ps, since it reads peaks, not tones (a peak sampled 27 times a cycle reads up to
    0.7 % low). `make test` runs pytest beside the two sign-off runs. Two more cuts
    with the same figures: bench ac alters the pins' sources in place instead of
    re-reading the netlist for each state (23 against 28 s at tt, every figure equal
    to the printed digit); bench core_noise goes straight to gmin stepping, since
    the direct Newton try always failed on the resistive core (40 against 96 s at
    tt, the same operating point and noise to the printed digit). The same on bench
    core saved nothing (KLU). Tried and not taken: bench wake at reltol 1e-3, whose
    steps grew until the settled gain read 2.1 dB low at ss_cold. signoff starts
    bench runs in the order of the rows, so the modes' rows stand first among the
    project's rows: bench wake's runs are the longest (4.5 to 5 CPU minutes at the
    slow corners on an idle machine).

104. **The check over its 30 minutes with the modes' benches** (`.ci/run` on clean
    clones, 2026-12-21, otherwise idle 8-core machine: 33 min 16 s on 8869bf3, whose
    datasheet step then failed on two rows of one figure, and 31 min 52 s on 3406ab0,
    exit 0, both configurations SIGNOFF PASS). The spec phase took 1490 s and the
    faults 369 s (fault 1 reruns bench model at five corners, two runs at a time). Each
    bench's seconds in the run of 8869bf3, summed over its runs (run folders' file
    times, up to 18 runs sharing the 8 cores): ac 2544 (35 runs), wake 2335, p1db 1786,
    func 1730, trim 966, model 746, model_p1db 557, model_drive 421, func_all 409,
    powerup 119, bias_loop and noise 47; 11660 s in all, 1458 s on 8 cores. Cuts that
    keep every figure are in entry 100. Next, not yet made: the low range's staircases
    of bench p1db at tt only (no row reads them; about 800 s), bench wake's awake and
    asleep spans cut to what its rows read, shorter rest windows in bench func, and the
    faults' runs at more than two a time.

105. **Sparse spent its time on the slow corners' operating points.** Every operating
    point of the channel at ss_cold went through dynamic gmin stepping, about 1.8 s each
    on the C-extracted core (tt: 13 of bench ac's 32 states). Bench ac's deck alone at
    ss_cold, four runs side by side (2026-12-21, commit 3a5b541, while designing): 47.7 s
    on Sparse, 25.9 s with KLU, 42.4 s with `noopiter` and 27.6 s with both (at tt 19.5,
    18.7, 19.4 and 19.8 s). Altering the pins' sources in place instead of `reset`
    made bench model's 32 states slower (76 against 65 s): gmin stepping ran at every
    state either way. Taken: KLU on the decks that run op and ac only (bench ac, bench
    trim, bench model's block and channel ac decks, func's and wake's ac references).
    Whole benches at ss_cold, each beside its Sparse run: ac 36.5 against 51.1 s, model
    104 against 150 s, trim 129 against 209 s; the figures moved in the fourth digit
    at most (gain_law 0.19199 against 0.19183 dB, phase_rms 0.77654 against 0.77661
    deg, model_band 0.0923 against 0.0921 dB). Not taken: KLU on the transients. It
    cut p1db to 216 from 270 s with the same figures, but bench wake's transient
    stopped at 617 ns ("timestep too small", at the tone's end), so transients and
    .noise (which KLU breaks) stay on Sparse. Entry 104's other cuts, not made: the low
    range's staircases in bench p1db keep every corner, since the attenuator's
    compression is the product's second concern; bench wake's spans stay, since at
    ss_cold its runs took 3 s (ac), 18 s (the plan, no tone, 3.5 us) and 313 s (the
    tone's 614 ns and the rest), so the tone sets its time, not the spans; func's rest
    windows stay as long, since a shorter window would see less of a slow ringing; the
    faults' runs at a time are signoff's to set.
    The CI check of commit 8b3db70 (`.ci/run` on a clean clone, 2026-12-21, otherwise
    idle 8-core machine; both configurations SIGNOFF PASS) took 27 min 23 s against 31
    min 52 s on 3406ab0: `make test` 1608 s, the channel's spec 1318 s (1490) and its
    faults 276 s (369). Each bench's seconds summed over its runs (run folders' file
    times, runs sharing the cores): wake 2236 (2335 on 8869bf3), ac 1800 (2544), func
    1626 (1730), p1db 1497 (1786), model 612 (746), trim 585 (966), model_p1db 515,
    model_drive 378, func_all 337, powerup 111; core 951 and core_noise 814 in
    gibat_vga.toml. Bench wake is now the largest: its tone must run until the gain
    settles (0.54 us at ss_cold): 592 s of wall time at ss_cold in this run, 338 s
    alone on an idle machine (while designing, the same day).

## Model (model/gibat.va, bench model)

39. **The model's transient stopped at its first step** ("timestep too small" on
    outn, model channel at tt). Cause: the follower was written as a Thevenin
    source on an inner node whose voltage held a ddt of op-on, and its output
    admittance took a ddt of that node again: a second derivative. Either
    imaginary part alone ran clean. Fix: the same equation expanded into Norton
    form, i_out = Yo v_out - (Yo Av) v_in, with no nested derivative.
40. **Model gain 0.13 dB above the transistors in every state** (bench model, tt,
    first cut). Cause: the block runs put every block on vss, while gibat.spice
    returns the core, the follower and the bias through 0.5 ohm straps; their DC
    drops shift the blocks' bias against each other (all three straps shorted
    in a scratch deck: +0.126 dB on the channel; any one alone: under 0.02 dB).
    Fix: each block run takes its strap as gibat.spice has it; the gap fell to
    0.008 dB.
41. **The model's compression sweep did not start small-signal** (its two lowest
    levels 0.16 dB apart, 4 ns levels). Cause: the tank had not settled in the
    first level. Fix: 8 ns levels measured over their last 4 ns, as in p1db.
42. **Records: all 32 states in one transient stopped at the first step** on one
    copy's inner derivative node; each state alone ran clean. Fix: one state a
    run (about 85 s a corner).
43. **The blocks alone barely compress at the channel's 1-dB point.** The
    attenuator in either range does not reach 1 dB by +16 dBm, and the gm units
    reach it at about 1 V peak at ap-an, far above the 0.15 V there at the
    channel's 1-dB point; the follower reaches it at 0.72 V at op-on. So the
    model's compression comes from the follower's compressor. Its IP1dB lies
    within 0.06 dB of the transistors' at tt (-9.50 against -9.44 dBm) and within
    1.2 dB at every corner (ss_cold: -8.97 against -7.79 dBm); low range within
    1.4 dB (bench model at the five corners, run by `make records` on c7f99d4,
    against bench p1db of the CI run of 024d865). The attenuator's compressors are
    lower bounds (the bench says so in its log).

58. **The model off 2.4 GHz** (review V2). At ss_hot, 2.2 GHz, state (1, 1) was
    0.70 dB off the transistors, and the records carried (1, 15) at 8.24 dB against
    7.57 dB. Cause: each complex admittance was exact at 2.4 GHz only, and the tank's
    conductance was held constant, while the inductor's series loss makes it fall
    with frequency (2.28, 2.09, 1.94 mS at 2.2, 2.4, 2.6 GHz at tt). Fix: every
    block's Y parameters are g + j w c fitted by least squares over five points from
    2.2 to 2.6 GHz (worst miss 0.6 % of a block's largest |y|), and the tank is G || C
    || (L + R) fitted over the same points (tt: 1.066 mS, 0.446 pF, 8.00 nH,
    15.08 ohm; miss 0.6 uS). Worst gain gap over the 32 states at 2.2 and 2.6 GHz:
    0.068 dB at tt (bench model, a run of 2026-12-20 while designing, model against the
    extracted channel); five corners below.
59. **The core interpolated between codes 0 and 15.** Each code is now its own
    two-port from its own block run (one deck steps the pins through the 16 codes);
    the model weighs the 16 by the pins' levels, so a code takes exactly its own.
60. **Compressors off per code** (review V3: the records gave (1, 1) 4.0 dBm against
    7.97 dBm on transistors). Causes: the attenuator's compressor was fitted to a
    sweep that never reached 1 dB, and tanh, fitted at the 1-dB point alone, is
    softer past it than the blocks. Fix: Rapp's two-parameter shape fitted at each
    block's 1 and 3 dB points (gibat/compress.py); a sweep that never compresses by
    1 dB leaves its compressor out and the bench says so. The attenuator's sweep now
    runs to +26 dBm: the high range compresses (1 dB at 3.77 V peak at the pins at
    tt), the low range never does, its gain only rises (next entry), so its
    compressor is left out at every corner where that holds. IP1dB gaps at tt, model
    minus transistors: (1, 15) +0.43, (1, 8) +0.54, (1, 1) -0.23, (0, 15) +0.38,
    (0, 1) -0.88 dB.
61. **State (0, 1) swells, then falls over.** On transistors its gain rises 2.0 dB
    by 18 dBm and then drops 6 dB within 1.5 dB of level (tt). The attenuator alone in
    its low range rises 3.7 dB by +26 dBm (the off bypass switches conduct once a pin
    swings below ground); the attenuator driving the core (a scratch run at code 1,
    8 ns levels) rises 3.2 dB and falls 1 dB below small signal at 20.8 dBm (at code
    15 with 2.5 ns levels, about 23 dBm), while the channel falls at about 19.7 dBm:
    the fall is a slow large-signal effect of the joined front end (common mode from
    the one-sided switch conduction into the pseudo-differential units), which no
    differential two-port of one block carries. Three attempts: (a) the low range's
    compressor left out (adopted): model 18.80 against 19.68 dBm; (b) an expander
    fitted to the low range's rise: 20.96 against 19.48 dBm; (c) the attenuator's
    and the units' curves from one run of the two joined (2.5 ns levels, from the
    source EMF): 21.34 against 19.54 dBm, and (1, 1) fell to -0.99 dB, since the
    units compress more at code 15 than at code 1 (next entry). The transistors'
    figure itself moves with the staircase's levels (19.48 to 19.93 dBm at tt), as
    it is interpolated across the fall. So (0, 1) has its own row, model_ip1db_low1,
    and model_ip1db holds the other four states.
62. **The gm units compress less at code 1 than at code 15** at the same swing on
    ap-an: the channel's (1, 1) is 0.92 dB down at 7.7 dBm, about 1.14 V peak on
    ap-an (the source EMF times the small-signal ratio to ap-an), where the core
    alone at code 15 is 1.2 dB down. Not fixed: the model carries one units' compressor, from
    code 15, which sets the channel's 1-dB point only at low codes (the follower sets
    it from code ~6 up); (1, 1) comes out 0.2 dB early at tt.
63. **The tank fit found no inductor.** A linearised start, (Y - G - j w C)(R + j w L)
    = 1 solved for R, L, GR, GL + CR and CL, has the solution R = L = 0, GR = -1. Fix:
    start from B = w C - 1/(w L) and then G and R from the real part, then
    Gauss-Newton; columns scaled (gibat/bandfit.py, tested on a known tank).
64. **Code 0's phase at the band edges** is 2.0 deg off at 2.2 and 2.6 GHz (the off
    units' leak, which g + j w c does not follow); every other state within 0.05 deg.
    Not fixed: code 0 is never within 20 dB of maximum, so no row reads it; bench
    model prints it apart (band_phase_err_k0_deg).
65. **Bench model's cost.** With three levels 1 dB apart about the model's knee, the
    five transistor staircases took 6 of the bench's 8.9 CPU minutes at tt (the (0, 1)
    staircase twice, the knee lying past its levels). Now two levels 0.75 dB either
    side of the knee, moved out in 1.5 dB steps only where the 1-dB point lies
    beyond: 8.0 CPU minutes at tt on a busy machine, (0, 1) still twice.
66. **The model's staircase stopped at its first step** at ff_cold, state (0, 15)
    ("timestep too small" on the model's inner implicit equation, 0.6 ps into the
    run; the other 24 model staircases of the five corners ran). Trapezoidal
    integration only: with gear, or reltol 1e-3, the same deck ran (gmin 1e-10 did
    not help). Fix: the model's staircases (bench model and the records) run by gear;
    the transistors' keep the trapezoidal rule of bench p1db.

67. **Rows model_ip1db and model_ip1db_low1 missed** (bench model at the five
    corners on commit bbedf2a, run of 2026-12-20 by `signoff sim signoff/gibat.toml
    model -j 2`; model against the extracted channel). model_ip1db: 1.22 dB at
    ss_cold and 1.20 dB at ff_cold, both at (1, 8), where the transistors' knee is
    soft at ss_cold (0.25 dB of drop per dB of level below 1 dB) and the model's
    moves 5.4 dB from (1, 15) to (1, 8) at every corner while the transistors' moves
    4.8 (ff_cold) to 6.0 dB (ss_cold); cause not found. model_ip1db_low1: 2.59 dB at
    ss_hot and 4.53 dB at ff_hot: the gm units alone compress softly from a low
    swing at the hot corners (ff_hot: 1 dB at 0.63 V, 3 dB at 1.54 V peak on ap-an),
    so the model's (0, 1) falls 1 dB while the transistors' front end still swells
    (entry 61). Both rows stand in signoff/pending. The other rows: model and
    model_band met at every corner.

| corner | gain gap 2.4 GHz (dB) | gain gap 2.2, 2.6 GHz (dB) | phase gap 2.2, 2.6 GHz, k >= 1 (deg) | IP1dB (1, 15) model / transistors (gap), dBm | (1, 8) | (1, 1) | (0, 15) | (0, 1) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.005 | 0.068 | 0.05 | -9.09 / -9.51 (+0.41) | -3.77 / -4.29 (+0.52) | 7.73 / 7.96 (-0.23) | 1.84 / 1.48 (+0.36) | 18.80 / 19.68 (-0.88) |
| ss_cold | 0.011 | 0.108 | 0.09 | -8.36 / -7.81 (-0.55) | -3.01 / -1.79 (-1.22) | 9.22 / 9.43 (-0.21) | 2.58 / 3.30 (-0.71) | 20.40 / 19.64 (+0.76) |
| ss_hot | 0.013 | 0.099 | 0.10 | -9.41 / -9.52 (+0.11) | -4.24 / -4.15 (-0.09) | 4.00 / 4.27 (-0.27) | 1.22 / 1.25 (-0.03) | 14.65 / 17.23 (-2.59) |
| ff_cold | 0.007 | 0.042 | 0.09 | -7.23 / -7.87 (+0.64) | -1.84 / -3.04 (+1.20) | 10.64 / 11.06 (-0.42) | 4.14 / 3.51 (+0.63) | 22.33 / 21.58 (+0.75) |
| ff_hot | 0.008 | 0.044 | 0.11 | -7.55 / -7.93 (+0.38) | -2.66 / -3.08 (+0.41) | 3.95 / 4.36 (-0.40) | 3.24 / 2.89 (+0.35) | 14.84 / 19.37 (-4.53) |

Bench model took 40 CPU minutes for the five corners (23.5 min wall on 2 cores, a
machine shared with other runs): 8 a corner. Planted fault 1 (g1 and g2 crossed),
checked at tt on a patched copy of commit bbedf2a (`signoff sim ... model --corner
tt`, 9.1 CPU minutes): row model 6.00 dB, model_band 6.07 dB, both missed as they
should be.

69. **The core's compression per code: a recorded attempt, not adopted** (bench
    model_p1db, runs of 2026-12-21 while designing, on commit 506851a with the attempt
    applied; model against the extracted channel). Tried: the core's compression in
    two parts, each a Rapp shape at its 1-dB and 3-dB points: the gm units from a
    staircase at code 1 with the outputs held at vdd (in place of code 15), and a
    second compressor on the units' current into op-on (the steering devices and the
    tank), from a staircase of the core at code 15 into gibat_out and gibat_sf with
    the mixer load, the units' part taken out. What the block runs show: (a) with
    the outputs held, the units compress alike at code 1 and code 15 (tt: 1 dB at
    1.02 against 0.997 V peak on ap-an, 3 dB at 1.67 against 1.63 V; ff_hot: 1 dB at
    0.657 against 0.63 V): every gm device conducts at every code and the code only
    steers its current, so the units carry no code dependence, and the 0.2 dB of
    entry 62 lies elsewhere in the channel (that entry took the swing on ap-an as
    the source EMF times the small-signal ratio, not measured); (b) the output side
    compresses 1 dB at 9.5 mA peak, about 2.0 V peak on op-on (tt; 9.9 to 13.4 mA
    over the corners), some 9 dB above the follower's 1-dB point (0.725 V), where it
    takes 0.2 dB. So the model's knees at (1, 15) and (1, 8) moved 0.01 dB at tt,
    and (1, 1) and (0, 1) moved +0.20 and +0.15 dB (the code-1 units' level). Gaps,
    model minus transistors (dB):

| corner | run | (1, 15) | (1, 8) | (1, 1) | (0, 15) | (0, 1) |
|---|---|---|---|---|---|---|
| tt | before, bbedf2a (entry 67) | +0.41 | +0.52 | -0.23 | +0.36 | -0.88 |
| tt | before, 506851a | +0.42 | +0.55 | -0.10 | +0.38 | -1.11 |
| tt | attempt | +0.41 | +0.54 | +0.10 | +0.37 | -0.96 |
| ss_cold | before, bbedf2a | -0.55 | -1.22 | -0.21 | -0.71 | +0.76 |
| ss_cold | attempt | -0.33 | -0.93 | -0.07 | -0.50 | +0.11 |
| ss_hot | before, bbedf2a | +0.11 | -0.09 | -0.27 | -0.03 | -2.59 |
| ss_hot | attempt | +0.15 | -0.08 | -0.29 | +0.01 | -3.31 |
| ff_cold | before, bbedf2a | +0.64 | +1.20 | -0.42 | +0.63 | +0.75 |
| ff_cold | attempt | +0.63 | +1.17 | -0.17 | +0.62 | +1.22 |
| ff_hot | before, bbedf2a | +0.38 | +0.41 | -0.40 | +0.35 | -4.53 |
| ff_hot | attempt | +0.41 | +0.47 | -0.16 | +0.38 | -4.37 |

    Bench model_p1db was run on 506851a itself at tt only; the moves at ss_cold
    against entry 67 (0.14 to 0.65 dB) are larger than any the attempt made at tt,
    and the commits since bbedf2a changed the bias block and the attenuator, so they
    are not the attempt's alone. Outcome: model_ip1db is still missed at ff_cold
    ((1, 8), +1.17 dB) and model_ip1db_low1 at ff_cold (+1.22 dB), ss_hot (-3.31 dB)
    and ff_hot (-4.37 dB), worse at the first two, so the model, bench model and
    gibat/compress.py stay as they were. Cost: the second core staircase took 1.9
    (tt) to 3.1 (ff_cold) CPU minutes a corner with 5 ns levels from -14 dBV (4.7
    minutes with 8 ns levels from -22 dBV, the first tt run); bench model_p1db took
    10.3 CPU minutes at tt against 8.7 without it (a machine shared with other
    runs), more than the 1.5 minutes the CI check has room for. At ss_hot the output
    part fell only 1.48 dB by the sweep's top (0 dBV on ap-an) and the bench
    stopped; rerun with two more levels to +6 dBV, where it reached 2.18 dB (fitted
    at 1 and 2.1 dB; ss_cold's at 1 and 2 dB, its sweep ending at 2.07 dB). Left:
    the (1, 8) gap at ff_cold comes neither from the units' code dependence nor from
    the core's output side; the (0, 1) gap at the hot corners is the joined front
    end's (entry 61), not the units' code.

80. **The model's two-tone 5.6 dB optimistic** (review W4: state (1, 15), tones at
    2.400 and 2.410 GHz of -25 dBm each; IIP3 +6.39 dBm on the model against +0.81
    dBm on transistors at tt). Cause: Rapp's shape has no cubic term (its lowest odd
    term is x^(2p+1)), so the model's products were 11 dB under the transistors'
    (-62.7 against -51.7 dBc at the load). Where the transistors' products come from
    (a run of 2026-12-21 while designing, tt, extracted core, the lines read at each
    block's ports): the follower's own, -54.2 dBc, on top of -62.1 dBc already at
    op-on, which the follower's input current makes (its gate-source capacitance
    sees op-on less the compressed output, so the model's y12 v_out carries it once
    the output carries the cubic); the core adds -72.4 dBc, the attenuator -105 dBc.
    Fix: each compressor carries its block's small-signal cubic k3 (f = x - k3 x^3 +
    ...), from a two-tone of the block alone at the level it has in the channel's
    two-tone (gibat/modelfit.levels solves the model's small-signal network: 0.0247 V
    a tone at the pins, 0.0232 V at ap-an, 0.117 V at op-on at tt, as the transistor
    channel has them to 0.3 %); Rapp's knee is refitted at the 1 and 3 dB points with
    the cubic in place, p >= 2 so that the knee adds nothing below the fifth order.
    The blocks' two-tones are 100 MHz apart (one 10 ns beat): the follower's cubic is
    0.182 + 0.049j V^-2 with tones 10 MHz apart and 0.183 + 0.050j at 100 MHz. The
    attenuator's products, under -97 dBc, rise 8 dB and not 12 for 6 dB more drive:
    the two-tone does not resolve a cubic there, and a cubic on the bypass two-port
    (nearly a through, y12 ~ -y11, with only y21 compressed) moved the pins' voltage
    0.28 dB at (1, 1) and 3.8 dBm for a 0.04 dB compression of its own; so a block
    whose products lie under -90 dBc carries no cubic, and the log says so. An
    expansive cubic (the core's at ss_cold, -0.05 - 0.19j V^-2) is left out too. IIP3
    at tt: model +1.14 against transistors +0.76 dBm (bench model_drive, commit
    7528f93, a run of 2026-12-21 while designing; row model_iip3, limit 1 dB); with
    the next entries' compressors, +1.28 (records, five corners in doc/records.md).
    The gain at each range's largest operating input (row model_gain_maxin, review
    W5; provisional +0 dBm high range, +10 dBm low range) is 0.16 dB apart at tt.

81. **Row model_ip1db, second recorded attempt: the cubic-carrying compressors**
    (bench model_p1db at the five corners on commit 5da5108, run of 2026-12-21 by
    `signoff sim signoff/gibat.toml model_p1db --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
    -j 2`, 38.2 CPU minutes; model against the extracted channel; IP1dB model /
    transistors (gap), dBm):

| corner | (1, 15) | (1, 8) | (1, 1) | (0, 15) | worst gap (dB) |
|---|---|---|---|---|---|
| tt | -9.47 / -9.74 (+0.27) | -4.44 / -4.57 (+0.13) | 6.46 / 7.49 (-1.03) | 1.49 / 1.25 (+0.24) | 1.03 |
| ss_cold | -9.00 / -8.62 (-0.38) | -3.65 / -2.68 (-0.97) | 8.08 / 8.55 (-0.47) | 1.92 / 2.47 (-0.55) | 0.97 |
| ss_hot | -10.04 / -10.01 (-0.03) | -5.22 / -4.65 (-0.57) | 2.61 / 3.39 (-0.78) | 0.57 / 0.76 (-0.19) | 0.78 |
| ff_cold | -7.32 / -7.83 (+0.52) | -2.24 / -2.89 (+0.65) | 9.24 / 11.35 (-2.12) | 4.06 / 3.55 (+0.51) | 2.12 |
| ff_hot | -7.49 / -7.95 (+0.46) | -2.65 / -3.11 (+0.46) | 3.86 / 4.40 (-0.54) | 3.30 / 2.87 (+0.44) | 0.54 |

    The (1, 8) gap at ff_cold fell from +1.17 dB (entry 69) to +0.65 dB, but (1, 1)
    came early at every corner, by 2.12 dB at ff_cold: the core's cubic (0.58 to 0.72
    V^-2 where compressive) keeps growing in this shape, while the core's own gain
    levels off. At ff_cold the core alone falls 0.5 dB by 0.565 V on ap-an and stays
    there to 1.0 V before its knee (1 dB at 1.44 V); in the channel at (1, 1) the
    core's stage (op-on over ap-an) falls 0.39, 0.44, 0.45 and 0.55 dB at 0.48, 0.68,
    0.96 and 1.2 V, where this compressor fell 0.7 to 0.9 dB. Not adopted as it
    stood: row model_ip1db missed at tt, ff_cold.

82. **What sets the (1, 8) knee against (1, 15), and the third recorded attempt**
    (analysis: transistor staircases of the channel with the tone read at the pins,
    ap-an, op-on and the load, at ss_cold and ff_cold on 5da5108's netlists, runs of
    2026-12-21 while designing). The follower sets both knees. At ss_cold, at the
    same 0.66 V on op-on, it falls 1.08 dB in (1, 15) and 0.95 dB in (1, 8), and the
    core's stage falls 0.14 dB at 0.17 V on ap-an in (1, 15) but only 0.04 dB at 0.31
    V in (1, 8): the core's gain rises with swing at ss_cold (+0.3 dB at 0.57 V
    alone, an expansive cubic), which compressive shapes cannot follow. At ff_cold
    the core's stage falls 0.21 dB at 0.27 V in (1, 8), its cubic's early drop. So
    the (1, 8) knee moves against (1, 15) by the gain ratio (5.35 dB at every corner)
    plus the core's own gain change at the 1.8 times larger swing on ap-an (down at
    tt and the fast corners, up at ss_cold), plus a 0.1 dB difference in the
    follower's compression at the same swing, which no differential two-port
    carries (the units' common-mode current into op-on scales with the units steered
    there). Third attempt, at the core's gain between its small-signal cubic and its
    knee: the cubic may level off at a loss h before the knee (the compressor's
    second form, gibat/compress.py), h fitted with the knee to the block's own
    staircase under its 1-dB point (least RMS; h = 0 keeps the first form), the
    core's staircase given five levels from 0.056 to 0.35 V. At tt the core's cubic
    levels off at 1.0 dB (h at its bound, 0.019 dB RMS), the follower's at 0.47 dB
    (0.008 dB RMS), the attenuator keeps the first form. Bench model_p1db at the five
    corners (run by `make records` on commit e828d1f, 2026-12-21):

| corner | (1, 15) | (1, 8) | (1, 1) | (0, 15) | worst gap (dB) |
|---|---|---|---|---|---|
| tt | -9.47 / -9.74 (+0.28) | -4.43 / -4.57 (+0.14) | 6.87 / 7.56 (-0.69) | 1.49 / 1.25 (+0.25) | 0.69 |
| ss_cold | -8.99 / -8.62 (-0.37) | -3.64 / -2.67 (-0.96) | 8.10 / 8.55 (-0.45) | 1.93 / 2.47 (-0.54) | 0.96 |
| ss_hot | -9.99 / -10.01 (+0.02) | -5.11 / -4.67 (-0.44) | 2.67 / 3.40 (-0.73) | 0.61 / 0.76 (-0.14) | 0.73 |
| ff_cold | -7.32 / -7.83 (+0.52) | -2.23 / -2.89 (+0.66) | 10.48 / 11.40 (-0.92) | 4.06 / 3.55 (+0.50) | 0.92 |
| ff_hot | -7.49 / -7.95 (+0.46) | -2.65 / -3.11 (+0.46) | 3.86 / 4.40 (-0.53) | 3.30 / 2.87 (+0.44) | 0.53 |

    Row model_ip1db met at every corner, by 0.04 dB at ss_cold ((1, 8), where the
    core's expansion is still left out: its fit keeps the first form there, 0.21 dB
    RMS under its 1-dB point); (1, 1) within 0.92 dB at ff_cold, where the core's
    cubic levels off 0.67 dB down. Adopted. The core's h sits at its bound (1 dB) at
    tt and ss_hot, where the best fit is the levelling form with the plateau at the
    1-dB point; the follower's levels off 0.34 to 0.56 dB down at four corners, and
    IIP3 at tt moved from +1.14 to +1.28 dBm (row model_iip3 0.52 dB). Bench
    model_p1db took 6.7 CPU minutes at tt (the fits add about 30 s of Python), bench
    model_drive 5.3.

83. **The two-tone and the largest-input rows at the five corners** (bench
    model_drive, run by `make records` on commit e828d1f, 2026-12-21; model against
    the extracted channel). Row model_iip3 holds at every corner, by 0.02 dB at
    ff_cold; row model_gain_maxin, judged at tt in the check, misses at ss_cold and
    ss_hot by 0.07 and 0.08 dB, both in (0, 15) at +10 dBm, some 9 dB past its 1-dB
    point (6.4 dB compressed on transistors at tt), where the model's knees run on
    past the 3-dB points they were fitted at. Not fixed: the +10 dBm is provisional
    until the stress bench gives the low range's largest operating input (junctions
    at most 0.3 V forward; the review, W5, found 0.58 V forward at +13 dBm).

| corner | IIP3 model / transistors (gap), dBm | gain at the largest input, model / transistors (gap), dB: (0, 1) at +10 dBm | (0, 15) at +10 dBm | (1, 1) at +0 dBm |
|---|---|---|---|---|
| tt | 1.28 / 0.76 (+0.52) | -30.32 / -30.16 (-0.16) | -13.20 / -13.08 (-0.12) | -19.42 / -19.41 (-0.01) |
| ss_cold | 2.30 / 2.24 (+0.06) | -31.81 / -31.26 (-0.55) | -14.56 / -13.49 (-1.07) | -20.89 / -20.53 (-0.36) |
| ss_hot | 0.14 / 0.02 (+0.12) | -31.76 / -31.40 (-0.36) | -14.73 / -13.65 (-1.08) | -21.20 / -21.04 (-0.16) |
| ff_cold | 4.62 / 3.63 (+0.98) | -30.97 / -31.00 (+0.03) | -12.13 / -12.85 (+0.72) | -19.65 / -19.77 (+0.12) |
| ff_hot | 3.51 / 2.95 (+0.56) | -30.32 / -30.29 (-0.03) | -11.73 / -12.23 (+0.50) | -19.59 / -19.66 (+0.07) |

85. **Row model_ip1db 0.01 dB over its limit at ss_cold on the drawn replica** (`make
    records`: its benches on commit a3acd19, doc/records.md written on 077cd2d, the
    same circuit and benches, 2026-12-21; the replica half drawn in the core's array,
    entry 72, and each range's largest input from doc/stress.md; model against the
    extracted channel). The model and its fits are those of entry 82; the circuit moved
    under it (the replica's drain voltage and extraction changed the units' bias, entry
    75; the split of the move between them was not measured): the transistors' (1, 8)
    knee at ss_cold moved from -2.67 to -2.54 dBm, the model's from -3.64 to -3.55 dBm.
    Gaps, model minus transistors (dB), worst of the four states:

| corner | entry 82 (e828d1f) | now (a3acd19) | state now |
|---|---|---|---|
| tt | 0.69 | 0.73 | (1, 1) |
| ss_cold | 0.96 | **1.01** | (1, 8) |
| ss_hot | 0.73 | 0.79 | (1, 1) |
| ff_cold | 0.92 | 0.89 | (1, 1) |
| ff_hot | 0.53 | 0.58 | (1, 1) |

    Not fixed. The check holds the row at tt (0.73 dB); the miss at ss_cold stands in
    doc/records.md. Its cause is the one entry 82 found: the core's gain rises with
    swing at ss_cold (an expansive cubic, which the model's compressive shapes leave
    out), so (1, 8), whose swing on ap-an is 1.8 times (1, 15)'s, is held later on
    transistors than on the model. Three attempts are recorded (entries 69, 81, 82);
    the best figure at ss_cold is 0.96 dB (entry 82, on the schematic replica). Rows
    model_iip3 and model_gain_maxin hold at every corner in the same run: 0.97 dB
    worst (ff_cold) and 0.89 dB worst (ss_hot, (0, 15) at +9.06 dBm).

96. **The model reads the band code and the enable.** The tank is the tank with every
    band bit off (code 0), G || C || (L + R) as before, and each bit adds a capacitance
    in series with a resistance across op-on (its MIM pair through its switch), switched
    in by the level of its pin: `ddt(lb C V(op, xb))` and `V(xb, on)/R` on an inner node
    of each bit. Each bit's R and C are fitted over the five points from 2.2 to 2.6 GHz
    to the block runs of gibat_out at its own code less code 0 (codes 1, 2, 4); codes 3
    and 7 are run as well and check that the bits add: the sum misses each run by at
    most 0.07 % of its largest |y| (five corners). The enable's level multiplies the
    core's and the follower's forward admittances (nil gain when low) and moves the
    outputs' DC reference from the follower's output level, `s_vo` (its block run's
    operating point: 0.99 V at tt), to vdd. The wake-up is not modelled. The bits at the
    five corners (bench model, run build/signoff/model5 on commit 2d8b158, block runs of
    the schematic gibat_out):

| corner | bit 0 | bit 1 | bit 2 | tank alone, code 4 (lossless) |
|---|---|---|---|---|
| tt | 25.5 fF, 70.5 ohm | 51.2 fF, 40.4 ohm | 104.5 fF, 21.4 ohm | 2.624 GHz |
| ss_cold | 29.6 fF, 77.3 ohm | 58.9 fF, 41.7 ohm | 119.2 fF, 21.6 ohm | 2.462 GHz |
| ss_hot | 29.6 fF, 116.0 ohm | 58.8 fF, 60.7 ohm | 119.0 fF, 30.9 ohm | 2.462 GHz |
| ff_cold | 21.8 fF, 21.2 ohm | 44.2 fF, 19.9 ohm | 91.0 fF, 12.2 ohm | 2.809 GHz |
| ff_hot | 21.7 fF, 77.5 ohm | 44.2 fF, 47.5 ohm | 90.9 fF, 25.8 ohm | 2.809 GHz |

    A bit's R is that of the difference between its code and code 0, so it holds the
    off state's loss as well as the switch's: Q 30 for bit 2 at tt and 18 at ss_hot, not
    the 55 that spice/gibat_out.spice gives the switch with its MIMs.
97. **Band bits fitted as g + j w c: the band gap rose from 0.068 to 0.092 dB** (bench
    model, tt, a run of 2026-12-21 while designing). Cause: a bit's loss is that of a
    series R and C, w^2 C^2 R, which rises 40 % from 2.2 to 2.6 GHz; a constant g missed
    bit 2 by 9.7 uS, 1 % of the tank's conductance. Fix: each bit as its series R and C
    (entry 96); the miss fell to 0.7 uS, the same as the tank's own fit at code 4, and
    row model_band went back to 0.068 dB at tt.
98. **The model's transient stopped again at its first steps, on implicit equations**
    ("timestep too small" at about 0.1 ps on an implicit equation of the model, benches
    model_p1db at (1, 15) and model_drive at (0, 1), tt; bench model's ac ran).
    Cause: OpenVAF writes a pin's level times ddt() as an implicit equation; the model
    had several (the range's and the gain code's weights), and the start failed or ran
    on changes that
    should not matter: with the bits' capacitances set to zero it ran, with bit 2 as a
    plain parallel capacitor it failed, with `lb C ddt(v)` in place of `ddt(lb C v)` it
    ran. Fix: every weighted reactance is a charge under ddt, the weight inside
    (`YW(w, g, c, x)`: w g x + ddt(w c x)); with the pins held the equations are the
    same. Both benches then ran at tt (run build/signoff/m4 on commit 2d8b158): rows
    model_ip1db 0.76 dB, model_iip3 0.78 dB, model_gain_maxin 0.20 dB, all met. The
    datasheet of 30eff68, before the band bank, had 0.73, 0.51 and 0.14 dB: the IIP3
    gap grew by 0.27 dB (model 1.74 dBm, transistors 0.96 dBm); whether from the
    bank's switches in the circuit or from the model was not separated. `make records`
    (JOBS=2, doc/records.md of commit 87e779d, the model's code that of 2d8b158) ran both
    benches at the five corners; rows judged at tt, the other corners recorded (dB):

| corner | model_ip1db (worst state) | model_iip3 | model_gain_maxin |
|---|---|---|---|
| tt | 0.76 (1, 1) | 0.77 | 0.20 |
| ss_cold | **1.19** (1, 8) | 0.05 | 0.75 |
| ss_hot | 0.93 (1, 1) | 0.21 | 0.76 |
| ff_cold | 0.84 (1, 8) | **1.17** | 0.83 |
| ff_hot | 0.60 (1, 8) | 0.79 | 0.60 |

    Not fixed: ss_cold's IP1dB miss is entry 85's (1.01 dB there), and ff_cold's IIP3
    gap rose from 0.97 dB (entry 85); the circuit moved under the model (the band bank)
    and the split between the two was not measured.
99. **The fit's gap at the two band codes** (bench model, `signoff sim
    signoff/gibat.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, run
    build/signoff/model5 on commit 2d8b158, 7.3 CPU minutes for the five corners;
    model against the channel with the extracted core). Code 4 is the locked rows'
    code; the bench compares code 3 as well (row model_code, 0.5 dB at every corner),
    since code 3 has every bit opposite to code 4: between the two, each bit's fit is
    in the channel once switched in and once out. Code 3 runs states (1, k) and (0, k),
    k = 15, 8, 4, 1, at 2.2, 2.4 and 2.6 GHz (the tank moves every state alike; the
    32 states at a second code cost 0.45 CPU minutes a corner, eight cost about 0.1).
    Worst gain gaps, model minus transistors:

| corner | code 4, 2.4 GHz, 32 states (row model) | code 4, 2.2 and 2.6 GHz (row model_band) | code 3, 2.2 to 2.6 GHz (row model_code) | worst of code 3 at |
|---|---|---|---|---|
| tt | 0.004 | 0.068 | 0.072 | (0, 15), 2.6 GHz |
| ss_cold | 0.006 | 0.092 | 0.094 | (0, 15), 2.6 GHz |
| ss_hot | 0.006 | 0.098 | 0.101 | (0, 15), 2.6 GHz |
| ff_cold | 0.010 | 0.050 | 0.051 | (0, 15), 2.2 GHz |
| ff_hot | 0.013 | 0.054 | 0.055 | (0, 15), 2.2 GHz |

    The code-3 gap tracks the code-4 band gap: both are the low range's (0, 15) at the
    band edge away from the tank's peak, not the bits.
    At the 21 crossings (`make records`, 36 CPU minutes) the three rows lie within
    0.016, 0.099 and 0.102 dB (ss_cold_rhcl). doc/records.md holds the band code table
    (the code of most gain in (1, 15) at 2.2 to 2.6 GHz): at 2.6 GHz the slow corners
    take code 0 (ss_hot 9.33 dB, where code 4 gives 4.51 dB on the model), the fast
    ones code 2 or 3; no corner or crossing runs out of codes at 2.2 GHz (code 7 or 5).

How the model benches work (`benches/model.py`; the fits in `gibat/modelfit.py`):
one ac deck holds the attenuator in each range, the follower and the tank at band
codes 0, 1, 2, 4, 3 and 7 (and the follower's operating point), each block copy with its own bias block and its own ground strap (one function,
block_copy, writes every copy), each port driven in turn by a floating 1 V source
and the other shorted through 1 uF, metered (differential Y parameters at five points
from 2.2 to 2.6 GHz); a second deck holds the core twice (one copy a driven port) and
steps its pins through the 16 codes (codes 1 and 15 in bench model_drive). Every Y
parameter is fitted as g + j w c over the five points, the tank at code 0 as
G || C || (L + R) and each band bit as a series R and C (entry 96), and the follower's as a Thevenin source (the log prints its gain -y21/y22 and
impedance 1/y22). Benches model_p1db and model_drive then run transient staircases
of the attenuator in each range (from the 100 ohm source to +26 dBm, the core's
code-15 input as load), the core at code 15 (driven at ap-an, outputs held at vdd)
and the follower (driven at op-on, into the mixer load), and a two-tone of each block
that compresses (2.4 and 2.5 GHz, one 10 ns beat) at the level it has in the
channel's two-tone: each compressor takes the block's small-signal cubic from its
two-tone and its knee from its staircase (entries 80 to 82), or none where the sweep
never falls 1 dB. The model card goes into the run folder; the model and the
transistor channel then run through benches/fixture.inc: the 32-state ac at 2.2, 2.4
and 2.6 GHz at band code 4 (benches model and model_p1db: rows model and model_band)
and eight states at code 3 (bench model: row model_code), one staircase
a state for the IP1dB of (1, 15), (1, 8), (1, 1) and (0, 15) (model_p1db: the
model's in 0.5 dB steps, then the transistors' at two small-signal levels and two
levels 0.75 dB either side of the model's knee, 8 ns each, measured over their last
4 ns, moved out in 1.5 dB steps until they hold the 1-dB point; row model_ip1db),
and in bench model_drive the two-tone of (1, 15) (2.400 and 2.410 GHz, -25 dBm each,
one beat period from 6 ns; row model_iip3) and one 8 ns tone at each range's largest
operating input in (0, 1), (0, 15) and (1, 1) (row model_gain_maxin). The logs print
every parameter with the block run it came from, the compressors and cubics left
out, both channels' figures; `make records` reads the transistors' figures there.

106. **The model's IIP3 over its 1 dB at ff_cold** (`make records` on commit 921ecb0,
    2026-12-21: gap 1.20 dB at ff_cold, 0.80 at ff_hot, 0.81 at tt, 0.16 and 0.24 at
    the ss corners; the model's IIP3 is always the higher). The channel's two-tone at
    ff_cold with the core's output current metered (a scratch copy of the top level,
    while designing): -110.6 dBc at ap-an, -66.3 dBc in the core's output current,
    -66.8 dBc at op-on and -57.0 dBc at the load. The core alone with its outputs held
    at vdd gives -72.1 dBc, the follower alone -60.6 dBc, and -66.8 with -60.6 dBc add
    to the load's -57.0: the follower's block run holds, and the missing products are
    the gm units' own under their outputs' swing. Attempt 1: the core's staircase and
    two-tone (at the channel's tones, since the tank would weigh products 100 MHz off
    unlike the tones) with its outputs metered into the tank at code 4, the follower
    and the mixer load. The IIP3 gap at ff_cold fell to 0.54 dB, but the IP1dB gap of
    (1, 1) at ss_hot went from +0.33 to -1.56 dB: the outputs' swing scales with the
    code, and a compressor on the units' input applies code 15's swing at every code.
    Both benches also took 12 CPU minutes (the loaded staircase alone 5). Not taken.
    The fix needs a term in the tank's voltage (the units' current falling with the
    outputs' swing), fitted from a run that swings the outputs at a small code. Row
    model_iip3 stays judged at tt in the check (0.81 dB there) and the miss at
    ff_cold stands in signoff/pending.

## Datasheet generator

44. **Mismatch bars crashed the phase-error plot** ("yerr must not contain
    negative values"): the nominal phase can lie outside the samples' spread. Fix:
    a line from each state's sample minimum to maximum, the nominal as a marker.
45. **The 32-state plot came out at 106 kB.** Fix: each PNG cut to a 64-colour
    palette (7 to 30 kB).
46. **The phase plot jumped near 2.2 GHz**, where the maximum state's phase sits
    near +/-180 deg. Fix: each state's phase is plotted relative to (1, 15) at each
    frequency.
47. **A dropped parameter line in a model log went unnoticed.** Fix: the
    generator requires the same parameter names at every corner (tested).
48. **A missed mismatch sample hid the stretch word** in a row's status. Fix: the
    verdict and the stretch word are kept apart (tested).

## Stress bench (bench stress)

Bench stress (`benches/stress.py`; measurement in `gibat/stress.py`; record
`doc/stress.md`, written by `gibat/stressdoc.py`; `make stress`) gives each range's
largest operating input and absolute maximum input (review W5). It takes every kit
device of the channel from signoff's netlist (the core as extracted) and the top
level, and follows over tone staircases at 2.4 GHz, from the benches' 100 ohm source:
each junction's forward and reverse bias (an nfet's source and drain to its body, a
pfet's to its n-well, each n-well to the substrate, the followers' isolated p-wells
to their deep n-well at vdd and that well to the substrate; the pins' diffusions are
the bypass switches' sources), each nfet_01v8's and pfet_01v8's gate-to-source,
gate-to-drain and drain-to-source voltage (magnitudes, source and drain as
netlisted, since the channel's ends swap), and the voltage across each MIM. It runs
both ranges at codes 15 and 1: code 15 swings the tank, the followers and the
steering pairs most, code 1 holds fourteen off steering gates at vlo under the tank
and is the state of W5's 1-dB point. Each level is held 8 ns and read over its last
3 ns; coarse staircases 4 dB apart, then fine ones 4/3 dB apart in the bracket of
each crossing, for every code within 1 dB of its range's lowest. A limit's crossing
is interpolated in source amplitude between the last level under and the first over.
The largest operating input is where the first quantity crosses its operating
limit; the absolute maximum, its absolute limit.

| quantity | operating limit | absolute limit | source |
|---|---|---|---|
| gate to source, gate to drain, drain to source | 1.95 V | 1.95 V | SkyWater SKY130 PDK documentation, Device Details, "1.8V NMOS FET" and "1.8V PMOS FET": operating voltages where the SPICE models are valid, V_DS and V_GS 0 to 1.95 V (pfet, to -1.95 V); gate to drain as gate to source. The kit gives no higher (absolute) figure for these devices |
| junction, forward | 0.3 V | the built-in potential: 0.729 V (n+ to p-well), 0.6587 V (p+ to n-well), 0.5348 V (wells) | operating: "1.8V NMOS FET", V_BS up to +0.3 V; absolute: the kit's SPICE models, pbs of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, pb of sky130_fd_pr__model__parasitic__diode_ps2dn (the lowest of the wells' diodes), where the junction conducts fully |
| junction, reverse | none | 9.5 V (n+), 9.0 V (p+, wells) | Device Details, "Diodes", e-test table: lower spec limits of BVNE and BVPE |
| across a MIM | 5.0 V | 5.0 V | Device Details, "MiM Capacitor": V_c0 - V_c1 0 to 5.0 V |

The kit's pfet_01v8 range (V_BS down to -0.1 V) allows only 0.1 V forward; the
figures hold every junction to 0.3 V, as the review asked, and the bench prints
beside them where a pfet junction first passes 0.1 V. The simulator runs at reltol
1e-3 in this bench: on (1, 15) at tt (12 ns levels, -18 to +12 dBm) every kind's
largest peak came within 2 mV of reltol 1e-4 and the drain-to-source crossing read
5.16 dBm in both, for 0.7 of the CPU time. A limit counts as crossed when a peak
passes it by more than 1 mV, the peaks' resolution.

Settled levels: with 24 ns levels (tt, state (0, 1), a scratch deck) the binding
junction read 0.486 V at +12 dBm from 6 ns into the level to its end, and at +15 dBm
0.767, 0.763 and 0.762 to 0.764 V over windows ending 6, 8 and 12 to 24 ns in. Each
run reads every figure again from each half of its window and fails if the two
differ by more than 0.1 dB, and compares each fine staircase's first level with the
same level of the coarse one (history). With 16 ns levels at ss_cold and ss_hot the
figures moved by at most 0.03 dB (a scratch copy of the bench, runs of 2026-12-21:
2.29, 9.20, 12.75 dBm at ss_cold and 4.58, 9.06, 13.38 dBm at ss_hot).

Results at five corners (runs of 2026-12-21 while designing, the core extracted:
ss_cold and ss_hot with the bench of commit 9dbca9b, tt and the ff corners with its
next form, the rest rule of entry 77, which changes nothing where the supply is
within 1.95 V; `make stress` keeps tt, ss_cold and ss_hot in doc/stress.md):

| corner | largest operating input, high range (dBm) | absolute maximum, high (dBm) | largest operating input, low range (dBm) | absolute maximum, low (dBm) | CPU (min) |
|---|---|---|---|---|---|
| tt | 5.12 | 5.12 | 9.76 | 14.52 | 6.4 |
| ss_cold | 2.30 | 2.30 | 9.20 | 12.74 | 5.7 |
| ss_hot | 4.58 | 4.58 | 9.06 | 13.36 | 6.4 |
| ff_cold | 5.83 | 5.83 | 10.55 | 15.09 | 5.8 |
| ff_hot | 5.05 | 5.05 | 10.45 | 14.15 | 5.7 |

In the high range the steering nfets of state (1, 15) set both figures: the tank's
swing above vdd puts their drain-to-source voltage (op or on to the x node) at
1.95 V. In the low range the bypass switches' sources on the pins reach 0.3 V forward
at +9.1 to +10.6 dBm and their built-in potential at +14.5 (tt) and +15.1 dBm
(ff_cold); at ss_cold, ss_hot and ff_hot the steering nfets of (0, 15) reach 1.95 V
first (12.74, 13.36 and 14.15 dBm) and set the absolute maximum. The worst corner was found by running all five: ss_cold for the high
range and the low range's absolute maximum, ss_hot for the low range's largest
operating input (0.14 dB under ss_cold's). The steering drivers' pfets, whose drains
drive the steering gates s3..s0, pass the kit's 0.1 V pfet figure in the high range
at -0.03 dBm (ff_cold) to 4.75 dBm (ss_hot), below the largest operating input at
every corner but ss_hot: the tank's swing kicks s3 up to 0.14 V over vdd at 5 dBm
(tt). This is reported, not judged.

77. **At ff (1.98 V) the supply alone puts devices over the kit's 1.95 V.** The
    first cut held devices to the supply at those corners; the drivers' first
    pfets (gate on the pin, drain on sb) then read 1.981 V at the lowest level,
    -2 dBm, state (1, 1), kicked 3 mV over vdd by the x nodes through the dump gates,
    and both ff corners stopped with no figure. Cause: the specification's supply
    (to 1.98 V) lies 30 mV over the kit's figure, and any kick adds to it. Fix: the
    kit's 1.95 V at every corner; a quantity already over its limit at rest (the DC
    point before the tone) sets no figure, and the bench prints how many there are
    and the largest of them at the largest operating input (15 quantities at
    1.9805 V, ff_cold). Open: the supply range against the kit's figure lies outside
    this bench.
78. **Levels over about +16 dBm do not settle in the low range.** At +18 dBm (tt,
    (0, 1), 24 ns levels) the bypass switches' gate-to-source rose from 1.86 to
    2.16 V over the level and was still rising, and the pins' junction fell from
    0.95 to 0.82 V: rectified junction current lifts vatt, whose sink takes about
    110 uA. The figures would move with the hold there, as W5 found for (0, 1)'s
    1-dB point. Every crossing at the five corners lies at or under +15.1 dBm, where
    the peaks settle; the halves check stops the bench if one ever lands higher.
79. **The bench's CPU over the aim.** 5.7 to 6.4 CPU minutes a corner while the
    machine was busy (4.3, 4.3 and 6.0 in `make stress` on c1632c5 at tt, ss_cold
    and ss_hot) against the aim of 5 (limit 10): in the low range codes 15 and 1
    cross within 0.04 dB at the same pins' junction, so both are refined (seven
    staircases a corner). Not changed: refining one code only would leave the
    other's figure to the coarse staircase's interpolation.


## Gain budget (bench stages, state (1, 15), 2.4 GHz)

From `signoff sim signoff/gibat.toml stages --corner tt,ss_hot` on commit d575381
(the core extracted; `make` runs it at tt; the CI check leaves it out, as no row
reads it). The plan's column is the architecture's paper budget.

| term | plan (tt) | tt | ss_hot |
|---|---|---|---|
| attenuator, bypassed | -0.7 | -0.55 | -0.72 |
| coupling MIM into the gm gates | -0.4 | -0.72 | -0.63 |
| gm x R_tank, with the x-node loss | +13.3 | +14.58 | +12.61 |
| follower into the mixer model | -3.1 | -3.05 | -3.46 |
| total (row gain_max) | 9.1 | 10.26 | 7.80 |

The core's term falls 2.0 dB at ss_hot: the units' current is set by the constant-gm
core and tracks its resistor, and the tank sits off 2.4 GHz at the slow corners
(entry 24). The coupling loses 0.2 dB more than on the schematic: the extracted gate
nodes carry 226 fF each, 62 fF of it the MIMs' bottom plates.

## Band select

Three binary bits of switched MIM pairs sit across the tank (spice/gibat_out.spice):
a bit on adds its pair's capacitance, so code 0 tunes highest and code 7 lowest, and
code 4 centres the tank at 2.4 GHz at tt. Bench trim finds, at each corner, the code
of most gain of state (1, 15) at 2.2, 2.3, 2.4, 2.5 and 2.6 GHz (input pins to load,
as bench ac), then runs the 32 states at each chosen code and takes bench ac's phase
RMS there. It moves the pins' DC sources with `alter` (an op and an ac sweep a state,
no reset): one sweep a code for the search, then 32 states a distinct chosen code, all
over the five frequencies. Bench func rests the channel after a band edge to each code
that the search picks at tt.

Results (schematic blocks, extracted core with capacitance; bench trim from
`signoff sim ... trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit 9cfd669,
bench func from the same command with func on commit 65bc1e7; CPU minutes a corner
read from the runs' file times, two runs side by side on a busy machine):

| corner | band_gain_min dB (>= 6, goal 7) | at | band_phase_rms deg (<= 4) | at | codes for 2.2 / 2.3 / 2.4 / 2.5 / 2.6 GHz | trim CPU min | func quiet_mv | func CPU min (band part) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.24 | 2.2 GHz | 1.26 | 2.6 GHz | 7 5 3 2 0 | 1.8 | 0.0042 | 8.2 (1.2) |
| ss_cold | 8.03 | 2.2 GHz | 1.22 | 2.5 GHz | 5 3 1 0 0 | 2.3 | 0.0032 | 8.3 (1.2) |
| ss_hot | 7.79 | 2.2 GHz | 1.65 | 2.5 GHz | 5 3 1 0 0 | 1.6 | 0.0040 | 6.6 (0.9) |
| ff_cold | 9.93 | 2.2 GHz | 1.14 | 2.6 GHz | 7 7 6 4 3 | 2.2 | 0.0056 | 6.4 (0.9) |
| ff_hot | 9.41 | 2.2 GHz | 1.26 | 2.6 GHz | 7 7 6 4 2 | 2.6 | 0.0053 | 4.7 (0.8) |

86. **The bank's budget.** Each bit alone at 2.4 GHz (block deck, tt, schematic: op
    and on at vdd, 1 V differential ac; on = gate at vdd and plates at vss, off = gate
    at vss and plates at vlo, 0.454 V from the channel's operating point), and its
    switch alone at the same bias:

    | bit | C on fF | C off fF | step fF | switch R on ohm | switch C off fF | Q on | Q off | G on / off uS |
    |---|---|---|---|---|---|---|---|---|
    | 0 | 28.6 | 2.8 | 25.8 | 75.8 | 2.1 | 31.7 | 11.0 | 13.6 / 3.8 |
    | 1 | 56.9 | 5.4 | 51.5 | 37.9 | 4.2 | 32.0 | 20.9 | 26.8 / 3.9 |
    | 2 | 115.4 | 10.7 | 104.7 | 19.0 | 8.4 | 31.7 | 37.7 | 55.0 / 4.3 |

    An on bit's Q is set by its switch (1 / (w C R) = 31 for bit 0); an off bit's loss
    is the two 100 kohm plate feeds. The tank block (gibat_out alone, differential)
    loads 2.149 mS at 2.4 GHz at code 4, of which the bank is 62.6 uS: 0.26 dB of gain
    and a loaded Q of 3.86 against 3.97 without the bank's loss (w C = 1 / (w 8 nH)
    = 8.29 mS). At code 7 the bank costs 0.39 dB, at code 0 0.05 dB; the core's and the
    follower's loading are not counted, so the share in the channel is a little less.
    The channel's gain peak of (1, 15) per code (scratch ac sweeps, 1.9 to 3.1 GHz in
    10 MHz steps, peak by a parabola through the top three points; the same netlists
    as the runs above):

    | code | tt GHz / dB | ss_cold | ss_hot | ff_cold | ff_hot |
    |---|---|---|---|---|---|
    | 0 | 2.671 / 11.17 | 2.539 / 9.61 | 2.529 / 9.49 | 2.831 / 12.75 | 2.813 / 12.27 |
    | 1 | 2.598 / 10.88 | 2.466 / 9.26 | 2.458 / 9.11 | 2.757 / 12.54 | 2.740 / 12.03 |
    | 2 | 2.530 / 10.60 | 2.401 / 8.94 | 2.393 / 8.76 | 2.687 / 12.32 | 2.671 / 11.78 |
    | 3 | 2.468 / 10.35 | 2.339 / 8.64 | 2.332 / 8.44 | 2.623 / 12.13 | 2.609 / 11.57 |
    | 4 | 2.406 / 10.06 | 2.280 / 8.33 | 2.273 / 8.10 | 2.556 / 11.89 | 2.542 / 11.30 |
    | 5 | 2.352 / 9.83 | 2.227 / 8.07 | 2.221 / 7.82 | 2.501 / 11.72 | 2.489 / 11.11 |
    | 6 | 2.302 / 9.60 | 2.178 / 7.81 | 2.173 / 7.55 | 2.448 / 11.54 | 2.436 / 10.90 |
    | 7 | 2.255 / 9.39 | 2.132 / 7.58 | 2.127 / 7.30 | 2.400 / 11.38 | 2.389 / 10.73 |

    A code step moves the peak 2.0 to 2.7 % (47 to 73 MHz at tt); the range is 2.255 to
    2.671 GHz at tt, -6.3 % and +11.0 % about code 4's 2.406 GHz. The peak gain falls 1.8 dB from code
    0 to code 7 at tt: the inductor's parallel loss falls with frequency, and the bank
    adds 0.34 dB of it. A block deck run outside signoff needs ngspice's
    `ngbehavior=hsa`, which signoff's runs set: without it the bias block's nshort
    model stopped on a negative Dsub.
87. **The gain-best code sits one code above the centring code, and the corners run
    off the bank's ends.** At tt the search takes code 3 for 2.4 GHz (10.129 dB)
    over code 4 (10.053 dB), whose peak is at 2.406 GHz: since the peak gain rises
    with the tank's frequency, the most gain at a given frequency comes from a code
    tuned a little above it. So bench func rests at codes 7, 5, 3, 2 and 0 (the tt
    picks), apart from the walk's code 4. At ff code 7 peaks at 2.39 to 2.40 GHz, so
    2.2 and 2.3 GHz both take code 7 on the tank's skirt (9.93 dB at 2.2 GHz,
    ff_cold); at ss code 0 peaks at 2.53 to 2.54 GHz, and 2.5 and 2.6 GHz both take
    it. Neither end sets the row: the least gain is at 2.2 GHz at every corner, worst
    at ss_hot (7.79 dB, code 5, which peaks at 2.221 GHz, inside the range), where the
    slow corner's gm and the inductor's lower parallel resistance at 2.2 GHz set it.
    Not changed: a wider bank would raise only the fast corners' 2.2 GHz gain, whose
    least, 9.41 dB at ff_hot, clears the row by 3.4 dB.
88. **The trim search read no 2.6 GHz point at ss and no 2.3 GHz point at ff**
    (bench trim at the five corners on commit 65bc1e7: four corners ended with
    "frequency 2.6e+09 Hz is not one point of the analysis"). Cause: the 32-state
    runs swept only from the least to the largest frequency a code was chosen for,
    and ngspice's `ac lin 2 2.5e9 2.6e9` gives one point, 2.5 GHz (its step adds up
    past the stop). Fix: every state over the whole band, `ac lin 5 2.2e9 2.6e9`, as
    the search (no cost seen: 1.8 CPU minutes at tt, 2.0 before, on a busy
    machine); the reader still fails on any missing point.
89. **Bench func's band rests over their CPU aim.** The first cut (a 0.5 ns lead,
    a 2 ns tone burst and the walk's rest of 6 ns ring-down and an 8 ns window, five
    codes, 83.5 ns) took 1.9 CPU minutes at tt against 1.5 (bench func, tt, a run of
    2026-12-21 while designing). A 4 ns ring-down left the tone's tail in the window
    (39 uV differential against 0.9 uV after 6 ns; the band part alone, tt). Fix: a
    1.5 ns burst from 0.2 ns after the edge, the 6 ns ring-down kept and a 4 ns window
    (9.6 cycles): 59.7 ns, 0.8 to 1.2 CPU minutes a corner. All eight codes would take
    about 1.9 at tt.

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
16. **VGA core current at power-up.** At ss_cold the bias started late in the
    supply ramp and vatt stepped from 0 to 0.35 V in a few ns; through the coupling
    MIMs the gm gates rose with it and the core drew 2.7 x its settled current for
    about 30 ns (bench powerup, `icore_peak_pct`). With vbn held (entry 30) the core's
    peak is 0.0005 % at ss_cold and 4.8 % at ff_cold.
36. **The vbsf branch overshoots at power-up** (no row reads it; the plan's budget is
    10 % for every loop): its current peaks 7 to 18 % above settled, vatt 12 to
    68 %, vlo up to 59 %. Its small-signal margin is 62.7 deg or more at the five
    corners and 21 crossings (bench flat_loop, entry 107), so this is a large-signal
    start. Two attempts made it worse (a diode branch 4 x wider with CC's zero left
    where it was: margin 18 deg, entry 107; a MIM on va: 30 to 45 deg). It needs its
    own start-up path.
37. **Fast supply ramps.** With a 100 ns ramp (the bench's is 1 us) the constant-gm
    core overshoots 51 to 72 % (45 to 64 % before entry 30); the replica loop stays
    at 0 %. 20 us and 100 us ramps: at most 0.06 % (scratch runs of bench powerup).
38. **Range change settling** (review H6): 0 to 1 settles to 0.2 dB in 50 ns of the
    60 ns that the function benches allow (the gate feed's tail, 10 kohm x 3.2 pF).
    Not changed: rows function and function_typical hold with 0.1 dB. Measured
    with long holds this was 81 ns at tt and 132 ns at ss_cold: entry 55.

## Crossed corners

Each block's shortest bench, outside CI, at the crossings that the specification's
ranges allow: sf and fs at both temperature ends (-40, 85 C) and both supplies
(1.62 `lo`, 1.98 V `hi`) with the typical passives; ff at 1.62 V and 85 C; ss at
1.98 V and -40 C; and the passives crossed against the transistors (`rclo`: res and
cap low, `rchi`: high, `rhcl`: res high and cap low, `rlch`: the reverse), at each
process's own supply. Benches: ac (attenuator, tank, followers, the channel's
rows), core (the drawn core), powerup and bias_loop (bias). `make crossed` runs
them (configurations in signoff/crossed/). Not run at the crossings: p1db, noise,
func and the mismatch run.

What failed on the channel as it was before this change (run of 2026-12-20 on
commit 1110c18, the core still schematic): bias_overshoot at 8 of the 20 crossings,
worst 30.7 % at sf_cold_lo_rchi (entry 30); every other row held. Found during
the change: gain_max 6.75 dB at ss_cold_rhcl with the tank first centred at
2.52 GHz (entry 24). No case is left failing, so no project row was added for
one. idd, which the specification sets at typical only, reads 7.1 to 13.5 mA at
the crossings (13.5 at ff_hot_rlch: the constant-gm current rises as 1/R^2 with
the low resistor corner).

Final figures: `make crossed` on commit b6c7273 (channel benches with the core
extracted), and the core column from bench core on the extracted core after it
moved onto the shared top level and fixture (the commit after 5b9c4aa). Every row
met at every crossing.

| corner | gain max dB | span dB | step dB | phase RMS deg | phase from source deg | gain law dB | core phase deg | bias overshoot % | start-up us | idd mA | vbn loop PM deg | band min dB | att. phase deg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lo | 10.23 | 24.66 | 1.57 | 0.92 | 1.01 | 0.18 | 1.12 | 0.04 | 1.26 | 8.45 | 94.2 | 7.91 | -0.24 |
| sf_cold_hi | 11.17 | 24.93 | 1.71 | 0.93 | 1.17 | 0.18 | 1.17 | 0.01 | 1.12 | 9.04 | 93.6 | 8.84 | -0.68 |
| sf_hot_lo | 10.06 | 24.26 | 1.92 | 1.18 | 1.03 | 0.20 | 1.20 | 0.00 | 1.11 | 10.14 | 93.5 | 7.73 | 0.34 |
| sf_hot_hi | 10.91 | 24.62 | 1.57 | 1.04 | 1.11 | 0.21 | 1.25 | 0.49 | 1.01 | 10.85 | 93.1 | 8.56 | -0.24 |
| fs_cold_lo | 9.00 | 24.48 | 1.57 | 1.03 | 1.07 | 0.17 | 1.29 | 0.02 | 1.19 | 8.40 | 94.4 | 6.75 | -0.49 |
| fs_cold_hi | 9.96 | 24.89 | 1.65 | 1.10 | 1.14 | 0.17 | 1.33 | 0.01 | 1.02 | 8.91 | 93.9 | 7.69 | -1.13 |
| fs_hot_lo | 9.21 | 24.01 | 1.92 | 1.24 | 1.32 | 0.21 | 1.36 | 0.00 | 1.00 | 10.05 | 93.8 | 6.96 | 0.12 |
| fs_hot_hi | 10.11 | 24.54 | 1.57 | 1.13 | 1.20 | 0.21 | 1.42 | 0.68 | 1.03 | 10.70 | 93.4 | 7.84 | -0.70 |
| ff_hot_lo | 9.74 | 24.04 | 1.93 | 1.26 | 1.46 | 0.14 | 1.47 | 0.04 | 1.00 | 12.57 | 93.3 | 7.01 | -0.20 |
| ss_cold_hi | 8.73 | 24.93 | 1.74 | 0.73 | 1.19 | 0.20 | 0.93 | 0.05 | 1.24 | 7.70 | 94.2 | 6.05 | -0.41 |
| ss_cold_rclo | 9.23 | 24.21 | 1.93 | 0.91 | 1.16 | 0.07 | 1.15 | 0.02 | 1.13 | 10.60 | 94.1 | 6.52 | -0.60 |
| ss_hot_rclo | 9.27 | 23.77 | 1.93 | 1.12 | 1.52 | 0.09 | 1.31 | 0.00 | 0.99 | 13.22 | 94.0 | 6.49 | -0.14 |
| ff_cold_rchi | 9.95 | 25.14 | 1.92 | 0.75 | 1.64 | 0.26 | 0.95 | 0.03 | 1.25 | 7.49 | 93.7 | 7.32 | -0.55 |
| ff_hot_rchi | 8.69 | 24.66 | 1.63 | 0.90 | 1.13 | 0.30 | 0.92 | 0.49 | 1.01 | 8.67 | 93.4 | 5.89 | 0.39 |
| ss_cold_rhcl | 7.62 | 24.70 | 1.58 | 1.11 | 1.07 | 0.04 | 1.28 | 0.05 | 1.24 | 7.26 | 93.7 | 4.40 | -1.32 |
| ss_hot_rlch | 9.45 | 23.60 | 1.92 | 1.39 | 0.91 | 0.24 | 0.84 | 0.00 | 1.06 | 13.22 | 94.8 | 7.22 | 1.39 |
| ff_cold_rhcl | 9.73 | 25.33 | 1.92 | 1.42 | 1.39 | 0.06 | 1.49 | 0.05 | 1.09 | 7.49 | 92.9 | 6.55 | -2.02 |
| ff_hot_rlch | 10.75 | 24.29 | 1.92 | 0.99 | 0.81 | 0.32 | 0.82 | 0.55 | 1.03 | 13.51 | 93.6 | 8.54 | 0.66 |
| sf_cold_lo_rchi | 8.92 | 24.77 | 1.61 | 0.80 | 1.18 | 0.22 | 0.82 | 1.24 | 1.39 | 7.17 | 94.5 | 6.27 | 0.36 |
| fs_cold_lo_rchi | 7.46 | 24.61 | 1.57 | 0.83 | 0.93 | 0.23 | 0.98 | 0.02 | 1.31 | 7.11 | 94.7 | 4.74 | 0.05 |


101. **Start-up at the crossings after the power-down's changes** (the start-up's
    series device XMS2 at W = 0.42, L = 2 and its ender XMDT at L = 0.15, W = 4,
    entry 93): benches powerup and bias_loop at the 21 crossings (`signoff sim
    signoff/crossed/gibat_crossed.toml powerup bias_loop`, commit 912f182 on
    2026-12-21; schematic blocks, extracted core): start-up 0.98 to 1.378 us (worst
    sf_cold_lo_rchi), bias overshoot at most 3.14 % (sf_cold_lo_rchi; 1.24 % before),
    vbn loop phase margin 92.4 deg or more. The row idd that signoff judged there is
    the specification's tt-only row (14.8 mA at ss, 1.98 V, 85 C, res low), printed
    at every corner named by --corner.

## Checks made once (block decks, tt)

- The on bypass switch (nfet_01v8, W=300 um, Ron 3.3 ohm) in .noise: positive,
  0.83 x 4kT/Ron in power (0.913 in voltage) at 10 MHz; not negative or nan as the
  kit's thick-oxide switch is known to be.
- The poly resistors make noise in .noise: the attenuator's output noise matched
  4kT Re(Zout) to 0.998 in both states at 2.4 GHz.
