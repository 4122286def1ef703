pumice datasheet
================

Clocked current-limit comparator with offset trim, SKY130 hard macro, 1.8 V

Description
-----------

pumice compares the voltage across an inductor-current sense resistor with a selected threshold on
every rising edge of CLK, at up to 250 MHz. It is meant for the current-limit path of a buck
converter in a power-management chip. SNS_P and SNS_N take the sense taps, THR selects a
threshold of 0, 20, 40 or 60 mV from a resistor string fed by VREF, and OUT goes high for one
period when SNS_P - SNS_N exceeds the threshold. The comparator is a double-tail latch: a StrongARM
input stage with one input pair for the sense taps and one for the threshold, and a regenerative
stage of its own that the input stage's drain nodes drive at its input devices' gates. Its random
offset is removed in production test by switched-width trim, a 4-bit code on TRIM[3:0] found by a
binary search on OUT with the sense taps shorted (see Trim procedure). The main figure is a correct
decision at 2 mV of overdrive within 1.8 ns of the clock edge, after trim, at every corner and
common mode.

Block diagram
-------------

::

    VREF ─────►┌───────────────┐ TH_P, TH_N
    THR[1:0] ─►│ pumice_ladder ├────────────┐
               └───────────────┘            ▼
    SNS_P, SNS_N ──────────────────►┌──────────────┐ LAT_P, LAT_N ┌────────────────┐ Q  ┌──────────┐
    TRIM[3:0], CAL, IBIAS ─────────►│ pumice_latch ├─────────────►│ pumice_srlatch ├───►│ inverter ├──► OUT
                                    └──────────────┘              └────────────────┘    └──────────┘
    CLK ──►┌───────────────┐ CKI           ▲
           │ pumice_clkdrv ├───────────────┘
           └───────────────┘

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - pumice_clkdrv
     - two inverters, CLK to the latch clock CKI
   * - pumice_ladder
     - res_high_po string of 60 units from VREF, transmission-gate taps at 57/60 of VREF and 20 mV
       steps above it, two 1.8 pF MIM capacitors on each of TH_P and TH_N
   * - pumice_latch
     - input stage with a sense pair (nfet_01v8_lvt, 25/2 um) and a threshold side (19/2 um and
       binary-weighted 1/2 um trim units switched at their gates), all in 1 um fingers, each pair
       on a never-switched 50 uA tail mirrored from IBIAS, the drain nodes precharged and weakly
       equalised in reset; a regenerative stage with
       pfet_01v8_lvt inputs gated by the drain nodes, feed switches closed on the losing side after
       the decision, cross-coupled nfets and output inverters (drawn)
   * - pumice_srlatch
     - buffered NAND SR latch that holds each decision for the period (drawn)
   * - inverter
     - sky130_fd_sc_hd__inv_2 driving OUT

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - single supply
   * - CLK
     - input
     - VDD logic, 250 MHz
     - a decision on each rising edge
   * - SNS_P, SNS_N
     - input
     - common mode 0.9 to 1.4 V
     - sense resistor taps
   * - VREF
     - input
     - 1.2 V, 25 uA at most
     - reference of the threshold string
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias of the latch tails
   * - THR1, THR0
     - input
     - VDD logic
     - threshold 0, 20, 40 or 60 mV at VREF = 1.2 V
   * - TRIM3 to TRIM0
     - input
     - VDD logic
     - offset trim code, static in operation
   * - CAL
     - input
     - VDD logic
     - lowers the trip point by half a trim step, set during the trim search only
   * - OUT
     - output
     - VDD logic
     - high when SNS_P - SNS_N exceeds the threshold, held for one period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Sense common mode
     - 0.9 to 1.4 V, through a 200 ohm source on each tap
   * - Clock
     - 250 MHz, edges of a sky130_fd_sc_hd__clkbuf_4
   * - Output load
     - one sky130_fd_sc_hd__dfxtp_1 and 10 fF
   * - VREF, IBIAS
     - 1.2 V and 10 uA

