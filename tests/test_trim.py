import math

import numpy as np
import pytest

from pumice.trim import (
    END_CHECK_CYCLES, MAJORITY, SEARCH_CYCLES, SETTLE_CYCLES, VOTES, TrimError, TrimResult, search)

LSB_MV = 4.3
REACH_MV = 7.5 * LSB_MV


# STAND-IN TESTERS

class StandInTester:
    """Noise-free part with known trip points in mV. CAL lowers every trip point by cal_shift."""

    def __init__(self, trips, cal_shift):
        self.trips = list(trips)
        self.cal_shift = cal_shift
        self.cycles = 0

    def decisions(self, code, cal, settle, count):
        self.cycles += settle + count
        trip = self.trips[code] - (self.cal_shift if cal else 0.0)
        return [1 if 0.0 > trip else 0] * count


def linear_trips(offset, lsb=LSB_MV):
    return [offset + (code - 7.5) * lsb for code in range(16)]


def linear_part(offset, lsb=LSB_MV):
    return StandInTester(linear_trips(offset, lsb), lsb / 2)


class GarbledTester(StandInTester):
    """Returns `reading` in place of the call numbered `bad_call`."""

    def __init__(self, bad_call, reading):
        super().__init__(linear_trips(1.0), LSB_MV / 2)
        self.bad_call = bad_call
        self.reading = reading
        self.calls = 0

    def decisions(self, code, cal, settle, count):
        good = super().decisions(code, cal, settle, count)
        self.calls += 1
        return self.reading if self.calls == self.bad_call + 1 else good


class VoteTester:
    """Returns a set number of high decisions for each (code, CAL) pair, spread over the votes."""

    def __init__(self, highs, default):
        self.highs = highs
        self.default = default

    def decisions(self, code, cal, settle, count):
        highs = self.highs.get((code, cal), self.default)
        return [1 if (index * highs) % count < highs else 0 for index in range(count)]


# NORMAL SEARCH

def test_constants_agree():
    assert SEARCH_CYCLES == 4 * (SETTLE_CYCLES + VOTES) == 188
    assert END_CHECK_CYCLES == SETTLE_CYCLES + VOTES == 47
    assert MAJORITY == 8 and VOTES == 15


def test_small_positive_offset_lands_on_code_7():
    part = linear_part(1.0)
    result = search(part)
    assert isinstance(result, TrimResult)
    assert (result.code, result.accepted, result.reason) == (7, True, "")
    assert result.steps == ((8, 0), (4, 15), (6, 15), (7, 15))
    assert part.trips[result.code] == pytest.approx(-1.15, abs=1e-9)


def test_small_negative_offset_lands_on_code_8():
    part = linear_part(-1.0)
    result = search(part)
    assert (result.code, result.accepted, result.reason) == (8, True, "")
    assert result.steps == ((8, 15), (12, 0), (10, 0), (9, 0))
    assert part.trips[result.code] == pytest.approx(1.15, abs=1e-9)


def test_result_is_frozen():
    result = search(linear_part(1.0))
    with pytest.raises(AttributeError):
        result.code = 3


# MAJORITY

@pytest.mark.parametrize("highs, code", [(8, 8), (7, 0), (15, 8), (0, 0)])
def test_majority_keeps_a_bit(highs, code):
    result = search(VoteTester({(8, True): highs}, 0))
    assert result.code == code
    assert result.steps[0] == (8, highs)


@pytest.mark.parametrize("highs, accepted", [(8, True), (7, False)])
def test_majority_at_code_0_end_check(highs, accepted):
    result = search(VoteTester({(0, True): highs}, 0))
    assert (result.code, result.accepted) == (0, accepted)
    assert result.steps[-1] == (0, highs)


@pytest.mark.parametrize("highs, accepted", [(7, True), (8, False)])
def test_majority_at_code_15_end_check(highs, accepted):
    result = search(VoteTester({(15, False): highs}, 15))
    assert (result.code, result.accepted) == (15, accepted)
    assert result.steps[-1] == (15, highs)


# CYCLE COUNT

def test_cycles_without_end_check():
    part = linear_part(1.0)
    result = search(part)
    assert result.cycles == part.cycles == 188
    assert len(result.steps) == 4


@pytest.mark.parametrize("offset", [REACH_MV - 1.0, -(REACH_MV - 1.0), REACH_MV + 8.0])
def test_cycles_with_end_check(offset):
    part = linear_part(offset)
    result = search(part)
    assert result.cycles == part.cycles == 235
    assert len(result.steps) == 5


# END CHECKS

@pytest.mark.parametrize("offset, code", [(REACH_MV - 1.0, 0), (-(REACH_MV - 1.0), 15)])
def test_end_within_reach_is_accepted(offset, code):
    part = linear_part(offset)
    result = search(part)
    assert (result.code, result.accepted, result.reason) == (code, True, "")
    assert abs(part.trips[code]) == pytest.approx(1.0)


