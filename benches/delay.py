from fixture import FIRST_EDGE_NS, PERIOD_NS, Macro, common_mode, report

from pumice import measure

OVERDRIVE_MV = 2.0
PAIRS = 3
MAX_STEP = "5p"  # edges are timed to a few ps
LATCH = "xdut.xlatch"
NODES = {name: f"{LATCH}.{name}" for name in ("xp", "xn", "regen_p", "regen_n")}


def main():
    pattern = [-OVERDRIVE_MV, OVERDRIVE_MV] * PAIRS + [-OVERDRIVE_MV]
    macro = Macro(patterns={"overdrive": pattern}, save=("out", "clk", "xdut.cki", *NODES.values()))
    macro.set(vcm=common_mode(), thr=0, cal=0, code=8)

    # TRIP POINT
    trip = macro.trip_mv(0.0, 8.0)
    report("trip_mv", trip)

    # ALTERNATING OVERDRIVE
    macro.set(sense=trip, overdrive=1)
    decided = macro.run(len(pattern), max_step=MAX_STEP)
    expected = [int(value > 0) for value in pattern]
    if decided != expected:
        raise SystemExit(f"decisions {decided} at 2 mV overdrive, {expected} expected")

    time, clock, out = macro.vector("time"), macro.vector("clk"), macro.vector("out")
    latch_clock = macro.vector("xdut.cki")
    nodes = {name: macro.vector(node) for name, node in NODES.items()}
    rise, fall, drops = [], [], []
    for cycle in range(1, len(pattern)):
        after = (FIRST_EDGE_NS + cycle * PERIOD_NS - PERIOD_NS / 4) * 1e-9
        direction = "rise" if expected[cycle] else "fall"
        delay = measure.clock_to_output(time, clock, out, macro.vdd, after, direction) * 1e9
        (rise if expected[cycle] else fall).append(delay)

        # COMMIT DROP
        edge = measure.crossing_time(time, latch_clock, macro.vdd / 2, "rise", after)
        drops.append(measure.commit_drop(time, nodes["xp"], nodes["xn"], nodes["regen_p"], nodes["regen_n"],
                                         macro.vdd, edge))

    report("tcq_rise_ns", max(rise))
    report("tcq_fall_ns", max(fall))
    report("commit_drop_min_v", min(drops))
    report("commit_drop_max_v", max(drops))
    report("tcq_ns", measure.slower_edge(max(rise), max(fall)))


if __name__ == "__main__":
    main()
