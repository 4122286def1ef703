Design notes
============

These notes keep each design failure met so far, with its cause and its fix, and the figures that
decided it. Each figure names the run that made it and says whether it comes from the schematic
(with estimated wire loads where the cell is not drawn) or from an extracted layout. ``sim BENCH CORNER`` stands for ``signoff sim signoff/pumice.toml BENCH --corner
CORNER``, and ``fixture run`` for a scratch script on the command benches' fixture
(benches/fixture.py) with the same header and cells as a ``sim`` run. ``latch block run`` is a
transient of pumice_latch alone at tt with ideal clock edges, run while its first cut was drawn. That
bench was a scratch deck and is not kept, so its figures cannot be rerun from the project.

First latch
-----------

The first latch had clocked tails and trim by current injection from a third tail. It was replaced
by the second latch below, and these notes are kept for the failures they record. Every figure in
this section comes from the schematic.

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
   XP and XN at the next edge. Two inverters now buffer each latch output inside
   pumice_srlatch (equal then, skewed since, see SR latch edges), and the XP and XN precharge devices are 2 um wide. The memory fell to 0.07 mV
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
   IBIAS, so there the bisection holds. (That held for the first latch. With switched-width trim the
   end codes settle apart at THR 0 too, see Settled trip points.) Threshold trip points are now
   taken on a slow ramp of 0.5 mV a cycle after 16 cycles of warm-up, and the ramp bench dwelt 16
   cycles (4 since, see Foot of the ramp) at the foot of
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

Second latch
------------

The second latch has tails that are never switched and switched-width trim on the threshold side.
Its sizes were chosen in three rounds. Unless a line says otherwise, a figure here comes from
``sim BENCH CORNER`` run in a scratch copy of the project that held the generator named, on the
schematic with estimated wire loads on XP and XN (8 fF) and the SR latch as then extracted.

Two tail schemes
   Both were built in parallel from the first latch. Variant A has plain mirrors of 60 uA that
   conduct through the precharge devices in reset. Variant B has a keeper of about 12 % on each tail
   and main mirrors switched at their gates by CKI, so that 80 uA flows only while the latch
   integrates.

   .. list-table::
      :header-rows: 1

      * - Figure
        - A, tails never switched
        - B, keeper and switched mains
      * - LSB at ss_cold, tt, ff_hot (1.15 V), mV
        - 5.92, 7.28, above 9 (no end trip within 67.5 mV)
        - 4.63, 6.48, 8.77
      * - worst threshold error at tt, mV
        - 5.75, no undecided point
        - 9.25, 6 undecided points
      * - delay at ss_cold, 0.9 / 1.15 / 1.4 V, ns
        - 1.59 / 1.59 / 1.73
        - 2.13 / 2.14 / 2.36
      * - power at tt, uW
        - 327
        - 408
      * - noise at ff_hot, mV
        - 1.06
        - 0.73

   B failed on two counts. The gate charge of its switched mains, dumped to VSS every cycle, was
   larger than IBIAS could supply, so the main line needed its own fed mirror (about 110 uW), and the
   main gate still settled about 0.3 ns after CKI. Its decision memory also grew to 0.6 to 1.4 mV,
   larger than the 0.5 mV ramp step of the threshold bench, so many threshold points had no single
   trip point. A was kept.

   A's sizing showed three mechanisms. With the pairs' bodies on the substrate, the sense pair's gm
   followed its common mode through the body effect (3.6 mV at 60 mV between 0.9 and 1.4 V in a DC
   scratch deck of the pairs alone), so each pair sits in an isolated p-well tied to its own tail
   node. The lvt cross-coupled nfets regenerate before XP has fallen a whole standard threshold,
   which took 0.5 ns off the delay at ss_cold. And the XP and XN precharge devices must be 3 um,
   because at 2 um XP and XN were not back at their reset level at the next edge at ss_cold and
   1.4 V, and the decisions stuck on one side.

LSB against the threshold side and the sense pair
   The input-referred LSB is the unit's current step over the sense pair's gm, so it falls with a
   wider threshold side and with a stronger sense pair.

   .. list-table::
      :header-rows: 1

      * - Threshold devices, sense pair, tail units
        - LSB at ss_cold, mV
        - reach at ss_cold, mV
        - worst threshold error at ss_cold, 0.9 V, codes 0 and 7, mV
      * - 11 um, 7.5/0.5 um, 8/4 um (A)
        - 5.92
        - 44.4
        - 4.25 (1.15 V), 3 undecided points at 0.9 V
      * - 17 um, 10/0.5 um, 8/4 um
        - 3.91
        - 29.4
        - not run at ss_cold (3.25 at tt)
      * - 13 um, 8.8/0.5 um, 8/4 um
        - 4.75
        - 35.5
        - 6.75
      * - 13 um, 8.0/0.5 um, 8/4 um
        - 4.95
        - 37.2
        - 9.75
      * - 13 um, 17.6/1 um, 8/4 um
        - 4.66
        - 34.8
        - 4.75
      * - 13 um, 9.5/0.5 um, 16/4 um
        - 4.58
        - 34.3
        - 4.25
      * - 12 um, 11/0.5 um, 16/4 um (chosen)
        - 4.64
        - 34.8
        - 4.75, at code 15 (0.75 at code 0, 1.25 at code 7)

   The threshold error at ss_cold and 0.9 V grew with the threshold at codes 0 and 7 (a threshold
   gain above one), and it grew as the sense pair was made weaker. The sense tail had about 0.24 V
   across it there (DC scratch), below what its 8/4 um units need, so its current fell at the low
   common mode. Units of 16/4 um saturate at about 0.14 V, and the sense pair was made stronger
   until the gain came back to one. A sense pair at L = 1 um, the threshold side's own length,
   matched its curvature best but resolved 2 mV in 1.22 ns at ss_cold and 1.4 V against 0.87 ns at
   L = 0.5 um (latch block testbench, schematic), because its gate-source capacitance holds the
   sense tail node at the high common mode. The sense pair is therefore at L = 0.5 um.

LSB against temperature
   The LSB rises by about 1.5 times from ss_cold to ff_hot (4.64, 5.56 and 6.81 mV at ss_cold, tt and ff_hot for the chosen sizes, ``sim trim_range``), against
   the 1.28 of the architecture's window, because it follows the pairs' gm/Id at a fixed tail
   current. The window holds only for weak or strong inversion with a tail current that falls with
   temperature, which IBIAS does not give. The chosen sizes put the LSB just above 4.3 mV at ss_cold,
   so that the reach holds, and accept an LSB of 6.8 mV at ff_hot, where the half-LSB residual
   is largest. The offset row is held on its mismatch samples at every corner.

Step sigma
   A unit's current error is its threshold mismatch times gm/Id, and 30 units switch between codes 7
   and 8. With 1 um2 units the step sigma is about 0.2 LSB by that estimate (not simulated), against
   the 0.1 LSB budget, which would need units of about 6 um2. At the threshold side's length of 1 um
   such units would double XP and XN, and the delay row could not be met. The DNL and offset rows
   are held on their samples instead.

Drawn latch
   The first drawing of variant A was 94 x 125 um. Its two lines of 17 trim units put about 48 fF of
   wiring on XP and XN and 14.5 fF on LAT_P and LAT_N (extracted, C only), against 8 and 2 fF
   estimated. The extracted latch resolved 2 mV in 1.86 ns at tt against 0.50 ns on the schematic
   (``signoff run signoff/pumice_latch.toml``), and did not resolve in the cycle at ss_cold. A
   latch block run with 20 fF on XP and XN and 6 fF on LAT put the resolve time at ss_cold and 1.4 V
   at 1.05 ns against 0.86 ns with the estimates. The latch was redrawn around its drain nodes, with
   the trim units in a 4 x 9 common-centroid array and XP and XN on metal2 straps over each row
   with two short metal3 trunks. That drawing is 60.5 x 160.3 um and carries 30.5 and 30.6 fF on XP
   and XN and 9.5 and 9.3 fF on LAT_P and LAT_N. Its extracted latch resolves 2 mV in 1.29 ns at tt,
   1.11 ns at ff_hot and 1.74 ns at ss_cold (``signoff run signoff/pumice_latch.toml`` on that
   drawing), where a schematic with the same capacitance lumped to ground gives 1.07 ns at tt, so
   the coupling between the regenerating nodes costs about as much again. At ss_cold the latch does
   not finish a 2 mV decision within the evaluation phase, and the macro's delay bench there finds
   wrong decisions at 2 mV.

   The third drawing, the one committed, takes the latch outputs off the routing channels onto
   straps over their own rows, joins each trim unit's source to its switch in local interconnect,
   and draws the sense pair as one ABBA row. It is 60.5 x 135.6 um, with 22.4 and 22.6 fF on XP and
   XN (3.0 fF of it between them, 6.6 fF to the threshold tail under the trim straps) and 3.8 and
   3.9 fF on LAT_P and LAT_N (1.4 fF between them). Its latch resolves 2 mV in 1.07, 1.36 and
   0.94 ns at tt, ss_cold and ff_hot, with no late decision (``signoff run
   signoff/pumice_latch.toml`` on that drawing). The next step is the trim array beside the pairs
   rather than below them, so that XP and XN no longer run over the threshold tail's well.

SR latch edges
   At ss_cold the latch outputs fall slowly in their last half, because the discharge is limited by
   the tail currents through XP and XN, and the SR latch's equal buffers switched late on that
   edge. In the whole macro (schematic, ss_cold, 0.9 V) CKI to the falling latch output took 0.70 ns
   and the latch output to Q 0.59 ns on the slower edge. The first buffer is now skewed to trip high
   and the second to trip low, with the NAND devices widened. The delay at ss_cold and 1.4 V fell
   from 1.71 to 1.60 ns (all blocks schematic), and the SR latch's own row fell from 0.456 to 0.369 ns
   at ss_cold (extracted).

