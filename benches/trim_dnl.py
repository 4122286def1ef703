from fixture import Macro, report

from pumice import measure

FIRST_GUESS_LSB_MV = 5.0


def main():
    macro = Macro()
    macro.set(vcm=1.15, thr=0, cal=0, code=0)
    trips = {0: macro.trip_mv(-7.5 * FIRST_GUESS_LSB_MV, 1.5 * FIRST_GUESS_LSB_MV, widen=3)}
    macro.set(code=15)
    trips[15] = macro.trip_mv(7.5 * FIRST_GUESS_LSB_MV, 1.5 * FIRST_GUESS_LSB_MV, widen=3)
    lsb = measure.end_lsb(trips[0], trips[15])

    # Each code is bracketed about its straight-line prediction, never about its neighbour.
    for code in range(1, 15):
        macro.set(code=code)
        trips[code] = macro.trip_mv(trips[0] + code * lsb, lsb, widen=3)

    ordered = [trips[code] for code in range(16)]
    for code, trip in enumerate(ordered):
        report(f"trip_code{code:02d}_mv", trip)
    report("lsb_mv", measure.lsb(ordered))
    report("dnl_lsb", measure.dnl_lsb(ordered))


if __name__ == "__main__":
    main()
