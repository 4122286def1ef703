import math
from collections.abc import Sequence
from dataclasses import dataclass
from numbers import Integral
from typing import Protocol

import numpy as np

# Setting a bit recharges its unit gates from TH_P and TH_N, which then recover through the string with
# a time constant of about 21 ns at ss_cold, so the votes wait until the threshold is within 0.05 mV.
SETTLE_CYCLES = 32
VOTES = 15
MAJORITY = 8
SEARCH_CYCLES = 188
END_CHECK_CYCLES = 47

CODE_BITS = (8, 4, 2, 1)
LOWEST_CODE = 0
HIGHEST_CODE = 15


class TrimError(ValueError):
    pass


class Tester(Protocol):
    def decisions(self, code: int, cal: bool, settle: int, count: int) -> Sequence[int]:
        ...


@dataclass(frozen=True)
class TrimResult:
    code: int
    accepted: bool
    reason: str
    cycles: int
    steps: tuple[tuple[int, int], ...]  # (code tried, decisions high)


def _describe(value) -> str:
    text = repr(value)
    return text if len(text) <= 40 else text[:37] + "..."


def _bit(code: int, cal: bool, index: int, value) -> int:
    # bool is taken as a decision (True is 1), while floats are refused even at 0.0 or 1.0
    # because an analog level in a reading means a sampling step was skipped.
    if isinstance(value, (bool, np.bool_)):
        return int(value)
    if isinstance(value, Integral) and value in (0, 1):
        return int(value)
    if isinstance(value, float) and math.isnan(value):
        problem = "NaN"
    else:
        problem = _describe(value)
    raise TrimError(
        f"code {code} (CAL {'set' if cal else 'clear'}): decision {index} is {problem}, not 0 or 1")


def _highs(tester: Tester, code: int, cal: bool) -> int:
    reading = tester.decisions(code, cal, SETTLE_CYCLES, VOTES)
    state = f"code {code} (CAL {'set' if cal else 'clear'})"
    if reading is None:
        raise TrimError(f"{state}: the tester returned no decisions")
    if isinstance(reading, (str, bytes)):
        raise TrimError(f"{state}: the tester returned text {_describe(reading)}, not decisions")
    try:
        values = list(reading)
    except TypeError:
        raise TrimError(f"{state}: the tester returned {_describe(reading)}, not a sequence") from None
    if len(values) != VOTES:
        raise TrimError(f"{state}: {len(values)} decisions returned, {VOTES} expected")
    return sum(_bit(code, cal, index, value) for index, value in enumerate(values))


def search(tester: Tester) -> TrimResult:
    steps = []
    cycles = 0

    # SUCCESSIVE APPROXIMATION WITH CAL SET
    code = 0
    for bit in CODE_BITS:
        trial = code | bit
        highs = _highs(tester, trial, cal=True)
        steps.append((trial, highs))
        cycles += SETTLE_CYCLES + VOTES
        if highs >= MAJORITY:
            code = trial

    # END CHECKS
    reason = ""
    if code == LOWEST_CODE:
        highs = _highs(tester, code, cal=True)
        steps.append((code, highs))
        cycles += END_CHECK_CYCLES
        if highs < MAJORITY:
            reason = f"code 0 end check: {highs} of {VOTES} high, offset beyond the reach"
    elif code == HIGHEST_CODE:
        highs = _highs(tester, code, cal=False)
        steps.append((code, highs))
        cycles += END_CHECK_CYCLES
        if highs >= MAJORITY:
            reason = f"code 15 end check: {highs} of {VOTES} high, offset beyond the reach"

    return TrimResult(code=code, accepted=not reason, reason=reason, cycles=cycles, steps=tuple(steps))
