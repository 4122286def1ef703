import subprocess
from dataclasses import replace

import numpy as np
import pytest

from pumice import trim
from pumice.model import (
    TESTER, ModelError, ModelTester, Parameters, Units, fit_delay_law, fit_trim_law, model_trips_mv, trip_law_mv)

QUIET = Parameters(noise_mv=0.0)
PARAMETER_SETS = [
    Parameters(),
    Parameters(vos_mv=-3.7, slope_mv=25.5, width_units=10.0, noise_mv=2.0, seed=9),
    Parameters(vos_mv=6.25, slope_mv=17.0, width_units=15.5, tcq_1mv_ns=1.2, tcq_max_ns=3.5),
]

# Part offsets in mV. With the default law, -25 and 25 lie beyond the reach on either side, -17 ends
# at code 15 and 17.3 at code 0, both accepted.
OFFSETS = [-25.0, -17.0, -9.4, -2.7, 0.3, 4.1, 11.8, 17.3, 25.0]

# One part's unit mismatch, 5 % rms. At these offsets it moves the code by one from the nominal part's.
MISMATCH = [float(width) for width in np.random.default_rng(5).normal(1.0, 0.05, 2 * 15 + 1)]
MISMATCHED = Units(tuple(MISMATCH[:15]), tuple(MISMATCH[15:30]), MISMATCH[30])
MISMATCHED_OFFSETS = [-11.5, -4.5, 6.5, 13.5]


def expected_search(parameters, offset_mv, units=None):
    """The search's code and acceptance on a noise-free part, from the law."""
    part = replace(parameters, vos_mv=parameters.vos_mv + offset_mv)

    def high(code, cal):
        return trip_law_mv(part, code, cal, units) < 0.0

    code = 0
    for bit in trim.CODE_BITS:
        if high(code | bit, 1):
            code |= bit
    if code == trim.LOWEST_CODE:
        accepted = high(code, 1)
    elif code == trim.HIGHEST_CODE:
        accepted = not high(code, 0)
    else:
        accepted = True
    return code, accepted


@pytest.fixture(scope="module")
def quiet_tester():
    with ModelTester(QUIET) as tester:
        yield tester


# TRIM LAW

@pytest.mark.parametrize("parameters", PARAMETER_SETS)
def test_law_matches_the_model_trip_points(parameters, tmp_path):
    trips = model_trips_mv(parameters, tmp_path)
    law = [trip_law_mv(parameters, code) for code in range(16)]
    assert trips == pytest.approx(law, abs=0.02)


def test_law_at_the_middle_codes():
    assert trip_law_mv(Parameters(), 7) == pytest.approx(22.0 * np.log(19 / 20))
    assert trip_law_mv(Parameters(), 8, cal=1) == pytest.approx(0.0)
    assert trip_law_mv(Parameters(vos_mv=2.0), 8) == pytest.approx(2.0 + 22.0 * np.log(20 / 19))


def test_law_takes_the_unit_widths():
    wide_a = Units(a=(1.0,) * 7 + (1.5,) + (1.0,) * 7)
    assert trip_law_mv(Parameters(), 8, units=wide_a) == pytest.approx(22.0 * np.log(20.5 / 19))
    assert trip_law_mv(Parameters(), 7, units=wide_a) == pytest.approx(trip_law_mv(Parameters(), 7))
    with pytest.raises(ValueError):
        Units(a=(1.0,) * 14)


def test_overrides_name_the_top():
    arguments = Parameters(vos_mv=-1.5, seed=3).overrides("pumice_tester")
    assert arguments[:2] == ["-P", "pumice_tester.VOS_MV=-1.5"]
    assert arguments[-2:] == ["-P", "pumice_tester.SEED=3"]
    with pytest.raises(ValueError):
        Parameters(noise_mv=float("nan"))
    with pytest.raises(ValueError):
        Parameters(seed=1.5)


# TRIM SEARCH ON THE MODEL

def test_offsets_cover_the_end_codes_and_both_rejections():
    outcomes = {expected_search(QUIET, offset) for offset in OFFSETS}
    assert {(0, True), (15, True), (0, False), (15, False)} <= outcomes


@pytest.mark.parametrize("offset_mv", OFFSETS)
def test_search_finds_the_code_of_the_law(quiet_tester, offset_mv):
    quiet_tester.set_part(offset_mv)
    result = trim.search(quiet_tester)
    assert (result.code, result.accepted) == expected_search(QUIET, offset_mv)


