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
BIAS_W, BIAS_L = 8.0, 4.0          # one mirror unit, 5 uA, 0.14 V to saturate at ss_cold
BIAS_UNITS = 2                     # IBIAS
TAIL_UNITS = 10                    # each tail, 50 uA, for the integration time at ss_cold
PAIR_MODEL = "nfet_01v8_lvt"       # sense tail headroom at 0.9 V
PAIR_L = 2.0                       # sense pair, threshold devices and units alike
UNIT_W = 1.0                       # 2 um2 of gate, and the finger width of both pairs
THRESHOLD_W, THRESHOLD_NF = 19.0, 19  # LSB from 4.35 mV at ss_cold to 6.25 mV at ff_hot
SENSE_W, SENSE_NF = 25.0, 25       # 1.5 fingers under the threshold side at the middle code, for its gain
PASS_MODEL, PASS_L = "pfet_01v8_lvt", 0.35  # passes the threshold level at ss_cold
PASS_W = 0.5                       # for each unit it drives, so every group settles alike
OFF_W = 0.42
EQUALISE_W = 0.5                   # wider costs untrimmed offset at ff_hot
PRECHARGE_W = 2.0                  # a whole tail in reset; 1.5 um left 1.8 mV of memory at ss_cold
INPUT_MODEL = "pfet_01v8_lvt"      # about 0.6 V of threshold at ss_cold, against 1 V for pfet_01v8
INPUT_W, INPUT_L = 12.0, 0.35      # shortest lvt; wider commits sooner at ss_cold and later at ff_hot
FEED_W = 2.0                       # wider only loads REGEN
CROSS_MODEL, CROSS_NW = "nfet_01v8", 2.0  # lvt commits early at ff_hot, narrower lets ss_hot float up
CROSS_L = 0.25                     # its mismatch sets most of the untrimmed offset at ff_hot
RESET_W = 0.42
GATE_NW, GATE_PW = 0.84, 0.84
INV_NW, INV_PW = 0.42, 0.84
OUT_NW, OUT_PW = 0.84, 1.0         # trips lower than 0.65/1.3, for the ss_cold delay

cell = Cell("pumice_latch", PORTS, "gen_latch.py")
nfet, pfet = cell.nfet, cell.pfet


# BIAS
for unit in range(BIAS_UNITS):
    nfet(f"MBIAS{unit}", "IBIAS", "IBIAS", "VSS", BIAS_W, BIAS_L, note="mirror unit, long for the tail ratio" if unit == 0 else "")
cell.mim("CBIAS", "IBIAS", "VSS", 20, 20, note="keeps kickback off the bias line")

# TAILS
# The two tails are one common-centroid group of equal units, because their ratio error appears as a
# threshold error. They are never switched and run through the precharge devices in reset, so the
# common-source nodes stay at their operating points.
for tail in ("SENSE", "THRESHOLD"):
    for unit in range(TAIL_UNITS):
        nfet(f"MTAIL_{tail}{unit}", f"{tail}_TAIL", "IBIAS", "VSS", BIAS_W, BIAS_L,
             note=f"{TAIL_UNITS} units, 50 uA" if unit == 0 else "")

# INPUT PAIRS
# The sense pair and the threshold side share type and length, and the sense pair's width is the
# threshold side's at the middle code, so their gm/Id tracks over corners and common mode. Both are
# made of 1 um fingers, the units' width, because a 1 um device carries only about 61 % of a wide
# one's current per um at ss_cold and the width ratio would not hold. Each pair sits in its own
# isolated p-well tied to its tail node.
sense = dict(w=SENSE_W, l=PAIR_L, nf=SENSE_NF, model=PAIR_MODEL, body="SENSE_TAIL")
threshold = dict(w=THRESHOLD_W, l=PAIR_L, nf=THRESHOLD_NF, model=PAIR_MODEL, body="THRESHOLD_TAIL")
nfet("MSENSE_P", "XP", "SNS_P", "SENSE_TAIL", note="1 um fingers, as the units", **sense)
nfet("MSENSE_N", "XN", "SNS_N", "SENSE_TAIL", **sense)
nfet("MTHRESHOLD_N", "XP", "TH_N", "THRESHOLD_TAIL", note="end width ratio 34:19 sets the LSB and the end bend", **threshold)
nfet("MTHRESHOLD_P", "XN", "TH_P", "THRESHOLD_TAIL", **threshold)

# PRECHARGE
# The tails run on through reset, so the input still pulls XP and XN apart there, and at ss_cold the
# drain nodes settle only late in the reset. The equalising halves join them. The same difference is
# the input stage's lead over the regenerative stage, which decides from the clock edge at ff_hot, so
# the equaliser is kept weak.
for net in ("XP", "XN"):
    pfet(f"MRESET_{net}", net, "CKI", "VDD", PRECHARGE_W, 0.15, note="carries a whole tail in reset" if net == "XP" else "")
pfet("MEQUALISE_P", "XP", "CKI", "XN", EQUALISE_W, 0.15, note="one half beside each precharge pfet")
pfet("MEQUALISE_N", "XN", "CKI", "XP", EQUALISE_W, 0.15)

