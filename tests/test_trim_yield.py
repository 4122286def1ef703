import dataclasses
import json
import struct
from dataclasses import replace

import numpy as np
import pytest

from pumice import trim, trim_yield
from pumice.model import Parameters, Units, trip_law_mv
from pumice.trim_yield import InputError, Part, Spread

# Fitted laws of about the size of the macro's, LSB 4.6, 5.6, 6.6 and 7.0 mV
CORNER_PARAMETERS = {
    "tt": Parameters(vos_mv=-1.6, slope_mv=74.5, width_units=19.6, noise_mv=0.7),
    "ss_cold": Parameters(vos_mv=0.8, slope_mv=61.0, width_units=19.6, noise_mv=0.6),
    "ss_hot": Parameters(vos_mv=-1.9, slope_mv=87.5, width_units=19.6, noise_mv=0.8),
    "ff_hot": Parameters(vos_mv=-2.4, slope_mv=92.5, width_units=19.6, noise_mv=0.9),
}
SIGMA_OS_MV = 3.0
SIGMA_U = 0.05


def drawn_trips(parameters, count, generator, sigma_os=SIGMA_OS_MV, sigma_u=SIGMA_U):
    """Trip tables of drawn parts, rounded as the testbench prints them."""
    tables = []
    for _ in range(count):
        offset = generator.normal(0.0, sigma_os)
        widths = 1.0 + generator.normal(0.0, sigma_u, 31)
        units = Units(tuple(widths[:15]), tuple(widths[15:30]), widths[30])
        part = replace(parameters, vos_mv=parameters.vos_mv + offset)
        tables.append([float(f"{trip_law_mv(part, code, 0, units):.4g}") for code in range(16)])
    return tables


def given_spread(sigma_os_mv, sigma_u):
    return Spread(sigma_os_mv, sigma_u, middle_runs=12, step_values=180, seeds=(), lsb_mv={}, samples={})


def write_record(runs, corner, parameters):
    folder = runs / "spec" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    record = {"corner": corner, "parameters": dataclasses.asdict(parameters), "block": {}, "macro": {}, "model": {}}
    (folder / "model_record.json").write_text(json.dumps(record))


