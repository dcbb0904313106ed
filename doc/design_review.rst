GIBAT review table
==================

Every finding of the plan's review (R1 to R11), of the second review of the plan
(S1) and of the review of the first channel (H1 to H6), and the findings of this
cut (N1, N2): the failing case, its severity, the fix or the reason for none, and
the test or run that keeps it; M1 and M2 are findings of the model's construction. Figures are from the CI check of commit 6bda8ad
(``.ci/run`` on a clean clone, 2026-12-20; channel benches with the VGA core
extracted) unless another run is named.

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
     - row model: the model is not built (pending)
   * - R8
     - CI did not fit
     - serious
     - coarse-then-fine p1db, mismatch at 2.4 GHz only
     - CI wall and CPU time in the README: about 130 CPU minutes, 1364 s wall on
       8 cores (CI check of c01dc39, with bench model and planted fault 1), against
       the plan's 50; the extracted core tripled the transients' time. Open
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
     - tank centred between the slow corners and the low-capacitance crossings;
       a wider band would cost the slow corners' peak gain (design note 24)
     - ac prints ``gain_band_min_db`` (unlocked): 4.96 dB worst, ss_hot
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
     - none: rows function and function_typical hold with 0.1 dB; a faster
       change needs a low-impedance vatt driver (design note 38)
     - rows function, function_typical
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
