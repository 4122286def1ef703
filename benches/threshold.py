from fixture import Macro, common_mode, report, settled_ramp

from pumice import measure

CODES = (0, 7, 15)
THRESHOLD_STEP_MV = 20.0

# At the end codes TH_P and TH_N settle apart even at THR 0, because one side of the threshold pair then
# conducts through many more units than the other, so every trip point here, THR 0 included, is a
# settled one.


def main():
    macro = Macro(patterns=settled_ramp())
    vcm = common_mode()  # the row's, 0.9 or 1.4 V: two runs that go side by side
    label = f"vcm{round(vcm * 100):03d}"
    macro.set(vcm=vcm, thr=0, cal=0)

    # FIRST GUESSES
    low, high = macro.end_trips_mv()
    lsb = measure.end_lsb(low, high)
    guesses = {code: low + code * lsb for code in CODES}

    # A point where OUT toggles along the ramp has no single trip point. It is counted, not guessed.
    worst = 0.0
    undecided = 0
    for code in CODES:
        macro.set(code=code, thr=0)
        try:
            reference = macro.settled_trip_mv(guesses[code])
        except measure.MeasureError as problem:
            print(f"# {label}, THR 0, code {code}: {problem}; its three threshold points are undecided", flush=True)
            undecided += 3
            continue
        report(f"trip_mv_{label}_thr0_code{code}", reference)

        # THRESHOLD STEPS
        for threshold in (1, 2, 3):
            macro.set(thr=threshold)
            nominal = reference + threshold * THRESHOLD_STEP_MV
            try:
                error = macro.settled_trip_mv(nominal) - nominal
            except measure.MeasureError as problem:
                print(f"# {label}, THR {threshold}, code {code}: {problem}", flush=True)
                undecided += 1
                continue
            report(f"thr_error_mv_{label}_thr{threshold}_code{code}", error)
            worst = max(worst, abs(error))

    report("thr_error_mv", worst)
    report("thr_undecided", undecided)


if __name__ == "__main__":
    main()
