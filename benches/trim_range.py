from fixture import Macro, report, settled_ramp

from pumice import measure

CODES = (0, 7, 15)


def main():
    macro = Macro(patterns=settled_ramp())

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

    # REACH
    # The end codes settled, as the part runs; the bisected ones above only guess them.
    macro.set(code=0)
    settled_low = macro.settled_trip_mv(low, strict=False)
    macro.set(code=15)
    settled_high = macro.settled_trip_mv(high, strict=False)
    reach_low, reach_high = measure.reaches(settled_low, settled_high)
    report("reach_mv", measure.reach(settled_low, settled_high))
    report("reach_low_mv", reach_low)
    report("reach_high_mv", reach_high)
    report("lsb_mv", measure.end_lsb(settled_low, settled_high))
    report("settling_low_mv", settled_low - low)
    report("settling_high_mv", settled_high - high)
    report("offset_systematic_mv", measure.systematic_offset(trips[7], trips[8]))

    # CAL STEP
    for code in CODES:
        macro.set(code=code, cal=1)
        with_cal = macro.trip_mv(trips[code] - lsb / 2, lsb / 2)
        report(f"cal_step_lsb_code{code}", (trips[code] - with_cal) / lsb)
    macro.set(cal=0)


if __name__ == "__main__":
    main()
