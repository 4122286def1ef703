import argparse
import datetime
import json
import math
import os
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

import matplotlib
import numpy as np

from pumice import measure, trim
from pumice.model import (CODES, SEARCH_VCM, UNITS, ModelError, ModelTester, Parameters, Units, read_trip_lines,
                          trip_law_mv)

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PARTS = 1000
SEED = 1
CYCLE_NS = 4.0
TRIMMED_LIMIT_MV = 5.0   # the specification's offset after trim
MIDDLE_CODES = (7, 8)
MIDDLE_UNITS = 2 * UNITS   # every unit of both sides switches between codes 7 and 8
PROCESSES = 3
LISTED_REJECTS = 10

SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE | re.IGNORECASE)


class InputError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    number: int
    trips_mv: tuple[float, ...]
    seed: int | None   # from the run's header, where it has one


@dataclass(frozen=True)
class Spread:
    sigma_os_mv: float
    sigma_u: float
    middle_runs: int
    step_values: int
    seeds: tuple[int, ...]   # empty when a run's header gives no seed
    lsb_mv: dict   # mean step of the samples at each corner
    samples: dict   # samples at each corner


@dataclass(frozen=True)
class Part:
    offset_mv: float
    units: Units


@dataclass(frozen=True)
class Outcome:
    code: int
    accepted: bool
    reason: str
    cycles: int
    residual_mv: float


# INPUTS

def read_parameters(model_runs, corner) -> Parameters:
    path = Path(model_runs) / "spec" / "model" / corner / "model_record.json"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not JSON: {error}") from None
    given = record.get("parameters") if isinstance(record, dict) else None
    if not isinstance(given, dict):
        raise InputError(f"{path} has no parameters")

    missing = [field.name for field in fields(Parameters) if field.name not in given]
    if missing:
        raise InputError(f"{path} has no parameter {', '.join(missing)}")
    try:
        return Parameters(**{field.name: given[field.name] for field in fields(Parameters)})
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None


def read_trips(path) -> tuple[float, ...]:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        return tuple(read_trip_lines(path.read_text(), path))
    except ModelError as error:
        raise InputError(str(error)) from None


def read_samples(dnl_runs, corner) -> list[Sample]:
    folder = Path(dnl_runs) / "spec" / "trim_dnl"
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    runs = sorted((int(match.group(1)), path) for path in folder.glob(f"{corner}_sample_*")
                  if (match := pattern.fullmatch(path.name)) and path.is_dir())
    if len(runs) < 2:
        raise InputError(f"{len(runs)} trim_dnl samples of {corner} under {folder}, at least 2 are needed")

    samples = []
    for number, path in runs:
        header = path / "header.spice"
        found = SEED_LINE.search(header.read_text()) if header.is_file() else None
        seed = int(found.group(1)) if found else None
        samples.append(Sample(number, read_trips(path / "command.log"), seed))
    return samples


# SPREADS

def switched_units(code: int) -> int:
    """Units that change state, on both sides, from code to code + 1."""
    lowest_clear = (~code & (code + 1)).bit_length() - 1
    return 2 * ((2 << lowest_clear) - 1)


def estimate_spread(samples_by_corner: dict) -> Spread:
    """Offset and unit-width spreads from the trim_dnl samples.

    Only differences between samples and between codes are used, because the samples' trip points are
    bisected and the model's are settled. Each mean over samples takes one degree of freedom.
    """
    switched = np.array([switched_units(code) for code in range(CODES - 1)], dtype=float)

    # UNIT WIDTHS FROM THE STEPS
    unit_sum = 0.0
    unit_freedom = 0
    step_values = 0
    lsb = {}
    for corner, samples in samples_by_corner.items():
        trips = np.array([sample.trips_mv for sample in samples])
        steps = np.diff(trips, axis=1)
        mean_steps = steps.mean(axis=0)
        lsb[corner] = float(mean_steps.mean())
        if lsb[corner] <= 0:
            raise InputError(f"the trim_dnl samples of {corner} fall with the code (mean step {lsb[corner]:.3g} mV)")
        errors = (steps - mean_steps) / (lsb[corner] / 2)
        unit_sum += float(np.sum(errors ** 2 / switched))
        unit_freedom += (len(samples) - 1) * (CODES - 1)
        step_values += steps.size
    sigma_u = math.sqrt(unit_sum / unit_freedom)

    # OFFSET FROM THE MIDDLE TRIP POINTS
    # The middle trip point also moves with every unit, by a quarter LSB each, and the drawn parts
    # carry their own units, so that part is taken out of the spread.
    middle_sum = 0.0
    middle_freedom = 0
    unit_part = 0.0
    for corner, samples in samples_by_corner.items():
        middles = np.array([np.mean([sample.trips_mv[code] for code in MIDDLE_CODES]) for sample in samples])
        middle_sum += float(np.sum((middles - middles.mean()) ** 2))
        middle_freedom += len(samples) - 1
        unit_part += (len(samples) - 1) * MIDDLE_UNITS * (lsb[corner] / 4 * sigma_u) ** 2
    offset_variance = (middle_sum - unit_part) / middle_freedom
    if offset_variance <= 0:
        raise InputError(f"the middle trip points spread by {math.sqrt(middle_sum / middle_freedom):.3g} mV, "
                         f"no more than the trim units alone, so no offset spread is left")

    everything = [sample for samples in samples_by_corner.values() for sample in samples]
    seeds = tuple(sorted({sample.seed for sample in everything})) if all(
        sample.seed is not None for sample in everything) else ()
    counts = {corner: len(samples) for corner, samples in samples_by_corner.items()}
    return Spread(math.sqrt(offset_variance), sigma_u, len(everything), step_values, seeds, lsb, counts)