Source resistance at TH_P and TH_N
   TH_N takes the zero tap through one transmission gate and TH_P takes the selected tap through
   another, so TH_P's source resistance fell from 4.87 to 4.47 kOhm between THR 0 and 3 (ladder block
   testbench at tt): the string's own resistance at the upper taps is lower, and the gates are
   stronger at 1.2 V than at 1.14 V. A series res_high_po in each upper tap's path brings all four to
   4.87 kOhm at tt, and three gates held off on TH_N give it the load of TH_P's unselected gates. The
   gates' resistance moves with the corner, so at ss_cold TH_P reads 7.01 to 6.30 kOhm against 7.60
   for TH_N, and at ff_hot 3.86 to 4.04 against 3.74 (scratch copies of the ladder testbench with the
   corner's models and voltages).

Third latch
-----------

The third latch keeps the second latch's input stage (two pairs on precharged XP and XN, tails that
are never switched, switched-width trim on the threshold side) and moves the regeneration to a stage
of its own, which XP and XN drive only at its input devices' gates. The sense pair and the threshold
side are now the same device (nfet_01v8_lvt, L = 2 um, 1 um fingers) on equal tails. Unless a line
says otherwise, a figure in this section comes from ``signoff sim`` of a scratch configuration (the
macro with the latch as a schematic and the SR latch extracted), run on 25 December 2026 on the
generator named, with estimated drawing loads added to the latch schematic for the run: 20 fF on each
of XP and XN and 3 fF between them, 3 fF on each of REGEN_P and REGEN_N and 1 fF between them, 4 fF on
each of LAT_P and LAT_N. These loads are not in the committed schematic, because the latch is drawn.

Integration chain
   We worked the chain at each corner before the regenerative stage was sized, from the unit up.

   - Unit area. A unit's current error is its threshold mismatch times gm/Id. The second latch's
     trim_dnl samples gave a unit spread of 0.079 of a unit for 1 um2 units at a gm/Id near 18, so
     the step between codes 7 and 8 (30 units) had about 0.22 LSB. Units of 1/2 um (2 um2) at the
     new pairs' gm/Id (16.4 at ss_cold, 11.4 to 12.3 at ss_hot and ff_hot, from DC runs of the kit's
     models at 22.5 uA a side) give about 0.14 LSB at ss_cold and 0.10 LSB at the hot corners, where
     the LSB is largest and the yield is decided. Larger units were not taken, because each unit's
     width lands on XP or XN at every code (16 units a side).
   - Pair widths. The LSB is about 2u / (W_mid gm/Id), with u the unit width and W_mid the threshold
     side's width at the middle code. With the kit's gm/Id that puts W_mid near 25 um for 4.5 mV at
     ss_cold, so the threshold device is 18 um and the sense pair 25 um.
   - Capacitance. The devices alone put 37 fF on each of XP and XN at tt and 41 fF at ss_hot (the
     slope of the drain common mode after the edge, first-cut stage, no wire loads), and the input
     pfets of the chosen stage add their gates as they turn on. The drawing's wiring adds 15 to
     20 fF, and the zero-cross fine array will add two to four unit widths of drain (2 to 3 fF).
   - Tail current. Tails of 45 uA put 45 uA into each drain node, so the drain nodes fall about 0.8
     to 0.9 V/ns with the wiring in place. The tails are now 50 uA (see below).
   - Time to the commit drop. The stage must commit after about 0.35 to 0.6 V of drop, 0.4 to 0.7 ns
     at those rates. The floor at 1.4 V common mode (the sense tail node, 0.80 V at ss_cold and 0.87 V
     at ss_hot) leaves 0.82 and 0.75 V of drop.

Narrow units
   The first cut drew the threshold device and the sense pair as wide fingers (19 and 27 um, four
   fingers) beside 1 um units. Its LSB was 2.44 mV at ss_cold and 4.46 mV at ss_hot (``sim
   trim_range``, first cut, no wire loads), against about 4.2 and 6.0 mV from the DC gm/Id. A 1 um
   wide nfet_01v8_lvt at L = 2 um carries only 61 % of a wide device's current per um at ss_cold and
   86 % at ss_hot (DC at Vgs = 0.6 V), so the units were weaker than their width said, by an amount
   that moves with temperature. Both pairs are now made of 1 um fingers, so every finger and every
   unit follow the same law. The LSB then rose to 4.05 mV at ss_cold with a 16 um threshold device
   and a 24 um sense pair.

Kickback settling with the hold stage
   With the first cut's regenerative stage (hold nfets gated by XP and XN), the settled end-code trip
   points lay 7 to 11 mV inside the bisected ones at 1.15 V (``settling_low_mv`` of trim_range at
   ss_cold and ss_hot), so the settled LSB was about a fifth below the bisected one. With the chosen
   stage the two agree within 0.25 to 1.25 mV, and the LSB was sized on the settled figure.

