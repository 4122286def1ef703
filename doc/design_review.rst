Design review
=============

The plan was read before any design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand and reported the faults below, each with its failing case; the
figures in that column are their hand calculations on the plan, not simulation results. A
second reading of the plan added two cases (C1 and C2). After the first circuit, the latch and its
trim were changed, and the changed plan was read again in the same way (S1 to S5, below). The table keeps each fault, the fix that is
now in the design, and the test or run that covers it. A run named here is one of
``signoff run signoff/pumice.toml`` or ``signoff sim signoff/pumice.toml BENCH``, and its figures
come from the extracted core (latch and SR latch extracted, ladder and clock driver schematic)
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With the CAL unit on the side that raises the trip point, a part with +1.0 mV of offset and
       an LSB of 4.3 mV ends the search at code 6 and keeps -5.45 mV.
     - serious
     - The CAL unit sits on XP, the side that lowers the trip point, by half an LSB.
     - ``test_small_positive_offset_lands_on_code_7`` and
       ``test_small_negative_offset_lands_on_code_8`` in tests/test_trim.py, then the trim bench.
   * - R2
     - A CAL unit added under a fixed trim tail changes how the tail divides, so its step runs from
       0.40 to 0.58 LSB between codes 0 and 15.
     - serious
     - The CAL unit always conducts, steered to XP or to VDD, so 16 units conduct in every state.
     - trim_range prints ``cal_step_lsb_code0``, ``_code7`` and ``_code15``.
   * - R3
     - Trim units on the threshold pair's tail either amplify the threshold (60 mV trips at 72 to
       79 mV) or lose current when THR moves.
     - serious
     - The trim units had a third tail of their own with every gate on TRIM_G, and the sense and
       threshold pairs were the same device with equal tails. That fix was replaced after the
       first circuit (S2).
     - The threshold bench at codes 0, 7 and 15 and 0.9 and 1.4 V. Then the ramp, ramp_offset and
       ramp_mismatch rows.
   * - R4
     - At a fixed unit current the LSB grows about 1.6 times from -40 C to 125 C, so no single LSB
       meets both the trim range and the trimmed offset.
     - serious
     - Unit current mirrored from IBIAS, never from VDD. LSB budgeted per corner, with a trim
       current that falls with temperature as the fallback.
     - trim_range prints ``lsb_mv`` beside ``reach_mv`` at every corner. Then offset_trimmed at
       ff_hot.
   * - R5
     - A device on one drain node alone (the idle CAL unit) gives 1.7 to 3.3 mV of systematic
       offset, taken straight off one reach.
     - serious
     - Every device on XP has its mirror on XN, the CAL steering included. Trim units keep their
       drains on their own node at every code and switch in their sources.
     - trim_range prints ``reach_low_mv``, ``reach_high_mv`` and ``offset_systematic_mv`` (codes 7
       and 8).
   * - R6
     - The end check at code 15 could not tell a part at -33 mV from one at -40 mV.
     - serious
     - Code 0 is checked with CAL set and rejected on a low majority. Code 15 is checked with CAL
       clear and rejected on a high majority.
     - ``test_end_within_reach_is_accepted``, ``test_end_beyond_reach_is_rejected`` and
       ``test_end_check_uses_cal_set_at_code_0_and_clear_at_code_15``. The case at code 0 and the
       reach plus 2 mV is a listed miss (see the design notes).
   * - R7
     - The noise budget held at tt alone and reaches about 1.43 mV at ff_hot.
     - serious
     - The budget is set at ff_hot (1.11 mV).
     - The noise bench, run at ff_hot while designing and in CI at every corner.
   * - R8
     - Timing one OUT edge misses the slower polarity, about 0.1 ns at ss_cold.
     - moderate
     - The delay bench applies 2 mV on both sides, each after the opposite decision, and reports the
       slower edge.
     - The delay bench. ``test_slower_edge_picks_the_larger_either_way`` and
       ``test_clock_to_output_rise_and_fall`` in tests/test_measure.py.
   * - R9
     - Pricing extracted rows at the schematic rate and 30 cycles per trip point put CI at about
       230 CPU minutes.
     - moderate
     - Trip points are bracketed one LSB either side of a prediction and bisected in 6 steps of 2
       cycles. The ramp runs at 0.9 and 1.4 V only, and the long benches set ``minutes``.
     - The CPU table in the design notes, from one timed CI run in a clean clone.
   * - C1
     - A trim found at the zero threshold may not hold at 60 mV, where the sense pair carries the
       threshold and the trim offset together and compresses. The locked ramp row runs without
       mismatch, so it trims to code 7 or 8.
     - serious
     - The case held in the first latch, where the threshold gain also followed the sense common
       mode. Switched-width trim on the threshold side (S2) removed it: ``ramp_mismatch`` on three
       fixed-seed samples at ss_cold and 0.9 V and ``ramp_offset`` with 28 mV of each sign make no
       wrong decision on the extracted core.
     - The ramp_mismatch and ramp_offset rows, and the threshold bench at codes 0 and 15.
   * - C2
     - Offset, DNL and delay could pass on the schematic although the specification holds them on
       extracted transistors.
     - serious
     - Once the latch and SR latch are drawn, the trim, trim_dnl and delay benches build the macro
       with their extracted netlists from the same run and fail when either is missing. The rule is
       written beside those benches in signoff/pumice.toml.
     - The layout keys of pumice_latch and pumice_srlatch in signoff/pumice.toml. Every bench of the
       macro then simulates both as extracted, and a missing layout fails the run.