# PARTS AND SEARCH

def draw_parts(spread: Spread, count: int = PARTS, seed: int = SEED) -> list[Part]:
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, spread.sigma_os_mv, count)
    widths = 1.0 + generator.normal(0.0, spread.sigma_u, (count, 2 * UNITS + 1))
    return [Part(float(offset), Units(tuple(map(float, row[:UNITS])), tuple(map(float, row[UNITS:2 * UNITS])),
                                      float(row[-1])))
            for offset, row in zip(offsets, widths)]


def residual_mv(parameters: Parameters, part: Part, code: int) -> float:
    """Trip point of the trimmed part with CAL clear, without noise."""
    return trip_law_mv(replace(parameters, vos_mv=parameters.vos_mv + part.offset_mv), code, 0, part.units)


def trim_parts(parameters: Parameters, parts: list[Part], workdir=None) -> list[Outcome]:
    outcomes = []
    with ModelTester(parameters, workdir) as tester:
        for part in parts:
            tester.set_part(part.offset_mv, part.units.a, part.units.b, part.units.cal)
            result = trim.search(tester)
            outcomes.append(Outcome(result.code, result.accepted, result.reason, result.cycles,
                                    residual_mv(parameters, part, result.code)))
    return outcomes


def trim_corners(parameters_by_corner: dict, parts: list[Part]) -> dict:
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        running = {corner: pool.submit(trim_parts, parameters, parts)
                   for corner, parameters in parameters_by_corner.items()}
        return {corner: job.result() for corner, job in running.items()}


# SUMMARY

def model_lsb_mv(parameters: Parameters) -> float:
    return measure.end_lsb(trip_law_mv(parameters, 0), trip_law_mv(parameters, CODES - 1))


def cal_shift_mv(parameters: Parameters, code: int) -> float:
    return trip_law_mv(parameters, code, 0) - trip_law_mv(parameters, code, 1)


def histogram(outcomes: list[Outcome]) -> list[int]:
    counts = [0] * CODES
    for outcome in outcomes:
        counts[outcome.code] += 1
    return counts


def summarize(parameters: Parameters, outcomes: list[Outcome]) -> dict:
    accepted = [outcome.residual_mv for outcome in outcomes if outcome.accepted]
    cycles = np.array([outcome.cycles for outcome in outcomes], dtype=float)
    half_lsb = model_lsb_mv(parameters) / 2
    summary = {
        "parts": len(outcomes),
        "accepted": len(accepted),
        "rejected_low": sum(not outcome.accepted and outcome.code == 0 for outcome in outcomes),
        "rejected_high": sum(not outcome.accepted and outcome.code == CODES - 1 for outcome in outcomes),
        "cycles": (float(cycles.min()), float(cycles.mean()), float(cycles.max())),
        "residual": None,
    }
    summary["rejected_other"] = (len(outcomes) - len(accepted) - summary["rejected_low"]
                                 - summary["rejected_high"])
    if accepted:
        residuals = np.array(accepted)
        summary["residual"] = {
            "mean": float(residuals.mean()),
            "deviation": float(residuals.std(ddof=1)) if len(residuals) > 1 else None,
            "largest": float(np.max(np.abs(residuals))),
            "beyond_half_lsb": int(np.sum(np.abs(residuals) > half_lsb)),
            "beyond_limit": int(np.sum(np.abs(residuals) > TRIMMED_LIMIT_MV)),
        }
    return summary


