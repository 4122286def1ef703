import math
from collections.abc import Callable, Sequence
from numbers import Integral, Real

import numpy as np

HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2
TRIM_CODES = 16


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _number(name: str, value) -> float:
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value.item()
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real):
        raise MeasureError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}, not a finite number")
    return value


def _array(name: str, values) -> np.ndarray:
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _waveform(time, values, name: str = "values") -> tuple[np.ndarray, np.ndarray]:
    time = _array("time", time)
    values = _array(name, values)
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} points and {name} has {values.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, values


def _decisions(decisions) -> list[int]:
    if decisions is None:
        raise MeasureError("decisions are missing")
    decided = list(decisions)
    for index, value in enumerate(decided):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Integral) or value not in (0, 1):
            raise MeasureError(f"decision {index} is {value!r}, not 0 or 1")
    return decided


def _trips(trips) -> np.ndarray:
    trips = _array("trips", trips)
    if trips.size != TRIM_CODES:
        raise MeasureError(f"{trips.size} trip points given, {TRIM_CODES} expected")
    return trips


# WAVEFORMS

def crossing_time(time, values, level, direction, after=0.0) -> float:
    time, values = _waveform(time, values)
    level = _number("level", level)
    after = _number("after", after)
    if direction == "rise":
        edges = (values[:-1] < level) & (values[1:] >= level)
    elif direction == "fall":
        edges = (values[:-1] > level) & (values[1:] <= level)
    else:
        raise MeasureError(f"direction is {direction!r}, not 'rise' or 'fall'")

    for index in np.flatnonzero(edges):
        if time[index + 1] < after:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        if instant >= after:
            return float(instant)
    raise MeasureError(f"no {direction} crossing of {level:g} at or after {after:g}")


def decisions(time, out, instants, vdd) -> list[int]:
    time, out = _waveform(time, out, "out")
    instants = _array("instants", instants)
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise MeasureError(f"vdd is {vdd:g}, not positive")

    outside = instants[(instants < time[0]) | (instants > time[-1])]
    if outside.size:
        raise MeasureError(f"instant {outside[0]:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")
    levels = np.interp(instants, time, out)

    result = []
    for instant, level in zip(instants, levels):
        if level > HIGH_FRACTION * vdd:
            result.append(1)
        elif level < LOW_FRACTION * vdd:
            result.append(0)
        else:
            raise MeasureError(f"OUT is undecided at {instant:g} ({level:.4g} V with vdd {vdd:g} V)")
    return result


def clock_to_output(time, clock, out, vdd, after, direction) -> float:
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise MeasureError(f"vdd is {vdd:g}, not positive")
    try:
        edge = crossing_time(time, clock, vdd / 2, "rise", after)
    except MeasureError as error:
        raise MeasureError(f"clock: {error}") from None
    try:
        response = crossing_time(time, out, vdd / 2, direction, edge)
    except MeasureError as error:
        raise MeasureError(f"OUT after the clock edge at {edge:g}: {error}") from None
    return response - edge


def commit_drop(time, drain_p, drain_n, regen_p, regen_n, vdd, after, split_fraction=0.1) -> float:
    """Fall of the drain nodes' common mode below vdd when the regenerative outputs first split.

    The stage commits at the first instant after `after` at which its two outputs differ by
    split_fraction of vdd.
    """
    time, drain_p = _waveform(time, drain_p, "drain_p")
    _, drain_n = _waveform(time, drain_n, "drain_n")
    _, regen_p = _waveform(time, regen_p, "regen_p")
    _, regen_n = _waveform(time, regen_n, "regen_n")
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise MeasureError(f"vdd is {vdd:g}, not positive")
    split = np.abs(regen_p - regen_n)
    try:
        instant = crossing_time(time, split, split_fraction * vdd, "rise", after)
    except MeasureError as error:
        raise MeasureError(f"regenerative outputs: {error}") from None
    common = (np.interp(instant, time, drain_p) + np.interp(instant, time, drain_n)) / 2
    return vdd - float(common)


def slower_edge(rise_delay, fall_delay) -> float:
    rise_delay = _number("rise delay", rise_delay)
    fall_delay = _number("fall delay", fall_delay)
    if rise_delay < 0 or fall_delay < 0:
        raise MeasureError(f"negative delay (rise {rise_delay:g}, fall {fall_delay:g})")
    return max(rise_delay, fall_delay)


