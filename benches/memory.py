from fixture import Macro, common_mode, report

from pumice import measure

KICK_MV = 20.0       # the decision before the measured one, either side
CODE = 8
HALF_WIDTH_MV = 2.0
STEPS = 8            # 16 uV resolution against the 0.25 mV row


def trip_after_mv(macro, previous, guess):
    """Trip point of a cycle that follows a decision made at previous times KICK_MV."""
    def above(level):
        macro.set(sense=level, kick=previous)
        first, second = macro.run(2)
        if first != (previous > 0):
            raise SystemExit(f"the kick cycle decided {first} at {previous * KICK_MV:+g} mV")
        return second == 1

    trip = measure.bracket_trip(above, guess, HALF_WIDTH_MV, STEPS, 3)
    macro.quiet()
    return trip


def main():
    macro = Macro(patterns={"kick": [KICK_MV, 0.0]})
    macro.set(vcm=common_mode(), thr=0, cal=1, code=CODE)

    guess = macro.trip_mv(0.0, 8.0)
    after_high = trip_after_mv(macro, 1, guess)
    after_low = trip_after_mv(macro, -1, guess)
    report("trip_after_high_mv", after_high)
    report("trip_after_low_mv", after_low)
    report("memory_signed_mv", after_high - after_low)
    report("memory_mv", abs(after_high - after_low))


if __name__ == "__main__":
    main()