@pytest.mark.parametrize("offset, code", [
    pytest.param(REACH_MV + 2.0, 0, marks=pytest.mark.xfail(strict=True, reason=(
        "With CAL set the code-0 end check trips at 8 LSB of offset, half an LSB past the reach. "
        "A part at the reach plus 2 mV has T(0) = +2.0 mV, inside half an LSB (2.15 mV), and is accepted."))),
    (REACH_MV + 8.0, 0),
    (-(REACH_MV + 2.0), 15),
    (-(REACH_MV + 8.0), 15),
])
def test_end_beyond_reach_is_rejected(offset, code):
    result = search(linear_part(offset))
    assert result.code == code
    assert not result.accepted
    assert result.reason.startswith(f"code {code} end check:")
    assert "beyond the reach" in result.reason


def test_end_check_uses_cal_set_at_code_0_and_clear_at_code_15():
    low_end = search(linear_part(REACH_MV + 8.0))
    assert low_end.steps[-1] == (0, 0)
    assert low_end.reason == "code 0 end check: 0 of 15 high, offset beyond the reach"

    high_end = search(linear_part(-(REACH_MV + 2.0)))
    assert high_end.steps[-1] == (15, 15)
    assert high_end.reason == "code 15 end check: 15 of 15 high, offset beyond the reach"


@pytest.mark.parametrize("lsb", [4.3, 6.9])
def test_accepted_parts_trim_within_half_lsb(lsb):
    accepted = rejected = 0
    for offset in np.linspace(-45.0, 45.0, 9001):
        part = linear_part(float(offset), lsb)
        result = search(part)
        if result.accepted:
            accepted += 1
            assert abs(part.trips[result.code]) <= lsb / 2 + 1e-9, offset
        else:
            rejected += 1
            assert abs(offset) > 7.5 * lsb - 1e-9, offset
    assert accepted > 0
    assert rejected > 0 or 7.5 * lsb > 45.0


# UNEQUAL NEIGHBOURING STEPS

def table(trip_7, step_6, step_7):
    steps = [LSB_MV] * 15
    steps[6], steps[7] = step_6, step_7
    trips = [0.0] * 16
    trips[7] = trip_7
    for code in range(6, -1, -1):
        trips[code] = trips[code + 1] - steps[code]
    for code in range(8, 16):
        trips[code] = trips[code - 1] + steps[code - 1]
    return trips


@pytest.mark.parametrize("trip_7, step_6, step_7, code", [
    (-1.0, 7.0, 1.6, 8),  # large step then small
    (1.0, 7.0, 1.6, 7),
    (-1.0, 1.6, 7.0, 7),  # small step then large
    (-5.0, 1.6, 7.0, 8),
])
def test_unequal_steps(trip_7, step_6, step_7, code):
    trips = table(trip_7, step_6, step_7)
    assert int(np.argmin(np.abs(trips))) == code
    result = search(StandInTester(trips, LSB_MV / 2))
    assert (result.code, result.accepted) == (code, True)


# GARBLED READINGS

@pytest.mark.parametrize("reading, words", [
    (None, "no decisions"),
    ([1] * 14, "14 decisions returned"),
    ([1] * 16, "16 decisions returned"),
    ([1] * 14 + [2], "decision 14 is 2"),
    ([0.5] * 15, "decision 0 is 0.5"),
    ([math.nan] * 15, "decision 0 is NaN"),
    ([1.0] * 15, "decision 0 is 1.0"),
    (["1"] * 15, "decision 0 is '1'"),
    ("1" * 15, "text"),
    ([None] * 15, "decision 0 is None"),
    (7, "not a sequence"),
])
@pytest.mark.parametrize("bad_call, code", [(0, 8), (2, 6)])
def test_garbled_reading_raises(reading, words, bad_call, code):
    with pytest.raises(TrimError) as caught:
        search(GarbledTester(bad_call, reading))
    assert f"code {code} " in str(caught.value)
    assert words in str(caught.value)


def test_garbled_end_check_raises():
    class ShortEndCheck(StandInTester):
        def decisions(self, code, cal, settle, count):
            reading = super().decisions(code, cal, settle, count)
            return reading[:3] if (code, cal) == (0, True) else reading

    with pytest.raises(TrimError, match="code 0 .*3 decisions returned"):
        search(ShortEndCheck(linear_trips(REACH_MV - 1.0), LSB_MV / 2))


def test_bool_and_numpy_readings_are_accepted():
    class BoolTester(StandInTester):
        def decisions(self, code, cal, settle, count):
            return [bool(value) for value in super().decisions(code, cal, settle, count)]

    class ArrayTester(StandInTester):
        def decisions(self, code, cal, settle, count):
            return np.array(super().decisions(code, cal, settle, count), dtype=np.int64)

    expected = search(linear_part(1.0))
    for tester in (BoolTester, ArrayTester):
        result = search(tester(linear_trips(1.0), LSB_MV / 2))
        assert result == expected