Every figure below was simulated at four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high resistance and capacitance), ss_hot (ss, 1.62 V, 125 C, high resistance and capacitance) and
ff_hot (ff, 1.98 V, 125 C, low resistance and capacitance),
with the stimulus and load above. The latch and the SR latch are extracted from their layouts
(capacitance only), and the string and clock driver are schematics with estimated wire loads; this
is called the extracted core below.

Electrical characteristics
--------------------------

Each row of the specification and of the project's own configuration, with its limit, its typical
figure at tt and its worst figure over the corners, common modes and mismatch samples. Rows with
several runs at tt (mismatch samples or common modes) give their median as the typical figure.

.. include:: datasheet_table.rst

The specification takes the trim range on the schematic. Without the drawing's wiring the lesser
reach of codes 0 and 15 is 31.1 mV at ss_cold, 39.3 mV at tt, 45.9 mV at ss_hot and 49.1 mV at
ff_hot (``signoff sim --schematic`` of trim_range on commit f85be81, not a CI row); the table gives
the extracted core's.

Curves
------

The curves come from the model bench at the four corners and the ramp bench at tt and 0.9 V, taken
from the CI run of commit 3d8d8ee (the runs that ``make datasheet-plots`` repeats), all on the
extracted core.

.. figure:: datasheet_trip_points.png

   Trip point against trim code at THR 0 and 1.15 V, CAL clear: the extracted macro (each code held
   32 cycles with the clock running, then a slow ramp of 0.5 mV steps) and the model fitted to four
   codes of the latch block runs.

.. figure:: datasheet_delay.png

   Clock-to-output delay of the slower OUT edge against overdrive at 1.15 V and code 8, each
   decision after one of the other sign: the extracted latch block runs, and the model's law
   through them.

.. figure:: datasheet_ramp.png

   A trimmed part on the triangular ramp at THR 3, tt, 0.9 V: the input at each clock edge and
   the decision made on it.

Trim procedure
--------------

The code is found by ``pumice.trim.search``, which drives the part through a tester object, at the
supply and temperature of use (see the end of this section), as follows.

1. Short SNS_P to SNS_N at 1.15 V, select THR = 0 and set CAL. CAL moves one unit onto the
   lowering side of the threshold pair, so the trip point falls by half a trim step.
2. For each bit from TRIM3 down to TRIM0, set the bit, wait 32 cycles, take 15 decisions, and keep
   the bit if 8 or more are high.
3. Clear CAL. A code of 0 is checked again with CAL set and the part is rejected on a low
   majority. A code of 15 is checked with CAL clear and the part is rejected on a high majority,
   which also rejects parts within half a step of the reach.

.. list-table::
   :header-rows: 1

   * - Test time
     - Clock cycles
     - At 250 MHz
   * - search, 4 bits of 32 + 15 cycles
     - 188
     - 752 ns
   * - end check, codes 0 and 15 only
     - 47
     - 188 ns
   * - longest
     - 235
     - 940 ns

A tester that reads a step's last decision at the next clock edge and only then sets the next code,
as the testbench's does, adds one cycle a step.

The wait is set by the threshold's recovery. Setting a bit charges its unit gates from TH_P or TH_N
through the pass devices, and the string then restores the threshold nodes. On the nominal part at
ss_cold, after the MSB is set, TH_P less TH_N is still 8.5 mV from its final value 4 cycles later,
0.96 mV after 16 and 0.04 mV after 32 (about 21 ns of time constant), against 0.52 mV after 4
cycles and under 0.01 mV after 16 at ff_hot. A lower threshold reads as more high decisions, so a
search that votes too soon keeps a bit on a part just below it and ends a code high. (A running
transient on the extracted core of commit 25772af, 27 December 2026, not a CI row.) Row
ramp_running runs the search in one transient with the clock never stopped, as a tester does.

The code is written to the TRIM pins (or a register outside the macro) and CAL is held low in
operation.