Regenerative stage
   Two families were explored in parallel on the first cut's input stage (threshold device 19 um,
   sense pair 27 um, four fingers each), each with the same runs. Delays are the delay bench's slower
   edge at 1.4 V and the drops are its commit drop (the fall of the drain common mode when the
   stage's outputs are a tenth of VDD apart).

   .. list-table::
      :header-rows: 1

      * - Stage
        - delay at ss_hot / ss_cold / tt / ff_hot, ns
        - drop at ss_hot / ss_cold / ff_hot, V
        - power at tt, uW
        - threshold error at ss_hot, 1.4 V, mV
      * - first cut: lvt hold nfets 1/0.5 um, cross-coupled inverters on a 2 um clocked pfet tail
        - 2.21 / not run / not run / 1.82
        - 0.69 / not run / 0.92
        - 362.3
        - 2.75
      * - hold stage kept: nfet_01v8 hold devices 2/1 um with a series stop device gated from the
          output inverter, 2 um cross-coupled pfets on an 8 um tail, reset clears
        - 1.67 / 1.70 / 1.43 / 1.16
        - 0.52 / 0.58 / 0.42
        - 378.3
        - 7.25
      * - pfet-input stage kept: pfet_01v8_lvt inputs 12/0.35 um on VDD, feed switches opened by the
          NAND of CKI and the other side's output, cross-coupled nfet_01v8 1/0.15 um
        - 1.42 / 1.76 / 1.23 / 0.87
        - 0.52 / 0.74 / 0.32
        - 321.7
        - 6.25

   The hold stage commits in a narrower band of drops (0.42 to 0.59 V over the corners), but until it
   commits the pull-up current runs through both hold devices, about 180 to 250 uA for about 1 ns at
   tt, and no size of it brought the macro under 350 uW at the drop it needs. The pfet-input stage
   draws no current once it has decided and is 56 uW lower, so it was kept. Its drop spreads from
   0.32 V at ff_hot to 0.78 V at ss_cold, because the low-threshold pfet's threshold moves from about
   0.1 to 0.6 V over the corners. No size of it narrowed that band: wider inputs commit earlier at
   ss_cold and at ff_hot alike, and hold devices added to it pushed the ff_hot drop up but cost 0.25 to
   0.35 ns at ss_cold. The low ff_hot drop gives the input stage a gain of about 2.3 at commit, so
   the stage's own offset referred to the input is near 1 mV sigma there (estimate from the input
   pfets' area, 12 x 0.35 um, alone).

   Failures met on the way, each found in the runs above:

   - Late commit of the first cut. Its pull-up (2 um tail, 1 um pfets) was weak against the hold
     devices, so XP fell almost to the tail node before they let go (0.69 V at ss_hot, 0.92 V at
     ff_hot, 2.2 ns at ss_hot).
   - Backwards decisions with long hold devices (L of 1.5 to 4 um). At ff_hot the pfets outran them
     even with XP at VDD, and the stage resolved on what the falling drain nodes coupled through the
     large hold gates, with the wrong sign. The kept hold devices are 1 um long.
   - A long, weak clocked tail (2/1 um) let XP and XN reach the tail nodes at ss_hot and ss_cold
     before the stage committed, and every decision came out high.
   - Series cross-coupled pfets above or below the pfet inputs (pfet_01v8, about 1 V of threshold at
     ss_cold) were nearly off once the outputs rose, so the inputs now sit on VDD with nothing above
     them.
   - Cross-coupled nfets alone left the losing input pfet on against them for the rest of the
     evaluation, 65 uA at tt. Each side's feed switch is now closed by the NAND of CKI and the other
     side's output, so the loser's path opens once the winner's output inverter has switched.
   - A floating FEED node kept about 2 mV of the last decision, which the common-mode lift at the
     clock edge carried into the next one (memory of -2.09 mV at tt). A 0.42 um pfet resets it to
     VDD, and the memory fell to 0.26 mV at 1.15 V.
   - Weak low-threshold cross-coupled nfets and a low-threshold output inverter let REGEN rise in
     common mode at ss_hot until both latch outputs dipped, the loser to 0.90 V. nfet_01v8 1 um
     cross-coupled devices and a 0.84/1.0 um inverter keep the loser at 1.32 V or above.

Sizing on the chosen stage
   With the pfet-input stage on the 1 um finger pairs (threshold device 15 um, sense pair 23 um, tails
   45 uA), the delay was 1.70, 1.38, 1.20 and 0.86 ns at ss_cold, ss_hot, tt and ff_hot (1.4 V), the
   power 321.7 uW, the memory 0.06 to 0.22 mV and the noise estimate at ff_hot 0.92 mV. The LSB was
   5.36, 7.12 and 7.44 mV at ss_cold, ss_hot and ff_hot, above the window, because the end-code
   settling that had shrunk the first cut's LSB was gone. A threshold device of 18 um with a 25 um
   sense pair brought it to 4.52 and 6.29 mV (ss_cold, ff_hot) and a reach of 33.9 mV, and raised the
   delay at ss_cold to 1.74 ns. Tails of 50 uA took it back to 1.63 ns (1.34 ns at ss_hot, 0.83 ns at
   ff_hot, commit drop 0.34 to 0.80 V) for 339.6 uW at tt, with an LSB of 4.54 mV at ss_cold and
   6.52 mV at ff_hot.
   The drawing interleaves a pair's two devices finger by finger about shared sources, which needs an
   odd finger count, so the threshold device became 19 um (LSB 4.35 mV at ss_cold and 6.24 mV at
   ff_hot, reach 32.4 mV, schematic with drawing loads).

Drawn third latch
   The first drawing of the new schematic put the trim halves beside the pairs and XP and XN on two
   straps between the sense row and the threshold row. With the 1 um finger pairs the sense row is
   about 115 um long, and the drawing (``signoff extract`` of layout/pumice_latch.tcl, 248 x 80 um)
   carried 23.0 fF on each of XP and XN, 3.7 fF between them, 5.4 fF on each REGEN node, and 80 fF on
   CKI. The extracted macro then took 1.783 ns at ss_cold and 1.4 V and drew 429.7 uW at tt (``sim
   delay`` and ``sim power`` on the extracted core, tails of 50 uA, 3 um precharge devices), against
   1.705 ns and 345.9 uW for the schematic with the drawing's loads added by hand. A scratch copy of
   the extracted netlist with CKI's capacitors scaled to a fifth read 373.8 uW, so the clock wiring
   alone cost about 56 uW. CKI now crosses the pairs once on metal4 and drops on two mirrored trunks
   into the stage, 25.5 fF in all.

Threshold gain
   At 1.4 V every threshold error of the third latch is negative and grows with the threshold: at
   ss_hot and 1.4 V the gain is about 0.95 at code 7 and 0.91 at codes 0 and 15, and at ss_cold it
   is near one (``sim threshold`` at those points, schematic with drawing loads). A DC balance of
   the input stage alone (ngspice .dc of pumice_latch in reset at ss_hot, 1.4 V, the drain nodes at
   balance when XP equals XN) gives -1.3 mV at code 7 and -3.1 mV at code 0 at 60 mV, about half of
   the transient error. Part of it is the idle CAL unit, which takes 1/52 of the threshold tail into
   VDD, and part is the end-code bend at the 34:19 end ratio. Four attempts, each at ss_hot and
   1.4 V with the pfet-input stage:

   .. list-table::
      :header-rows: 1

      * - Input stage
        - code 7, THR 3, mV
        - codes 0 and 15, THR 3, mV
      * - threshold device 15 um, sense pair 23 um
        - -3.75
        - -5.75, -6.25
      * - 15 um, 22 um
        - -2.75
        - -5.25, -6.25
      * - 18 um, 25 um, tails 45 uA
        - -2.75
        - -4.25, -5.25
      * - the same with tail and bias mirrors of 16/8 um, against a channel-length-modulation cause
        - -3.25
        - -4.75, -5.75
      * - 19 um, 25 um (kept)
        - -2.25
        - -3.75, -4.75
      * - 19 um, 27 um
        - -3.75
        - -5.25, -5.75

   The kept sense pair is 1.5 fingers narrower than the threshold side at the middle code, which
   raises the threshold gain by about 1 mV at 60 mV, and the longer tail mirrors changed nothing.
   The end-code bend needs a smaller end ratio or a weaker inversion, and both cost LSB or drain
   capacitance, so the row stays open.

Power, delay and the precharge devices
   The extracted macro with CKI drawn short still drew more than the schematic. Separate supplies for
   each block (a scratch bench of the macro's blocks at tt, extracted latch, 40 alternating cycles)
   put the clock driver at 66.6 uW, the latch at 239.8 uW (180 of it the tails), the SR latch at
   21.9 uW and the kit inverter at 6.1 uW. The tails set the delay at ss_cold, and the XP and XN
   precharge devices set both the reset level and the decision memory:

   .. list-table::
      :header-rows: 1

      * - Tails, precharge
        - delay at ss_cold, 1.4 V, ns
        - memory at ss_cold, 1.4 V, mV
        - power at tt, uW
      * - 50 uA, 3 um
        - 1.783 (CKI at 80 fF)
        - not run
        - 429.7 (CKI at 80 fF)
      * - 45 uA, 1.5 um
        - 1.694
        - 1.797
        - 363.1
      * - 45 uA, 2 um
        - 1.804
        - 0.172
        - not run
      * - 45 uA, 2.5 um
        - 1.842
        - 0.047
        - not run
      * - 45 uA, 3 um
        - 1.865
        - 0.047
        - not run
      * - 50 uA, 2 um (kept)
        - 1.692
        - 0.234
        - 382.4

   A weaker precharge device leaves XP and XN a tail's drop below VDD in reset, so the input pfets
   start nearer their threshold, but below 2 um it no longer brings them back before the next edge
   at ss_cold. At 45 uA the delay row misses at every precharge width that holds the memory, so the
   tails stay at 50 uA and the power row is open (all runs ``sim`` of one bench at one corner on the
   extracted core, commits of 25 December 2026 between 1a1935d and the kept one).

Decisions after a step
----------------------

A sensed current that rises from far below the limit to just past it was decided wrongly for up to
four cycles on the drawn third latch. The step testbench (benches/step.py) holds the input 60 mV on
one side of the part's trip point for eight cycles and then 2 mV past it on the other for four, three
times for each sign, and counts the wrong decisions and times the first right one. On the extracted
core of commit 0ac88a8 at tt and 0.9 V it counted 7 wrong decisions and the first right one came
9.16 ns after the edge; the schematic counted 13 (``signoff sim`` of the step testbench, 26 December
2026). The delay testbench had passed because it alternates 2 mV about the trip point, the memory
testbench because it kicks 20 mV for one cycle from the operating point, and the function and ramp
testbenches because they judge inputs 8 mV and more from the threshold. Two causes were found, the
mend of the second moved the untrimmed offset at ff_hot, and a third part of the memory is left.

Floating unit sources
   Each trim unit was switched in its source. An off unit's source floated, followed its drain down
   in each evaluation and recharged through the unit in weak inversion for several cycles, drawing
   from XP or XN a current that followed the recent decisions. The code now switches each unit's gate
   between its threshold input and VSS, through a pfet_01v8_lvt pass device and an nfet pull-down
   for each group of units, and every unit's source is on the threshold tail. With that alone the
   step testbench counted no wrong decision at any corner and common mode on the schematic, with
   the first right decision 0.61 to 1.22 ns after the edge (``signoff sim`` at all four corners,
   commit 56df891). The source switches had also degenerated every conducting unit, most at ss_cold,
   so the schematic's LSB rose from 3.57 to 4.25 mV there and from 6.19 to 6.49 mV at ff_hot, and the
   schematic reach at ss_cold from 26.74 to 31.84 mV (trim_range on the schematics of commits 3074c07
   and 56df891).

Precharge
   The tails run on through reset, so the input still pulls XP and XN apart there, by the tail
   current's share times the precharge devices' resistance. After eight cycles at 60 mV, XP less XN
   at the next rising CKI differed by 7.3 mV between the two signs of the held input at ss_cold and
   0.9 V, because the drain nodes recover from the evaluation for most of the reset and settle only
   in its last few tenths of a ns. An equalising pfet (two 1 um halves, gate on CKI) cut that
   difference to 0.77 mV, and the memory testbench at 0.9 V fell from 0.52 to 0.27 mV at ss_hot and
   from 0.27 to 0.20 mV at ff_hot (schematic with the third latch's estimated drawing loads added,
   26 December 2026). Without any equaliser the gate-switched latch's memory at ss_cold and 0.9 V was
   0.56 mV on the extracted core, against 0.20 mV for the third latch as landed, so the floating unit
   sources had hidden part of the precharge's memory. The kept equaliser has 0.5 um halves (see
   below).

Untrimmed offset at ff_hot
   The same reset difference is the input stage's lead over the regenerative stage, which decides
   from the clock edge at ff_hot. With the 1 um equalising halves, one of eight trim samples at ff_hot
   ended beyond the reach (31.25 mV after trim) and two of trim_dnl's four samples had no trip point
   at code 0 (``signoff run`` of commit 63d1396 in the work tree, stopped before its end). The
   fixture's code-8 trip search on fixed-seed draws of the extracted core at ff_hot showed why (runs
   of 26 December 2026 on the extracted latches of commits 3074c07, 63d1396 and 0595308; each device
   takes its draw in netlist order, so only runs of one netlist are the same parts):

   .. list-table::
      :header-rows: 1

      * - Extracted latch
        - code-8 trip points, mV
        - rms, mV
      * - third latch as landed, draws 1 to 10
        - 25.2, 3.6, -20.5, -24.8, -1.1, -13.9, -14.8, -10.8, 25.2, 37.9
        - 20.7
      * - gate-switched trim with the 1 um halves, draws 1 to 10
        - -7.0, -84.5, -43.4, -1.1, 13.9, 35.1, -97.7, -36.5, -39.8, 41.6
        - 49.7
      * - the same netlist with the equaliser held off, draws 1 to 10
        - -4.2, -46.6, -26.6, 1.4, 10.8, 23.4, -58.4, -21.0, -23.4, 28.0
        - 29.6
      * - kept: 0.5 um halves, cross-coupled pair 2/0.25 um, draws 1 to 8
        - 27.1, -6.4, -0.8, -12.0, -1.4, 0.2, 26.6, 14.2
        - 15.1

   The cross-coupled nfets' mismatch sets most of it. With the same draws of the gate-switched
   drawing without an equaliser, the cross-coupled pair at 1/0.3 um instead of 1/0.15 um moved the
   two worst draws from 59.7 and -44.7 mV to 29.0 and -13.3 mV. At 1/0.3 um without an equaliser the delay at ss_hot
   reached 1.81 ns and the memory at ss_cold 0.55 mV. At 2/0.3 um with the 1 um halves the delay at
   ss_cold and 1.4 V reached 1.808 ns, and the kept sizes give 1.783 ns there (``signoff sim`` of
   the delay testbench on the kept drawing). The equaliser and the cross-coupled pair therefore trade
   the memory, the ff_hot offset and the ss_cold delay against each other, and the kept sizes sit
   near the delay limit. Trials on edited copies of the extracted netlists (26 December 2026):

   .. list-table::
      :header-rows: 1

      * - Equalising halves, cross-coupled pair
        - delay at ss_cold and 1.4 V, ns
        - memory at ss_cold / ss_hot, 0.9 V, mV
        - code-8 trip points at ff_hot, draws 1 to 3, mV
      * - 1 um, 2/0.3 um
        - 1.808
        - 0.188 / 0.266
        - 9.8, -22.9, -6.1
      * - 0.5 um, 2/0.3 um
        - 1.787
        - 0.234 / 0.297
        - 8.9, -18.3, -5.2
      * - 1 um, 2/0.25 um
        - 1.793
        - 0.188 / 0.266
        - 9.5, -30.4, -9.2
      * - 0.5 um, 2/0.25 um (kept)
        - 1.774
        - 0.234 / 0.297
        - 8.6, -23.8, -7.7
      * - none, 2/0.3 um
        - 1.756
        - 0.531 / not run
        - 32.7, -14.5, 4.5

