#!/usr/bin/env python3
from pathlib import Path

from schgen import Cell

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("CLK", "ipin"), ("CKI", "opin")]

# WIRE LOADS, ESTIMATES (fF)
WIRE = {"CLK_B": 2, "CKI": 8}

cell = Cell("pumice_clkdrv", PORTS, "gen_clkdrv.py")


# FIRST STAGE
cell.nfet("MN_FIRST", "CLK_B", "CLK", "VSS", 1.0, 0.15, note="small load on the kit buffer")
cell.pfet("MP_FIRST", "CLK_B", "CLK", "VDD", 2.0, 0.15, note="twice the nfet, equal edges")

# SECOND STAGE
# CKI carries about 30 fF of tail switch and precharge gates, so this stage is about four times the first.
cell.nfet("MN_SECOND", "CKI", "CLK_B", "VSS", 4.0, 0.15, nf=2, note="taper of four")
cell.pfet("MP_SECOND", "CKI", "CLK_B", "VDD", 8.0, 0.15, nf=2, note="twice the nfet")

# WIRE LOADS
for net, femto in WIRE.items():
    cell.wire(net, femto)

cell.write(Path(__file__).resolve().parent)