The offset after trim holds only at the supply and temperature at which the search ran. The trim
step changes with both, most with temperature: at the tt process it grows from 5.4 mV at 1.8 V and
27 C to 6.5 mV at 1.98 V and 125 C. Its share of the move, on the nominal part, is that a held code
trips further out there than at a search at 1.8 V, 27 C and 1.15 V, the more the further the code
lies from the middle: codes 0 and 15 by 8.5 mV at 0.9 V and 8.0 mV at 1.15 V, code 8 by 0.5 mV.
Between 1.62 and 1.98 V at 27 C the nominal part's end codes' trip points differ by up to 2.5 mV at
0.9 and 1.4 V. (These are the fixture's settled trip points of the nominal part at codes 0, 8 and
15, 0.9 to 1.4 V, in 0.5 mV ramp steps, on the extracted core of commit aafb5a1, 26 December 2026,
not a CI row.) A part's own offset also moves with supply and temperature, so a code found at 1.8 V
and 27 C and then held can leave a part at any code more than 5 mV off at 1.98 V and 125 C, past the
offset after trim on which the ramp's 8 mV guard counts. The search is therefore run at the supply
and temperature of use.

.. figure:: datasheet_trim_search.png

   The search on one part at tt: the code tried at each step and its count of high decisions,
   on the extracted macro and on the model (model bench at tt, CI run of commit 3d8d8ee).

Trim yield
~~~~~~~~~~

The records below come from the steps of ``make trim-yield`` run on the model and trim_dnl runs of
the CI run of commit 3d8d8ee: the search above, unchanged, on 1000 parts of the real-number model at
each corner, with the model's parameters and the spreads of the trim_dnl mismatch samples, pooled
over the corners at 8.9 mV rms. A second record draws the offsets at 7.5 mV rms, the widest spread
that the reach covers to 4 sigma. No part is rejected in either, and no accepted part keeps more
than 5 mV of residual offset at 1.15 V. The largest residual is 4.79 mV with the measured spreads
and 4.83 mV at 7.5 mV rms, both at ff_hot, where the LSB is 6.52 mV. These are model figures at one
common mode.

Measured spreads:

.. include:: trim_yield.rst

Offsets at 7.5 mV rms:

.. include:: trim_yield_stress.rst

Real-number model
-----------------

model/pumice.sv is a SystemVerilog model of the macro with the same pins, SNS_P, SNS_N and VREF as
real volts and the rest as logic. On each rising CLK edge it decides on
``x = (SNS_P - SNS_N) - THR * 20 mV * VREF / 1.2 V - T(code, CAL) + n``, with n a seeded Gaussian
noise sample, and sets OUT after a delay that falls with the overdrive:

.. list-table::
   :header-rows: 1

   * - Law
     - Parameters
   * - ``T = VOS + SLOPE ln((W + W_A) / (W + W_B))``, with W_A the units of side A that the code turns
       on, W_B those of side B plus the CAL unit when CAL is high (nominally W_A = k and
       W_B = 15 - k + CAL)
     - VOS_MV, SLOPE_MV, WIDTH_UNITS
   * - ``tcq = TCQ_1MV - TAU ln(|x| / 1 mV)``, held between TCQ_MIN and TCQ_MAX
     - TCQ_1MV_NS, TAU_NS
   * - n, rms
     - NOISE_MV

The model bench (``model`` in signoff/pumice.toml) makes the parameters at each corner in the same
run that judges them, and the table below gives them. Each trip point is taken as the part runs, on
a slow ramp of 0.5 mV steps after the code has been held with the clock running. The bench fits the
trim law by least squares to the trip points of the latch block (pumice_latch with the string,
clock driver and SR latch around it, extracted) at codes 0, 5, 10 and 15, each held 32 cycles. It
times the latch block's OUT edges at 1, 3 and 10 mV of overdrive for the delay law, and runs the
noise testbench's deck for the noise. It then takes the extracted macro's trip points at all 16
codes twice, after 16 and after 32 cycles at each code, and the model's in Icarus:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``trip_error_mv``
     - largest difference between the model and the macro held 16 cycles
     - 1 mV
   * - ``running_trip_error_mv``
     - largest difference between the model and the macro held 32 cycles
     - 1 mV
   * - ``hold_shift_mv``
     - largest change of the macro's trip point from 16 to 32 cycles held
     - 0.5 mV, one ramp step

