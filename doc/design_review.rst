GIBAT review table
==================

Every finding of the plan's review (R1 to R11), of the second review of the plan
(S1), of the review of the first channel (H1 to H6), of the review of the drawn
core (V1 to V7) and of the review of the resistive core, the model and the
switching times (W1 to W6), and the findings met while building (N1 to N3;
M1 and M2 of the model's construction): the failing case, its severity, the fix or the reason
for none, and the test or run that keeps it. Figures are from the CI check of commit 6bda8ad
(``.ci/run`` on a clean clone, 2026-12-20; channel benches with the VGA core
extracted) unless another run is named; the rows W1 to W6 name the CI check of
commit 30eff68 (2026-12-21) or the record they come from.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 34 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - kept by; status
   * - R1
     - follower bias falls at -40 C (p1db, cold corners)
     - serious
     - own flat branch for vbsf (constant-gm plus Vgs/R)
     - row ip1db at every corner; powerup prints ``isf_ma``. Met; follower 2.2 to
       3.1 mA (2.3 mA budget missed by up to 0.1 mA at the slow corners)
   * - R2
     - replica did not copy the units' drain voltage (idd tt, gain ss)
     - serious
     - whole unit stack replicated, steering nfet saturated, single-stage loop
     - powerup prints ``icore_ma``, ``irep_ua``; rows bias_overshoot, bias_loop_pm.
       Met
   * - R3
     - maximum gain optimistic at ss_hot
     - serious
     - every loss in the budget; coupling 20 x; follower body tied to source
     - row gain_max at every corner; bench stages. Met
   * - R4
     - compression budgeted at the wrong corner
     - serious
     - budget from the output side at the highest-gain corner
     - row ip1db at every corner. Met
   * - R5
     - stability row blind to an oscillation
     - serious
     - a rest window after each of func's eight states, differential and
       common-mode peaks
     - row stability. Met
   * - R6
     - off steering devices above 1.98 V
     - serious
     - steering drivers' low rail at vlo (0.45 V)
     - p1db prints vgd/vds at the 1-dB point. Largest 1.55 V (dump gate-drain,
       ff_cold)
   * - R7
     - model double-counts follower and tank
     - serious
     - follower as a Thevenin source, tank normalised at 2.4 GHz
     - row model at every corner; rows model_band and model_ip1db (the model
       over the band and in compression, V2 and V3)
   * - R8
     - CI did not fit
     - serious
     - coarse-then-fine p1db, mismatch at 2.4 GHz only
     - CI wall and CPU time in design note 84: 1380 s for ``.ci/run`` on 8 cores,
       124 CPU minutes (CI check of 30eff68), within the 25-minute aim (W1); the
       plan's 50 CPU minutes missed: the extracted core tripled the transients'
       time. Open against the plan's figure
   * - R9
     - low range lagged ~5 deg from the pins
     - serious
     - lead MIMs across the bridge resistors
     - rows phase_rms, phase_rms_mismatch; ac prints ``att_phase_diff_deg``. Met
   * - R10
     - planted fault 2 might not be caught
     - serious
     - fault 2 is a value slip that fails phase_rms at every corner
     - signoff's faults check (lead_mim_w60; also shunt_in_phase). Caught
   * - R11
     - follower in triode at ff_hot
     - serious
     - watched; AC-coupled follower gate held in reserve
     - p1db's ``vgd_sf_v``: 0.53 V at ff_hot, under the follower's threshold
   * - S1
     - gain bits crossed inside the core pass every row
     - serious
     - project row gain_law (each range against 20 log10(k/15))
     - row gain_law; ``test_law_catches_crossed_bits``. Met
   * - H1
     - insertion phase from the source: 4.8 deg RMS at tt, 5.6 at ss_hot
     - serious
     - a MIM from each pin to its shunt node matches the ranges' input
       capacitance; lead MIMs retuned (design notes 25 to 27)
     - rows phase_rms_src, phase_rms_src_mismatch; ``test_phase_rms_from_source_known``, ``test_source_referred_rc``.
       Met
   * - H2
     - replica loop overshoot follows the resistor corner: 19.4 % ss_cold, 30.7 %
       crossed
     - serious
     - vbn held until the flat branch runs (design note 30)
     - row bias_overshoot at every corner; crossed corners in the design notes.
       Met
   * - H3
     - gain at 2.6 GHz at the slow corners: 4.44 dB at ss_hot
     - minor
     - a three-bit band select of switched MIM pairs on the tank (pins b2..b0; code 4
       centres 2.4 GHz at tt; design notes 86 to 89, 102, 103); bench trim picks the
       code of most gain for each frequency and corner
     - rows band_gain_min (>= 6 dB; stretch 7), band_phase_rms and stability_band
       at every corner: 7.79 dB least (ss_hot, 2.2 GHz), 1.65 deg, 0.009 mV (CI check
       of commit 3406ab0). Met
   * - H4
     - XPBG 42 mV above saturation at ss_cold, XNPC in triode at ss_hot
     - serious
     - fold on a short, wide pfet_01v8 (design note 33)
     - bias_loop prints each device's headroom: 159 mV or more at the locked
       corners, 40 mV (XNPC) at two crossings
   * - H5
     - common-mode gain from vdd of +10.7 dB at 2.4 GHz
     - serious
     - differential tuning MIMs: no common-mode tank (design note 22)
     - +0.14 to +0.49 dB over the five corners, from a scratch ac deck (not kept,
       no row)
   * - H6
     - a range change settles in 50 ns of the 60 ns allowed
     - minor
     - superseded by V4: the 50 ns came from tt and a 0.2 dB band
     - see V4
   * - N1
     - span under mismatch 20.79 dB on the extracted core (bit mismatch stretched
       the k = 4 to 3 step past 3 dB at the 20 dB line)
     - serious
     - range step raised to 10.4 to 11.2 dB (design note 28)
     - rows span_mismatch, step_mismatch. Met
   * - N2
     - per-code phase budget (+/-1 deg of code 15) missed: code 2 at 2.42 deg, tt,
       extracted
     - minor
     - none yet: the on/off steering devices load op differently (design note 21)
     - row core_phase_rms (RMS, locked) and the channel's phase rows. Met
   * - N3
     - flat branch's loop (vbsf, vatt, vlo): 14.7 deg, 1.8 dB at ss_cold
     - serious
     - RZ 11.4 kohm: CC's zero back on vb's pole (design note 107)
     - rows flat_loop_pm, flat_loop_gm at every corner; 62.7 deg, 10.0 dB worst
       crossed. Met
   * - M1
     - ground-strap DC drops between blocks move the channel's gain by 0.13 dB at
       tt; block runs on plain vss missed it (design note 40)
     - minor
     - bench model runs each block on its strap as spice/gibat.spice has it
     - row model at every corner
   * - M2
     - the attenuator's compression is not reached by +16 dBm in either range, so
       the model's attenuator compressors are lower bounds (design note 43)
     - minor
     - none needed: the channel compresses at the follower first; the bench says
       "a lower bound" in its log, and doc/records.md says which states it sets
     - bench model prints the model's IP1dB beside the p1db bench's in the
       datasheet
   * - V1
     - the core's vss rail: one 0.5 um metal-1 rail labelled at one end; with
       resistance extracted the gm sources rose 9 to 34 mV at tt, the units ran at
       0.66 to 0.89 of the replica's current, gain_max and nf missed at the slow
       corners
     - serious
     - vss bus on metals 1 to 3 with every source strapped, vdd bus on metals 2
       and 3, labels at both ends and the centre, tap rings (design notes 49 to 51);
       the replica copies each drawn finger's extracted source diffusion (design note 68)
     - row unit_current in ``gibat_vga.toml``, extracted with resistance (bench
       core prints each half against the replica); ``make rc`` for the channel's
       gain_max and nf on the resistive core (design notes). Met
   * - V2
     - the model off 2.4 GHz: 0.70 dB off at 2.2 GHz, ss_hot, (1, 1)
     - serious
     - every block as g + j w c over the band, the inductor's series loss, the
       core at each of its 16 codes (design notes)
     - row model_band (32 states at 2.2 and 2.6 GHz, every corner)
   * - V3
     - the model's compression per code: (1, 1) at 4.0 dBm against 7.97 dBm
     - serious
     - compressors from block runs fitted at their 1 and 3 dB points, or left
       out and said to be (design notes)
     - row model_ip1db (four states against the transistors; tt in the check,
       five corners in doc/records.md); row model_ip1db_low1 retired (W5)
   * - V4
     - a range change took 126 ns at ss_cold to settle within 0.1 dB, not the
       50 ns stated; code changes 10 to 14 ns at ss_cold, not 6
     - serious against the datasheet
     - a dummy nfet on vatt in the shunt's phase takes back the range switches'
       channel charge: 17 to 45 ns at every corner (design note 55)
     - bench switching (``make switching``, outside the check since W1) prints
       the four settling times at every corner and at sf_cold_lo_rchi;
       doc/switching.md and the datasheet state them per corner
   * - V5
     - replica tracking: unit to replica current 0.87 to 1.13 at crossed process
       corners (the schematic replica was one W = 8, nf = 4 device)
     - minor
     - replica written finger by finger as the units extract (design note 68)
     - row unit_current at the five corners; ``make crossed`` at the 20
       crossings (design notes)
   * - V6
     - layout details: op beside vdd and on beside vss (6.3 fF imbalance); no
       guard ring; gp and gn 0.4 um apart (13.7 fF); XPPC's junction areas 17 %
       under the rule; bit 0's halves centred only as a pair
     - minor
     - op and on on metal 3 between two vdd lines (equal to 0.02 fF); tap rings
       round the array and the drivers; gp and gn 1.2 um apart (8.0 fF); XPPC's
       areas to the rule; bit 0 unchanged (one unit a side cannot straddle the
       centre) and stated in the README (design notes 52, 53)
     - LVS and DRC in ``gibat_vga.toml``; core_phase_rms
   * - V7
     - common mode: a resonance at 5 to 7 GHz (input common mode to output +14
       to +16.7 dB at 6.3 GHz, vdd up to +9.8 dB); vdd to the output's common mode
       +0.51 dB at 2.4 GHz in (0, 15) at ss_cold
     - minor
     - none in this cut: stable (common-mode mu' at least 1.06 in the review's
       runs); the pseudo-differential chain has full common-mode gain by design,
       and the load it drives is differential
     - row stability (rest windows read the common-mode peak). Open
   * - W1
     - the check did not hold: 1883 s on an idle 8-core machine (about 225 CPU
       minutes); twice loaded, func and p1db passed signoff's 30-minute command
       time-out and the channel ended SIGNOFF FAIL
     - serious
     - the long holds leave bench func for bench switching (``make switching``,
       doc/switching.md); func_all waits 5 ns and reads 3 ns; p1db's staircases
       start near the knee; the model's compression and two-tone at five corners
       move to ``make records``, the check keeping tt (design note 84)
     - the CI run's wall time and each bench's minutes in design note 84: 1380 s
       for ``.ci/run`` (CI check of 30eff68), no run over 6.3 minutes. Met
   * - W2
     - Magic's resistance extraction adds each finger's diffusion and contacts
       (about 100 ohm a 2 um finger) to the kit model's own rsh * nrs (34 ohm a
       side): figures on it are conservative, not the capacitance-only ones
       optimistic
     - serious
     - the duplicate stated with the kit's figures (design note 73), the README
       words changed; the binding gain and noise rows also held on the resistive
       core
     - rows gain_max_rc and nf_rc in ``gibat_vga.toml`` (benches core and
       core_noise, five corners). Met
   * - W3
     - the replica's nrs = 0.23 copied the resistive extraction's chain:
       unit_current 3.17 % at ss, 1.98 V, 85 C, passives low, a crossing in
       neither list; 3.2 to 3.5 % at ff_hot with the chain removed
     - serious
     - the replica half drawn in the array's centre, inside the dummies, with the
       kit's default nrs; reached through port rd (design notes 72, 75, 76)
     - row unit_current at five corners; ``make crossed`` at 21 crossings,
       ss_hot_hi_rclo among them (0.95 %). Met
   * - W4
     - the model's two-tone 5.6 dB optimistic: (1, 15), 2.400 and 2.410 GHz, -25
       dBm each, IIP3 +6.39 dBm on the model against +0.81 dBm on transistors (tt)
     - serious
     - every compressor carries its block's small-signal cubic from a two-tone of
       the block alone at its level in the channel's two-tone; the knee refitted at
       the 1 and 3 dB points, the cubic levelling off before it where the block's
       staircase does (design notes 80 to 82)
     - row model_iip3 (limit 1 dB, tt; five corners in doc/records.md); tests of
       gibat/twotone.py and of the model's products. Met at tt (0.81 dB); 1.20 dB
       at ff_cold in ``make records`` (commit d81961f): the gm units' products
       under their outputs' swing are not modelled (design note 106), pending
   * - W5
     - (0, 1)'s 1-dB point (+17 to +19.5 dBm) lies beyond the devices' rating
       (bypass switches 2.62 V gate to source, the pins' junctions 0.84 V forward)
       and moves with the staircase's hold; no absolute maximum input stated
     - serious against the row
     - bench stress (``make stress``, doc/stress.md, design notes 77 to 79): the
       largest operating input +2.32 dBm high range (ss_cold), +9.06 dBm low range
       (ss_hot); absolute maximum +2.32 and +12.75 dBm; stated in the datasheet.
       Since the band select (design note 102, commit 1828278): +0.90 dBm high
       range (ss_cold), set by the bank's switches, +9.05 dBm low range; absolute
       maximum +2.66 and +12.58 dBm.
       Row model_ip1db_low1 retired: its figure, (0, 1)'s 1-dB point near +19
       dBm, lies beyond the low range's absolute maximum input, where the bypass
       switches and the pins' junctions are already overstressed. The model is
       judged at each range's largest operating input instead
     - row model_gain_maxin ((0, 1), (0, 15), (1, 1); limit 1 dB, tt; five corners
       in doc/records.md)
   * - W6
     - minor: a range change at sf, 1.62 V, -40 C, passives high settles in 47.5
       ns, over the stated worst; gate tracks not mirrored about the steering
       nodes; after a 100 mV supply step at ss_hot (0, 15) to (1, 15) takes 100
       ns; input common mode to the output's at +16.2 dB at 6.3 GHz
     - minor
     - the switching record runs that crossing and names the worst of the corners
       run (48.8 ns, range 1 to 0, sf_cold_lo_rchi, commit d81961f); the gate tracks cross over
       once beside the replica (design note 74). The supply step and the common
       mode: not addressed in this cut
     - ``make switching`` (doc/switching.md); DRC and LVS in ``gibat_vga.toml``.
       Supply step and common mode open
