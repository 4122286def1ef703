#!/usr/bin/env python3
from pathlib import Path

from schgen import Cell

PORTS = [
    ("VDD", "iopin"), ("VSS", "iopin"), ("CKI", "ipin"),
    ("SNS_P", "ipin"), ("SNS_N", "ipin"), ("TH_P", "ipin"), ("TH_N", "ipin"),
    ("TRIM3", "ipin"), ("TRIM2", "ipin"), ("TRIM1", "ipin"), ("TRIM0", "ipin"),
    ("CAL", "ipin"), ("IBIAS", "iopin"),
    ("LAT_P", "opin"), ("LAT_N", "opin"),
]

# SIZES
BIAS_W, BIAS_L = 16.0, 4.0         # one mirror unit, 10 uA, 0.14 V to saturate at ss_cold
TAIL_UNITS = 6                     # each tail, about 60 uA
PAIR_MODEL = "nfet_01v8_lvt"       # sense tail headroom at 0.9 V
PAIR_L = 1.0                       # threshold devices and units
THRESHOLD_W, THRESHOLD_NF = 12.0, 4
UNIT_W = 1.0                       # 1 um2 of gate
SENSE_W, SENSE_L, SENSE_NF = 11.0, 0.5, 2
SWITCH_W = 1.0
LATCH_NW, LATCH_NL = 2.0, 0.15
LATCH_PW, LATCH_PL = 1.0, 0.15
PRECHARGE_W = 1.0
PRECHARGE_X_W = 3.0
INV_NW, INV_PW = 0.42, 0.84

cell = Cell("pumice_latch", PORTS, "gen_latch.py")
nfet, pfet = cell.nfet, cell.pfet


# BIAS
nfet("MBIAS", "IBIAS", "IBIAS", "VSS", BIAS_W, BIAS_L, note="mirror unit, long for the tail ratio")
cell.mim("CBIAS", "IBIAS", "VSS", 20, 20, note="keeps kickback off the bias line")

# TAILS
# The two tails are one common-centroid group of equal units, interleaved in layout, because their
# ratio error appears as a threshold error. They are never switched and run through the precharge
# devices in reset, so the common-source nodes stay at their operating points.
for tail in ("SENSE", "THRESHOLD"):
    for unit in range(TAIL_UNITS):
        nfet(f"MTAIL_{tail}{unit}", f"{tail}_TAIL", "IBIAS", "VSS", BIAS_W, BIAS_L,
             note=f"{TAIL_UNITS} units, 60 uA, power budget" if unit == 0 else "")

# INPUT PAIRS
# Each pair sits in its own isolated p-well tied to its tail node. With the body on the substrate,
# the sense pair's gm followed its common mode through the body effect and the threshold gain
# moved by 3.6 mV at 60 mV between 0.9 and 1.4 V.
sense = dict(w=SENSE_W, l=SENSE_L, nf=SENSE_NF, model=PAIR_MODEL, body="SENSE_TAIL")
threshold = dict(w=THRESHOLD_W, l=PAIR_L, nf=THRESHOLD_NF, model=PAIR_MODEL, body="THRESHOLD_TAIL")
nfet("MSENSE_P", "XP", "SNS_P", "SENSE_TAIL",
     note="W/L 1.1 of a threshold side at code 7.5, set for a threshold gain of one at ss_cold and 0.9 V",
     **sense)
nfet("MSENSE_N", "XN", "SNS_N", "SENSE_TAIL", note="same as MSENSE_P", **sense)
nfet("MTHRESHOLD_N", "XP", "TH_N", "THRESHOLD_TAIL", note="end width ratio 27:12 sets the LSB and the end bend", **threshold)
nfet("MTHRESHOLD_P", "XN", "TH_P", "THRESHOLD_TAIL", note="same as MTHRESHOLD_N", **threshold)

# REGENERATION
nfet("MLATCH_NP", "LAT_N", "LAT_P", "XP", LATCH_NW, LATCH_NL, model=PAIR_MODEL,
     note="low threshold, regenerates before XP falls 1 V")
nfet("MLATCH_NN", "LAT_P", "LAT_N", "XN", LATCH_NW, LATCH_NL, model=PAIR_MODEL)
pfet("MLATCH_PP", "LAT_N", "LAT_P", "VDD", LATCH_PW, LATCH_PL)
pfet("MLATCH_PN", "LAT_P", "LAT_N", "VDD", LATCH_PW, LATCH_PL)

# PRECHARGE
# Both tails flow through the XP and XN devices in reset. At 2 um they left XP and XN short of their
# reset level at the next edge at ss_cold and 1.4 V, and the decisions stuck on one side.
for net in ("LAT_P", "LAT_N"):
    pfet(f"MRESET_{net}", net, "CKI", "VDD", PRECHARGE_W, 0.15)
for net in ("XP", "XN"):
    pfet(f"MRESET_{net}", net, "CKI", "VDD", PRECHARGE_X_W, 0.15, note="both tails in reset, full recovery at ss_cold")

# TRIM UNITS
# Each unit keeps its drain on XP or XN and its gate on the threshold input at every code, and its
# switch is in its source, so a code moves current and never capacitance between the drain nodes.
# Side A (XN, TH_P) raises the trip point, side B (XP, TH_N) lowers it.
unit = dict(w=UNIT_W, l=PAIR_L, model=PAIR_MODEL, body="THRESHOLD_TAIL")
switch = dict(w=SWITCH_W, l=0.15, body="THRESHOLD_TAIL")


def trim_unit(name, drain, gate, control, note=""):
    nfet(f"MUNIT_{name}", drain, gate, f"UNIT_{name}", note=note, **unit)
    nfet(f"MSWITCH_{name}", f"UNIT_{name}", control, "THRESHOLD_TAIL",
         note="source switch, drop about 2 mV" if note else "", **switch)


for bit in range(4):
    for index in range(1 << bit):
        first = (bit, index) == (0, 0)
        trim_unit(f"A{bit}_{index}", "XN", "TH_P", f"TRIM{bit}",
                  note="1 um2 for the step error" if first else "")
        trim_unit(f"B{bit}_{index}", "XP", "TH_N", f"TRIM{bit}_B")

# CAL UNITS
# Exactly one of CAL and CAL_IDLE conducts, so 16 units share the threshold tail in every state. The
# two mirrors never conduct and give XN, TH_P and the tail node the same devices as XP and TH_N.
trim_unit("CAL", "XP", "TH_N", "CAL", note="half an LSB onto XP with CAL high")
trim_unit("CAL_IDLE", "VDD", "TH_N", "CAL_B")
trim_unit("CAL_MIRROR", "XN", "TH_P", "VSS")
trim_unit("CAL_IDLE_MIRROR", "VDD", "TH_P", "VSS")

# CODE INVERTERS
for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "CAL"):
    nfet(f"MINV_N_{net}", f"{net}_B", net, "VSS", INV_NW, 0.15)
    pfet(f"MINV_P_{net}", f"{net}_B", net, "VDD", INV_PW, 0.15)

cell.write(Path(__file__).resolve().parent)
