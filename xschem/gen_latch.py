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
PAIR_W, PAIR_L, PAIR_NF = 12.0, 0.15, 4  # low threshold, for tail headroom at 0.9 V
TAIL_UNITS = 8                     # sense and threshold tails, 80 uA each
TRIM_TAIL_UNITS = 4                # trim tail, 40 uA shared by 16 units
SWITCH_W = 4.0
UNIT_W, UNIT_L = 1.5, 1.5
STEER_W = 0.42
LATCH_NW, LATCH_PW = 2.0, 2.0
PRECHARGE_W = 1.0
PRECHARGE_X_W = 2.0               # XP and XN must forget the last decision within the reset phase
INV_NW, INV_PW = 0.42, 0.84

# WIRE LOADS, ESTIMATES (fF)
WIRE = {"XP": 4, "XN": 4, "LAT_P": 2, "LAT_N": 2, "SENSE_TAIL": 2, "THRESHOLD_TAIL": 2,
        "TRIM_TAIL": 3, "SENSE_SWITCH": 1, "THRESHOLD_SWITCH": 1}

cell = Cell("pumice_latch", PORTS, "gen_latch.py")
nfet, pfet = cell.nfet, cell.pfet


# BIAS
nfet("MBIAS", "IBIAS", "IBIAS", "VSS", BIAS_W, BIAS_L, note="mirror unit, long for matching")
cell.mim("CBIAS", "IBIAS", "VSS", 20, 20, note="keeps tail kickback off the bias line")

# TAILS
for tail in ("SENSE", "THRESHOLD"):
    nfet(f"M{tail}_CLOCK", f"{tail}_TAIL", "CKI", f"{tail}_SWITCH", SWITCH_W, 0.15, 2,
         note="wide switch, small drop")
    nfet(f"M{tail}_SOURCE", f"{tail}_SWITCH", "IBIAS", "VSS", BIAS_W * TAIL_UNITS, BIAS_L, TAIL_UNITS,
         note=f"{TAIL_UNITS} mirror units")

# The trim tail is not clocked. A clocked one took longer to settle than the integration phase, so the units
# carried almost none of their current when the decision was made.
nfet("MTRIM_SOURCE", "TRIM_TAIL", "IBIAS", "VSS", BIAS_W * TRIM_TAIL_UNITS, BIAS_L, TRIM_TAIL_UNITS,
     note=f"{TRIM_TAIL_UNITS} mirror units, runs in precharge too")

# INPUT PAIRS
pair = dict(w=PAIR_W, l=PAIR_L, nf=PAIR_NF, model="nfet_01v8_lvt")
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
for net in ("LAT_P", "LAT_N"):
    pfet(f"MRESET_{net}", net, "CKI", "VDD", PRECHARGE_W, 0.15)
for net in ("XP", "XN"):
    pfet(f"MRESET_{net}", net, "CKI", "VDD", PRECHARGE_X_W, 0.15)

# TRIM UNITS
# Each unit's drain sits on its drain node at every code and the switch is in its source, so a code moves
# current and never capacitance between XP and XN. Side A (XN) raises the trip point, side B (XP) lowers it.
for bit in range(4):
    for unit in range(1 << bit):
        for side, node, gate in (("A", "XN", f"TRIM{bit}"), ("B", "XP", f"TRIM{bit}_B")):
            inner = f"UNIT_{side}{bit}_{unit}"
            first = (bit, unit, side) == (0, 0, "A")
            nfet(f"MUNIT_{side}{bit}_{unit}", node, "TRIM_G", inner, UNIT_W, UNIT_L,
                 note="2.5 uA unit, area for the step error" if first else "")
            nfet(f"MSTEER_{side}{bit}_{unit}", inner, gate, "TRIM_TAIL", STEER_W, 0.15,
                 note="source switch, small drop" if first else "")

# CAL unit: one of MUNIT_CAL and MUNIT_CAL_IDLE conducts, so 16 units draw from the trim tail in every state.
nfet("MUNIT_CAL", "XP", "TRIM_G", "UNIT_CAL", UNIT_W, UNIT_L, note="sixteenth unit, to XP with CAL high")
nfet("MSTEER_CAL", "UNIT_CAL", "CAL", "TRIM_TAIL", STEER_W, 0.15)
nfet("MUNIT_CAL_IDLE", "VDD", "TRIM_G", "UNIT_CAL_IDLE", UNIT_W, UNIT_L, note="to VDD with CAL low")
nfet("MSTEER_CAL_IDLE", "UNIT_CAL_IDLE", "CAL_B", "TRIM_TAIL", STEER_W, 0.15)
nfet("MUNIT_CAL_MIRROR", "XN", "TRIM_G", "UNIT_CAL_MIRROR", UNIT_W, UNIT_L,
     note="never conducts, matches MUNIT_CAL on XN")
nfet("MSTEER_CAL_MIRROR", "UNIT_CAL_MIRROR", "VSS", "TRIM_TAIL", STEER_W, 0.15)

# CODE INVERTERS
for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "CAL"):
    nfet(f"MINV_N_{net}", f"{net}_B", net, "VSS", INV_NW, 0.15)
    pfet(f"MINV_P_{net}", f"{net}_B", net, "VDD", INV_PW, 0.15)

# WIRE LOADS
for net, femto in WIRE.items():
    cell.wire(net, femto)

cell.write(Path(__file__).resolve().parent)