# REGENERATION
# The input pfets have their sources on VDD, so each sees the whole drop of its drain node. GATE is the
# NAND of CKI and the other side's output: it opens the feed switch for the evaluation and closes it on
# the losing side once the winner's output inverter has switched, so no path conducts after the
# decision. FEED is reset to VDD, and at the rising edge its charge lifts both REGEN nodes by 0.35 to
# 0.6 V in common mode, which shortens the ss_cold commit. Left floating in reset, FEED kept a few mV
# of the last decision, which that lift carried into the next one.
for side, drain, other in (("P", "XP", "LAT_P"), ("N", "XN", "LAT_N")):
    pfet(f"MINPUT_{side}", f"FEED_{side}", drain, "VDD", INPUT_W, INPUT_L, model=INPUT_MODEL,
         note="sets the commit drop" if side == "P" else "")
    pfet(f"MFEED_{side}", f"REGEN_{side}", f"GATE_{side}", f"FEED_{side}", FEED_W, 0.15)
    pfet(f"MFEED_RESET_{side}", f"FEED_{side}", "CKI", "VDD", RESET_W, 0.15)
    nfet(f"MRESET_{side}", f"REGEN_{side}", f"GATE_{side}", "VSS", RESET_W, 0.15)
    pfet(f"MGATE_CLOCK_P_{side}", f"GATE_{side}", "CKI", "VDD", GATE_PW, 0.15)
    pfet(f"MGATE_OTHER_P_{side}", f"GATE_{side}", other, "VDD", GATE_PW, 0.15)
    nfet(f"MGATE_CLOCK_N_{side}", f"GATE_{side}", "CKI", f"GATE_STACK_{side}", GATE_NW, 0.15)
    nfet(f"MGATE_OTHER_N_{side}", f"GATE_STACK_{side}", other, "VSS", GATE_NW, 0.15)
nfet("MCROSS_P", "REGEN_P", "REGEN_N", "VSS", CROSS_NW, CROSS_L, model=CROSS_MODEL)
nfet("MCROSS_N", "REGEN_N", "REGEN_P", "VSS", CROSS_NW, CROSS_L, model=CROSS_MODEL)

# OUTPUT INVERTERS
nfet("MOUT_NN", "LAT_N", "REGEN_P", "VSS", OUT_NW, 0.15)
pfet("MOUT_PN", "LAT_N", "REGEN_P", "VDD", OUT_PW, 0.15)
nfet("MOUT_NP", "LAT_P", "REGEN_N", "VSS", OUT_NW, 0.15)
pfet("MOUT_PP", "LAT_P", "REGEN_N", "VDD", OUT_PW, 0.15)

# TRIM UNITS
# Each unit keeps its drain on XP or XN and its source on the threshold tail at every code, and the
# code switches its gate between the threshold input and VSS. An off unit then has every terminal on
# a driven node, so it stores nothing of the last decision. Side A (XN, TH_P) raises the trip point,
# side B (XP, TH_N) lowers it.
unit = dict(w=UNIT_W, l=PAIR_L, model=PAIR_MODEL, body="THRESHOLD_TAIL")


def gate_switch(name, supply, control, units, note=""):
    """UNIT_GATE_name follows supply while control is low and sits at VSS while it is high."""
    width = PASS_W * units
    pfet(f"MPASS_{name}", f"UNIT_GATE_{name}", control, supply, width, PASS_L, nf=max(1, units // 2),
         model=PASS_MODEL, note=note)
    nfet(f"MOFF_{name}", f"UNIT_GATE_{name}", control, "VSS", OFF_W, 0.15)


for bit in range(4):
    gate_switch(f"A{bit}", "TH_P", f"TRIM{bit}_B", 1 << bit,
                note="width follows the units, for one settling time" if bit == 3 else "")
    gate_switch(f"B{bit}", "TH_N", f"TRIM{bit}", 1 << bit)
    for index in range(1 << bit):
        first = (bit, index) == (0, 0)
        nfet(f"MUNIT_A{bit}_{index}", "XN", f"UNIT_GATE_A{bit}", "THRESHOLD_TAIL",
             note="2 um2 for the step error" if first else "", **unit)
        nfet(f"MUNIT_B{bit}_{index}", "XP", f"UNIT_GATE_B{bit}", "THRESHOLD_TAIL", **unit)

# CAL UNITS
# Exactly one of CAL and CAL_IDLE conducts, so 16 units share the threshold tail in every state. The
# two mirrors never conduct and give XN, TH_P and the tail node the same devices as XP and TH_N.
for name, drain, supply, control in (("CAL", "XP", "TH_N", "CAL_B"), ("CAL_IDLE", "VDD", "TH_N", "CAL"),
                                     ("CAL_MIRROR", "XN", "TH_P", "VDD"), ("CAL_IDLE_MIRROR", "VDD", "TH_P", "VDD")):
    gate_switch(name, supply, control, 1)
    nfet(f"MUNIT_{name}", drain, f"UNIT_GATE_{name}", "THRESHOLD_TAIL",
         note="half an LSB onto XP with CAL high" if name == "CAL" else "", **unit)

# CODE INVERTERS
for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "CAL"):
    nfet(f"MINV_N_{net}", f"{net}_B", net, "VSS", INV_NW, 0.15)
    pfet(f"MINV_P_{net}", f"{net}_B", net, "VDD", INV_PW, 0.15)

cell.write(Path(__file__).resolve().parent)
