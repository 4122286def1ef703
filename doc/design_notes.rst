Design notes
============

These notes keep each design failure met so far, with its cause and its fix, and the figures that
decided it. Every figure here comes from the schematic, with estimated wire loads, and names the
run that made it. ``sim BENCH CORNER`` stands for ``signoff sim signoff/pumice.toml BENCH --corner
CORNER``, and ``fixture run`` for a scratch script on the command benches' fixture
(benches/fixture.py) with the same header and cells as a ``sim`` run.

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
   with no trim current at all. Each unit's drain now sits on XP or XN at every code, and its
   switch is in its source, so a code moves current and never capacitance.

Clocked trim tail
   A trim tail switched by CKI did not settle within the integration phase (about 0.3 ns), and the
   units carried almost none of their current when the decision was made. The trim tail is not
   clocked. Its current runs through the precharge devices in reset, which lowers XP and XN by
   about 60 mV before each decision.

LSB of the whole macro
   The first latch (pairs 12/0.15 um, standard threshold, 20 uA trim tail) gave an LSB of 5.1 mV
   in its block bench but 3.42 mV in the whole macro (``sim trim_range tt``), a reach of 25.5 mV
   against the specification's 30 mV. Its CAL step also ran from 0.37 to 0.66 LSB between codes.
   Pairs of 6/0.3 um raised the LSB to 4.80 mV and brought the CAL step to 0.48 to 0.52 LSB, but
   the noise estimate at ff_hot rose from 0.86 to 1.24 mV (``sim noise ff_hot``) and the tail
   headroom at 0.9 V fell. The pairs are now nfet_01v8_lvt, 12/0.15 um, for headroom, with a 30 uA
   trim tail for the LSB.

Threshold gain follows the sense common mode
   The plan takes the threshold gain as one because each pair has a fixed tail current. In the
   transient it is not. In reset the mirror empties the node between the clocked switch and the
   mirror, and the pair's source floats one threshold below its gates. When CKI rises that node is
   charged through the pair to about one Vgs below the pair's common mode (0.2 V at 0.9 V, 0.6 V
   at 1.4 V, 0.38 V for the threshold pair at 1.14 V, from a fixture run at tt). That charge is
   comparable with the integration charge on XP and XN, and the pair carries it while its gm is
   high, so a pair's gain grows with its common mode. At 0.9 V the threshold is amplified, and at
   1.4 V it is slightly reduced. The same effect scales the trim current referred to the input, so
   the trimmed offset moves with common mode.

   Trip error at THR = 3 (60 mV), code 8, no mismatch, fixture runs at tt:

   .. list-table::
      :header-rows: 1

      * - Latch
        - 0.9 V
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
      * - pairs 12/0.15, low threshold, 30 uA trim tail
        - +22.8 mV
        - +3.7 mV
        - -2.7 mV
        - 4.55
      * - same, clocked switch below the mirror
        - +10.2 mV
        - +4.2 mV
        - -0.1 mV
        - beyond 6 mV

   These are three attempts at the cause (low-threshold pairs, more drain capacitance, the switch
   below the mirror), and none closes the ramp row at 0.9 V, which needs the error well under
   8 mV. The fix has to keep the charge that a tail carries at turn-on independent of the pair's
   common mode, or give the threshold pair the sense common mode. It is the first item of the next
   round of design work. Until then the ramp, ramp_mismatch and offset_trimmed rows are pending.

Testbenches
-----------

Transient step
   A maximum step of 20 ps moved trip points by up to 2 mV. Decisions use 10 ps and the delay
   bench 5 ps.

Threshold readout in the function bench
   The function bench first read TH_P - TH_N at the sample instant of each block's last cycle,
   which is after the next block's THR change. It now reads it at the clock edge of that cycle.

Power window
   The power bench's averaging window ended on the last time point, and floating-point rounding put
   it outside the waveform. The run is now one cycle longer than the window.

Listed misses
-------------

``test_end_beyond_reach_is_rejected[offset0-0]`` in tests/test_trim.py is a strict expected
failure. The code-0 end check runs with CAL set, as the procedure requires, and trips at 8 LSB of
offset. A part at the reach plus 2 mV with an LSB of 4.3 mV has T(0) = +2.0 mV, inside half an LSB,
so it is accepted, whereas the design review asks for it to be rejected. Its residual after trim is
still within half an LSB.
