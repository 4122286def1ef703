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
       drains on their own node at every code and are switched at their gates.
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
       length, with their gates switched between TH_P or TH_N and VSS, so at the trip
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

Also found sound by the reviewers: the budget sums, the search length, keeping a bit on a high
majority, the string current at the hot, low-resistance corner, the SR latch holding with the clock
stopped, precharge leaving no memory after a large step, and the absence of stability and start-up
rows (the tails are biased from IBIAS and nothing is self-biased).

Not checked by the reviewers and left to simulation: regeneration time, tail headroom at 0.9 V, the
drift of the trimmed offset with common mode, kickback, flicker noise, the majority vote under
noise, the model's accuracy and the layout.

Third reading, after the drawn second latch
-------------------------------------------

The drawn second latch met every ramp row but left the delay, the threshold error and the latch's
resolve time open. This reading ran the landed macro at a corner that the locked corners did not
hold, ran a continuous-ramp threshold check at tt, and then read the changed plan by hand (T5 to T9).
The figures in the failing-case column come from those runs and from hand calculations on the plan.
The column "Held" says what the runs named there showed on the third latch, in the whole CI run of
commit 040b197 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 20 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Held
   * - T1
     - ss at 1.62 V and 125 C lies inside the specification's ranges but was not a locked corner. The
       extracted second latch took 1.86 and 1.90 ns there at 0.9 and 1.15 V, and at 1.4 V every
       decision at -2 mV after a high one came out high: the latch was not back at its reset level
       when CKI rose.
     - serious
     - ss_hot (ss, 1.62 V, 125 C, passives high) is a locked corner. Every node that a clocked device
       moves is reset before the next rising CKI, the FEED nodes of the regenerative stage included.
     - Every row at ss_hot; the memory row at 0.9 and 1.4 V at every corner; the crossings on the
       extracted core.
     - Partly. Every row runs at ss_hot, where the delay is 1.41 ns at worst. The memory row holds at 1.4 V at every corner but misses at 0.9 V at ss_hot and ff_hot (0.28 and 0.36 mV), and it is pending. The crossings (make crossings on commit 6701b51) hold the delay and the function on both netlists and miss the memory at 0.9 V.
   * - T2
     - The tails carried the regeneration as well as the integration, and XP and XN cannot fall below
       the tail nodes, so speed and swing followed the tail current and the common mode. At ss_cold and
       1.4 V the delay was 1.99 ns and the latch output still 0.52 V 2 ns after the edge.
     - serious
     - A regenerative stage of its own: low-threshold pfet inputs on VDD gated by XP and XN, feed
       switches, cross-coupled nfets, reset to VSS and buffered by an inverter into the SR latch.
     - delay at every corner and common mode; latch_resolve on the drawn latch.
     - Yes for the delay row: 1.69 ns at worst (ss_cold, 1.4 V), 1.41 ns at ss_hot, on the extracted core. latch_resolve, timed in the latch's own testbench, stays above 0.8 ns at ss_cold and ss_hot and is pending.
   * - T3
     - The sense pair at half the threshold side's length gave a threshold gain of 0.89 at ff_hot to
       1.07 at ss_cold, 6.75 mV of threshold error against 3 mV.
     - serious
     - The sense pair and the threshold side are the same device and length (nfet_01v8_lvt,
       L = 2 um), made of the same 1 um fingers as the units, on equal tails, the sense pair as wide
       as the threshold side at the middle code to the nearest finger.
     - threshold_error and threshold_undecided at every corner.
     - No. At 1.4 V the threshold error is negative at every corner and code, up to 5.75 mV at ss_hot (code 15); at 0.9 V the step at code 7 is long at every corner, up to 4.25 mV at ss_cold (CI of aafb5a1). It is pending with four attempts.
   * - T4
     - The step between codes 7 and 8 (30 units) had a sigma of about 0.22 LSB and the LSB reached
       7.01 mV at ff_hot, so 34 of 1000 model parts kept more than 5 mV after trim.
     - moderate
     - Units of 2 um2 (0.10 LSB of step sigma at the hot corners, 0.14 at ss_cold, by estimate) and
       an LSB window of 4.3 to 6.5 mV.
     - make trim-yield with spreads from trim_dnl's samples; offset_trimmed at every corner.
     - In part. The LSB lies from 4.46 mV (ss_cold) to 6.22 mV (ff_hot), and the trim DNL is 0.19 LSB at worst on the mismatch samples. The trim-yield record is in the datasheet.
   * - T5
     - A late clocked pull-down on XP, XN or the tail nodes drives every input device and trim unit
       into deep triode each cycle: about 550 uW at tt and about 1.5 mV of threshold shift at 60 mV.
     - serious
     - No pull-down. XP and XN fall only through the pairs, and only the regenerative stage's own
       nodes swing rail to rail.
     - power at tt; threshold_error; the delay bench's commit drop.
     - Yes. No device pulls XP or XN down, and the commit drop is printed at every corner. The power row misses (382.4 uW) for other reasons: the clock driver and the 50 uA tails.
   * - T6
     - With the sense pair as large as a threshold side whose units hold 0.1 LSB, a fixed integration
       time reaches a gain of only about 1.2 at ss_hot, so the latch-side offset and noise grow.
     - serious
     - The stage commits at a drop of XP and XN set by its input pfets' threshold, not at a time, and
       the chain from unit area to drain capacitance and time was worked at each corner.
     - The design notes' integration chain; the commit drop at every corner; noise with the stage's
       devices in the estimate.
     - In part. The commit drop runs from 0.35 V at ff_hot to 0.81 V at ss_cold, so the gain at commit is about 2.3 at ff_hot, below the 3 aimed at. The noise estimate, the stage's devices included, is at most about 0.8 mV.
   * - T7
     - A delayed clock from an inverter chain does not follow the integration time (the kit's inverters
       are about twice as fast at ff_hot as at ss_hot), and its falling edge overlaps the reset.
     - serious
     - No delayed clock. The stage is timed by XP and XN themselves.
     - noise at ff_hot; power at tt; threshold_error at ff_hot.
     - Yes. The noise estimate at ff_hot is about 0.8 mV against 1.2, and no clocked path runs after the decision.
   * - T8
     - The ramp guard of 8 mV did not hold the decision memory: a part at +4.95 mV of trimmed offset and
       +3.0 mV of threshold error trips at 67.95 mV, and 0.25 mV of memory moves it past 68 mV.
     - moderate
     - The threshold error's budget falls to 2.75 mV and the guard sums offset, threshold error and
       memory.
     - ramp, ramp_offset and ramp_mismatch; the memory row.
     - Yes for the ramp rows: no wrong decision at any corner, with and without 28 mV of part offset and on the mismatch samples. The memory row is pending at 0.9 V at the hot corners.
   * - T9
     - At a fixed tail current the LSB at ss_hot is above ff_hot's, and the inversion level alone
       cannot hold 4.3 to 6.5 mV.
     - moderate
     - The LSB is set by the pairs' widths at the inversion of L = 2 um; ss_hot and ff_hot bound its
       top.
     - trim_range's LSB and reach at four corners; offset_trimmed and the trim-yield record at ss_hot.
     - Yes. The LSB is 4.46, 5.30, 6.18 and 6.22 mV at ss_cold, tt, ss_hot and ff_hot, inside the window, and the reach is 33.3 mV at worst.

