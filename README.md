pumice
======

pumice is a clocked current-limit comparator for the inductor-current sense path of a buck
converter, built as a SKY130 hard macro on 1.8 V devices. On each rising edge of CLK it decides
whether SNS_P - SNS_N lies above one of four thresholds (0, 20, 40 or 60 mV, chosen by THR), and
OUT holds the decision for one period at 250 MHz. A 4-bit trim code cancels the random offset of its
small input pair. The code is found in production test by a binary search on OUT, written in Python
in the `pumice` package.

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

The latch is a StrongARM latch with two identical input pairs on its drain nodes, one for the sense
taps and one for the threshold, each on its own tail mirrored from IBIAS. Binary-weighted trim units
on a third tail sit on both drain nodes. Side A carries the code and side B its complement, so 16
units conduct at every code and CAL state. The SR latch is buffered so that both latch outputs see
the same load in every state.

Results
-------

RESULTS_TABLE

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

The threshold string is filtered by MIM capacitors. After a THR change, allow 5 cycles before
relying on a decision (the function testbench leaves exactly that).

Trim procedure
--------------

`pumice.trim.search` shorts the sense taps at 1.15 V, selects THR = 0 and sets CAL. For each bit
from the MSB down it sets the bit, waits 4 cycles, takes 15 decisions and keeps the bit on 8 or more
high. It then clears CAL. A code that ends at 0 is checked again with CAL set and rejected on a low
majority, and a code that ends at 15 is checked with CAL clear and rejected on a high majority.
The search takes 76 cycles (304 ns) and an end check 19 more.

Using it
--------

The project needs the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice with its
shared library (libngspice), Python 3.11 or later, and the `signoff` command, which judges every
figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off.
While rows remain on signoff/pending, `signoff run` ends SIGNOFF OPEN.

On a fresh machine, these two commands do all the set-up they need:

```
make typical    # every testbench once at tt, the whole macro, printing its results
make test       # the tests of the trim procedure, the measurements and the ngspice binding
```

`make typical` prints each figure and leaves its decks and logs under build/signoff/. The whole
sign-off over corners and mismatch is `.ci/run`, which builds the netlists, runs `make test` and
then `signoff run signoff/pumice.toml`.

Layout
------

| Path | Contents |
|---|---|
| xschem/ | leaf cells, typed out by the `gen_*.py` generators beside them (schgen.py) |
| spice/pumice.spice | the top level, hand-written |
| benches/ | the testbenches: plain decks and the command testbenches on benches/fixture.py |
| pumice/ | trim procedure, measurements and the ngspice binding |
| tests/ | pytest tests |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| doc/ | design review and design notes |
