pumice
======

pumice is a clocked current-limit comparator for the inductor-current sense path of a buck
converter, built as a SKY130 hard macro on 1.8 V devices. On each rising edge of CLK it decides
whether SNS_P - SNS_N lies above one of four thresholds (0, 20, 40 or 60 mV, chosen by THR), and
OUT holds the decision for one period at 250 MHz. A 4-bit trim code cancels the random offset of its
small input pair. The code is found in production test by a binary search on OUT, written in Python
in the `pumice` package. A real-number SystemVerilog model (model/pumice.sv) takes its parameters
from latch block runs at each corner. doc/datasheet.rst is the datasheet: pins, operating
conditions, every figure, curves, the trim procedure and its yield on the model.

```
 VREF ──────►┌───────────────┐ TH_P, TH_N
 THR[1:0] ──►│ pumice_ladder ├────────────┐
             └───────────────┘            ▼
 SNS_P, SNS_N ─────────────────►┌──────────────┐ LAT_P, LAT_N ┌────────────────┐  Q  ┌─────────────────────────┐
 TRIM[3:0], CAL, IBIAS ────────►│ pumice_latch ├─────────────►│ pumice_srlatch ├────►│ sky130_fd_sc_hd__inv_2  ├──► OUT
                                └──────────────┘              └────────────────┘     └─────────────────────────┘
 CLK ──►┌───────────────┐ CKI          ▲
        │ pumice_clkdrv ├──────────────┘
        └───────────────┘
```

The latch's input stage is a StrongARM stage with two input pairs on its precharged drain nodes, one
for the sense taps and one for the threshold, each on its own tail mirrored from IBIAS. The tails
are never switched, so their common-source nodes hold their operating points in reset. The trim is
switched width on the threshold side: binary-weighted units of the threshold devices' type and
length sit in parallel with each side of the threshold pair. The code takes each unit's gate to the
threshold input or to VSS, side A by the code and side B by its complement, so 16 units conduct at
every code and CAL state and an off unit has no floating node. The sense pair and the threshold side
are the same device, drawn from fingers of the unit's width, on equal tails, so their gain tracks
over the corners. A weak equaliser joins XP and XN in reset, where the tails still conduct. The
regeneration is a stage of its own, as in a double-tail latch: the drain nodes drive only the gates
of its low-threshold pfet inputs, it runs from its own feed switches, and it commits once the drain
nodes have fallen by those pfets' threshold, with no delayed clock. Each feed switch is closed on
the losing side once the decision is made, so nothing conducts after it. The SR latch is buffered so
that both latch outputs see the same load in every state. pumice_latch and pumice_srlatch are drawn
in Magic, and every bench of the macro simulates them as extracted.

Results
-------

