#!/usr/bin/env python3
from pathlib import Path

from schgen import Cell

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("LAT_P", "ipin"), ("LAT_N", "ipin"),
         ("Q", "opin"), ("QB", "opin")]

# SIZES
STACK_W = 1.0      # two in series, so twice the unit nfet
PULL_UP_W = 1.0
LENGTH = 0.15
BUFFER_NW, BUFFER_PW = 0.42, 0.84

cell = Cell("pumice_srlatch", PORTS, "gen_srlatch.py")


# INPUT BUFFERS
# A NAND gate's input capacitance depends on the state it holds, which loaded LAT_P and LAT_N unequally
# and shifted the next trip point toward the last decision. Two inverters on each side give the latch
# outputs the same load in every state.
for side in ("P", "N"):
    first = side == "P"
    cell.nfet(f"MN_BUF1_{side}", f"LAT_{side}_B", f"LAT_{side}", "VSS", BUFFER_NW, LENGTH,
              note="small, equal load on the latch" if first else "")
    cell.pfet(f"MP_BUF1_{side}", f"LAT_{side}_B", f"LAT_{side}", "VDD", BUFFER_PW, LENGTH)
    cell.nfet(f"MN_BUF2_{side}", f"SET_{side}", f"LAT_{side}_B", "VSS", BUFFER_NW, LENGTH)
    cell.pfet(f"MP_BUF2_{side}", f"SET_{side}", f"LAT_{side}_B", "VDD", BUFFER_PW, LENGTH)

# NAND GATES
# The latch output drives the device next to the gate output, because it arrives last on a new decision.
for output, latch, feedback in (("Q", "SET_P", "QB"), ("QB", "SET_N", "Q")):
    first = output == "Q"
    cell.nfet(f"MN_{output}_LAT", output, latch, f"STACK_{output}", STACK_W, LENGTH,
              note="stacked pull-down, doubled width" if first else "")
    cell.nfet(f"MN_{output}_FB", f"STACK_{output}", feedback, "VSS", STACK_W, LENGTH)
    cell.pfet(f"MP_{output}_LAT", output, latch, "VDD", PULL_UP_W, LENGTH,
              note="rise into inv_2 and the other gate" if first else "")
    cell.pfet(f"MP_{output}_FB", output, feedback, "VDD", PULL_UP_W, LENGTH)

cell.write(Path(__file__).resolve().parent)
