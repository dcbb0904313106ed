# GIBAT review table

One line for each serious finding of the plan's design review (R1 to R11): the run
or test that keeps it, and its status on the current circuits. Figures are from the
schematic (no block is drawn yet), from the CI check of 2026-12-20 (`signoff run
signoff/gibat.toml` in `.ci/run` on a clean clone of commit f4f4e75: every corner
and the 30-sample mismatch run) unless another run is named.

| finding | kept by | status |
|---|---|---|
| R1 follower bias falls at -40 C | bench powerup prints `isf_ma` (per follower) at every corner; bench p1db at ss_cold and ff_cold | row ip1db met at both cold corners (-8.2 dBm ss_cold, -7.4 dBm ff_cold). Follower current 2.57 mA at tt, 2.24 at ss_cold, 2.20 at ss_hot, 3.04 at ff_cold, 3.14 at ff_hot: the 2.3 mA budget (not a locked row) is missed by 0.06 to 0.10 mA at the slow corners; the vbsf branch is flat with temperature, the drop is the sinks' process corner |
| R2 replica did not copy the units' drain voltage | gibat_bias's replica is the whole unit stack (gm nfet W=8 under a steering nfet held near vdd); powerup prints `icore_ma` and `irep_ua` at every corner; row bias_overshoot | core current 3.93 mA at tt (plan 4.0); replica stack 132 uA tt, 84 ss_cold, 126 ss_hot, 129 ff_cold, 201 ff_hot (constant-gm: the current follows the core's resistor and mobility). Row bias_overshoot pending: 19.4 % at ss_cold (replica loop), 1.0 % or less at the other corners |
| R3 maximum gain optimistic at ss_hot | row gain_max at every corner | met: 10.26 dB tt, 7.47 dB ss_hot (target 7). Per-block gain breakdown at tt and ss_hot in docs/design-notes.md (bench stages) |
| R4 compression budget at the wrong corner | row ip1db at every corner; the follower's own swing ratio from its block run | met at every corner, worst -9.4 dBm (ss_hot); follower swing ratio 0.49 at the 0.32 V peak differential tank swing of -15 dBm (block deck, tt) |
| R5 stability row could not see an oscillation | row stability: bench func rests the input after each of its eight states and reads differential and common-mode peaks | met at every corner (at most 0.018 mV) |
| R6 off steering devices above 1.98 V | bench p1db prints vgd/vds of the signal and dump steering nfets and of the follower at the level past the 1-dB point | largest: dump steering gate-drain 1.54 V (ff_cold), signal steering drain-source 1.31 V (ff_hot), follower gate-drain 0.48 V (ff_hot); under 1.98 V at every corner |
| R7 model double-counted follower and tank | row model | not yet applicable: the model is not built (pending) |
| R8 CI did not fit | CPU minutes per bench and the CI run's wall time in the README | the whole check took 31 CPU minutes, 290 s wall on 8 cores (CI run of 2026-12-20); per-bench minutes in the README. On 2 cores: about 16 minutes (31 CPU minutes over 2 cores; estimated, not run) |
| R9 low range lagged ~5 deg | rows phase_rms and phase_rms_mismatch; the attenuator's own low-range phase from its block run | met: 1.16 deg worst corner, 1.28 deg worst mismatch sample; attenuator alone within 0.31 deg of bypass at four corners (block deck). Its per-corner print in a project bench is not built yet |
| R10 planted fault 2 might not be caught | signoff's faults check | not yet applicable: the faults are not written (pending) |
| R11 follower in triode at ff_hot | bench p1db's stress print at ff_hot (`vgd_sf_v`) | holds: gate 0.48 V above drain at ff_hot, under its threshold (~0.65 V) |