Threshold kickback
   What is left of the memory is on TH_P and TH_N. The threshold devices (L = 2 um) take a large
   gate-drain capacitance in triode, so each evaluation kicks charge into the string's MIM
   capacitors, and the kick depends on how far each drain node fell. After eight cycles at 60 mV the
   threshold TH_P less TH_N at the next rising CKI differed by 1.6 mV between the two signs of the
   held input at ss_cold and 0.9 V (schematic with drawing loads and the 1 um equaliser), and after the
   memory testbench's 20 mV kick at ff_hot it accounts for 0.37 of the 0.42 mV measured there
   (schematic, gate-switched trim without the equaliser). It settles through the string over several
   cycles. On that schematic a 1 mV step after a 60 mV hold was still decided wrongly on its first
   edge at ss_cold. No attempt on it has been made yet.

Layout
------

Failures met while drawing, each found by ``signoff extract`` or ``signoff run`` on the cell's own
configuration.

- Metal1 around an mcon (met1.5, SR latch): jogs ended flush with the strap. They now run 0.03 um past it.
- A Magic Tcl error leaves the old GDS in place and exits 0, so a stale layout was extracted once.
  The layout rule now deletes the GDS first and fails when none is written.
- n-diffusion in the deep n-well more than 15 um from a p-tap (LU.2): a p-tap now sits beside every
  code switch and between the 16 um tail units.
- TH_P shorted to TH_N, and THRESHOLD_TAIL to XP and XN (LVS): wires of the two trim lines and the
  middle dummies landed at the same place in a shared channel. The second line is offset by half a
  pitch, and dummies are wired like units.
- The guard ring cut CAL to VSS and crossed the tail rows (difftap.3): its bounds now follow every
  substrate row and it sits below the first channel.
- The latch came out offset by more than 2 mV, all decisions wrong on one polarity: CKI and VDD
  tracks lay on the LAT_P side of the latch channels. The other nets now sit between LAT_P and LAT_N,
  and in the committed drawing the latch outputs use no channel at all.
- Track spacing that added empty tracks beside the tails, and a wider unit pitch, both raised XP.
  Both were taken back.
- The SR latch's low-threshold first pfet at the old 0.15 um length: the kit models
  pfet_01v8_lvt from 0.35 um only, and Magic flags shorter gates (poly.1b). It is 1.68/0.35 um.
- Its implant stood 0.35 um from the second pfet's gate on the shared diffusion, against the
  0.415 um that lvtn.3a and lvtn.3b need. The gate column widens outward above the nfet, the buffer
  output contact moves out 0.23 um onto its own metal1 jog, and the n-well widens to 3.135 um either
  side, 0.135 um from the guard ring's tap (diff/tap.11 asks 0.13 um).
- The schematic generator had no low-threshold pfet, and the first cut typed its symbol and
  attributes into gen_srlatch.py. schgen.py then took a model for pfets as for nfets. The SR latch
  and the clock driver are now drawn by hand in xschem, with wires, and that option went with their
  generators.

Failures met while drawing the third latch, each found by ``signoff extract`` or ``signoff run
signoff/pumice_latch.toml``:

- VDD shorted to CKI, REGEN and LAT: a gate pad and the contact beside it both routed to the same side,
  and their metal1 columns overlapped at the 0.09 um gap. Those islands now leave 0.25 um (0.35 um at
  the wider jogs).
- VSS shorted to SNS_P, and metal1 and via spacing errors under the input rows: columns from two rows
  met in one shared channel. Each row now has a channel of its own.
- The code switches came out as low-threshold devices, because the whole trim island was drawn
  low-threshold, and then a standard gate stood 0.35 um from a low-threshold one (lvtn.3a, lvtn.3b).
  Each gate names its own device, and the shared node keeps them 0.65 um apart.
- n-diffusion more than 15 um from a p-tap (LU.2.1, LU.3) in the 30 um trim lines, the 115 um pair
  rows and beside the precharge pfets. Taps now part the lines and the pair rows at mirrored source
  positions, and each precharge pfet has an n-tap.
- The pairs' finger interleave gives each device the same number of fingers only for an odd count, so
  a threshold device of 18 fingers did not match in LVS. It is 19.
- XP and XN took 10.3 fF from each other on two straps 0.3 um apart over 115 um, and XP 0.6 fF more
  than XN. The straps sit on opposite edges of a 3 um band and swap edges at the axis (XP on metal2,
  XN above on metal3), which brought the coupling to 3.7 fF and the two within 0.1 fF.
- Metal1 along the drain contacts coupled XP into the gates beside it. Drains reach the straps on local
  interconnect, with metal1 only at the strap end, which took XP from 27.2 to 23.0 fF.
- Every decision at ff_hot came out the same way twice: once from 0.22 fF more on REGEN_N than on
  REGEN_P (the two ran on different tracks), and once from a single CKI trunk on one side of the
  stage. The cross-coupled gates now reach their drains on local interconnect, and CKI drops on two
  mirrored trunks.
- A bit-2 fault patch that repacked its trim line shorted THRESHOLD_TAIL to VDD, because the upper
  row's well list used the left line's island count for the right line too. Each line uses its own
  count, and the patch puts a shorter dummy in the missing unit's place.
- Metal3 landing pads of 0.16 um2 at the clock vias (met3.6) were widened to 0.64 x 0.4 um.

Failures met while drawing the gate-switched trim, found the same way:

- The first IBIAS drop from the bias capacitor's top plate broke capm.2b, capm.11 and m3.6, its
  metal3 pad too small and too close to the MIM. The pad is 0.5 um square and 1.8 um beyond the
  capacitor's edge.
- The first column order put VSS beside UNIT_GATE_A0 and TH_N beside UNIT_GATE_B0, 1.2 fF apart
  between the two gate nets. The unit gate columns are now innermost on both sides, with TH_N and
  TH_P next in mirrored places.

Crossings
---------

``make crossings`` now runs the crossings twice, outside CI: crossings/pumice_crossings.toml on the
schematics of every block and crossings/pumice_crossings_extracted.toml with the latch and the SR
latch from their layouts, each with the function testbench, the trim range, the delay and the
memory at 0.9 and 1.4 V. Its run on commit 6701b51 (25 December 2026, 6 minutes on 8 cores) ended
SIGNOFF FAIL on both configurations:

.. list-table::
   :header-rows: 1

   * - Corner
     - function, errors
     - reach, mV
     - LSB, mV
     - delay at 0.9 / 1.4 V, ns
     - memory at 0.9 / 1.4 V, mV
   * - ss_cold, schematic
     - 0
     - 26.74
     - 3.57
     - 1.190 / 1.227
     - 0.734 / 0.047
   * - ss_cold, extracted
     - 0
     - 33.29
     - 4.46
     - 1.667 / 1.692
     - 0.203 / 0.234
   * - ff, 1.62 V, 125 C, schematic
     - 0
     - 41.30
     - 5.54
     - 0.684 / 0.683
     - 0.188 / 0.094
   * - ff, 1.62 V, 125 C, extracted
     - 0
     - 44.95
     - 6.03
     - 0.963 / 0.956
     - 0.281 / 0.156
   * - ff, 1.8 V, 27 C, passives high, schematic
     - 0
     - 37.21
     - 4.96
     - 0.700 / 0.698
     - 0.172 / 0.078
   * - ff, 1.8 V, 27 C, passives high, extracted
     - 0
     - 39.24
     - 5.23
     - 0.992 / 0.982
     - 0.219 / 0.125
   * - ss, 1.8 V, 27 C, passives low, schematic
     - 0
     - 35.37
     - 4.75
     - 1.027 / 1.026
     - 0.297 / 0.078
   * - ss, 1.8 V, 27 C, passives low, extracted
     - 0
     - 40.18
     - 5.37
     - 1.426 / 1.417
     - 0.203 / 0.141
   * - ss, 1.62 V, 125 C, passives as the configuration sets them, schematic
     - 0
     - 39.43
     - 5.26
     - 1.009 / 1.011
     - 0.000 / 0.094
   * - ss, 1.62 V, 125 C, passives as the configuration sets them, extracted
     - 0
     - 46.00
     - 6.18
     - 1.402 / 1.395
     - 0.344 / 0.234
   * - ff, 1.98 V, -40 C, schematic
     - 0
     - 33.35
     - 4.48
     - 0.730 / 0.728
     - 0.234 / 0.063
   * - ff, 1.98 V, -40 C, extracted
     - 0
     - 33.88
     - 4.53
     - 1.024 / 1.021
     - 0.219 / 0.125

