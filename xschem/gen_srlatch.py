#!/usr/bin/env python3
from pathlib import Path

from schgen import Cell

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("LAT_P", "ipin"), ("LAT_N", "ipin"),
         ("Q", "opin"), ("QB", "opin")]

# SIZES
STACK_W = 1.5      # two in series
PULL_UP_W = 2.0
LENGTH = 0.15
FIRST_NW = 0.42
FIRST_PW, FIRST_PL = 1.68, 0.35   # low-threshold pfet, shortest length the kit models
SECOND_NW, SECOND_PW = 1.0, 0.42  # trips low, early on the rising first stage

cell = Cell("pumice_srlatch", PORTS, "gen_srlatch.py")


# INPUT BUFFERS
# A NAND gate's input capacitance depends on the state it holds, which loaded LAT_P and LAT_N unequally
# and shifted the next trip point toward the last decision. Two inverters on each side give the latch
# outputs the same load in every state. The latch outputs only fall during a decision and the slow tail
# of that fall set the delay, so each stage is skewed to switch early on the edge that carries it.
# The first pfet is a low-threshold device, which trips the first stage while the winning output is
# still near half VDD. The losing output dips to about 80 % of VDD during a decision, and the first
# stage must stay clear of that dip at every corner.
for side in ("P", "N"):
    first = side == "P"
    cell.nfet(f"MN_BUF1_{side}", f"LAT_{side}_B", f"LAT_{side}", "VSS", FIRST_NW, LENGTH,
              note="resets LAT_B, smallest" if first else "")
    cell.pfet(f"MP_BUF1_{side}", f"LAT_{side}_B", f"LAT_{side}", "VDD", FIRST_PW, FIRST_PL,
              model="pfet_01v8_lvt", note="lvt, trips near half VDD" if first else "")
    cell.nfet(f"MN_BUF2_{side}", f"SET_{side}", f"LAT_{side}_B", "VSS", SECOND_NW, LENGTH,
              note="pulls SET down on a decision" if first else "")
    cell.pfet(f"MP_BUF2_{side}", f"SET_{side}", f"LAT_{side}_B", "VDD", SECOND_PW, LENGTH,
              note="resets SET, smallest" if first else "")

# NAND GATES
# The latch output drives the device next to the gate output, because it arrives last on a new decision.
for output, latch, feedback in (("Q", "SET_P", "QB"), ("QB", "SET_N", "Q")):
    first = output == "Q"
    cell.nfet(f"MN_{output}_LAT", output, latch, f"STACK_{output}", STACK_W, LENGTH,
              note="stacked pull-down" if first else "")
    cell.nfet(f"MN_{output}_FB", f"STACK_{output}", feedback, "VSS", STACK_W, LENGTH)
    cell.pfet(f"MP_{output}_LAT", output, latch, "VDD", PULL_UP_W, LENGTH,
              note="rise into inv_2 and the other gate" if first else "")
    cell.pfet(f"MP_{output}_FB", output, feedback, "VDD", PULL_UP_W, LENGTH)

cell.write(Path(__file__).resolve().parent)