def average_power(time, current, voltage, start, stop) -> float:
    time, current = _waveform(time, current, "current")
    if np.ndim(voltage) == 0:
        voltage = _number("voltage", voltage)
    else:
        time, voltage = _waveform(time, voltage, "voltage")
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} is empty or lies outside the waveform ({time[0]:g} to {time[-1]:g})")

    power = current * voltage
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(
        ([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.trapezoid(window_power, window_time) / (stop - start))


def ramp_errors(input_mv, threshold_mv, decisions, margin_mv=8.0) -> int:
    input_mv = _array("input", input_mv)
    if np.ndim(threshold_mv) == 0:
        threshold_mv = np.full(input_mv.size, _number("threshold", threshold_mv))
    else:
        threshold_mv = _array("threshold", threshold_mv)
    margin_mv = _number("margin", margin_mv)
    if margin_mv < 0:
        raise MeasureError(f"margin is {margin_mv:g}, below zero")
    decided = _decisions(decisions)
    if not len(input_mv) == len(threshold_mv) == len(decided):
        raise MeasureError(
            f"{len(input_mv)} inputs, {len(threshold_mv)} thresholds and {len(decided)} decisions differ in length")

    difference = input_mv - threshold_mv
    expected = (difference > 0).astype(int)
    judged = np.abs(difference) >= margin_mv
    return int(np.count_nonzero(judged & (np.asarray(decided, dtype=int) != expected)))


def ramp_trip(input_mv, decisions) -> float:
    """Trip point of a rising ramp: halfway between the last low decision and the first high one."""
    input_mv = _array("input", input_mv)
    decided = _decisions(decisions)
    if len(decided) != input_mv.size:
        raise MeasureError(f"{input_mv.size} inputs and {len(decided)} decisions differ in length")
    if input_mv.size < 2 or np.any(np.diff(input_mv) <= 0):
        raise MeasureError("the input is not a rising ramp")

    changes = np.flatnonzero(np.diff(decided))
    if changes.size == 0:
        level = "high" if decided[0] else "low"
        raise MeasureError(f"OUT stays {level} from {input_mv[0]:g} to {input_mv[-1]:g}")
    if changes.size > 1 or decided[0] == 1:
        raise MeasureError(f"OUT does not rise once along the ramp: {''.join(map(str, decided))}")
    last_low = changes[0]
    return float((input_mv[last_low] + input_mv[last_low + 1]) / 2)


def step_trip(input_mv, decisions) -> float:
    """Trip point of any input order: the level that best splits low decisions from high ones.

    Decisions are sorted by input; the split with the fewest high decisions below it and low ones above
    it is taken, halfway between its two inputs, and equal best splits are averaged. A ramp that rises
    and falls through the trip point gives one figure for both legs, the input-referred trip after any
    decision memory.
    """
    input_mv = _array("input", input_mv)
    decided = np.asarray(_decisions(decisions), dtype=int)
    if decided.size != input_mv.size:
        raise MeasureError(f"{input_mv.size} inputs and {decided.size} decisions differ in length")
    if not decided.any() or decided.all():
        level = "high" if decided[0] else "low"
        raise MeasureError(f"OUT stays {level} from {input_mv.min():g} to {input_mv.max():g} mV")

    order = np.argsort(input_mv, kind="stable")
    levels, decided = input_mv[order], decided[order]
    # a split between two equal inputs is no split
    splits = np.flatnonzero(np.diff(levels) > 0)
    highs_below = np.cumsum(decided)[splits]
    lows_above = np.count_nonzero(decided == 0) - np.cumsum(1 - decided)[splits]
    wrong = highs_below + lows_above
    best = splits[wrong == wrong.min()]
    return float(np.mean((levels[best] + levels[best + 1]) / 2))


# TRIM CODES

def trim_steps(trips) -> list[float]:
    return [float(step) for step in np.diff(_trips(trips))]


def end_lsb(trip_0, trip_15) -> float:
    """The LSB of a straight line through the trip points at codes 0 and 15."""
    step = (_number("trip 15", trip_15) - _number("trip 0", trip_0)) / (TRIM_CODES - 1)
    if step <= 0:
        raise MeasureError(f"trip points fall from code 0 to code 15 (LSB {step:g})")
    return float(step)


def lsb(trips) -> float:
    trips = _trips(trips)
    return end_lsb(trips[0], trips[-1])


def dnl_lsb(trips) -> float:
    unit = lsb(trips)
    return float(np.max(np.abs(np.asarray(trim_steps(trips)) / unit - 1)))


def reaches(trip_0, trip_15) -> tuple[float, float]:
    """How far codes 0 and 15 move the trip point below and above zero."""
    return -_number("trip 0", trip_0), _number("trip 15", trip_15)


def reach(trip_0, trip_15) -> float:
    return min(reaches(trip_0, trip_15))


def systematic_offset(trip7, trip8) -> float:
    return (_number("trip 7", trip7) + _number("trip 8", trip8)) / 2


def residual_offset(trips: Sequence[float]) -> float:
    return float(np.max(np.abs(_array("trips", trips))))


# TRIP SEARCH

def _decide(decide: Callable[[float], bool], level: float) -> bool:
    answer = decide(level)
    if not isinstance(answer, (bool, np.bool_)):
        raise MeasureError(f"decide({level:g}) returned {answer!r}, not a bool")
    return bool(answer)


def _halve(decide, low: float, high: float, steps: int) -> float:
    for _ in range(steps):
        middle = (low + high) / 2
        if _decide(decide, middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def _steps(steps) -> int:
    if isinstance(steps, (bool, np.bool_)) or not isinstance(steps, Integral) or steps < 0:
        raise MeasureError(f"steps is {steps!r}, not a count")
    return int(steps)


def bracket_trip(decide, guess, half_width, steps, widen=2) -> float:
    guess = _number("guess", guess)
    half_width = _number("half width", half_width)
    steps = _steps(steps)
    widen = _steps(widen)
    if half_width <= 0:
        raise MeasureError(f"half width is {half_width:g}, not positive")

    low, high = guess - half_width, guess + half_width
    low_is_high = _decide(decide, low)
    high_is_high = _decide(decide, high)
    if low_is_high and not high_is_high:
        raise MeasureError(f"OUT is high at {low:g} and low at {high:g}, so the decision is reversed")

    widened = 0
    while low_is_high or not high_is_high:
        if widened == widen:
            raise MeasureError(f"no trip point between {low:g} and {high:g} after widening {widen} times")
        widened += 1
        if low_is_high:
            low -= half_width
            low_is_high = _decide(decide, low)
        else:
            high += half_width
            high_is_high = _decide(decide, high)

    return _halve(decide, low, high, steps)
