import numpy as np
from fixture import FINE_STEP, FIRST_EDGE_NS, PERIOD_NS, Macro, environment, report

from pumice import measure

CYCLES = 100
SETTLE = 4
SWING_MV = 20.0


def main():
    pattern = [SWING_MV if cycle % 2 else -SWING_MV for cycle in range(SETTLE + CYCLES + 1)]
    macro = Macro(patterns={"swing": pattern}, save=("out", "vdd#branch", "vref#branch", "vclk_pin#branch"))
    macro.set(vcm=1.15, thr=0, cal=0, code=8, swing=1)
    # Supply currents are integrated, so this run keeps the fine step. At 40 ps the clock pin's current
    # rang about each edge, and its rectified part read three times too high.
    decided = macro.run(len(pattern), max_step=FINE_STEP)
    changes = sum(1 for before, after in zip(decided[SETTLE:-1], decided[SETTLE + 1:]) if before != after)
    if changes != CYCLES:
        raise SystemExit(f"the decision changed {changes} times in {CYCLES} cycles")

    start = (FIRST_EDGE_NS + SETTLE * PERIOD_NS) * 1e-9
    stop = start + CYCLES * PERIOD_NS * 1e-9
    time = macro.vector("time")
    vdd = macro.vdd
    supply = measure.average_power(time, -macro.vector("vdd#branch"), vdd, start, stop)
    reference = measure.average_power(time, -macro.vector("vref#branch"), float(environment("VREF")), start, stop)

    # The clock pin's charge is the macro's, drawn through the bench's buffer from its own supply.
    charging = np.clip(macro.vector("vclk_pin#branch"), 0, None)
    clock = measure.average_power(time, charging, vdd, start, stop)

    report("p_vdd_uw", supply * 1e6)
    report("p_vref_uw", reference * 1e6)
    report("p_clk_uw", clock * 1e6)
    report("p_uw", (supply + reference + clock) * 1e6)


if __name__ == "__main__":
    main()
