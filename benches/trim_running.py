from fixture import RunningMacro, Tester, report, running_search
from ramp import ramp_pattern, ramps

from pumice import trim

COMMON_MODES = (0.9, 1.4)
# each step of the search and the tester's cycle after it, for the four bits and one end check
SEARCH_CYCLES = 5 * (trim.SETTLE_CYCLES + trim.VOTES + 1)


def main():
    macro = RunningMacro(patterns={"triangle": ramp_pattern()})

    # SEARCH ON THE RUNNING PART
    result = running_search(macro, trim.search, SEARCH_CYCLES)
    report("code", result.code)
    report("rejected", int(not result.accepted))
    print("# steps (code, highs): " + " ".join(f"{code}:{highs}" for code, highs in result.steps), flush=True)

    # SEARCH FROM THE OPERATING POINT AT EACH CODE
    settled = trim.search(Tester(macro))
    report("code_settled", settled.code)
    report("code_difference", abs(result.code - settled.code))

    # RAMPS AT THE CODE FOUND ON THE RUNNING PART
    total = 0
    for vcm in COMMON_MODES:
        wrong = ramps(macro, result.code, vcm, suffix=f"_vcm{round(vcm * 100):03d}")
        report(f"errors_vcm{round(vcm * 100):03d}", wrong)
        total += wrong
    report("errors", total)


if __name__ == "__main__":
    main()
