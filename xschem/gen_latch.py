#!/usr/bin/env python3
from pathlib import Path

from schgen import Cell

PORTS = [
    ("VDD", "iopin"), ("VSS", "iopin"), ("CKI", "ipin"),
    ("SNS_P", "ipin"), ("SNS_N", "ipin"), ("TH_P", "ipin"), ("TH_N", "ipin"),
    ("TRIM_G", "ipin"), ("TRIM3", "ipin"), ("TRIM2", "ipin"), ("TRIM1", "ipin"),
    ("TRIM0", "ipin"), ("CAL", "ipin"), ("IBIAS", "iopin"),
    ("LAT_P", "opin"), ("LAT_N", "opin"),
]

# SIZES
BIAS_W, BIAS_L = 2.0, 1.0          # one mirror unit, 10 uA
PAIR_W, PAIR_L, PAIR_NF = 12.0, 0.15, 4
TAIL_UNITS = 8                     # sense and threshold tails, 80 uA each
TRIM_TAIL_UNITS = 4                # trim tail, 40 uA shared by 16 units
SWITCH_W = 4.0
UNIT_W, UNIT_L = 1.5, 1.5
STEER_W = 0.42
LATCH_NW, LATCH_PW = 2.0, 2.0
PRECHARGE_W = 1.0
INV_NW, INV_PW = 0.42, 0.84

# WIRE LOADS, ESTIMATES (fF)
WIRE = {"XP": 4, "XN": 4, "LAT_P": 2, "LAT_N": 2, "SENSE_TAIL": 2, "THRESHOLD_TAIL": 2,
        "TRIM_TAIL": 3, "SENSE_SWITCH": 1, "THRESHOLD_SWITCH": 1, "TRIM_SWITCH": 1}

cell = Cell("pumice_latch", PORTS, "gen_latch.py")
nfet, pfet = cell.nfet, cell.pfet


# BIAS
nfet("MBIAS", "IBIAS", "IBIAS", "VSS", BIAS_W, BIAS_L, note="mirror unit, long for matching")
cell.mim("CBIAS", "IBIAS", "VSS", 20, 20, note="keeps tail kickback off the bias line")

# TAILS
for tail, units in (("SENSE", TAIL_UNITS), ("THRESHOLD", TAIL_UNITS), ("TRIM", TRIM_TAIL_UNITS)):
    nfet(f"M{tail}_CLOCK", f"{tail}_TAIL", "CKI", f"{tail}_SWITCH", SWITCH_W, 0.15, 2,
         note="wide switch, small drop")
    nfet(f"M{tail}_SOURCE", f"{tail}_SWITCH", "IBIAS", "VSS", BIAS_W * units, BIAS_L, units,
         note=f"{units} mirror units")

# INPUT PAIRS
pair = dict(w=PAIR_W, l=PAIR_L, nf=PAIR_NF)
nfet("MSENSE_P", "XP", "SNS_P", "SENSE_TAIL", note="offset sigma against area", **pair)
nfet("MSENSE_N", "XN", "SNS_N", "SENSE_TAIL", note="same as MSENSE_P", **pair)
nfet("MTHRESHOLD_N", "XP", "TH_N", "THRESHOLD_TAIL", note="same device as the sense pair", **pair)
nfet("MTHRESHOLD_P", "XN", "TH_P", "THRESHOLD_TAIL", note="same device as the sense pair", **pair)

# REGENERATION
nfet("MLATCH_NP", "LAT_N", "LAT_P", "XP", LATCH_NW, 0.15)
nfet("MLATCH_NN", "LAT_P", "LAT_N", "XN", LATCH_NW, 0.15)
pfet("MLATCH_PP", "LAT_N", "LAT_P", "VDD", LATCH_PW, 0.15)
pfet("MLATCH_PN", "LAT_P", "LAT_N", "VDD", LATCH_PW, 0.15)

# PRECHARGE
for net in ("LAT_P", "LAT_N", "XP", "XN"):
    pfet(f"MRESET_{net}", net, "CKI", "VDD", PRECHARGE_W, 0.15)

# TRIM UNITS
# Side A (XN) raises the trip point, side B (XP) lowers it; each unit is its own instance.
for bit in range(4):
    for unit in range(1 << bit):
        for side, node, gate in (("A", "XN", f"TRIM{bit}"), ("B", "XP", f"TRIM{bit}_B")):
            inner = f"UNIT_{side}{bit}_{unit}"
            nfet(f"MUNIT_{side}{bit}_{unit}", inner, "TRIM_G", "TRIM_TAIL", UNIT_W, UNIT_L,
                 note="unit current 2.5 uA, area for DNL" if (bit, unit, side) == (0, 0, "A") else "")
            nfet(f"MSTEER_{side}{bit}_{unit}", node, gate, inner, STEER_W, 0.15)

# CAL unit: always conducts, to XP with CAL high and to VDD with CAL low.
nfet("MUNIT_CAL", "UNIT_CAL", "TRIM_G", "TRIM_TAIL", UNIT_W, UNIT_L, note="sixteenth unit")
nfet("MSTEER_CAL", "XP", "CAL", "UNIT_CAL", STEER_W, 0.15)
nfet("MSTEER_CAL_IDLE", "VDD", "CAL_B", "UNIT_CAL", STEER_W, 0.15)
nfet("MSTEER_CAL_MIRROR", "XN", "VSS", "UNIT_CAL", STEER_W, 0.15,
     note="never on; matches MSTEER_CAL on XN")

# CODE INVERTERS
for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "CAL"):
    nfet(f"MINV_N_{net}", f"{net}_B", net, "VSS", INV_NW, 0.15)
    pfet(f"MINV_P_{net}", f"{net}_B", net, "VDD", INV_PW, 0.15)

# WIRE LOADS
for net, femto in WIRE.items():
    cell.wire(net, femto)

cell.write(Path(__file__).resolve().parent)