Also found sound at this reading: the budget sums, the LSB law against the second latch's figures, the
delay outside the latch at ss_hot, the tail headroom at 0.9 V and ss_cold, CAL with 16 conducting
units, and the search length. The plan's estimate of the fixed power lines (IBIAS 18 uW, string
24 uW) holds, but its 40 uW for the clock driver does not: the extracted macro's clock driver draws
66.6 uW with the drawn latch's CKI wiring (design notes, Power, delay and the precharge devices).

After the third latch
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 20 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Held
   * - U1
     - 2 mV past the trip point after eight cycles 60 mV beyond it: wrong up to four cycles.
     - serious
     - Trim units switched at their gates; weak XP-XN equaliser in reset.
     - step_errors, step_delay
     - Yes: none wrong, 1.78 ns, CI of 0c1e1fa.
   * - U2
     - Model 1 mV above the running macro at ss_hot, codes 13 to 15, unseen after 16 warm-up cycles.
     - moderate
     - Fit and comparison after 32 held cycles. Gate-switched trim removed the slow node.
     - model_trip_running, model_hold
     - Yes: 0.25 and 0 mV, CI of aafb5a1.
   * - U3
     - A code found at 1.8 V and 27 C, held at 1.98 V and 125 C: nominal part's end codes 8 mV off.
     - serious
     - The search runs at the supply and temperature of use.
     - offset_trimmed, searching at each corner
     - Yes, with the code searched at each corner: 3.25 mV, CI of aafb5a1.
   * - U4
     - Search on a running part, ss_cold: votes 4 cycles after a bit, threshold 8.5 mV off; 7 of 8 samples end a code high.
     - serious
     - Wait 32 cycles after each code change.
     - ramp_running, search_running
     - Yes, 32 samples: CI of 3d8d8ee.
   * - U5
     - Datasheet blamed a held code's move on the trim step alone; a part's own offset moves too, at any code.
     - moderate
     - Datasheet and README give both causes.
     - No bench holds a code; offset_trimmed searches per corner.
     - Documents only.