No block stopped working, and the delay and the function hold at every crossing on both netlists.
Two rows miss. The memory misses at 0.9 V on the extracted core at ss, 1.62 V and 125 C (0.344 mV),
as it does at the locked hot corners, and on the schematic at ss_cold (0.734 mV). The reach misses
on the schematic at ss_cold (26.74 mV, LSB 3.57 mV): without the drawing's wiring on XP and XN the
same circuit has an LSB a fifth smaller than extracted, so the LSB depends on the drain nodes'
capacitance and the stage's commit time, and the specification's trim-range figure on the schematic
is not met for the drawn latch there. The locked trim_range row, which the macro's configuration runs
on the extracted core, is met (33.29 mV). The figures at ss, 1.62 V and 125 C on the extracted core
equal the locked ss_hot corner's to the last digit but for the memory, so the configuration's corner
most likely took the passives high as well; that was not looked into. The crossings' earlier runs,
on the second latch and on the schematics only, follow.

Before the third latch ``make crossings`` ran crossings/pumice_crossings.toml alone, on the schematics of
every block (the latch and SR latch were not taken from their layouts there): the function
testbench, the trim range and the delay at 0.9 and 1.4 V, at the corners of the specification's
ranges that the locked corners do not reach. The run of the circuit committed as 0bfea01, on 25 December 2026, ended
SIGNOFF PASS. After the SR latch's first pfet became a low-threshold device and the reach became a
settled trip point, ``make crossings`` ran again on commit 97120c4 (2.7 minutes on 8 cores) and
ended SIGNOFF PASS. The table holds that second run.

.. list-table::
   :header-rows: 1

   * - Corner
     - function, errors
     - reach, mV
     - LSB, mV
     - delay at 0.9 / 1.4 V, ns
   * - ss, 1.62 V, -40 C, passives high (ss_cold)
     - 0
     - 32.1
     - 4.32
     - 1.185 / 1.377
   * - ff, 1.62 V, 125 C
     - 0
     - 51.5
     - 6.93
     - 1.068 / 1.240
   * - ff, 1.8 V, 27 C, passives high
     - 0
     - 42.2
     - 5.66
     - 0.876 / 0.924
   * - ss, 1.8 V, 27 C, passives low
     - 0
     - 38.2
     - 5.16
     - 1.049 / 1.124
   * - ss, 1.62 V, 125 C
     - 0
     - 48.5
     - 6.53
     - 1.367 / 1.634
   * - ff, 1.98 V, -40 C
     - 0
     - 36.1
     - 4.85
     - 0.805 / 0.802

No block stopped working and no row was missed, including ff at 1.62 V and 125 C, where the
low-threshold first buffers of the SR latch trip nearest the losing latch output's dip. Two results
bear on the locked corners. The slowest delay is at ss, 1.62 V and 125 C, 0.26 ns above ss_cold at
1.4 V, because the tails' gm/Id and the SR latch both lose more to temperature than they gain from
the lower thresholds. And the LSB at ff and 1.62 V, 125 C is 6.93 mV on the schematic, close to
ff_hot's 7.01 mV on the extracted core, where the half-LSB residual is largest. Neither corner is
in CI. The delay figures here come from the schematic, so on the drawn latch the first is a miss
as well (see Rows still open).

Rows still open
---------------

signoff/pending holds the rows that the third latch with gate-switched trim leaves open, each with its
best figure: power, threshold_error and memory on the macro, and latch_resolve on the drawn latch
alone. Their attempts are under Third latch (Threshold gain, and Power, delay and the precharge
devices) and Decisions after a step. The delay row, open through the first two latches, is met on the
extracted core at every corner, with about 20 ps to spare at ss_cold and 1.4 V. The decision memory
now misses only at ss_hot and 0.9 V, where the threshold devices' kickback into the string holds most
of it. latch_resolve times the latch output's fall from CKI in the latch's own testbench, whose clock
edge is faster than the clock driver's, and it stays above 0.8 ns at tt, ss_hot and ss_cold while the
macro's delay row is met. threshold_undecided and model_search, open on the third latch as first
drawn, are met since the trim is switched at its gates.

The subsections below record the second latch's open rows, which the third latch replaced.

