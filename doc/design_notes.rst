Design notes
============

These notes keep each design failure met so far, with its cause and its fix, and the figures that
decided it. Every figure here comes from the schematic, with estimated wire loads, and names the
run that made it. ``sim BENCH CORNER`` stands for ``signoff sim signoff/pumice.toml BENCH --corner
CORNER``, and ``fixture run`` for a scratch script on the command benches' fixture
(benches/fixture.py) with the same header and cells as a ``sim`` run. ``latch block run`` is a
transient of pumice_latch alone at tt with ideal clock edges, run while its first cut was drawn. That
bench was a scratch deck and is not kept, so its figures cannot be rerun from the project.

Latch
-----

Tail switch below the mirror
   With the clocked switch between the tail mirror and VSS, every clock edge kicked the mirror's
   source and, through its gate capacitance, the IBIAS line that also feeds the trim tail. The
   switch now sits between the pair's source and the mirror's drain. A later fixture run at tt with
   the switch moved back below the mirror doubled the LSB (trip at code 0 beyond -86 mV), so the
   kick is still there.

Trim switch in the drain
   With the code switch in series with each unit's drain, a code moved the units' drain
   capacitance from one side to the other. The trip point ran from +21 to -24 mV across the codes
   with no trim current at all (latch block run). Each unit's drain now sits on XP or XN at every code, and its
   switch is in its source, so a code moves current and never capacitance.

Clocked trim tail
   A trim tail switched by CKI did not settle within the integration phase (about 0.3 ns), and the
   units carried almost none of their current when the decision was made (latch block run). The trim tail is not
   clocked. Its current runs through the precharge devices in reset, which lowers XP and XN by
   about 60 mV before each decision.

LSB of the whole macro
   The first latch (pairs 12/0.15 um, standard threshold, 20 uA trim tail) gave an LSB of 5.1 mV
   in the latch block run but 3.42 mV in the whole macro (``sim trim_range tt``), a reach of 25.5 mV
   against the specification's 30 mV. Its CAL step also ran from 0.37 to 0.66 LSB between codes.
   Pairs of 6/0.3 um raised the LSB to 4.80 mV and brought the CAL step to 0.48 to 0.52 LSB, but
   the noise estimate at ff_hot rose from 0.86 mV (a scratch run of the noise deck with the
   first latch) to 1.24 mV (``sim noise ff_hot``) and the tail
   headroom at 0.9 V fell. The pairs are now nfet_01v8_lvt, 12/0.15 um, for headroom, with a 40 uA
   trim tail for the LSB. trim_range then gives an LSB of 5.08, 5.48 and 6.41 mV and a reach of
   38.1, 41.1 and 48.1 mV at ss_cold, tt and ff_hot (``sim trim_range`` at the three corners), with
   the CAL step between 0.48 and 0.62 LSB.

Decision memory
   The trip point followed the previous decision by 2.8 mV at tt (code 7, bisection after a cycle at
   +20 mV against one at -20 mV, fixture run), more than half an LSB. Two causes were found in the
   waveforms. The NAND gates of the SR latch load LAT_P and LAT_N by a capacitance that depends on
   the state they hold, so the clock edge kicked the two latch outputs apart by about 1 mV in the
   direction of the last decision. And the 1 um precharge devices left 1.5 mV of the last decision on
   XP and XN at the next edge. Two equal inverters now buffer each latch output inside
   pumice_srlatch, and the XP and XN precharge devices are 2 um wide. The memory fell to 0.07 mV
   (same fixture run), and trim_range now prints it as ``memory_mv``. The delay at ss_cold and 0.9 V
   went from 1.36 to 1.50 ns (``sim delay ss_cold``), with the trim tail raised to 40 uA in the same
   step. Trip points measured before this fix, including the first threshold-error
   table, carried up to 2.8 mV of this memory.

Bias nodes settle over about 15 cycles
   Kickback pumps TRIM_G (by +48 mV), IBIAS (by -8 mV) and, at a nonzero threshold, TH_N, for about
   15 cycles after the operating point (fixture run at tt, THR = 3, 1.4 V). During that time TH_P -
   TH_N reads up to 67 mV at THR = 3, and it settles to 59.6 mV. A trip point bisected in 2-cycle
   runs from the operating point is therefore wrong at a nonzero threshold by up to about 5 mV. At
   THR = 0 both TH nodes hang from one tap and the trim and tail currents come from the same
   IBIAS, so there the bisection holds. Threshold trip points are now taken on a slow ramp of
   0.5 mV a cycle after 16 cycles of warm-up, and the ramp bench dwells 16 cycles at the foot of
   each triangle.

