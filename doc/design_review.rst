GIBAT: cases from the second review of the plan
================================================

Cases found by reading the plan and the specification, checked against the
circuits and benches as built. Each entry says what the case is, whether it held,
and what keeps it now.

1. Gain bits crossed inside the core
------------------------------------

*Case.* If the gain pins were wired to the wrong binary groups inside the VGA core
(g3 to the one-unit group, g0 to the eight-unit group), every row of the plan would
still pass: the states still exist with the same set of gains, so span and step,
which sort the states by gain, do not change; gain, noise, compression and current
are measured at code 15, which is unchanged; the function rows compare transient
with ac gain of the same netlist; and a model fed from the same block would agree.
Nothing held the code-to-gain map to the pin table's law, gain ~ k/15.

*Held.* Yes, for the plan as written.

*Kept by.* The project's own row ``gain_law`` (``signoff/gibat.toml``): bench ac
prints ``law_err_db``, the worst gap, over both ranges and codes 2 to 15, between a
state's gain relative to code 15 of its range and 20 log10(k/15). It must stay
within 1 dB at every corner. The measurement's test
(``tests/test_measure.py::test_law_catches_crossed_bits``) crosses g3 and g0 in an
ideal state table and sees a gap over 10 dB while span is unchanged. The model, not
built yet, takes its per-code transconductance from the pin table's law scaled by a
block run at code 15, which is written into its entry on the pending list.
