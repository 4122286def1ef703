from fixture import FIRST_EDGE_NS, PERIOD_NS, Macro, common_mode, report

from pumice import measure

OVERDRIVE_MV = 2.0
HELD_MV = 60.0       # the far side, held before each step
HELD_CYCLES = 8
AFTER_CYCLES = 4     # decisions judged after each step
STEPS = 3            # of each sign
MAX_STEP = "10p"     # the first decision after a step is timed


def steps_pattern():
    """Upward steps first, then their mirror image; returns the pattern and each step's first cycle."""
    pattern, starts = [], []
    for sign in (1, -1):
        for _ in range(STEPS):
            pattern += [-sign * HELD_MV] * HELD_CYCLES
            starts.append(len(pattern))
            pattern += [sign * OVERDRIVE_MV] * AFTER_CYCLES
    return pattern, starts


def main():
    pattern, starts = steps_pattern()
    macro = Macro(patterns={"step": pattern}, save=("out", "clk"))
    macro.set(vcm=common_mode(), thr=0, cal=0, code=8)

    # TRIP POINT
    trip = macro.trip_mv(0.0, 8.0)
    report("trip_mv", trip)

    # STEPS
    macro.set(sense=trip, step=1)
    decided = macro.run(len(pattern), max_step=MAX_STEP)
    expected = [int(value > 0) for value in pattern]
    wrong = [cycle for cycle, (got, want) in enumerate(zip(decided, expected)) if got != want]
    if wrong:
        print(f"# wrong decisions at cycles {wrong}; steps start at cycles {starts}", flush=True)
    report("errors", len(wrong))

    # FIRST RIGHT DECISION AFTER EACH STEP
    # OUT is searched up to the end of the step's hold. A step with no right decision in its hold
    # reports the hold's length, a lower bound.
    time, clock, out = macro.vector("time"), macro.vector("clk"), macro.vector("out")
    delays = []
    for start in starts:
        after = (FIRST_EDGE_NS + start * PERIOD_NS - PERIOD_NS / 4) * 1e-9
        direction = "rise" if expected[start] else "fall"
        hold = AFTER_CYCLES * PERIOD_NS
        try:
            delay = measure.clock_to_output(time, clock, out, macro.vdd, after, direction) * 1e9
        except measure.MeasureError:
            delay = hold
        if delay >= hold:
            print(f"# no right decision within the hold after the step at cycle {start}", flush=True)
            delay = hold
        delays.append(delay)
    report("tcq_rise_ns", max(delays[:STEPS]))
    report("tcq_fall_ns", max(delays[STEPS:]))
    report("tcq_ns", measure.slower_edge(max(delays[:STEPS]), max(delays[STEPS:])))


if __name__ == "__main__":
    main()
