import math

import numpy as np
import pytest

from pumice import measure
from pumice.measure import MeasureError

NAN = math.nan


def counted(trip, calls):
    def decide(level):
        calls.append(level)
        return level > trip
    return decide


def linear_trips(offset, lsb):
    return [offset + (code - 7.5) * lsb for code in range(16)]


# GARBLED WAVEFORMS

GARBLED_WAVEFORMS = [
    pytest.param([], [], id="empty"),
    pytest.param([0.0, 1.0, 2.0], [0.0, 1.0], id="unequal"),
    pytest.param([0.0, 1.0, 2.0], [0.0, NAN, 2.0], id="nan-value"),
    pytest.param([0.0, NAN, 2.0], [0.0, 1.0, 2.0], id="nan-time"),
    pytest.param([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], id="time-backwards"),
    pytest.param([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], id="time-repeated"),
    pytest.param(None, [0.0, 1.0, 2.0], id="missing"),
    pytest.param([0.0, 1.0, 2.0], ["a", "b", "c"], id="text"),
]


@pytest.mark.parametrize("time, values", GARBLED_WAVEFORMS)
def test_garbled_waveform_raises(time, values):
    with pytest.raises(MeasureError):
        measure.crossing_time(time, values, 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.decisions(time, values, [0.5], 1.8)
    with pytest.raises(MeasureError):
        measure.average_power(time, values, 1.0, 0.0, 1.0)


# CROSSING TIME

def test_crossing_interpolates():
    assert measure.crossing_time([0.0, 1.0], [0.0, 4.0], 1.0, "rise") == pytest.approx(0.25)
    assert measure.crossing_time([0.0, 1.0], [4.0, 0.0], 1.0, "fall") == pytest.approx(0.75)


def test_crossing_direction_and_after():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    triangle = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossing_time(time, triangle, 0.25, "rise") == pytest.approx(0.25)
    assert measure.crossing_time(time, triangle, 0.25, "fall") == pytest.approx(1.75)
    assert measure.crossing_time(time, triangle, 0.25, "rise", after=0.5) == pytest.approx(2.25)
    assert measure.crossing_time(time, triangle, 0.25, "rise", after=0.25) == pytest.approx(0.25)
    assert measure.crossing_time(time, triangle, 0.25, "fall", after=2.0) == pytest.approx(3.75)


def test_crossing_after_inside_a_segment():
    assert measure.crossing_time([0.0, 10.0], [0.0, 10.0], 6.0, "rise", after=5.0) == pytest.approx(6.0)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing_time([0.0, 10.0], [0.0, 10.0], 4.0, "rise", after=5.0)


@pytest.mark.parametrize("direction", ["up", "Rise", "", None, 1])
def test_crossing_bad_direction_raises(direction):
    with pytest.raises(MeasureError, match="direction"):
        measure.crossing_time([0.0, 1.0], [0.0, 1.0], 0.5, direction)


def test_crossing_missing_raises():
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing_time([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, "fall")
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing_time([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 5.0, "rise")
    with pytest.raises(MeasureError):
        measure.crossing_time([0.0, 1.0], [0.0, 1.0], NAN, "rise")


# DECISIONS

OUT_TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
OUT_LEVELS = [1.8, 1.5, 0.3, 1.4, 0.4, 0.9]


def test_decisions_levels():
    assert measure.decisions(OUT_TIME, OUT_LEVELS, [0.0, 1.0, 2.0, 0.5], 1.8) == [1, 1, 0, 1]


@pytest.mark.parametrize("instant", [3.0, 4.0, 5.0, 2.5])
def test_decisions_undecided_raises(instant):
    with pytest.raises(MeasureError, match="undecided"):
        measure.decisions(OUT_TIME, OUT_LEVELS, [0.0, instant], 1.8)


@pytest.mark.parametrize("instants, vdd", [
    ([5.5], 1.8), ([-1.0], 1.8), ([], 1.8), ([NAN], 1.8), ([1.0], 0.0), ([1.0], NAN), (None, 1.8)])
def test_decisions_bad_input_raises(instants, vdd):
    with pytest.raises(MeasureError):
        measure.decisions(OUT_TIME, OUT_LEVELS, instants, vdd)


# BRACKET

def test_bracket_inside_first_guess():
    calls = []
    found = measure.bracket_trip(counted(0.3, calls), 0.0, 0.5, 10)
    assert abs(found - 0.3) <= 1.0 / 2 ** 10
    assert len(calls) == 12
    assert calls[:2] == [-0.5, 0.5]


def test_bracket_exact_result():
    assert measure.bracket_trip(counted(0.3, []), 0.0, 0.5, 1) == 0.25
    assert measure.bracket_trip(counted(-0.3, []), 0.0, 0.5, 1) == -0.25


@pytest.mark.parametrize("trip, widenings, moved", [(0.8, 1, 1.0), (1.2, 2, 1.5), (-0.8, 1, -1.0), (-1.2, 2, -1.5)])
def test_bracket_widens_the_failing_side(trip, widenings, moved):
    calls = []
    found = measure.bracket_trip(counted(trip, calls), 0.0, 0.5, 12)
    assert len(calls) == 2 + widenings + 12
    assert calls[2 + widenings - 1] == moved
    width = 1.0 + widenings * 0.5
    assert abs(found - trip) <= width / 2 ** 13


@pytest.mark.parametrize("trip", [1.6, -1.6, 5.0])
def test_bracket_gives_up_after_widen(trip):
    calls = []
    with pytest.raises(MeasureError, match="after widening 2 times"):
        measure.bracket_trip(counted(trip, calls), 0.0, 0.5, 12)
    assert len(calls) == 4


def test_bracket_widen_limit_is_used():
    with pytest.raises(MeasureError, match="after widening 1 times"):
        measure.bracket_trip(counted(1.2, []), 0.0, 0.5, 12, widen=1)
    with pytest.raises(MeasureError, match="after widening 0 times"):
        measure.bracket_trip(counted(0.8, []), 0.0, 0.5, 12, widen=0)


def test_bracket_bad_input_raises():
    with pytest.raises(MeasureError, match="reversed"):
        measure.bracket_trip(lambda level: level < 0.3, 0.0, 0.5, 5)
    with pytest.raises(MeasureError):
        measure.bracket_trip(counted(0.3, []), 0.0, 0.0, 5)
    with pytest.raises(MeasureError):
        measure.bracket_trip(counted(0.3, []), NAN, 0.5, 5)
    with pytest.raises(MeasureError, match="not a bool"):
        measure.bracket_trip(lambda level: "yes", 0.0, 0.5, 5)


# CLOCK TO OUTPUT

CLOCK_TIME = np.array([0.0, 1.9, 2.1, 3.9, 4.1, 5.9, 6.1, 8.0]) * 1e-9
CLOCK = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8]


def clock_case():
    time = np.linspace(0.0, 8e-9, 8001)
    clock = np.interp(time, CLOCK_TIME, CLOCK)
    out = np.interp(time, np.array([0.0, 2.2, 2.4, 6.3, 6.6, 8.0]) * 1e-9, [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    return time, clock, out


def test_clock_to_output_rise_and_fall():
    time, clock, out = clock_case()
    assert measure.clock_to_output(time, clock, out, 1.8, 0.0, "rise") == pytest.approx(0.3e-9, rel=1e-6)
    assert measure.clock_to_output(time, clock, out, 1.8, 3e-9, "fall") == pytest.approx(0.45e-9, rel=1e-6)


def test_clock_to_output_missing_edges_raise():
    time, clock, out = clock_case()
    with pytest.raises(MeasureError, match="OUT"):
        measure.clock_to_output(time, clock, out, 1.8, 3e-9, "rise")
    with pytest.raises(MeasureError, match="clock"):
        measure.clock_to_output(time, clock, out, 1.8, 7e-9, "fall")
    with pytest.raises(MeasureError):
        measure.clock_to_output(time, clock, out[:-1], 1.8, 0.0, "rise")
    with pytest.raises(MeasureError):
        measure.clock_to_output(time, clock, out, 0.0, 0.0, "rise")
    with pytest.raises(MeasureError):
        measure.clock_to_output(time, clock, out, 1.8, 0.0, "both")


# SLOWER EDGE

def test_slower_edge_picks_the_larger_either_way():
    assert measure.slower_edge(1e-10, 2e-10) == 2e-10
    assert measure.slower_edge(2e-10, 1e-10) == 2e-10
    assert measure.slower_edge(0.0, 0.0) == 0.0


@pytest.mark.parametrize("rise, fall", [(NAN, 1e-10), (1e-10, NAN), (None, 1e-10), (1e-10, None),
                                        (-1e-10, 1e-10), (1e-10, -1e-10), (math.inf, 1e-10)])
def test_slower_edge_bad_input_raises(rise, fall):
    with pytest.raises(MeasureError):
        measure.slower_edge(rise, fall)


# RAMP ERRORS

RAMP_MV = [-20.0, -10.0, -8.0, -5.0, 0.0, 5.0, 8.0, 10.0, 20.0]


def test_ramp_errors_correct_decisions():
    assert measure.ramp_errors(RAMP_MV, 0.0, [0, 0, 0, 0, 0, 1, 1, 1, 1]) == 0


def test_ramp_errors_ignore_the_margin_band():
    assert measure.ramp_errors(RAMP_MV, 0.0, [0, 0, 0, 1, 1, 0, 1, 1, 1]) == 0


def test_ramp_errors_count_wrong_decisions():
    assert measure.ramp_errors(RAMP_MV, 0.0, [1, 0, 0, 0, 0, 0, 0, 1, 1]) == 2
    assert measure.ramp_errors(RAMP_MV, 0.0, [1, 1, 1, 1, 0, 0, 0, 0, 0]) == 6
    assert measure.ramp_errors(RAMP_MV, 0.0, [0, 0, 0, 0, 0, 1, 1, 1, 1], margin_mv=4.0) == 0
    assert measure.ramp_errors(RAMP_MV, 0.0, [0, 0, 0, 1, 0, 0, 1, 1, 1], margin_mv=4.0) == 2


def test_ramp_errors_threshold_per_decision():
    thresholds = [100.0, 100.0, -100.0, -100.0]
    inputs = [80.0, 120.0, -120.0, -80.0]
    assert measure.ramp_errors(inputs, thresholds, [0, 1, 0, 1]) == 0
    assert measure.ramp_errors(inputs, thresholds, [1, 0, 1, 0]) == 4
    assert measure.ramp_errors(inputs, 0.0, [0, 1, 0, 1]) == 2


@pytest.mark.parametrize("inputs, thresholds, decided", [
    ([1.0, 2.0], 0.0, [1]),
    ([1.0, 2.0], [0.0, 0.0, 0.0], [1, 1]),
    ([1.0, 20.0], 0.0, [1, 2]),
    ([1.0, 20.0], 0.0, [1, 0.5]),
    ([1.0, 20.0], 0.0, [1, None]),
    ([1.0, NAN], 0.0, [1, 1]),
    ([], 0.0, []),
    ([1.0, 20.0], NAN, [1, 1]),
    ([1.0, 20.0], 0.0, None),
])
def test_ramp_errors_bad_input_raises(inputs, thresholds, decided):
    with pytest.raises(MeasureError):
        measure.ramp_errors(inputs, thresholds, decided)


# AVERAGE POWER

def test_average_power_constant():
    time = np.linspace(0.0, 1.0, 11)
    assert measure.average_power(time, np.full(11, 2.0), 1.5, 0.0, 1.0) == pytest.approx(3.0)


def test_average_power_interpolates_window_edges():
    assert measure.average_power([0.0, 1.0], [0.0, 1.0], 2.0, 0.25, 0.75) == pytest.approx(1.0)
    assert measure.average_power([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 1.0, 0.5, 1.5) == pytest.approx(1.5)
    assert measure.average_power([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 1.0, 0.0, 1.0) == pytest.approx(1.0)


def test_average_power_voltage_waveform_and_sign():
    time = [0.0, 1.0, 2.0]
    assert measure.average_power(time, [1.0, 1.0, 1.0], [1.0, 1.0, 3.0], 1.0, 2.0) == pytest.approx(2.0)
    assert measure.average_power(time, [-1.0, -1.0, -1.0], 1.8, 0.0, 2.0) == pytest.approx(-1.8)


@pytest.mark.parametrize("voltage, start, stop", [
    (1.0, -0.1, 1.0), (1.0, 0.0, 2.1), (1.0, 1.0, 1.0), (1.0, 1.5, 0.5),
    ([1.0, 1.0], 0.0, 1.0), (NAN, 0.0, 1.0), (None, 0.0, 1.0), (1.0, NAN, 1.0)])
def test_average_power_bad_input_raises(voltage, start, stop):
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], voltage, start, stop)


# TRIM CODES

def steps_to_trips(steps, first=-30.0):
    return list(np.concatenate(([first], first + np.cumsum(steps))))


def test_trim_steps_and_lsb():
    trips = linear_trips(1.0, 4.3)
    assert measure.trim_steps(trips) == pytest.approx([4.3] * 15)
    assert len(measure.trim_steps(trips)) == 15
    assert measure.lsb(trips) == pytest.approx(4.3)
    uneven = steps_to_trips([1.0] * 14 + [16.0])
    assert measure.trim_steps(uneven)[-1] == pytest.approx(16.0)
    assert measure.lsb(uneven) == pytest.approx(2.0)


@pytest.mark.parametrize("function", [measure.trim_steps, measure.lsb, measure.dnl_lsb])
@pytest.mark.parametrize("trips", [list(range(15)), list(range(17)), [], None,
                                   [0.0] * 15 + [NAN], [[0.0] * 16]])
def test_trim_code_bad_input_raises(function, trips):
    with pytest.raises(MeasureError):
        function(trips)


def test_lsb_reversed_range_raises():
    with pytest.raises(MeasureError, match="fall"):
        measure.lsb(linear_trips(0.0, -4.3))


@pytest.mark.parametrize("high_index, low_index", [(2, 9), (9, 2)])
def test_dnl_picks_the_worst_step_either_order(high_index, low_index):
    steps = [1.0] * 15
    steps[high_index], steps[low_index], steps[12] = 1.3, 0.4, 1.3
    assert measure.dnl_lsb(steps_to_trips(steps)) == pytest.approx(0.6)


def test_dnl_even_and_reversed():
    assert measure.dnl_lsb(linear_trips(1.0, 4.3)) == pytest.approx(0.0, abs=1e-12)
    steps = [1.0] * 15
    steps[3], steps[4] = -0.5, 2.5
    assert measure.dnl_lsb(steps_to_trips(steps)) == pytest.approx(1.5)
    steps[3], steps[4] = 0.0, 2.0
    assert measure.dnl_lsb(steps_to_trips(steps)) == pytest.approx(1.0)


@pytest.mark.parametrize("offset, low, high", [(0.0, 32.25, 32.25), (2.0, 30.25, 34.25), (-2.0, 34.25, 30.25)])
def test_reaches(offset, low, high):
    trips = linear_trips(offset, 4.3)
    assert measure.reaches(trips[0], trips[-1]) == pytest.approx((low, high))
    assert measure.reach(trips[0], trips[-1]) == pytest.approx(min(low, high))


def test_end_lsb():
    assert measure.end_lsb(-32.25, 32.25) == pytest.approx(4.3)
    assert measure.end_lsb(-30.0, 60.0) == pytest.approx(6.0)
    with pytest.raises(MeasureError, match="fall"):
        measure.end_lsb(30.0, -30.0)


@pytest.mark.parametrize("function", [measure.reaches, measure.reach, measure.end_lsb])
@pytest.mark.parametrize("trip_0, trip_15", [(NAN, 30.0), (-30.0, None), ("-30", 30.0)])
def test_end_trips_bad_input_raises(function, trip_0, trip_15):
    with pytest.raises(MeasureError):
        function(trip_0, trip_15)


def test_systematic_offset():
    assert measure.systematic_offset(-1.15, 3.15) == pytest.approx(1.0)
    assert measure.systematic_offset(3.15, -1.15) == pytest.approx(1.0)
    assert measure.systematic_offset(-3.15, 1.15) == pytest.approx(-1.0)
    for trip_7, trip_8 in ((NAN, 1.0), (1.0, None), ("1", 1.0)):
        with pytest.raises(MeasureError):
            measure.systematic_offset(trip_7, trip_8)


def test_residual_offset_picks_the_largest_magnitude():
    assert measure.residual_offset([1.0, -3.0, 2.0]) == 3.0
    assert measure.residual_offset([-1.0, 3.0, -2.0]) == 3.0
    assert measure.residual_offset([0.5]) == 0.5
    for trips in ([], None, [1.0, NAN]):
        with pytest.raises(MeasureError):
            measure.residual_offset(trips)


# RAMP TRIP POINT

def test_ramp_trip_halfway_between_decisions():
    inputs = [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5]
    assert measure.ramp_trip(inputs, [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.75)
    assert measure.ramp_trip(inputs, [0, 0, 0, 0, 0, 1]) == pytest.approx(0.25)


def test_ramp_trip_scales_with_the_input():
    inputs = [10.0, 12.0, 14.0, 16.0]
    assert measure.ramp_trip(inputs, [0, 1, 1, 1]) == pytest.approx(11.0)
    assert measure.ramp_trip([2 * value for value in inputs], [0, 1, 1, 1]) == pytest.approx(22.0)


@pytest.mark.parametrize("inputs, decided", [
    ([0.0, 1.0, 2.0], [0, 0, 0]),            # never rises
    ([0.0, 1.0, 2.0], [1, 1, 1]),            # never low
    ([0.0, 1.0, 2.0], [1, 0, 0]),            # falls
    ([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1]),    # rises twice
    ([0.0, 2.0, 1.0], [0, 1, 1]),            # not rising
    ([0.0, 1.0], [0, 1, 1]),                 # lengths differ
    ([0.0, 1.0], [0, 0.5]),                  # not a decision
    ([0.0, 1.0], None),                      # missing
    ([0.0, float("nan")], [0, 1]),           # garbled input
])
def test_ramp_trip_bad_input_raises(inputs, decided):
    with pytest.raises(measure.MeasureError):
        measure.ramp_trip(inputs, decided)


def test_step_trip_of_a_clean_triangle():
    rising = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    levels = rising + rising[-2::-1]
    decided = [int(level > 0.5) for level in levels]
    assert measure.step_trip(levels, decided) == pytest.approx(0.5)


def test_step_trip_takes_the_best_split_through_a_wrong_decision():
    levels = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    assert measure.step_trip(levels, [0, 1, 0, 0, 1, 1, 1]) == pytest.approx(0.5)


def test_step_trip_averages_equal_splits():
    # the splits at 0.5 and 2.5 each leave one decision wrong, the split at 1.5 two
    assert measure.step_trip([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1]) == pytest.approx(1.5)


def test_step_trip_never_splits_equal_inputs():
    # both decisions at 0 mV cannot be parted: the splits at -0.5 and 0.5 leave one wrong each
    assert measure.step_trip([-1.0, 0.0, 0.0, 1.0], [0, 0, 1, 1]) == pytest.approx(0.0)


def test_step_trip_needs_both_decisions():
    with pytest.raises(measure.MeasureError, match="stays low"):
        measure.step_trip([0.0, 1.0], [0, 0])
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.step_trip([0.0, 1.0], [0, 1, 1])


# COMMIT DROP

def _commit_waves(split_at):
    time = np.linspace(0, 2e-9, 2001)
    common = 1.8 - 0.5e9 * time                     # the drain nodes fall 0.5 V a ns
    drain_p, drain_n = common - 0.01, common + 0.01
    regen = np.clip((time - split_at) * 4e9, 0, 1.8)  # one output rises from split_at
    return time, drain_p, drain_n, regen, np.zeros_like(time)


def test_commit_drop_known_split():
    time, drain_p, drain_n, regen_p, regen_n = _commit_waves(0.8e-9)
    # the split reaches 0.18 V 45 ps after it starts
    drop = measure.commit_drop(time, drain_p, drain_n, regen_p, regen_n, 1.8, 0.0)
    assert drop == pytest.approx(0.5e9 * 0.845e-9, abs=1e-4)


def test_commit_drop_either_output_wins():
    time, drain_p, drain_n, regen_p, regen_n = _commit_waves(0.4e-9)
    first = measure.commit_drop(time, drain_p, drain_n, regen_p, regen_n, 1.8, 0.0)
    second = measure.commit_drop(time, drain_n, drain_p, regen_n, regen_p, 1.8, 0.0)
    assert first == pytest.approx(second) == pytest.approx(0.5e9 * 0.445e-9, abs=1e-4)


def test_commit_drop_without_split_raises():
    time, drain_p, drain_n, regen_p, regen_n = _commit_waves(0.8e-9)
    with pytest.raises(measure.MeasureError, match="regenerative outputs"):
        measure.commit_drop(time, drain_p, drain_n, regen_n, regen_n, 1.8, 0.0)


def test_commit_drop_missing_waveform_raises():
    time, drain_p, drain_n, regen_p, regen_n = _commit_waves(0.8e-9)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.commit_drop(time, drain_p, None, regen_p, regen_n, 1.8, 0.0)