The figures below come from one whole run of `.ci/run` in a clean clone of commit 3d8d8ee with an
empty HOME on 27 December 2026 (73.9 minutes and 531 CPU minutes on 8 cores; corners tt, ss_cold,
ss_hot and ff_hot). It ended with pumice SIGNOFF OPEN, pumice_latch SIGNOFF OPEN and pumice_srlatch
SIGNOFF PASS, and the three planted faults were caught. pumice_latch and pumice_srlatch are
extracted from their layouts (capacitance only) and pumice_ladder and pumice_clkdrv are schematics
with estimated wire loads, so every transistor figure is "extracted core". The model rows compare
the model with it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Function, untrimmed, 20 mV either side of each threshold | 0 wrong decisions | 0 | every corner | met |
| Offset after trim, 0.9 to 1.4 V, 8 mismatch samples | 5 mV or less | 3.25 mV | ss_cold and ss_hot | met |
| Trim range, lesser reach of codes 0 and 15 | 30 mV or more | 33.9 mV | ss_cold | met |
| Trim DNL, 4 mismatch samples | 0.75 LSB or less | 0.28 LSB | ss_cold, sample 4 | met |
| Clock to output at 2 mV, slower edge | 1.8 ns or less | 1.78 ns | ss_cold, 1.4 V | met |
| 2 mV after 8 cycles 60 mV on the other side (project row) | 0 wrong decisions, 1.8 ns | 0, 1.78 ns | ss_cold, 1.4 V | met |
| Ramp after trim, 8 mV or more from the threshold | 0 wrong decisions | 0 | every corner, 0.9 and 1.4 V | met |
| Ramp after trim, 28 mV of part offset (project row) | 0 wrong decisions | 0 | every corner, 0.9 and 1.4 V, both signs | met |
| Ramp after trim, 3 mismatch samples (project row) | 0 wrong decisions | 0 | ss_cold, 0.9 V, samples 1 to 3 | met |
| Ramp after the search on a running part, 8 mismatch samples (project row) | 0 wrong decisions | 0 | every corner, 0.9 and 1.4 V | met |
| Search on a running part against the search from the operating point, 8 mismatch samples (project row) | same code | same code | every corner | met |
| Threshold error, codes 0, 7, 15, 0.9 and 1.4 V (project row) | 3 mV or less | 5.75 mV | ss_hot, code 15, THR 3, 1.4 V | missed, pending |
| Threshold points with no single trip point (project row) | 0 | 0 | every corner | met |
| Decision memory at the middle code, 0.9 and 1.4 V (project row) | 0.25 mV or less | 0.28 mV | ss_hot, 0.9 V | missed, pending |
| Input-referred noise, estimate from .noise | 1.2 mV rms or less | 0.82 mV | ff_hot | met |
| Power at 250 MHz | 350 uW or less | 388.6 uW | tt | missed, pending |
| Model against transistors, trip point at 16 codes | 1 mV or less | 0.25 mV | every corner | met |
| Model against transistors, each code held 32 cycles (project row) | 1 mV or less | 0.25 mV | every corner | met |
| Trip point change from 16 to 32 cycles held (project row) | one 0.5 mV ramp step or less | 0 | every corner | met |
| Trim search on the model and on the transistors (project row) | same code | 7 on the model, 8 on the transistors | ss_cold and ss_hot | missed, pending |
| Latch resolve time in its own testbench (pumice_latch) | 0.8 ns or less | 1.16 ns | ss_cold | missed, pending |
| Offset after trim, stretch | 3 mV or less | 3.25 mV | ss_cold and ss_hot | missed (stretch) |
| Delay at tt, stretch | 1.0 ns or less | 1.27 ns | tt, 0.9 and 1.15 V | missed (stretch) |

The LSB is 4.54, 5.39, 6.48 and 6.48 mV at ss_cold, tt, ss_hot and ff_hot. The delay is 1.48 ns at
worst at ss_hot and 1.78 ns at ss_cold and 1.4 V, about 20 ps inside the limit, and the regenerative
stage commits after the drain nodes have fallen 0.37 V (ff_hot) to 0.83 V (ss_cold). The threshold
error is negative at 1.4 V at every corner and code, largest at the end codes, from a threshold gain
that falls with the common mode. At 0.9 V the steps can be long: at code 7 at every corner and at
code 15 at the slow corners, up to 4.25 mV at ss_cold, code 7. The power misses by 39 uW, most of
it the two 50 uA tails, which the delay at ss_cold needs, and the clock driver into the drawn
latch's clock wiring. The untrimmed offset at ff_hot, where the regenerative stage decides from the
clock edge, is set mostly by its cross-coupled pair, now 2/0.25 um. The decision memory left is the
threshold devices' kickback into the string's MIM capacitors. The trim search waits 32 cycles after
each code change, and on a running part it ends at the same code as a search from the operating
point on every sample. On the model the nominal part's MSB lies inside the model's seeded noise,
which ended the model's search a code below the transistors' at ss_cold and ss_hot.
doc/design_notes.rst keeps the drawings, the sizing rounds and every attempt on the open rows,
doc/design_review.rst the faults found in the plan and what held, and signoff/pending lists every
row and part that is not met or not built, the zero-cross threshold among them. The model's
trim-yield record (`make trim-yield`, from the CI run above, in the datasheet) trims 1000 model
parts a corner and leaves no part above 5 mV (4.79 mV at worst, ff_hot). The crossings (`make
crossings`) and the threshold errors on mismatch samples (`make threshold-mismatch`) have not been
run on this latch. On the schematic without the drawing's wiring the reach is 31.1 mV at ss_cold
and 39.3 to 49.1 mV at the other corners (`signoff sim --schematic` of trim_range on commit
f85be81).

