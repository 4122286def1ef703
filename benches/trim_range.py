from fixture import Macro, report, rising_ramp

from pumice import measure

KICK_MV = 20.0  # the cycle before a memory trip, either side

# Kickback pumps TH_P, TH_N, TRIM_G and IBIAS for about 15 cycles after the operating point, and at a
# nonzero threshold TH_P and TH_N settle apart. A threshold trip point is therefore taken on a slow
# ramp in one transient, after a warm-up, and not by bisection from the operating point.
WARMUP = 16
RAMP_SPAN_MV = 6.0
RAMP_STEP_MV = 0.5
THRESHOLD_STEP_MV = 20.0
CODES = (0, 7, 15)


def trip_after_mv(macro, previous, guess, half_width):
    """Trip point of a cycle that follows a decision of the given sign, made at KICK_MV."""
    def above(level):
        macro.set(sense=level, kick=previous)
        first, second = macro.run(2)
        if first != (previous > 0):
            raise SystemExit(f"the kick cycle decided {first} at {previous * KICK_MV:+g} mV")
        return second == 1

    trip = measure.bracket_trip(above, guess, half_width, 6, 3)
    macro.quiet()
    return trip


def main():
    macro = Macro(patterns={"kick": [KICK_MV, 0.0], "ramp": rising_ramp(RAMP_SPAN_MV, RAMP_STEP_MV, WARMUP)})

    # END CODES
    macro.set(thr=0, cal=0)
    low, high = macro.end_trips_mv()
    lsb = measure.end_lsb(low, high)

    def predicted(code):
        return low + code * lsb

    # MIDDLE CODES
    trips = {0: low, 15: high}
    for code in (7, 8):
        macro.set(code=code)
        trips[code] = macro.trip_mv(predicted(code), lsb)

    reach_low, reach_high = measure.reaches(low, high)
    report("reach_mv", measure.reach(low, high))
    report("reach_low_mv", reach_low)
    report("reach_high_mv", reach_high)
    report("lsb_mv", lsb)
    report("offset_systematic_mv", measure.systematic_offset(trips[7], trips[8]))

    # MEMORY OF THE LAST DECISION
    macro.set(code=7)
    after_high = trip_after_mv(macro, 1, trips[7], lsb)
    after_low = trip_after_mv(macro, -1, trips[7], lsb)
    report("memory_mv", after_low - after_high)

    # CAL STEP
    for code in CODES:
        macro.set(code=code, cal=1)
        with_cal = macro.trip_mv(trips[code] - lsb / 2, lsb / 2)
        report(f"cal_step_lsb_code{code}", (trips[code] - with_cal) / lsb)
    macro.set(cal=0)

    # THRESHOLD ERRORS
    # Where the sense pair carries a large trim offset and the threshold together it compresses, and
    # OUT can toggle along the ramp. Such a point has no trip point and is counted, not guessed.
    worst = 0.0
    undecided = 0
    for code in CODES:
        macro.set(code=code)
        for threshold in (1, 2, 3):
            macro.set(thr=threshold)
            nominal = trips[code] + threshold * THRESHOLD_STEP_MV
            try:
                error = macro.ramp_trip_mv("ramp", nominal, WARMUP, attempts=6) - nominal
            except measure.MeasureError as problem:
                print(f"# THR {threshold}, code {code}: {problem}", flush=True)
                undecided += 1
                continue
            report(f"thr_error_mv_thr{threshold}_code{code}", error)
            worst = max(worst, abs(error))
        macro.set(thr=0)
    report("thr_error_mv", worst)
    report("thr_undecided", undecided)


if __name__ == "__main__":
    main()
