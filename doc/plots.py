#!/usr/bin/env python3
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pumice import trim  # noqa: E402

CORNERS = ("ss_cold", "tt", "ss_hot", "ff_hot")
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SIZE = (6.4, 3.8)
DPI = 100


def model_record(runs, corner):
    path = runs / "model" / "spec" / "model" / corner / "model_record.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run `make datasheet-plots`")
    return json.loads(path.read_text())


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# TRIP POINT AGAINST TRIM CODE

def trip_points(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(16)
    for corner in CORNERS:
        record = model_record(runs, corner)
        axes.plot(codes, record["model"]["trips_mv"], "-", color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(codes, record["macro"]["trips_mv"], "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner}, extracted")
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point, mV")
    hold = model_record(runs, CORNERS[0])["macro"]["hold_cycles"]
    axes.set_title(f"Trip point at THR 0, 1.15 V common mode, each code held {hold} cycles")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_trip_points.png")


# DELAY AGAINST OVERDRIVE

def delays(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    span = np.geomspace(0.5, 20, 50)
    for corner in CORNERS:
        record = model_record(runs, corner)
        block, parameters = record["block"], record["parameters"]
        law = parameters["tcq_1mv_ns"] - parameters["tau_ns"] * np.log(span)
        axes.plot(span, law, "-", color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(block["overdrives_mv"], block["tcq_ns"], "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner}, extracted latch block")
    axes.axhline(1.8, color="black", linestyle=":", linewidth=1)
    axes.axvline(2.0, color="black", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive, mV")
    axes.set_ylabel("CLK to OUT, ns")
    axes.set_title("Clock-to-output delay, slower edge")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_delay.png")


# RAMP

def ramp(runs, out, threshold=3):
    # the plain ramp row, not the runs with a part offset added
    folders = sorted(path for path in (runs / "ramp" / "spec").glob(f"ramp/*/ramp_thr{threshold}.csv")
                     if "offset" not in path.parent.name)
    if not folders:
        raise SystemExit(f"no ramp_thr{threshold}.csv under {runs / 'ramp'}: run `make datasheet-plots`")
    with folders[0].open() as handle:
        rows = list(csv.DictReader(handle))
    cycles = np.array([int(row["cycle"]) for row in rows])
    inputs = np.array([float(row["input_mv"]) for row in rows])
    decided = np.array([int(row["decision"]) for row in rows])
    centre = 20.0 * threshold
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(cycles, inputs, "-", color="gray", linewidth=1, label="SNS_P - SNS_N at each clock edge")
    axes.plot(cycles[decided == 1], inputs[decided == 1], "^", color="tab:red", markersize=4, label="OUT high")
    axes.plot(cycles[decided == 0], inputs[decided == 0], "v", color="tab:blue", markersize=4, label="OUT low")
    axes.axhline(centre, color="black", linestyle=":", linewidth=1, label=f"threshold, THR {threshold}")
    axes.set_xlabel("clock cycle, 4 ns")
    axes.set_ylabel("input, mV")
    axes.set_title(f"Trimmed part on a 1 mV a cycle ramp ({folders[0].parent.name})")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "datasheet_ramp.png")


# TRIM SEARCH

def search(runs, out, corner="tt"):
    record = model_record(runs, corner)
    figure, axes = plt.subplots(figsize=SIZE)
    for key, marker, label in (("macro", "o-", "extracted macro"), ("model", "x--", "model")):
        steps = record[key]["search"]
        axes.plot(range(1, len(steps) + 1), [code for code, _ in steps], marker, label=label)
        if key == "macro":
            for index, (code, highs) in enumerate(steps, start=1):
                axes.annotate(f"{highs}/15", (index, code), textcoords="offset points", xytext=(6, 4), fontsize=7)
    axes.set_xticks(range(1, len(record["macro"]["search"]) + 1))
    axes.set_xlabel(f"search step ({trim.SETTLE_CYCLES + trim.VOTES} cycles each)")
    axes.set_ylabel("code tried")
    axes.set_ylim(-0.5, 15.5)
    axes.set_title(f"Trim search on one part, {corner}: code {record['macro']['code']} found")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "datasheet_trim_search.png")


# MODEL AGREEMENT

def model_table(runs, out, run):
    lines = [
        f".. Generated by doc/plots.py from {run}; do not edit.",
        "",
        f"Model parameters and agreement with the extracted macro, from {run}:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - VOS, mV",
        "     - SLOPE, mV",
        "     - W, units",
        "     - TCQ_1MV, ns",
        "     - TAU, ns",
        "     - noise, mV rms",
        "     - largest trip difference, mV, code held 16 and 32 cycles",
        "     - code found, macro and model",
    ]
    for corner in CORNERS:
        record = model_record(runs, corner)
        parameters = record["parameters"]
        macro, modelled = record["macro"], record["model"]["trips_mv"]
        settled, running = (max(abs(trip - model) for trip, model in zip(macro[key], modelled))
                            for key in ("settled_trips_mv", "trips_mv"))
        lines += [f"   * - {corner}", f"     - {parameters['vos_mv']:.2f}", f"     - {parameters['slope_mv']:.2f}",
                  f"     - {parameters['width_units']:.1f}", f"     - {parameters['tcq_1mv_ns']:.3f}",
                  f"     - {parameters['tau_ns']:.3f}", f"     - {parameters['noise_mv']:.2f}",
                  f"     - {settled:.2f} and {running:.2f}",
                  f"     - {record['macro']['code']} and {record['model']['code']}"]
    (out / "datasheet_model.rst").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'datasheet_model.rst'}")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py RUNS OUT RUN_NAME, with RUNS the folder that `make datasheet-plots` fills")
    runs, out, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    trip_points(runs, out)
    delays(runs, out)
    ramp(runs, out)
    search(runs, out)
    model_table(runs, out, run)


if __name__ == "__main__":
    main()