Delay on the extracted core (second latch)
   The delay row was met on the schematic (1.55 ns at ss_cold and 1.4 V) and misses on the extracted
   core (2.42 ns there, whole run of commit a525539). Three drawings were made, each recorded under
   Drawn latch: two lines of 17 trim units (48 fF on XP), a 4 x 9 array with strapped drain nodes
   (30.5 fF), and the committed drawing with the latch outputs off the channels (22.4 fF, 1.36 ns
   latch resolve time at ss_cold). The next attempt moves the trim array beside the pairs, and the
   latch sizes must then be chosen against the extracted drain capacitance rather than the estimate.

   Where the time goes, on the slower edge (OUT rising) at ss_cold and 1.4 V, from the CLK pin
   (fixture run on the extracted core of commit 90c751c, 2 mV either side of the trip point, 5 ps
   steps), against the lines of the architecture's delay budget:

   .. list-table::
      :header-rows: 1

      * - Stage
        - Measured, ns
        - Budget, ns
      * - CLK pin to CKI
        - 0.15
        - 0.28
      * - CKI to the falling latch output at half VDD
        - 1.45
        - 0.80
      * - latch output at half VDD to Q
        - 0.65
        - 0.30
      * - Q to OUT (inv_2 into the flop and 10 fF)
        - 0.15
        - 0.20
      * - total
        - 2.40
        - 1.58 and 0.22 of margin

   The tails are never switched, so the discharge of the drain nodes and then of the winning latch
   output is limited by the tail currents. The latch output falls from 80 to 50 % of VDD in
   0.55 ns and is still at 0.52 V 2 ns after the edge, and the SR latch's first buffer switches
   only when the output is well below VDD less a pfet threshold, 0.41 ns after its half-VDD point.
   The losing output dips to 80 % of VDD before the two part (at ss_cold and at ff_hot), which
   bounds how early that buffer may trip.

   A fourth attempt made that buffer's pfet a low-threshold device (pfet_01v8_lvt, 1.68/0.35 um,
   the shortest length the kit models), so that it trips at 0.94 V instead of 0.78 V at ss_cold (DC
   sweep of the inverter alone, extracted sizes). The buffer then follows the latch output's
   half-VDD point by 0.07 ns instead of 0.42 ns, and the losing output's lowest dip stays 0.35 V
   above the new trip level at ss_cold and 0.44 V at ff_hot and 0.9 V. The delay at ss_cold fell
   from 1.90, 1.93 and 2.42 ns to 1.68, 1.68 and 1.99 ns at 0.9, 1.15 and 1.4 V, and rose by 30 to
   40 ps at ff_hot from the larger gate on the latch outputs (``sim delay ss_cold`` and ``ff_hot``
   on the extracted core, before and after). The SR latch's own row stayed at 0.37 ns at ss_cold,
   because its testbench drives it with fast edges. A wider pfet gains only about 0.05 to 0.08 ns
   more by estimate (the pfet's width changed in an extracted netlist, 2.52 and 3.36 um), so the
   remaining 0.19 ns at 1.4 V lies in the latch's own fall, which is tail-current limited: the
   latch output reaches half VDD 1.38 ns after CKI, against the budget's 0.80 ns.

Threshold error (second latch)
   The threshold_error row holds the step at THR 1 to 3 within 3 mV at codes 0, 7 and 15. Three
   attempts are recorded above: the ratio of the sense pair to the threshold side (seven sizings,
   under LSB against the threshold side and the sense pair), tail units that stay saturated at 0.9 V,
   and two decap plates on each of TH_P and TH_N for the code-15 ripple. The worst error fell from
   9.75 to 4.75 mV at ss_cold on the schematic. On the extracted core it was 8.75 mV at tt (code 15,
   THR 3, 1.4 V), and several points at ss_cold and ff_hot had no single trip point, because the
   slower extracted latch keeps more of its last decision (``sim threshold`` of commit a525539).

   Most of that code-15 error was the bench's: it took the THR 0 reference by bisection from the
   operating point, before the end-code kickback had settled (see Settled trip points). With every
   point settled, the errors at THR 3 are a gain error that moves with corner, common mode and code
   (``sim threshold`` at each corner on the extracted core of commit 79efd71):

   .. list-table::
      :header-rows: 1

      * - Corner, common mode
        - code 0, mV
        - code 7, mV
        - code 15, mV
      * - ss_cold, 0.9 V
        - -2.75
        - -0.25
        - +0.25
      * - ss_cold, 1.4 V
        - -1.25
        - +1.75
        - +4.25
      * - tt, 0.9 V
        - -4.25
        - -1.25
        - undecided (-1.25 at THR 1)
      * - tt, 1.4 V
        - -5.75
        - -2.75
        - -4.25
      * - ff_hot, 1.4 V
        - -6.75
        - -3.75
        - undecided (-2.75 at THR 2)

   The threshold gain runs from 0.89 to 1.07, low when fast and hot and high when slow and cold,
   so no single scale of the string's upper taps brings every point within 3 mV: a 6 % longer step
   would centre tt and leave ss_cold at 1.4 V near +8 mV. It follows the gm of the threshold side
   (L = 1 um) against the sense pair (L = 0.5 um, kept short for the delay), whose ratio changes with
   temperature. At ff_hot and 0.9 V the THR 0 references of all three codes toggle along the ramp
   (for example 0000000010111), a decision memory of about 0.5 to 1 mV against the ramp's 0.5 mV
   step, so all nine points there count as undecided.

Threshold errors on mismatch samples
   ``make threshold-mismatch`` ran once, in a clean clone of commit e494bd9 on 25 December 2026
   (18 runs of the threshold bench on the extracted core, three fixed-seed samples at each corner
   and common mode, 17.5 minutes on 8 cores), and ended SIGNOFF FAIL on both of its rows:

   .. list-table::
      :header-rows: 1

      * - Corner, common mode
        - thr_error_mv, samples 1 to 3
        - thr_undecided, samples 1 to 3
      * - tt, 0.9 V
        - 4.75, 4.75, 4.75
        - 0, 0, 1
      * - tt, 1.4 V
        - 6.25, 6.25, 6.25
        - 1, 1, 0
      * - ss_cold, 0.9 V
        - 3.75, 3.25, 2.75
        - 0, 0, 0
      * - ss_cold, 1.4 V
        - 4.25, 2.25, 8.25
        - 0, 0, 0
      * - ff_hot, 0.9 V
        - 2.25, 2.25, 1.75
        - 6, 6, 6
      * - ff_hot, 1.4 V
        - 7.25, 6.75, 7.25
        - 0, 1, 1

   Mismatch adds little to the gain error of the nominal part except at ss_cold and 1.4 V, where
   sample 3 reaches 8.25 mV. The undecided points at ff_hot and 0.9 V are the same decision memory
   as without mismatch.

Testbenches
-----------

Transient step
   A maximum step of 20 ps moved trip points by up to 2 mV against 10 ps (latch block run of the
   first latch), so the fixture first used 10 ps. With the latch and SR latch extracted, a run at
   10 ps took about 1.3 s of CPU a cycle, and the whole CI run took 89 minutes. On the extracted
   second latch the step matters far less. Trip points bisected to 0.16 mV at codes 0, 8 and 15
   (fixture runs at 1.15 V on the extracted core of commit e7dc278, 25 December 2026) were the same at 10, 25 and 40 ps at tt (-45.51,
   1.64, 43.20 mV) and ss_cold (-37.42 and 1.33 mV at codes 0 and 8), and at ff_hot code 8 (1.95 mV),
   while code 15 at ff_hot read 53.48 mV at 10 and 20 ps and 53.71 mV from 25 ps up. A 69-cycle
   triangle at THR 3, code 15 and 1.4 V gave the same decisions at 10 and 40 ps at tt, ss_cold and
   ff_hot. The fixture now steps at 40 ps with the KLU solver, about 2.5 times faster. The function
   deck and the power bench keep 10 ps (see Power at the fine step) and the delay bench's timed run
   5 ps.

   The same triangle at 20 ps stopped at 132 ns with "timestep too small" at ss_cold and ff_hot,
   at a clock edge, with Sparse and with KLU alike, while 10, 25 and 40 ps ran through. A step size
   can therefore stop a run for no reason in the circuit. The fixture reruns such a transient at
   10 ps, which has not stopped in any run so far, and prints a comment line when it does. No run
   in the CI run of commit 7dc0dc5 needed it.

Power at the fine step
   The first whole CI run with 40 ps steps (clean clone of commit a2404e5) failed the power row at
   352.5 uW. The clock pin's share read 18.08 uW against 5.75 uW before: at 40 ps the current
   through the clock pin rang about each edge, and the bench integrates only its positive part, so
   the ringing was rectified. The power bench now runs at 10 ps and reads 5.75 uW at the clock pin
   and 339.5 uW in all (``sim power tt`` on the extracted core of commit 7dc0dc5). The supply's own
   share rose from 300.6 uW (``sim power tt`` of commit a525539, extracted core) to 309.7 uW with
   the low-threshold first buffers of the SR latch, most likely their crossover current on the
   slow latch edge; no run separated that cause.

Settings without a reset
   A ``reset`` in ngspice took 0.33 s for this macro and the operating point 0.03 s, so a 2-cycle
   bisection step spent a third of its time in the reset (fixture run at tt). The fixture now alters
   the DC sources of the input, codes and thresholds in place and resets only when a pattern's scale
   changes. Four bisected trip points and a settled one, a 69-cycle triangle and a CAL trip came out
   the same to the last digit both ways, and the bisections ran 23 % faster (fixture runs at tt on
   the extracted core, 25 December 2026).

Threshold readout in the function bench
   The function bench first read TH_P - TH_N at the sample instant of each block's last cycle,
   which is after the next block's THR change. It now reads it at the clock edge of that cycle.

Ramp as a continuous triangle
   The ramp bench first stepped its input once a cycle, in precharge, so the latch never saw the
   input move while it decided. It now drives a PWL with only the triangle's corners, at 1 mV a
   cycle, and judges each decision against the input at its clock edge.

Failed measures in the function bench
   A failed ``meas`` in ngspice keeps the value of the last cycle, so a cycle with no waveform could
   be judged on the one before. Each measure now starts from a level that no waveform reaches, and
   the bench prints no ``errors`` at all when one fails.

End-code bracket
   The end trip points were bracketed at 7.5 LSB of 5 mV, widened three times by 7.5 mV, so an LSB
   above 9 mV at ff_hot gave no trip point and the run failed instead of reporting a large LSB. The
   bracket now widens six times.

Threshold bench
   The threshold errors moved from trim_range to a bench of their own, which takes them at 0.9 and
   1.4 V, where the sense pair's gain moves most, on the same slow ramp after a warm-up.
   Each common mode is now a run of its own, set by the rows' ``at``, so the two halve the longest
   run of the sign-off.

Settled trip points
   The trim benches bisected each trip point in 2-cycle runs from the operating point, while the
   threshold bench took its threshold points on a slow ramp after 16 cycles of warm-up, and it took
   the THR 0 reference of each code by bisection. At the end codes the two ways disagree, because
   one side of the threshold pair then conducts through 15 more units than the other and its
   kickback holds TH_P and TH_N apart once it has built up, over about five cycles (fixture runs on
   the extracted core of commit 90c751c, 25 December 2026):

   .. list-table::
      :header-rows: 1

      * - Corner, common mode, code
        - Bisected, mV
        - Settled, mV
      * - tt, 1.4 V, 0
        - -47.42
        - -42.67
      * - tt, 1.4 V, 15
        - 44.80
        - 40.05
      * - ss_cold, 1.15 V, 0
        - -37.42
        - -35.67
      * - ss_cold, 1.15 V, 15
        - 35.27
        - 33.52
      * - tt, 1.15 V, 8
        - 1.67
        - 1.42
      * - tt, 1.15 V, 11
        - 19.20
        - 17.95

   The part runs with its clock on, so the settled figure is the true one: the reach and the LSB
   are smaller than the bisection gave, by up to 4.75 mV at each end at 1.4 V. Against the
   settled reference the threshold errors at tt and 1.4 V were -2.25 and -5.75 mV at code 0 (THR 1
   and 3) and -1.75 and -4.25 mV at code 15, where the bisected reference had given +2.50, -1.00,
   -6.50 and -9.00 mV. The reach (trim_range), the residual offsets after trim (trim) and every
   point of the threshold bench are now settled trip points, on a ramp of 0.5 mV a cycle after 16
   cycles of warm-up (``settled_trip_mv`` in the fixture). trim_dnl still bisects all 16 codes
   alike: the settling shift grows about linearly with the code's distance from the middle, so it
   scales every step by nearly the same factor and leaves the DNL in LSB nearly unchanged, and a
   settled trip at each of 16 codes would double that bench. The trim search's tester also starts
   each code from the operating point, where a tester with the clock running would see the
   previous code's settled kickback; the residual offset, now settled, carries any error this
   leaves in the code found.

   Where OUT toggles along the settled ramp, the decision memory is as wide as the ramp's step. The
   threshold bench counts such a point as undecided. The reach and the residual offsets take the
   level that best splits the ramp's decisions instead, and print the ramp: in the CI run of commit
   7dc0dc5 that happened for two trim samples at ff_hot and both end codes of trim_range at ff_hot.
   The first settled version failed those two trim samples outright (``sim trim ff_hot`` on the
   extracted core of commit 79efd71, "OUT does not rise once along the ramp"), which is why the
   offset and the reach take the best split.

Mismatch seen in the ramp rows
   On three mismatch samples the ramp bench printed only counts, all zero, and the trim code, which
   came out the same, so the sign-off could not tell that the samples differed and stopped the
   ramp_mismatch row. The bench now also prints the trip point of each triangle against its
   threshold (``trip_thr1_mv`` to ``trip_thr3_mv``), the level that best splits its low decisions from
   its high ones over both legs. At tt and 0.9 V three samples gave -1.5, 0 and 1 mV at THR 1
   (``sim ramp tt`` on the extracted core of commit 90c751c, which runs the row's samples at tt).

Foot of the ramp
   The triangle dwelt 16 cycles at its foot, 16 mV from the threshold, while kickback settled. Its
   rising leg adds 16 more cycles before the threshold, so 4 cycles at the foot gave the same
   decisions (fixture run on the extracted core of commit e7dc278 at tt, THR 3, code 15, 1.4 V)
   and the foot is now 4 cycles.

Decision memory as a row
   The memory bench (benches/memory.py) bisects the trip point at code 8 with CAL set to 16 uV,
   once after a cycle decided at +20 mV and once after one at -20 mV, at 0.9 and 1.4 V. trim_range
   measured the same at 1.15 V only and no longer does. The memory row judges the magnitude of the
   difference, because a memory of either sign eats the ramp row's guard.

Commit drop
   The delay bench also saves XP, XN, REGEN_P and REGEN_N and prints the drop of the drain nodes'
   common mode below VDD at the instant the stage's outputs are a tenth of VDD apart
   (``measure.commit_drop``), over the bench's six timed decisions.

Noise of the whole decision
   The noise deck first held XP and XN at mid-integration, as for the second latch, and took the
   output at the regenerative stage's outputs. At tt, ss_cold and ss_hot it read 1.7e7, 1.8e7 and
   4.8e5 mV (``signoff run signoff/pumice.toml`` of commit 8795410), because at
   that bias the NAND gates' outputs sat between the rails and the feed switches were nearly off, so
   the input hardly reached the output. The deck now holds XP and XN at their common mode at commit,
   the stage's outputs at their common mode, and both feed switches' gates low, and reads 0.57, 0.50,
   0.73 and 0.80 mV at tt, ss_cold, ss_hot and ff_hot. The model bench takes its noise from the same
   deck, so with the broken figures the model's search wandered by up to three codes.

Power window
   The power bench's averaging window ended on the last time point, and floating-point rounding put
   it outside the waveform. The run is now one cycle longer than the window.

Model
-----

The real-number model (model/pumice.sv) decides on each rising CLK edge from the differential
input, the threshold, the width-ratio trim law ``T = VOS + SLOPE ln((W + W_A) / (W + W_B))`` and a
seeded noise sample, and sets OUT after ``tcq = TCQ_1MV - TAU ln(|x| / 1 mV)``, with x the overdrive. W is the threshold
device's width in trim units, W_A and W_B the units that conduct on either side, CAL's unit
included. The model bench fits VOS, SLOPE and W by least squares to settled trip points of the
latch block at codes 0, 5, 10 and 15, TCQ_1MV and TAU to the latch block's slower OUT edge at 1, 3
and 10 mV of overdrive, and takes the noise from the noise deck at the same corner. It then
compares the model's 16 trip points (Icarus) with the extracted macro's settled trip points.

Latch block
   The block testbench keeps the string at THR 0 on the latch's threshold inputs, and the clock
   driver and SR latch around it, and leaves out the top level's estimated wire loads. The settled
   trip points at the end codes depend on how far kickback holds TH_P and TH_N apart, which the
   string's gates and decaps set, and a resistor stand-in for the string would not follow the gates
   across corners. With the string in place the block's trip points at the four fitted codes lie
   within 0.375 mV of the macro's at every corner (runs of commit b495109 below). At ff_hot OUT
   toggled along the ramp near codes 0 and 15 in the block and in the macro, the decision memory
   of Rows still open, and the level that best splits the decisions is taken there.

Agreement
   The runs of commit b495109 (``sim model`` at tt, ss_cold and ff_hot, the model bench lines of
   ``make datasheet-plots``) gave trip_error_mv of 0.25 mV at every corner on the extracted core.
   The fitted W is 20.6, 19.4 and 17.0 units at ss_cold, tt and ff_hot against the drawn 12, so the
   law bends less at the end codes than weak inversion would give, and SLOPE is 63.5, 73.9 and
   82.8 mV. The trip points are taken on a ramp of 0.5 mV steps, so the differences come in
   multiples of 0.25 mV. The production search ended at code 8 on the macro and on the model at
   every corner, and the project's row model_search was added to hold that.

Fitted width without a bend
   On trip points that lie on a straight line the least-squares width grows without end (the law
   becomes linear as W grows). The first fit refined its width past its scan and returned 22080
   units in the fault run below. The width is now held at 10,000 units, where the law is straight
   to far below the ramp's resolution, and the fit refines to 1e-5 of the width (tests recover
   VOS, SLOPE and W from law-made trip points).

Planted fault
   One unit missing from bit 2 on side A (tests/cases/trim_bit2_unit_missing.patch, in the
   schematic and the layout) lowers the codes with bit 2 set by about half a step: at tt code 4
   trips at -22.43 mV against -20.66 nominal and code 3 at -24.52, so the step from 3 to 4 shrinks
   from 5.6 to 2.1 mV. A clone of commit 4d96a0b with the patch applied, ``make schematics netlist layout``
   and ``sim model`` at each corner gave trip_error_mv of 1.75 mV at tt and ss_cold and 2.25 mV at
   ff_hot, so model_trip fails at every corner. The fit went linear there (see above).

Third latch
   The CI run of commit b16313d refitted the model to the third latch: trip_error_mv is 0.25 mV at
   every corner on the extracted core, with W of 20.1, 29.1, 48.2 and 32.2 units and SLOPE of 59.9,
   95.6, 171.1 and 121.8 mV at ss_cold, tt, ss_hot and ff_hot. The production search ends at the
   same code on both at tt, ss_cold and ff_hot, and at code 8 on the macro and 7 on the model at
   ss_hot. There the nominal part's trip point at code 8 with CAL set lies within about 0.1 mV of
   zero (3.02 mV less half of a 6.18 mV LSB on the macro), so the model's seeded noise of 0.73 mV
   decides that bit, while the transient is noiseless. Both codes leave the part within half an LSB.
   model_search was pending with that reason until the trim was switched at its gates.

Gate-switched trim
   The CI run of commit 0c1e1fa refitted the model to the latch with gate-switched trim:
   trip_error_mv is 0.25 mV at every corner on the extracted core, with W of 26.5, 44.7, 25.7 and
   21.4 units and SLOPE of 75.7, 140.1, 105.7 and 91.9 mV at ss_cold, tt, ss_hot and ff_hot, and the
   production search ends at the same code on the model and on the macro at every corner.

Trip points of the running part
   With the third latch before its trim was switched at the gates, the macro at ss_hot tripped
   about 1 mV lower at codes 13 to 15 once the code had been held 64 cycles than after the
   fixture's 16 cycles of warm-up (45.31 against 46.31 mV at code 15, the same ramp on the extracted
   core of that latch). The model was fitted to block trip points and compared with macro trip
   points that were both taken after 16 cycles, so it agreed with them (0.25 mV) and not with the
   running part. The likely slow node, an off unit's floating source, is gone with the gate
   switches.

   On the gate-switched trim no trip point moves with the hold. Fixture runs on the extracted core
   of the CI run of commit 0c1e1fa, 26 December 2026:

   - Codes 0 and 15 at every corner on a ramp of 0.1 mV steps gave the same trip point after 16
     and after 128 cycles.
   - All 16 codes at every corner on the bench's ramp of 0.5 mV steps gave the same trip point
     after 16 and after 96 cycles, but for codes 0 and 2 at ss_cold, which moved one step.
   - Those two, on a ramp of 0.05 mV steps, gave the same trip point after 16, 32 and 96 cycles
     (-34.375 and -25.125 mV, to 0.025 mV). Each lies within 0.05 mV of a level of the coarser ramp.

   The model bench now fits the trim law to block trip points after a 32-cycle hold, and compares
   the model with the macro's trip points after 16 and after 32 cycles (rows model_trip and
   model_trip_running). The row model_hold allows the two holds one ramp step of difference,
   because of the level effect above. The CI run of commit aafb5a1 gave the same parameters as
   that of commit 0c1e1fa at every corner, with running_trip_error_mv of 0.25 mV and hold_shift_mv
   of 0 at every corner. ``sim model`` at ss_hot took 13.8 minutes alone on the machine.