Both holds use the same ramp levels, so a trip point that lies within about 0.05 mV of a level
can move by one step between them. The bench also runs the trim search on both and prints the two
codes. Each model trip point differs from the macro's by a multiple of 0.25 mV.

.. include:: datasheet_model.rst

``make model-test`` runs a self-checking Icarus testbench of the model (no x or z on OUT after the
first decision, a known trip point, both threshold polarities, the delay against overdrive).
A part's unit mismatch can be given to the model by writing its unit widths (``unit_a``,
``unit_b``, ``unit_cal``) by hierarchical reference, as the trim-yield record does.

Layout
------

.. figure:: pumice_latch.png

   pumice_latch, 22398 um2 (layout area, CI run of commit aafb5a1) as drawn by layout/pumice_latch.tcl:
   the input pairs in interleaved 1 um fingers with dummies, the trim halves beside them with room
   left for a fine array, the tail units about a common centroid below, and the regenerative stage
   above, mirrored about the cell's axis.

.. figure:: pumice_srlatch.png

   pumice_srlatch, 57.8 um2 (layout area, same run) as drawn by layout/pumice_srlatch.tcl.

Known limitations
-----------------

These rows are not met on the extracted core, and signoff/pending lists them with their reasons.
The design notes record the attempts on each. The figures come from the CI run of commit 3d8d8ee on
the extracted core.

- Power: 388.6 uW at tt against 350 uW. Most of it is the two 50 uA tails (about 180 uW in the
  split measured on the third latch as first drawn, design notes) and the clock driver into the
  latch's clock wiring and gates; tails of 45 uA would meet the power only with a delay above 1.8 ns
  at ss_cold.
- Threshold error: at 1.4 V every threshold step is short, most at the end trim codes, up to
  5.75 mV at 60 mV (ss_hot, code 15). At 0.9 V the steps can be long: at code 7 at every corner and
  at code 15 at the slow corners, up to 4.25 mV (ss_cold, code 7), against the project's 3 mV row.
  The ramp rows, which the threshold error feeds, make no wrong decision at any corner.
- Decision memory: the trip point after a high decision lies 0.28 mV below the one after a low
  decision at ss_hot and 0.9 V, against the project's 0.25 mV row. Most of it is the threshold
  devices' kickback held on TH_P and TH_N by the string's MIM capacitors.
- Latch-side offset: the regenerative stage decides from the clock edge at ff_hot, so its own
  mismatch reaches the input there; the code-8 trip points of eight fixed-seed draws at ff_hot
  spread from -12.0 to 27.1 mV (15.1 mV rms, the fixture's trip search on the extracted core of
  commit 0595308, 26 December 2026, not a CI row). The trim
  covers it, but part of such an offset returns at the upper thresholds, and the threshold bench has
  not been run on mismatch samples of this latch.
- Trim search on the model: for the nominal part the trip point at code 8 with CAL set is its
  systematic offset, -0.10 to -0.53 mV on the model, inside the model's 0.52 to 0.82 mV of noise,
  so the model's noise draws decide the MSB. The model's search ended at code 7 where the noiseless
  transient's ended at 8, at ss_cold and ss_hot, against the project's row of the same code.
- The latch's own resolve time, in its own testbench with a faster clock edge, is 1.16 ns at ss_cold
  and 0.90 ns at ss_hot against its 0.8 ns budget; the macro's delay row is met there.
- The delay at ss_cold and 1.4 V is 1.78 ns, about 20 ps inside the limit.
- The commit drop of the regenerative stage is 0.37 V at ff_hot, so the input stage's gain at commit
  is about 2.4 there.
- The model compares trip points at THR 0 and 1.15 V only, and takes the threshold as the string's
  nominal 20 mV steps, so it does not carry the threshold gain error above.
