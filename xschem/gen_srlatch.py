#!/usr/bin/env python3
from pathlib import Path

from schgen import Cell

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("LAT_P", "ipin"), ("LAT_N", "ipin"),
         ("Q", "opin"), ("QB", "opin")]

# SIZES
STACK_W = 1.0      # two in series, so twice the unit nfet
PULL_UP_W = 1.0
LENGTH = 0.15

# WIRE LOADS, ESTIMATES (fF)
WIRE = {"Q": 2, "QB": 2, "STACK_Q": 0.5, "STACK_QB": 0.5}

cell = Cell("pumice_srlatch", PORTS, "gen_srlatch.py")


# NAND GATES
# The latch output drives the device next to the gate output, because it arrives last on a new decision.
for output, latch, feedback in (("Q", "LAT_P", "QB"), ("QB", "LAT_N", "Q")):
    first = output == "Q"
    cell.nfet(f"MN_{output}_LAT", output, latch, f"STACK_{output}", STACK_W, LENGTH,
              note="stacked pull-down, doubled width" if first else "")
    cell.nfet(f"MN_{output}_FB", f"STACK_{output}", feedback, "VSS", STACK_W, LENGTH)
    cell.pfet(f"MP_{output}_LAT", output, latch, "VDD", PULL_UP_W, LENGTH,
              note="rise into inv_2 and the other gate" if first else "")
    cell.pfet(f"MP_{output}_FB", output, feedback, "VDD", PULL_UP_W, LENGTH)

# WIRE LOADS
for net, femto in WIRE.items():
    cell.wire(net, femto)

cell.write(Path(__file__).resolve().parent)