Threshold gain follows the sense common mode
   The plan takes the threshold gain as one because each pair has a fixed tail current. In the
   transient it is not. In reset the mirror empties the node between the clocked switch and the
   mirror, and the pair's source floats one threshold below its gates. When CKI rises that node is
   charged through the pair to about one Vgs below the pair's common mode (0.2 V at 0.9 V, 0.6 V
   at 1.4 V, 0.38 V for the threshold pair at 1.14 V, from a fixture run at tt). That charge is
   comparable with the integration charge on XP and XN, and the pair carries it while its gm is
   high, so a pair's gain grows with its common mode. At 0.9 V the threshold is amplified, and at
   1.4 V it is reduced. The same effect scales the trim current referred to the input, so the
   trimmed offset moves with common mode.

   With the present latch (low-threshold pairs of 12/0.15 um, 40 uA trim tail, buffered SR latch)
   the steady-state trip error at THR = 3 (60 mV), code 7, no mismatch, is +10.8 mV at 0.9 V,
   -1.3 mV at 1.15 V and -6.3 mV at 1.4 V (slow-ramp fixture runs at tt). The ramp row needs the
   error and the trim residual together to stay under 8 mV. In the third CI run it fails at tt and
   1.4 V by 2 decisions, and its worst is 17 decisions at ss_cold and 0.9 V.

   Three attempts at the cause were made (low-threshold pairs, more drain capacitance, the switch
   below the mirror), each compared with the standard-threshold pairs by fixture runs at tt with
   2-cycle bisection from the operating point. They ran before the memory fix and before the
   settling above was known, so each figure carries up to about 5 mV of both:

   .. list-table::
      :header-rows: 1

      * - Latch
        - error at 0.9 V
        - 1.15 V
        - 1.4 V
        - LSB, mV
      * - pairs 6/0.3, standard threshold
        - beyond +33 mV
        - not run
        - not run
        - 4.80
      * - pairs 6/0.3, low threshold
        - +19.1 mV
        - +5.0 mV
        - +1.2 mV
        - 4.47
      * - same, with 20 fF more on XP and XN
        - +15.6 mV
        - +4.8 mV
        - +1.6 mV
        - 4.65
      * - pairs 12/0.15, low threshold, 30 uA trim tail, clocked switch below the mirror
        - +10.2 mV
        - +4.2 mV
        - -0.1 mV
        - beyond 6 mV

   A fourth try switched the tail devices at their gates, between VSS and IBIAS, so that no node
   between a switch and a current source empties in reset. Its first cut gave no consistent trip
   point at 60 mV and 0.9 V within six ramp positions, and it was not pursued further here.
   None of these closes the ramp row. The fix has to keep the charge that a tail carries at turn-on
   independent of the pair's common mode, or give the threshold pair the sense common mode. It is
   the first item of the next round of design work. Until then the ramp and ramp_mismatch rows are
   pending. The offset_trimmed row, which is taken at the zero threshold, is met on the schematic at
   0.9, 1.15 and 1.4 V (4.61 mV at worst, third CI run).

Sense pair compression with a large trim offset
   The trim current is balanced by the sense pair alone, so at a nonzero threshold the sense pair
   carries the threshold and the trim offset together while the threshold pair carries the
   threshold only. At code 15 (41 mV of trim at tt) the steady-state trip error is +3.8 mV at
   THR = 1 and +14.8 mV at THR = 2, and at THR = 3 OUT toggles along the ramp, so that point has no
   trip point (``sim trim_range`` at tt, which counts it in ``thr_undecided``). At ss_cold THR = 2
   and 3 at code 15 both toggle, and at ff_hot the error at THR = 3 is +19.3 mV (both CI runs). At code 7 every
   threshold error stays within 2.3 mV at every corner. This is the mechanism of the second review's
   first case, and the ramp_mismatch row covers it.

