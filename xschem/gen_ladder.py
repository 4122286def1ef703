#!/usr/bin/env python3
from pathlib import Path

from schgen import Cell

PORTS = [
    ("VDD", "iopin"), ("VSS", "iopin"), ("VREF", "iopin"),
    ("THR1", "ipin"), ("THR0", "ipin"),
    ("TH_P", "opin"), ("TH_N", "opin"),
]

# SIZES
UNITS = 60                         # 20 mV a unit at VREF = 1.2 V
UNIT_W, UNIT_L = 1.41, 3.13        # about 1 kOhm, so 20 uA typical
DECAP_W, DECAP_L = 30.0, 30.0
GATE_NW, GATE_PW = 1.0, 6.0
INV_NW, INV_PW = 0.42, 0.84
NAND_NW, NAND_PW = 0.84, 0.42

# TAPS
# The code 3 tap is VREF itself, so the zero tap lies three units down at 57/60 of VREF (1.14 V).
TAPS = {3: "VREF", 2: "TAP2", 1: "TAP1", 0: "TAP0"}

# Each upper tap gets a series resistor that brings TH_P's source resistance, tap and gate together,
# up to TH_N's, so the threshold side's kickback stays common mode at every THR. The gates are
# weaker at 1.14 V than at 1.2 V, so the lengths cover that too. They were set at tt with
# R = 278 + 230 L ohm (L in um, W = 1.41 um) and the ladder block testbench's probes.
EQUALIZER_L = {3: 12.88, 2: 8.13, 1: 3.44}

# WIRE LOADS, ESTIMATES (fF)
WIRE = {"TAP0": 3, "TAP1": 2, "TAP2": 2, "THR1_B": 1, "THR0_B": 1}
WIRE.update({f"SERIES{code}": 1 for code in EQUALIZER_L})
WIRE.update({f"SEL{code}": 2 for code in TAPS})
WIRE.update({f"SEL{code}_B": 2 for code in TAPS})
WIRE.update({f"STACK{code}": 0.5 for code in TAPS})

cell = Cell("pumice_ladder", PORTS, "gen_ladder.py")
nfet, pfet = cell.nfet, cell.pfet


def string_node(index):
    if index == 0:
        return "VREF"
    if index == UNITS:
        return "VSS"
    return TAPS.get(3 - index, f"STRING{index}")


def transmission_gate(name, tap, output, on, on_b, note=""):
    nfet(f"MTG_N_{name}", tap, on, output, GATE_NW, 0.15,
         note="weak near 1.2 V below a 1.98 V supply" if note else "")
    pfet(f"MTG_P_{name}", tap, on_b, output, GATE_PW, 0.15, nf=2, note=note)


# STRING
for index in range(1, UNITS + 1):
    cell.resistor(f"RSTRING{index}", string_node(index - 1), string_node(index),
                  UNIT_W, UNIT_L, note="1 kOhm, 1.41 um for matching" if index == 1 else "")

# TH_N PATH
# Three gates held off beside the one that carries TAP0 give TH_N the load that TH_P sees.
transmission_gate("TH_N", "TAP0", "TH_N", "VDD", "VSS",
                  note="carries the tap, 4.5 kOhm at ss_cold 1.14 V")
for index in range(3):
    transmission_gate(f"TH_N_OFF{index}", "TAP0", "TH_N", "VSS", "VDD")

# TH_P PATH
# Every select gate matches the TH_N gate, so both outputs see the same series resistance at every tap.
for code, tap in TAPS.items():
    source = tap
    if code in EQUALIZER_L:
        source = f"SERIES{code}"
        cell.resistor(f"REQUAL{code}", tap, source, UNIT_W, EQUALIZER_L[code],
                      note="equal source resistance" if code == 3 else "")
    transmission_gate(str(code), source, "TH_P", f"SEL{code}", f"SEL{code}_B")

# DECAPS
# The threshold side's kickback ripple is not common mode at the end codes, where one side of it is
# twice as wide as the other. Two plates on each node instead of one cut the threshold error at
# code 15 from -4.75 to -3.25 mV at ss_cold and 0.9 V.
for index in range(2):
    cell.mim(f"CTH_P{index}", "TH_P", "VSS", DECAP_W, DECAP_L,
             note="1.8 pF, 30 um is the largest plate" if index == 0 else "")
    cell.mim(f"CTH_N{index}", "TH_N", "VSS", DECAP_W, DECAP_L)

# CODE INVERTERS
for net in ("THR1", "THR0"):
    nfet(f"MINV_N_{net}", f"{net}_B", net, "VSS", INV_NW, 0.15,
         note="static code, smallest sizes" if net == "THR1" else "")
    pfet(f"MINV_P_{net}", f"{net}_B", net, "VDD", INV_PW, 0.15)

# DECODER
for code in TAPS:
    high = "THR1" if code & 2 else "THR1_B"
    low = "THR0" if code & 1 else "THR0_B"
    first = code == 3
    nfet(f"MNAND_N_HIGH{code}", f"SEL{code}_B", high, f"STACK{code}", NAND_NW, 0.15,
         note="stacked pair, doubled width" if first else "")
    nfet(f"MNAND_N_LOW{code}", f"STACK{code}", low, "VSS", NAND_NW, 0.15)
    pfet(f"MNAND_P_HIGH{code}", f"SEL{code}_B", high, "VDD", NAND_PW, 0.15,
         note="static code, smallest size" if first else "")
    pfet(f"MNAND_P_LOW{code}", f"SEL{code}_B", low, "VDD", NAND_PW, 0.15)
    nfet(f"MSEL_N{code}", f"SEL{code}", f"SEL{code}_B", "VSS", INV_NW, 0.15)
    pfet(f"MSEL_P{code}", f"SEL{code}", f"SEL{code}_B", "VDD", INV_PW, 0.15)

# WIRE LOADS
for net, femto in WIRE.items():
    cell.wire(net, femto)

cell.write(Path(__file__).resolve().parent)