@pytest.mark.parametrize("offset_mv", MISMATCHED_OFFSETS)
def test_search_on_a_mismatched_part(quiet_tester, offset_mv):
    expected = expected_search(QUIET, offset_mv, MISMATCHED)
    assert expected != expected_search(QUIET, offset_mv)
    quiet_tester.set_part(offset_mv, MISMATCHED.a, MISMATCHED.b, MISMATCHED.cal)
    result = trim.search(quiet_tester)
    assert (result.code, result.accepted) == expected


def test_search_with_other_parameters():
    parameters = Parameters(vos_mv=1.4, slope_mv=30.0, width_units=9.0, noise_mv=0.0)
    with ModelTester(parameters) as tester:
        for offset_mv in (-20.0, 6.5):
            tester.set_part(offset_mv)
            result = trim.search(tester)
            assert (result.code, result.accepted) == expected_search(parameters, offset_mv)


# TESTER

def test_same_part_and_seed_decide_alike():
    readings = []
    for _ in range(2):
        with ModelTester(Parameters(seed=4)) as tester:
            tester.set_part(0.0)
            readings.append(tester.decisions(8, True, 4, 60))
    assert readings[0] == readings[1]
    assert 0 < sum(readings[0]) < 60


def test_decisions_follow_the_part(quiet_tester):
    quiet_tester.set_part(-3.0)
    assert quiet_tester.decisions(7, False, 2, 5) == [1] * 5
    quiet_tester.set_part(3.0)
    assert quiet_tester.decisions(7, False, 2, 5) == [0] * 5
    assert quiet_tester.decisions(7, False, 0, 0) == []


def test_a_dead_tester_raises():
    tester = ModelTester(QUIET)
    tester.process.kill()
    tester.process.wait()
    with pytest.raises(ModelError, match="stopped"):
        tester.decisions(7, False, 4, 15)
    tester.close()


def test_an_error_answer_raises():
    with ModelTester(QUIET) as tester:
        with pytest.raises(ModelError, match="refused"):
            tester._ask("decide 0 1.15 0 16 0 4 15")
        with pytest.raises(ModelError, match="closed"):
            tester.decisions(7, False, 4, 15)


def test_tester_refuses_a_malformed_line(tmp_path):
    with ModelTester(QUIET, tmp_path):
        pass
    image = tmp_path / f"{TESTER.stem}.vvp"
    for line in ("decide 0 1.15 0 7 0 4", "part 1.0 2.0", "decide 0 1.15 0 7 0 four 15", "trim 7"):
        completed = subprocess.run(["vvp", "-n", str(image)], input=line + "\n", capture_output=True, text=True)
        assert completed.stdout.startswith("error "), line
        assert completed.returncode != 0, line


def test_missing_iverilog_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ModelError, match="iverilog is not on PATH"):
        ModelTester(QUIET, tmp_path)
    with pytest.raises(ModelError, match="iverilog is not on PATH"):
        model_trips_mv(QUIET, tmp_path)


# FITS

@pytest.mark.parametrize("width", [6.0, 12.0, 19.6, 80.0])
def test_trim_law_fit_recovers_its_parameters(width):
    law = Parameters(vos_mv=-1.5, slope_mv=74.0, width_units=width)
    codes = (0, 5, 10, 15)
    vos, slope, fitted = fit_trim_law(codes, [trip_law_mv(law, code) for code in codes])
    assert vos == pytest.approx(-1.5, abs=1e-3)
    assert slope == pytest.approx(74.0, rel=1e-4)
    assert fitted == pytest.approx(width, rel=1e-4)


def test_trim_law_fit_of_a_straight_line_stops_at_its_width_limit():
    vos, slope, width = fit_trim_law((0, 5, 10, 15), [-40.0, -13.0, 14.0, 41.0])
    assert width <= 1e4
    predicted = Parameters(vos_mv=vos, slope_mv=slope, width_units=width)
    assert trip_law_mv(predicted, 10) == pytest.approx(14.0, abs=0.01)


def test_trim_law_fit_of_a_non_binary_bit_leaves_a_residual():
    # Codes 4 to 7 and 12 to 15 half a step low, as with one unit missing from bit 2.
    trips = [-42.0 + 5.6 * code - (2.8 if code & 4 else 0.0) for code in range(16)]
    codes = (0, 5, 10, 15)
    vos, slope, width = fit_trim_law(codes, [trips[code] for code in codes])
    predicted = Parameters(vos_mv=vos, slope_mv=slope, width_units=width)
    assert max(abs(trip_law_mv(predicted, code) - trips[code]) for code in range(16)) > 1.0


def test_delay_law_fit_recovers_its_parameters():
    overdrives = (1.0, 3.0, 10.0)
    delays = [1.4 - 0.1 * np.log(overdrive) for overdrive in overdrives]
    assert fit_delay_law(overdrives, delays) == pytest.approx((1.4, 0.1))
