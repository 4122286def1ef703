from fixture import Macro, Tester, report, settled_ramp

from pumice import measure, trim

COMMON_MODES = (0.9, 1.15, 1.4)


def main():
    macro = Macro(patterns=settled_ramp())
    result = trim.search(Tester(macro))
    report("code", result.code)
    report("rejected", int(not result.accepted))
    report("search_cycles", result.cycles)
    if not result.accepted:
        print(f"# the part is rejected: {result.reason}")

    macro.set(code=result.code, cal=0, thr=0)
    trips = []
    for vcm in COMMON_MODES:
        macro.set(vcm=vcm)
        trip = macro.settled_trip_mv(0.0, strict=False)
        report(f"offset_vcm{round(vcm * 100):03d}_mv", trip)
        trips.append(trip)
    report("offset_mv", measure.residual_offset(trips))


if __name__ == "__main__":
    main()