Second reading, after the first circuit
---------------------------------------

S1 and S2 were found in the first circuit's waveforms and in scratch edits of its netlist at tt.
S3 to S5 come from a reading of the changed plan by hand. The column "Held" says what the runs named
there showed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 20 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Held
   * - S1
     - Clocked tails emptied the node under the switch in reset, and the pair refilled it at turn-on
       with a charge that grows with its common mode. At tt, code 7 and 60 mV the trip point was 66,
       56 and 52 mV at 0.9, 1.15 and 1.4 V.
     - serious
     - The tails are never switched. They conduct through the precharge devices in reset, so the
       common-source nodes stay at their operating points.
     - threshold_error at 0.9 and 1.4 V, the ramp row at 0.9 and 1.4 V.
     - Yes for the common mode. The ramp row is met at every corner at 0.9 and 1.4 V on the
       extracted core, and the code-7 threshold errors at 0.9 and 1.4 V differ by 1.5 mV at most
       at tt.
   * - S2
     - Trim current balanced by the sense pair alone put the threshold and the trim offset on the
       sense pair together, past its linear range. At tt, code 15 and 60 mV the trip point was 142
       instead of about 100 mV, and at ss_cold two points had no trip point.
     - serious
     - Switched-width trim on the threshold pair. The units have the threshold devices' type and
       length, with their gates on TH_P or TH_N and their switches in their sources, so at the trip
       point both pairs carry the same differential.
     - threshold_error at codes 0, 7 and 15, ramp_offset with 28 mV of each sign, ramp_mismatch.
     - Partly. The code-15 error at 60 mV fell from 41 mV to under 5 mV and ramp_offset makes no
       wrong decision, but threshold_error misses (6.75 mV at ff_hot, code 0, in the CI run of commit
       7dc0dc5 on the extracted core, settled trip points), a gain error of the threshold side that
       moves with corner, and is pending.
   * - S3
     - Trim units of 0.8 x 0.15 um match poorly, so the step between codes 7 and 8 is wide where most
       parts end. Two short low-threshold pairs also gave an untrimmed sigma near 13 mV.
     - serious
     - Units of 1 um2 of gate, by length (1 x 1 um). The threshold side, on quiet nodes, carries the
       area that the untrimmed sigma needs. A step sigma of 0.1 LSB would need about 6 um2 units,
       which the delay does not allow, so the DNL and offset rows are held on their samples instead.
     - trim and trim_dnl on their mismatch samples at every corner, and the model's trim-yield
       record over 1000 parts a corner with unit mismatch drawn (``make trim-yield``).
     - Partly. offset_trimmed (3.25 mV at worst, settled) and trim_dnl (0.69 LSB) are met on the
       extracted core in the CI run of commit 7dc0dc5. The 0.1 LSB budget is not met: the trim_dnl
       samples give about 0.22 LSB rms for the step between codes 7 and 8, and the model's
       trim-yield record over 1000 parts a corner puts 34 parts at ff_hot above 5 mV of residual
       offset at 1.15 V (runs of commit b495109, design notes, Model).
   * - S4
     - Offsets that arise as current on XP and XN, a tail-mirror ratio error and unequal source
       resistance at TH_P and TH_N return in part at the upper thresholds, and no bench with mismatch
       looked there.
     - serious
     - Tail mirrors drawn as one common-centroid group of equal units. Series resistors in the TH_P
       path give TH_P the source resistance of TH_N at every tap. The threshold bench runs on
       mismatch samples too.
     - threshold_error_mismatch and threshold_undecided_mismatch on three fixed-seed samples at every
       corner, at 0.9 and 1.4 V.
     - No. The mismatch rows of the threshold bench moved to a sweep outside CI
       (``make threshold-mismatch``). Its one run (clean clone of commit e494bd9, extracted core) gave
       1.75 to 8.25 mV, worst at ss_cold and 1.4 V,
       against 3 mV, mostly the gain error that the nominal part shows too.
   * - S5
     - Unclocked tails at about 55 uA and a larger threshold side on XP and XN leave the delay line
       without support.
     - serious
     - Tails of 60 uA, the threshold side at L = 1 um with 1 um units to keep XP and XN small, a
       compact layout around the drain nodes, and SR latch buffers skewed to switch early on the
       latch's falling edge.
     - delay at every corner on the extracted latch and SR latch, latch_resolve in the latch's own
       configuration.
     - No. The delay row misses on the extracted core at ss_cold and 1.4 V: 2.42 ns, then 1.99 ns
       with low-threshold first buffers in the SR latch (CI run of commit 7dc0dc5), with about
       22 fF of wiring on each drain node. Three drawings and the SR latch change are in the
       design notes.

Also found sound by the reviewers: the budget sums, the 76-cycle search, keeping a bit on a high
majority, the string current at the hot, low-resistance corner, the SR latch holding with the clock
stopped, precharge leaving no memory after a large step, and the absence of stability and start-up
rows (the tails are biased from IBIAS and nothing is self-biased).

Not checked by the reviewers and left to simulation: regeneration time, tail headroom at 0.9 V, the
drift of the trimmed offset with common mode, kickback, flicker noise, the majority vote under
noise, the model's accuracy and the layout.
