from fixture import Macro, Tester, common_mode, report

from pumice import measure, trim

THRESHOLD_STEP_MV = 20.0
SPAN_MV = 16
SETTLE = 16  # cycles at the ramp's foot, judged too, while kickback settles


def triangle():
    rising = list(range(-SPAN_MV, SPAN_MV + 1))
    return [-SPAN_MV] * SETTLE + rising + rising[-2::-1]


def main():
    pattern = triangle()
    macro = Macro(patterns={"triangle": pattern})
    result = trim.search(Tester(macro))
    report("code", result.code)
    report("rejected", int(not result.accepted))

    macro.set(vcm=common_mode(), code=result.code, cal=0, triangle=1)
    total = 0
    for threshold in (1, 2, 3):
        centre = threshold * THRESHOLD_STEP_MV
        macro.set(thr=threshold, sense=centre)
        decided = macro.run(len(pattern))
        inputs = [centre + value for value in pattern]
        wrong = measure.ramp_errors(inputs, centre, decided)
        report(f"errors_thr{threshold}", wrong)
        total += wrong
    report("errors", total)


if __name__ == "__main__":
    main()