Noise estimate
   The noise testbench holds XP and XN at their mid-integration voltages through large inductors,
   runs .noise from the sense input to XP - XN, and integrates from 1 kHz to 1/(2 t_int), with t_int
   from a transient at the same corner (0.17 ns at ff_hot). It gives 0.72, 0.55 and 1.00 mV at tt,
   ss_cold and ff_hot (first CI run). The input pairs give most of it, and flicker noise slower than
   1 kHz is taken as offset drift. At mid-integration the cross-coupled devices are off, so their
   noise and the reset kT/C noise are not in the figure, which is therefore optimistic. The pairs of
   6/0.3 um tried earlier gave 1.24 mV at ff_hot, over the limit.

Testbenches
-----------

Transient step
   A maximum step of 20 ps moved trip points by up to 2 mV against 10 ps (latch block run). Decisions use 10 ps and the delay
   bench 5 ps.

Threshold readout in the function bench
   The function bench first read TH_P - TH_N at the sample instant of each block's last cycle,
   which is after the next block's THR change. It now reads it at the clock edge of that cycle.

Power window
   The power bench's averaging window ended on the last time point, and floating-point rounding put
   it outside the waveform. The run is now one cycle longer than the window.

Run time
--------

The first whole run of ``.ci/run`` in a clean clone (24 December 2026) took 18.5 minutes on 8 cores
and 133 CPU minutes. Each run below is one ngspice process on one core, so its wall time, read from
the times of its files, stands for its CPU time. The plan's column is the estimate of the
architecture's verification table. A second whole run, after trim_range learned to count threshold
points with no single trip point, took 20.0 minutes and 141 CPU minutes and ended SIGNOFF OPEN. The
third, of commit 8748e56 on 25 December 2026, took 18.8 minutes and 135 CPU minutes and ended SIGNOFF
OPEN with the same figures. The fourth, of commit 6a5a260 on 25 December 2026 after the testbenches
took their end-code trip points from one place in the fixture, took 19.2 minutes and 138 CPU
minutes, ended SIGNOFF OPEN with the same figures again, and is the run that the README's results
name. The table holds the per-run times of the first run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, tt
     - ss_cold
     - ff_hot
     - CPU minutes
     - Plan, CPU minutes
   * - function
     - 3
     - 34
     - 32
     - 33
     - 1.6
     - 2
   * - trim_range
     - 3
     - 449
     - 374
     - 416
     - 20.6
     - 2
   * - trim
     - 24
     - 82
     - 84
     - 86
     - 33.6
     - 52
   * - trim_dnl
     - 12
     - 209
     - 233
     - 237
     - 45.2
     - 38
   * - delay
     - 9
     - 22
     - 23
     - 20
     - 3.2
     - 3
   * - ramp and ramp_mismatch
     - 9
     - 192
     - 182
     - 194
     - 28.0
     - 29
   * - noise
     - 3
     - 2
     - 3
     - 3
     - 0.2
     - 3
   * - power
     - 1
     - 63
     -
     -
     - 1.0
     - 2

The total is close to the plan's 131 CPU minutes without the model, but the split is not.
trim_range is ten times the plan, because it now also measures the memory, the CAL step and nine
threshold trip points, each on a slow ramp after a warm-up. trim is faster than planned. Its search
and three trip points take about 140 cycles, at about 0.6 s of CPU a cycle for the whole macro. trim_dnl is slower
because each of its 16 trip points is bracketed one LSB either side of a straight-line prediction
and needs 8 runs of 2 cycles from the operating point. The model bench is not built yet. The
longest single run (trim_range at tt, 449 s) sets a floor of about 8 minutes on any number of cores.

Two testbench forms differ from the plan. delay and power are command testbenches on the fixture
rather than decks, because the delay bench needs a trip search first and both use the tested
measurements of the ``pumice`` package.

Listed misses
-------------

``test_end_beyond_reach_is_rejected[offset0-0]`` in tests/test_trim.py is a strict expected
failure. The code-0 end check runs with CAL set, as the procedure requires, and trips at 8 LSB of
offset. A part at the reach plus 2 mV with an LSB of 4.3 mV has T(0) = +2.0 mV, inside half an LSB,
so it is accepted, whereas the design review asks for it to be rejected. Its residual after trim is
still within half an LSB.
