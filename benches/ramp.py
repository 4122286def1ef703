import os
from pathlib import Path

from fixture import Macro, Tester, common_mode, report, triangle

from pumice import measure, trim

THRESHOLD_STEP_MV = 20.0
SPAN_MV = 16.0
RATE_MV = 1.0  # a cycle, as an inductor current ramps
SETTLE = 4     # cycles at the foot, judged too; the rising leg gives 16 more before the threshold


def part_offset_mv():
    """An offset added in series with the sense source, as a part far from the middle code would have."""
    return float(os.environ.get("SIGNOFF_OFFSET_MV", "0"))


def record(name, inputs_mv, decided):
    """Each cycle's input at its clock edge and its decision, for the datasheet's ramp plot."""
    lines = ["cycle,input_mv,decision"]
    lines += [f"{cycle},{level:.4f},{decision}" for cycle, (level, decision) in enumerate(zip(inputs_mv, decided))]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def ramp_pattern():
    return triangle(SPAN_MV, RATE_MV, SETTLE)


def ramps(macro, code, vcm, suffix=""):
    """The triangle about THR 1, 2 and 3 at a held code; returns the wrong decisions over the three."""
    pattern = macro.patterns["triangle"]
    macro.set(vcm=vcm, code=code, cal=0, triangle=1)
    inputs = list(pattern)
    total = 0
    for threshold in (1, 2, 3):
        centre = threshold * THRESHOLD_STEP_MV
        macro.set(thr=threshold, sense=centre)
        decided = macro.run(len(pattern))
        levels = [centre + value for value in inputs]
        wrong = measure.ramp_errors(levels, centre, decided)
        record(f"ramp_thr{threshold}{suffix}", levels, decided)
        report(f"errors_thr{threshold}{suffix}", wrong)
        # the trip along both legs, from the threshold: the part's residual offset and threshold error
        report(f"trip_thr{threshold}{suffix}_mv", measure.step_trip(inputs, decided))
        total += wrong
    return total


def main():
    macro = Macro(patterns={"triangle": ramp_pattern()})
    macro.set(offset=part_offset_mv())
    result = trim.search(Tester(macro))
    report("code", result.code)
    report("rejected", int(not result.accepted))
    report("errors", ramps(macro, result.code, common_mode()))


if __name__ == "__main__":
    main()
