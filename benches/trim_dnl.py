from fixture import Macro, report

from pumice import measure


def main():
    macro = Macro()
    macro.set(vcm=1.15, thr=0, cal=0)
    trips = dict(zip((0, 15), macro.end_trips_mv()))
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