Pins
----

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| CLK | input | 250 MHz | decision on the rising edge |
| SNS_P, SNS_N | input | common mode 0.9 to 1.4 V | sense resistor taps, 200 ohm source |
| VREF | input | 1.2 V, 25 uA at most | threshold string reference |
| IBIAS | input | 10 uA into the pin | tail bias |
| THR[1:0] | input | VDD logic | threshold 0, 20, 40 or 60 mV |
| TRIM[3:0] | input | VDD logic | offset trim code |
| CAL | input | VDD logic | lowers the trip point by half an LSB, during the trim search only |
| OUT | output | VDD logic | high when SNS_P - SNS_N exceeds the threshold |

The threshold string is filtered by two MIM capacitors on each of TH_P and TH_N. After the clock
starts, kickback moves the bias and threshold nodes for several cycles, and at the end trim codes it
holds TH_P and TH_N apart by a few mV. The testbenches therefore take the reach, the trimmed offset
and every threshold point as settled trip points, on a slow ramp after 16 cycles. The model
testbench shows that 16 cycles are enough, because the macro's 16 trip points after 32 cycles at
each code are the same at every corner. After a THR change, the function testbench judges
decisions 20 mV from the threshold from the sixth cycle on.

Trim procedure
--------------

`pumice.trim.search` shorts the sense taps at 1.15 V, selects THR = 0 and sets CAL. For each bit
from the MSB down it sets the bit, waits 32 cycles, takes 15 decisions and keeps the bit on 8 or
more high. It then clears CAL. A code that ends at 0 is checked again with CAL set and rejected on a
low majority, and a code that ends at 15 is checked with CAL clear and rejected on a high majority.
The wait lets TH_P and TH_N recover from recharging the bit's unit gates, about 21 ns of time
constant at ss_cold (nominal part, extracted core, a fixture run of commit 25772af). The search
takes 188 cycles (752 ns) and an end check 47 more. The trim step and the part's own offset change
with temperature and supply, so the offset after trim holds only at the supply and temperature of
the search, which is run at those of use (datasheet, Trim procedure).

Using it
--------

The project needs the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice with its
shared library (libngspice), Python 3.11 or later, and the `signoff` command, which judges every
figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off.
While rows remain on signoff/pending, `signoff run` ends SIGNOFF OPEN.

On a fresh machine, these two commands do all the set-up they need:

```
make typical    # every testbench once at tt, the whole macro, printing its results
make test       # the model's Icarus testbench, then the tests of the trim procedure, the model,
                # the trim-yield record, the measurements and the ngspice binding
```

`make typical` prints each figure and leaves its decks and logs under build/signoff/. It has not
been timed since the model bench joined it, whose run at tt took 27 minutes in the CI run of commit
aafb5a1, beside seven other runs. It exits non-zero while a row misses at tt, which the threshold
rows now do. The whole sign-off over corners and mismatch is `.ci/run`, which builds the netlists
and layouts, runs `make test`, then `signoff run` on every configuration in signoff/ (pumice.toml
for the macro, pumice_latch.toml and pumice_srlatch.toml for the drawn cells: DRC, LVS, extraction
and each cell's own row). Longer runs stay outside CI: `make crossings` (the crossings of the
specification's ranges), `make threshold-mismatch`, `make trim-yield` (the trim search on 1000 model
parts a corner) and `make datasheet-plots` (the datasheet's curves). Icarus Verilog runs the model,
and the datasheet's curves and the trim-yield figure need matplotlib, which `make test` installs.

Layout
------

| Path | Contents |
|---|---|
| xschem/ | leaf cells, the latch and ladder typed out by the `gen_*.py` generators beside them (schgen.py), the SR latch and clock driver drawn by hand |
| layout/ | Magic scripts of the drawn cells (`make layout`), and the KLayout script of their pictures (`make layout-png`) |
| spice/pumice.spice | the top level, hand-written |
| benches/ | the testbenches: plain decks and the command testbenches on benches/fixture.py |
| model/ | the real-number model of the macro and its Icarus testbenches |
| pumice/ | trim procedure, model link and fits, trim-yield record, measurements and the ngspice binding |
| tests/ | pytest tests |
| signoff/ | the sign-off configurations, the locked limits and corners, and the pending list |
| crossings/, sweeps/ | configurations run outside CI by `make crossings` and `make threshold-mismatch` |
| tests/cases/ | test inputs the project writes: the planted faults, applied to a copy by signoff |
| doc/ | datasheet with its curves and their generators, design review, design notes, pictures of the drawn cells |