Trim yield
   ``make trim-yield`` (its steps run by hand on commit b495109: the model bench at the three
   corners and trim_dnl on 4 mismatch samples a corner) trims 1000 model parts a corner. The
   samples give an untrimmed offset of 1.29 mV rms and a unit width spread of 0.079 of a unit, so
   the step between codes 7 and 8, where all 30 units switch, has about 0.22 LSB rms against the
   0.1 LSB of the budget. Every part was accepted, but the residual offset at 1.15 V exceeded
   5 mV on 2, 0 and 34 parts at tt, ss_cold and ff_hot (largest 6.82 mV at ff_hot), all of them
   parts that ended at code 7 below a wide step. With the offsets drawn at 7.5 mV rms the parts
   spread over the codes and 7 parts at ff_hot exceeded 5 mV (largest 6.56 mV), 6 of them at
   code 7 and one at code 9. These are model
   figures at one common mode. The offset row's 8 mismatch samples on the extracted core stay
   within 3.25 mV. Units of about 6 um2 would bring the step to the budget and load XP and XN
   past the delay row, as design review S3 found, so the units stay at 1 um2 and the records are
   kept in the datasheet.

Trim yield of the third latch
   ``python3 -m pumice.trim_yield`` on the model and trim_dnl runs of the CI run of commit b16313d
   (the steps of ``make trim-yield`` after their simulations) trims 1000 model parts at each of the
   four corners. The samples give a unit width spread of 0.053 of a unit, so the step between codes 7
   and 8 has about 0.15 LSB rms, and no part is left above 5 mV at any corner, with the measured
   spreads or with the offsets drawn at 7.5 mV rms (largest residual 4.72 mV, ff_hot). The record is
   in the datasheet. The same samples show an untrimmed offset far larger than the second latch's:
   the trim_dnl samples' middle trip points lie within 3.3 mV at ss_cold, within about 8 mV at tt and
   ss_hot, and from -27.9 to +21.8 mV at ff_hot, so the record's pooled sigma_os is 12.3 mV and 8
   parts of 1000 fall beyond the reach at ss_cold in the measured-spread record. At ff_hot the
   stage's low-threshold input pfets (threshold near zero there) conduct from the clock edge, the
   stage decides after little integration, and its own mismatch (cross-coupled nfets of 1/0.15 um,
   feed switches of 2/0.15 um) reaches the input almost undivided. The trim covers it at THR 0 (the
   offset row's worst sample at ff_hot is 3.25 mV), but the latch-side offset budget of 1 mV sigma is
   missed by far at ff_hot, and part of such an offset returns at the upper thresholds. The threshold
   errors on mismatch samples (``make threshold-mismatch``) were not run on the third latch.

Trim at one supply and temperature
   The datasheet gave the search as a test-time step, so a code found at 1.8 V and 27 C would be
   held for life. The trim step grows with temperature (at the tt process, 5.4 mV at 1.8 V and 27 C,
   6.5 mV at 1.98 V and 125 C), so at 1.98 V and 125 C the nominal part's end codes trip about 8 mV
   further out and pass the 5 mV offset after trim. A part's own offset also moves with supply and
   temperature, so a held code can leave a part at any code past it. The fix is in the use, not the
   circuit: the search runs at the supply and temperature of use, as the specification's offset row
   does at each corner; the datasheet's Trim procedure gives the figures and their run.

Trim search on a running part
   Setting a bit charges its unit gates from TH_P or TH_N through the pass devices, and the string
   then restores the threshold nodes. Every testbench searched from the operating point at each
   code, where the threshold has already settled, so none saw it. Run in one transient with the
   clock never stopped (benches/trim_running.py), the search voted 4 cycles after each bit, while
   TH_P less TH_N at ss_cold still lay 8.5 mV below its final value on the nominal part. A lower
   threshold reads as more high decisions, so parts just below the MSB kept it: at ss_cold 7 of 8
   fixed-seed samples ended at code 8 where the search from the operating point found 7, and
   three made 1 to 2 wrong decisions on the 0.9 V ramp (``signoff sim`` of trim_running, commit
   25772af). After the MSB is set, the threshold recovers with a time constant of about 21 ns at
   ss_cold, 0.96 mV off after 16 cycles and 0.04 mV after 32, against about 8, 7 and 4 ns at tt,
   ss_hot and ff_hot (nominal part, fixture run on the extracted core of commit 25772af). The search
   now waits 32 cycles after each code change, and the latch and the string are unchanged.
   With the wait, every one of eight fixed-seed samples at each corner ended at the code that the
   search from the operating point found, and no ramp decision 8 mV or more from the threshold was
   wrong at 0.9 or 1.4 V (``signoff sim`` of trim_running at all four corners, commit 25772af with
   the 32-cycle wait). The THR 3 trip points at 0.9 V lay at most 6.5 mV above the threshold, at
   ss_cold and ss_hot.

   The wait moved the model's votes onto other draws of its seeded noise, and row model_search
   missed at ss_cold and ss_hot in the CI run of commit 9f211ae: the model ended at code 7 and the
   macro at 8. For the nominal part the trip point at code 8 with CAL set is its systematic offset,
   -0.10 to -0.53 mV on the model, inside the model's 0.52 to 0.82 mV of noise, so the noise decides
   the MSB on the model (4, 8, 7 and 8 of 15 high at ss_cold, tt, ss_hot and ff_hot) while the
   noiseless transient votes 15 of 15 at every corner. The same seed gives the same sequence at
   every corner, so the four counts share one stretch of draws. The row passed before on other draws
   of that sequence, and it is on signoff/pending. The trim-yield record moved with the draws as
   well. Its 1000 model parts a corner now keep no residual above 5 mV (4.79 mV at worst, ff_hot),
   where the record with the 4-cycle wait had one part above it at ss_hot and one at ff_hot (5.34 mV
   at worst). The circuit and the model's parameters are the same in both.

Icarus
   Two facts of Icarus Verilog 13 met while the model was written: ``$isunknown`` of pins
   concatenated in place returned 1 with every bit known, so the model gathers its control pins on
   a wire first, and a string has no ``\r`` escape, so the tester writes a carriage return as
   ``"\015"``.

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
and needs 8 runs of 2 cycles from the operating point. The model bench was not built yet. The
longest single run (trim_range at tt, 449 s) sets a floor of about 8 minutes on any number of cores.

With the latch and SR latch extracted, each run of the macro is about three times slower than on
the schematic: a trim run took 255 to 317 s at tt in a full ``signoff run`` of commit a525539,
against 82 to 86 s in the first CI run. The threshold bench, at about 25 minutes a run on the
extracted latch, set the longest single run, and the rows threshold_error_mismatch and
threshold_undecided_mismatch moved out of CI into sweeps/pumice_threshold_mismatch.toml (``make
threshold-mismatch``), whose results are under Rows still open. The landing CI run of commit e7dc278
took 89 minutes and failed, because the three ramp_mismatch samples printed the same figures.

Three changes to the testbenches then brought the whole run under 30 minutes: 40 ps steps with
the KLU solver (see Time step), DC settings altered without a reset (see Settings without a reset),
and the threshold bench split by common mode. The settled trip points added work back. The run of
``.ci/run`` in a clean clone of commit 7dc0dc5 with an empty HOME (25 December 2026) took 26.1
minutes on 8 cores and ended SIGNOFF OPEN for pumice and pumice_latch and SIGNOFF PASS for
pumice_srlatch. Its sign-off of pumice took 24.5 minutes and 189 CPU minutes, with the drawn
cells' configurations beside it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, mean
     - CPU minutes
   * - ramp, ramp_offset and ramp_mismatch
     - 21
     - 157
     - 55.3
   * - trim
     - 24
     - 112
     - 45.1
   * - trim_dnl
     - 12
     - 194
     - 38.9
   * - threshold
     - 6
     - 244
     - 24.4
   * - trim_range
     - 3
     - 147
     - 7.4
   * - function
     - 3
     - 146
     - 7.3
   * - delay
     - 9
     - 44
     - 6.7
   * - power
     - 1
     - 232
     - 3.9
   * - noise
     - 3
     - 7
     - 0.4

The runs were packed almost without gaps, so the wall time follows the CPU time over 8 cores, and
the ramp benches, which each repeat the 76-cycle trim search, are the largest part. The first
whole run of that state with 40 ps steps and resets (commit a2404e5) took 32.5 minutes and failed
the power row (see Power at the fine step).
A later run of ``.ci/run`` of commit 147dec0, in a clean clone with an empty HOME, took 26.1
minutes, ended the same way and gave the same worst figure for every row.

The model bench and its planted fault took the run over 30 minutes. The run of ``.ci/run`` in a
clean clone of commit e364433 with an empty HOME (25 December 2026) took 33.9 minutes on 8 cores
and 235 CPU minutes, ended SIGNOFF OPEN for pumice and pumice_latch and SIGNOFF PASS for
pumice_srlatch, and caught the three planted faults. Its rows took 27.4 minutes. The model bench
ran 7.2 to 8.6 minutes a corner (23.2 CPU minutes, about a third of it the latch block), and the
planted faults took 6.3 minutes after the rows, most of it the model bench again at every corner on
the faulty latch. Read from the times of their files, the other benches' runs took 42 s (delay),
141 s (function), 148 s (power), 156 s (ramp), 125 s (trim), 187 s (trim_dnl), 197 s (trim_range)
and 216 s (threshold) on average, against the table above. At 235 CPU minutes a 2-core machine
would come close to its 120-minute limit.
The last run of ``.ci/run``, of commit 76cbd42 in a clean clone with an empty HOME (25 December
2026), after the model's parsing and parameter checks were merged into one place each, took 29.7
minutes and 204 CPU minutes on a less loaded machine, ended the same way and gave the same figure
for every row. The README and the datasheet's table give its figures.

The third latch, with four corners and the memory row, ran faster per run than the second (a trim
run took 51 s against 112 s); the cause was not looked into. The run of
``.ci/run`` in a clean clone of commit b16313d with an empty HOME (25 December 2026) took 22.3
minutes on 8 cores and 157 CPU minutes, and ended with pumice and pumice_latch SIGNOFF OPEN and
pumice_srlatch SIGNOFF PASS, the three planted faults caught. An earlier run of commit 040b197,
identical in its circuits, took 21.7 minutes and failed only because model_search was not yet on
the pending list. Read from the times of their files, the sign-off of pumice spent:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, mean
     - CPU minutes
   * - ramp, ramp_offset and ramp_mismatch
     - 27
     - 78
     - 35.3
   * - trim
     - 32
     - 51
     - 27.3
   * - trim_dnl
     - 16
     - 92
     - 24.5
   * - threshold
     - 8
     - 138
     - 18.4
   * - model
     - 4
     - 248
     - 16.5
   * - function
     - 4
     - 63
     - 4.2
   * - trim_range
     - 4
     - 60
     - 4.0
   * - delay
     - 12
     - 18
     - 3.7
   * - memory
     - 8
     - 23
     - 3.0
   * - power
     - 1
     - 86
     - 1.4
   * - noise
     - 4
     - 4
     - 0.2

The rows took 138 CPU minutes and the planted faults about 4 minutes of wall time after them. At 157
CPU minutes a 2-core machine would need about 80 minutes, within the 120-minute limit.

The run of ``.ci/run`` in a clean clone of commit 0c1e1fa (gate-switched trim, equaliser and the
2/0.25 um cross-coupled pair, with the step testbench) with an empty HOME on 26 December 2026 took
70.1 minutes on 8 cores and 513 CPU minutes, ended SIGNOFF OPEN for pumice and pumice_latch and
SIGNOFF PASS for pumice_srlatch, and caught the three planted faults. Its rows took 59.6 minutes and
its planted faults 10.3. Summed over each testbench's runs, from the times of their logs, ramp took
110 minutes, trim 87, trim_dnl 75, threshold 53, model 47, step 44, trim_range 11, delay 10.5,
memory 10 and power 4. A delay run took about 53 s against 18 s in the run of commit b16313d. The
latch is not the cause. On 26 December 2026 ``sim delay`` at tt and 1.15 V, alone on the machine,
took 32.5 s on a build of commit b16313d and 33.4 s on commit 683267a, so the machine itself ran
slower than on the day of the earlier run, and three runs at once took 44 to 48 s each. The run is
over the 30 minutes aimed at, and at 513 CPU minutes a 2-core machine of the same speed would need
over 4 hours, past the 120-minute limit.

The run of ``.ci/run`` in a clean clone of commit aafb5a1 (the model bench with the 32-cycle hold)
with an empty HOME on 26 December 2026 took 88.1 minutes on 8 cores and 626 CPU minutes, ended
SIGNOFF OPEN for pumice and pumice_latch and SIGNOFF PASS for pumice_srlatch, and caught the three
planted faults. Its rows took 68.7 minutes and its planted faults 19.2. The model bench took about
27 minutes a corner, 106 CPU minutes against 47, and the planted fault on trim bit 2 reran it at
every corner. The other testbenches took about what they took in the run of commit 0c1e1fa.

The run of commit 9f211ae, the first with the 32-cycle wait and the trim_running testbench, took
64.0 minutes on 8 cores and 460 CPU minutes, and failed only because model_search was not yet on
signoff/pending. Read from the times of their files, trim_running took 158 CPU minutes over its 32
runs, ramp 65, trim 60, model 45, trim_dnl 30 and threshold 22. ramp and trim took less than in the
run of commit 0c1e1fa (110 and 87), which the run of commit aafb5a1 matched, in spite of the longer
wait; the cause was not looked into. The run of commit 3d8d8ee, identical in its circuits and
testbenches, took 73.9 minutes and 531 CPU minutes with other work beside it on the machine, gave
the same value for every row, ended SIGNOFF OPEN for pumice and pumice_latch and SIGNOFF PASS for
pumice_srlatch, and caught the three planted faults. Its rows took 61.8 minutes and its planted
faults 11.9.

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