def write_samples(runs, corner, tables):
    for number, trips in enumerate(tables, start=1):
        folder = runs / "spec" / "trim_dnl" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"trip_code{code:02d}_mv = {trip:.4g}" for code, trip in enumerate(trips)]
        lines += ["lsb_mv = 5.6", "dnl_lsb = 0.3"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        (folder / "header.spice").write_text(f"* header\n.option seed={number} \n")


@pytest.fixture
def runs(tmp_path):
    generator = np.random.default_rng(11)
    model_runs, dnl_runs = tmp_path / "model", tmp_path / "dnl"
    for corner, parameters in CORNER_PARAMETERS.items():
        write_record(model_runs, corner, parameters)
        write_samples(dnl_runs, corner, drawn_trips(parameters, 4, generator))
    return model_runs, dnl_runs


# SPREADS

def test_switched_units():
    assert [trim_yield.switched_units(code) for code in range(15)] == [
        2, 6, 2, 14, 2, 6, 2, 30, 2, 6, 2, 14, 2, 6, 2]


def test_spreads_come_back():
    generator = np.random.default_rng(7)
    samples = {corner: [trim_yield.Sample(number, tuple(trips), None)
                        for number, trips in enumerate(drawn_trips(parameters, 200, generator), start=1)]
               for corner, parameters in CORNER_PARAMETERS.items()}
    spread = trim_yield.estimate_spread(samples)
    assert spread.sigma_os_mv == pytest.approx(SIGMA_OS_MV, rel=0.1)
    assert spread.sigma_u == pytest.approx(SIGMA_U, rel=0.1)
    assert spread.middle_runs == 800
    assert spread.step_values == 800 * 15
    assert spread.lsb_mv["tt"] == pytest.approx(5.64, abs=0.05)


def test_samples_and_record_are_read(runs):
    model_runs, dnl_runs = runs
    assert trim_yield.read_parameters(model_runs, "ss_cold") == CORNER_PARAMETERS["ss_cold"]
    samples = trim_yield.read_samples(dnl_runs, "tt")
    assert [sample.number for sample in samples] == [1, 2, 3, 4]
    assert [sample.seed for sample in samples] == [1, 2, 3, 4]
    assert len(samples[0].trips_mv) == 16


# BAD INPUTS

def test_a_missing_record_fails(runs):
    model_runs, _ = runs
    (model_runs / "spec" / "model" / "ff_hot" / "model_record.json").unlink()
    with pytest.raises(InputError, match="missing"):
        trim_yield.read_parameters(model_runs, "ff_hot")


def test_a_record_without_a_parameter_fails(runs):
    model_runs, _ = runs
    path = model_runs / "spec" / "model" / "tt" / "model_record.json"
    record = json.loads(path.read_text())
    del record["parameters"]["width_units"]
    path.write_text(json.dumps(record))
    with pytest.raises(InputError, match="width_units"):
        trim_yield.read_parameters(model_runs, "tt")


def test_a_missing_log_fails(runs):
    _, dnl_runs = runs
    (dnl_runs / "spec" / "trim_dnl" / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(InputError, match="missing"):
        trim_yield.read_samples(dnl_runs, "tt")


@pytest.mark.parametrize("line, message", [
    ("trip_code05_mv = -12.1.5", "cannot read"),
    ("trip_code05_mv = nan", "unexpected"),
    ("trip_code05_mv -12.15", "cannot read"),
    ("trip_code16_mv = 3.2", "unexpected"),
    (None, "no trip point for codes \\[5\\]"),
])
def test_a_bad_line_fails(runs, line, message):
    _, dnl_runs = runs
    path = dnl_runs / "spec" / "trim_dnl" / "ss_cold_sample_2" / "command.log"
    lines = [text for text in path.read_text().splitlines() if not text.startswith("trip_code05_mv")]
    if line is not None:
        lines.insert(5, line)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=message):
        trim_yield.read_samples(dnl_runs, "ss_cold")


def test_one_sample_is_not_enough(runs):
    _, dnl_runs = runs
    for number in (2, 3, 4):
        folder = dnl_runs / "spec" / "trim_dnl" / f"ff_hot_sample_{number}"
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    with pytest.raises(InputError, match="1 trim_dnl samples of ff_hot"):
        trim_yield.read_samples(dnl_runs, "ff_hot")


def test_the_command_stops_on_a_bad_input(runs, tmp_path):
    model_runs, dnl_runs = runs
    (dnl_runs / "spec" / "trim_dnl" / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(SystemExit, match="tt_sample_1/command.log is missing"):
        trim_yield.main([str(model_runs), str(dnl_runs), str(tmp_path / "out.rst"), str(tmp_path / "out.png")])
    assert not (tmp_path / "out.rst").exists()


# SEARCH ON THE MODEL

def test_noise_free_parts_trim_to_the_law():
    quiet = {corner: replace(parameters, noise_mv=0.0) for corner, parameters in CORNER_PARAMETERS.items()}
    parts = trim_yield.draw_parts(given_spread(20.0, 0.02), 20, seed=3)
    outcomes = trim_yield.trim_corners(quiet, parts)

    for corner, parameters in quiet.items():
        assert sum(trim_yield.histogram(outcomes[corner])) == 20
        for part, outcome in zip(parts, outcomes[corner]):
            trimmed = replace(parameters, vos_mv=parameters.vos_mv + part.offset_mv)

            def trip(code, cal):
                return trip_law_mv(trimmed, code, cal, part.units)

            assert outcome.residual_mv == pytest.approx(trip(outcome.code, 0))
            assert outcome.cycles in (trim.SEARCH_CYCLES, trim.SEARCH_CYCLES + trim.END_CHECK_CYCLES)
            if not outcome.accepted:
                continue
            # The residual lies between the CAL shift at the next code less the step to it, and the CAL
            # shift at the code found, which is above half an LSB at high codes.
            assert trip(outcome.code, 1) < 0.0
            if outcome.code < 15:
                assert trip(outcome.code + 1, 1) >= 0.0
            assert abs(outcome.residual_mv) < trim_yield.model_lsb_mv(parameters)


def test_parts_are_drawn_from_the_spreads():
    parts = trim_yield.draw_parts(given_spread(4.0, 0.1), 2000, seed=5)
    assert parts == trim_yield.draw_parts(given_spread(4.0, 0.1), 2000, seed=5)
    assert np.std([part.offset_mv for part in parts]) == pytest.approx(4.0, rel=0.05)
    widths = np.array([[*part.units.a, *part.units.b, part.units.cal] for part in parts])
    assert widths.mean() == pytest.approx(1.0, abs=0.005)
    assert widths.std() == pytest.approx(0.1, rel=0.05)
    assert isinstance(parts[0], Part)


# REPORT

def test_the_command_writes_its_report(runs, tmp_path, monkeypatch):
    model_runs, dnl_runs = runs
    rst, png = tmp_path / "doc" / "trim_yield.rst", tmp_path / "doc" / "trim_yield.png"
    rst.parent.mkdir()
    figures = []
    monkeypatch.setattr(trim_yield, "write_figure", lambda path, *rest: figures.append(path))
    trim_yield.main([str(model_runs), str(dnl_runs), str(rst), str(png), "--parts", "20"])
    assert figures == [str(png)]

    text = rst.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by pumice/trim_yield.py on ")
    assert str(model_runs) in first and str(dnl_runs) in first and "Do not edit" in first
    assert "16 runs" in text and "seeds 1, 2, 3, 4" in text
    assert "Trim search on 20 model parts" in text
    assert ".. figure:: trim_yield.png" in text

    histogram = text.split("Codes found on the model parts")[1]
    total = [line.split() for line in histogram.splitlines() if line.strip().startswith("all")][0]
    assert total == ["all", "20", "20", "20", "20"]


def test_the_figure(tmp_path):
    outcomes = {corner: [trim_yield.Outcome(code, code != 15, "", 76, 0.3 * code - 2.0) for code in range(16)]
                for corner in CORNER_PARAMETERS}
    png = tmp_path / "trim_yield.png"
    trim_yield.write_figure(png, CORNER_PARAMETERS, outcomes, 16)
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (640, 380)


def test_a_stress_spread_replaces_the_measured_one(runs, tmp_path, monkeypatch):
    model_runs, dnl_runs = runs
    rst, png = tmp_path / "trim_yield_stress.rst", tmp_path / "trim_yield_stress.png"
    drawn = []
    monkeypatch.setattr(trim_yield, "write_figure", lambda *arguments: None)
    original = trim_yield.draw_parts
    monkeypatch.setattr(trim_yield, "draw_parts", lambda spread, *rest: drawn.append(spread) or original(spread, *rest))
    trim_yield.main([str(model_runs), str(dnl_runs), str(rst), str(png), "--parts", "20", "--sigma-os-mv", "7.5"])
    assert drawn[0].sigma_os_mv == 7.5
    text = rst.read_text()
    assert "set to 7.5 mV by --sigma-os-mv" in text and "(measured: " in text


def test_a_stress_spread_must_be_positive(runs, tmp_path):
    model_runs, dnl_runs = runs
    with pytest.raises(SystemExit):
        trim_yield.main([str(model_runs), str(dnl_runs), str(tmp_path / "a.rst"), str(tmp_path / "a.png"),
                         "--sigma-os-mv", "0"])