# REPORT

def table(header, rows, caption=None) -> list[str]:
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(header[column])), *(len(row[column]) for row in rows)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    body = [rule, line(header), rule, *(line(row) for row in rows), rule]
    if caption is None:
        return body + [""]
    return [f".. table:: {caption}", "", *("   " + text if text else "" for text in body), ""]


def paragraph(text) -> list[str]:
    return [*textwrap.wrap(text, 100), ""]


def millivolts(value, digits=2) -> str:
    return "none" if value is None else f"{value:.{digits}f}"


def write_report(path, png, command, model_runs, dnl_runs, spread, parameters_by_corner, outcomes_by_corner,
                 parts, seed, measured_sigma_os_mv=None):
    corners = list(parameters_by_corner)
    summaries = {corner: summarize(parameters_by_corner[corner], outcomes_by_corner[corner]) for corner in corners}
    if len(set(spread.samples.values())) == 1:
        samples_text = f"{next(iter(spread.samples.values()))} at each corner"
    else:
        samples_text = ", ".join(f"{count} at {corner}" for corner, count in spread.samples.items())
    today = datetime.date.today().isoformat()
    lines = [
        f".. Generated by pumice/trim_yield.py on {today} by the command below, from the runs in {model_runs} "
        f"and {dnl_runs}. Do not edit.",
        "",
        *paragraph(
            f"The trim yield is estimated on the real-number model (model/pumice.sv), not on transistors. The "
            f"production search of pumice/trim.py runs unchanged on {parts} drawn parts at each corner, on the "
            f"model with the parameters fitted by the model testbench at that corner and with its own decision "
            f"noise. Every part is trimmed at {SEARCH_VCM:g} V common mode and THR 0. The same parts are used "
            f"at every corner. The command was:"),
        "::",
        "",
        f"   {command}",
        "",
    ]

    # INPUTS
    if spread.seeds:
        draws = (f"The {spread.middle_runs} runs share the seeds {', '.join(map(str, spread.seeds))} between "
                 f"the corners, so they are not {spread.middle_runs} independent mismatch draws.")
    else:
        draws = "Not every sample's header gives its seed, so the number of distinct mismatch draws is not known."
    lines += [
        *paragraph(
            f"Each part's offset is drawn from N(0, sigma_os), and each of its {2 * UNITS + 1} trim units (15 a "
            f"side and the CAL unit) has a width of 1 + N(0, sigma_u) units. Both spreads come from the trim_dnl "
            f"mismatch samples ({samples_text}), and only from differences between "
            f"samples and between codes, because those trip points are bisected while the model's are settled."),
        *paragraph(
            f"sigma_os is the spread of the middle trip point (T7 + T8) / 2 about each corner's mean, pooled over "
            f"the {spread.middle_runs} runs of the {len(corners)} corners ({spread.middle_runs - len(corners)} degrees of "
            f"freedom). {draws} The middle trip point also moves by a quarter LSB for every one of the "
            f"{MIDDLE_UNITS} units, and that part is taken out, because the drawn parts carry their own units."),
        *paragraph(
            f"sigma_u is estimated from the {spread.step_values} steps of the samples. The step from code k to "
            f"k + 1 switches n_k units (2 for bit 0, 30 from code 7 to 8, both sides counted), and each unit "
            f"moves the trip point by half an LSB, so sigma_u squared is the pooled mean of "
            f"(e / (LSB / 2)) squared / n_k. Here e is a sample's step less the mean step of all samples at that "
            f"corner and code, LSB is the corner's mean step, and the mean at each corner and code takes one "
            f"degree of freedom. The bisection's resolution adds to e, so sigma_u is, if anything, high."),
    ]
    if measured_sigma_os_mv is not None:
        lines += paragraph(
            f"In this record sigma_os is set to {spread.sigma_os_mv:g} mV by --sigma-os-mv, in place of the "
            f"{measured_sigma_os_mv:.3f} mV that the samples give, as a stress case of a wider offset spread. "
            f"sigma_u is the measured one.")
        offset_source = f"--sigma-os-mv (measured: {measured_sigma_os_mv:.3f} mV)"
    else:
        offset_source = f"{spread.middle_runs} middle trip points"
    lines += table(["Input", "Value", "From"], [
        ["sigma_os", f"{spread.sigma_os_mv:.3f} mV", offset_source],
        ["sigma_u", f"{spread.sigma_u:.4f} of a unit", f"{spread.step_values} steps"],
        ["parts", parts, "at every corner"],
        ["seed", seed, "numpy default_rng"],
    ], "Spreads of the drawn parts")

    rows = [[field.name, *(getattr(parameters_by_corner[corner], field.name) for corner in corners)]
            for field in fields(Parameters)]
    rows += [
        ["LSB of the model, mV", *(f"{model_lsb_mv(parameters_by_corner[corner]):.3f}" for corner in corners)],
        ["CAL shift at code 0, mV", *(f"{cal_shift_mv(parameters_by_corner[corner], 0):.3f}" for corner in corners)],
        ["CAL shift at code 15, mV",
         *(f"{cal_shift_mv(parameters_by_corner[corner], CODES - 1):.3f}" for corner in corners)],
        ["mean step of the samples, mV", *(f"{spread.lsb_mv[corner]:.3f}" for corner in corners)],
    ]
    lines += table(["Model parameter", *corners], rows, "Model parameters from the model testbench")
    lines += paragraph(
        "The CAL unit sits on side B, so its shift grows with the code. The search leaves the residual "
        "offset below the CAL shift at the code found and above the CAL shift at the next code less the "
        "step to that code. The residual can therefore exceed half an LSB at high codes and next to any "
        "step wider than the mean.")

    # RESULTS
    def row(name, pick):
        return [name, *(pick(summaries[corner]) for corner in corners)]

    def residual(key):
        def pick(summary):
            if summary["residual"] is None:
                return "none accepted"
            value = summary["residual"][key]
            return value if isinstance(value, int) else millivolts(value)
        return pick

    rows = [
        row("parts", lambda summary: summary["parts"]),
        row("accepted", lambda summary: summary["accepted"]),
        row("rejected at code 0", lambda summary: summary["rejected_low"]),
        row("rejected at code 15", lambda summary: summary["rejected_high"]),
        row("residual offset of accepted parts, mean, mV", residual("mean")),
        row("residual offset, standard deviation, mV", residual("deviation")),
        row("residual offset, largest magnitude, mV", residual("largest")),
        row("accepted parts beyond half an LSB", residual("beyond_half_lsb")),
        row(f"accepted parts beyond {TRIMMED_LIMIT_MV:g} mV", residual("beyond_limit")),
        row("test time, cycles, min / mean / max",
            lambda summary: " / ".join(f"{value:.4g}" for value in summary["cycles"])),
        row("test time, ns, min / mean / max",
            lambda summary: " / ".join(f"{value * CYCLE_NS:.4g}" for value in summary["cycles"])),
    ]
    if any(summary["rejected_other"] for summary in summaries.values()):
        rows.insert(4, row("rejected at another code", lambda summary: summary["rejected_other"]))
    lines += paragraph(
        f"Every figure below comes from the model. The residual offset is the law's trip point of the "
        f"trimmed part with CAL clear and without noise. The specification limits the offset after trim to "
        f"{TRIMMED_LIMIT_MV:g} mV from 0.9 to 1.4 V, and this estimate covers {SEARCH_VCM:g} V only. Half an "
        f"LSB is half the model's LSB at that corner. The test time is the search's {trim.SEARCH_CYCLES} "
        f"cycles, plus {trim.END_CHECK_CYCLES} for an end check at code 0 or 15, at {CYCLE_NS:g} ns a cycle.")
    lines += table(["Result", *corners], rows, f"Trim search on {parts} model parts at each corner")

    rejects = []
    for corner in corners:
        refused = [(index, outcome) for index, outcome in enumerate(outcomes_by_corner[corner])
                   if not outcome.accepted]
        for index, outcome in refused[:LISTED_REJECTS]:
            rejects.append([corner, index, outcome.code, outcome.reason])
        if len(refused) > LISTED_REJECTS:
            rejects.append([corner, f"{len(refused) - LISTED_REJECTS} more", "", ""])
    if rejects:
        lines += table(["Corner", "Part", "Code", "Reason"], rejects, "Rejected model parts")
    else:
        lines += paragraph("No model part was rejected at any corner.")

    counts = {corner: histogram(outcomes_by_corner[corner]) for corner in corners}
    rows = [[code, *(counts[corner][code] for corner in corners)] for code in range(CODES)]
    rows.append(["all", *(sum(counts[corner]) for corner in corners)])
    lines += paragraph("The codes found are counted below, with rejected parts at the code where the search ended.")
    lines += table(["Code", *corners], rows, "Codes found on the model parts")

    relative = os.path.relpath(Path(png).resolve(), Path(path).resolve().parent)
    lines += [
        f".. figure:: {relative}",
        "",
        f"   Codes found and residual offsets of the accepted parts, from the model ({parts} parts a corner).",
        "",
    ]
    Path(path).write_text("\n".join(lines))


# FIGURE

def write_figure(path, parameters_by_corner, outcomes_by_corner, parts):
    colours = {"ss_cold": "tab:blue", "tt": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
    corners = list(parameters_by_corner)
    figure, (codes_axes, residual_axes) = plt.subplots(1, 2, figsize=(6.4, 3.8))

    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        positions = np.arange(CODES) + (index - (len(corners) - 1) / 2) * width
        codes_axes.bar(positions, histogram(outcomes_by_corner[corner]), width, color=colours.get(corner),
                       label=corner)
    codes_axes.set_xlabel("trim code found")
    codes_axes.set_ylabel("parts")
    codes_axes.set_xticks(range(0, CODES, 3))
    codes_axes.legend(fontsize=7)
    codes_axes.grid(True, axis="y", alpha=0.3)

    residuals = {corner: [outcome.residual_mv for outcome in outcomes_by_corner[corner] if outcome.accepted]
                 for corner in corners}
    largest = max([abs(value) for values in residuals.values() for value in values] + [TRIMMED_LIMIT_MV])
    bins = np.linspace(-largest, largest, 41)
    for corner in corners:
        if residuals[corner]:
            residual_axes.hist(residuals[corner], bins, histtype="step", color=colours.get(corner), label=corner)
    for limit in (-TRIMMED_LIMIT_MV, TRIMMED_LIMIT_MV):
        residual_axes.axvline(limit, color="black", linestyle=":", linewidth=1)
    residual_axes.set_xlabel("residual offset, mV")
    residual_axes.set_ylabel("accepted parts")
    residual_axes.legend(fontsize=7)
    residual_axes.grid(True, alpha=0.3)

    figure.suptitle(f"Trim search on the model, {parts} parts a corner, {SEARCH_VCM:g} V", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pumice.trim_yield",
                                     description="Trim yield of pumice on the real-number model.")
    parser.add_argument("model_runs", help="--out folder of the model testbench's runs")
    parser.add_argument("dnl_runs", help="--out folder of the trim_dnl mismatch runs")
    parser.add_argument("out_rst")
    parser.add_argument("out_png")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--sigma-os-mv", type=float, help="an offset spread in place of the measured one")
    options = parser.parse_args(arguments)
    if options.parts < 2:
        parser.error("at least 2 parts are needed")
    command = " ".join(["python3 -m pumice.trim_yield", *(sys.argv[1:] if arguments is None else arguments)])

    try:
        parameters_by_corner = {corner: read_parameters(options.model_runs, corner) for corner in CORNERS}
        samples_by_corner = {corner: read_samples(options.dnl_runs, corner) for corner in CORNERS}
        spread = estimate_spread(samples_by_corner)
    except InputError as error:
        raise SystemExit(f"trim_yield: {error}") from None

    measured_sigma_os_mv = None
    if options.sigma_os_mv is not None:
        if not options.sigma_os_mv > 0:
            parser.error("--sigma-os-mv must be positive")
        measured_sigma_os_mv = spread.sigma_os_mv
        spread = replace(spread, sigma_os_mv=options.sigma_os_mv)

    parts = draw_parts(spread, options.parts, SEED)
    outcomes_by_corner = trim_corners(parameters_by_corner, parts)

    write_report(options.out_rst, options.out_png, command, options.model_runs, options.dnl_runs, spread,
                 parameters_by_corner, outcomes_by_corner, options.parts, SEED, measured_sigma_os_mv)
    write_figure(options.out_png, parameters_by_corner, outcomes_by_corner, options.parts)
    for corner in CORNERS:
        summary = summarize(parameters_by_corner[corner], outcomes_by_corner[corner])
        print(f"{corner}: {summary['accepted']} of {summary['parts']} accepted, "
              f"{summary['rejected_low']} rejected at code 0, {summary['rejected_high']} at code 15")
    print(f"wrote {options.out_rst} and {options.out_png}")


if __name__ == "__main__":
    main()
