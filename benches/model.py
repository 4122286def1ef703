import dataclasses
import json
import os
import re
import subprocess
from pathlib import Path

from fixture import (FIRST_EDGE_NS, PERIOD_NS, ROOT, SEARCH_VCM, SETTLED_WARMUP, LatchBlock, Macro, Tester,
                     environment, report, settled_ramp)

from pumice import measure, model, trim

FIT_CODES = (0, 5, 10, 15)
# The part runs with its code held and its clock on, so the block's fit and the macro's comparison hold
# each code this long. The macro's trip points after the fixture's warm-up alone must equal them
# (hold_shift_mv), or the ramp starts on a node still settling.
RUNNING_HOLD = 2 * SETTLED_WARMUP
OVERDRIVES_MV = (1.0, 3.0, 10.0)
DELAY_CODE = 8
DELAY_CYCLES = 5       # the sign alternates, so four edges follow a decision of the other sign
DELAY_STEP = "5p"      # edges are timed to a few ps
NOISE_DECK = ROOT / "benches" / "noise.sp"


# BLOCK RUNS

def block_trips(block):
    """Running trip points at the fit codes, each ramp centred on the straight line through the ends."""
    block.set(vcm=SEARCH_VCM, thr=0, cal=0)
    low, high = block.end_trips_mv()
    lsb = measure.end_lsb(low, high)
    trips = []
    for code in FIT_CODES:
        block.set(code=code)
        trips.append(block.settled_trip_mv(low + code * lsb, strict=False, hold=RUNNING_HOLD))
    return trips


def block_delays(block, trip_mv):
    """The slower OUT edge at each overdrive, each decision after one of the other sign."""
    delays = []
    for index, overdrive in enumerate(OVERDRIVES_MV):
        name = f"overdrive{index}"
        block.quiet()
        block.set(sense=trip_mv, **{name: 1})
        pattern = block.patterns[name]
        decided = block.run(len(pattern), max_step=DELAY_STEP)
        expected = [int(value > 0) for value in pattern]
        if decided != expected:
            raise SystemExit(f"decisions {decided} at {overdrive:g} mV overdrive, {expected} expected")
        time, clock, out = block.vector("time"), block.vector("clk"), block.vector("out")
        edges = []
        for cycle in range(1, len(pattern)):
            after = (FIRST_EDGE_NS + cycle * PERIOD_NS - PERIOD_NS / 4) * 1e-9
            direction = "rise" if expected[cycle] else "fall"
            edges.append(measure.clock_to_output(time, clock, out, block.vdd, after, direction) * 1e9)
        delays.append(max(edges))
    block.quiet()
    return delays


def noise_mv(folder):
    """The noise testbench's estimate, from its own deck at this corner."""
    deck = NOISE_DECK.read_text().replace("$ROOT", str(ROOT))
    title, body = deck.split("\n", 1)
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    path = folder / "model_noise.sp"
    path.write_text(f"{title}\n.include {environment('HEADER')}\n.include {environment('NETLIST')}\n{body}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "model_noise.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^vn_mv\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise SystemExit(f"the noise deck gave no vn_mv (exit {result.returncode}), see {path.with_suffix('.log')}")
    return float(found[0])


# MACRO

def macro_trips(macro, parameters, hold):
    """Trip points of the macro at all 16 codes after `hold` cycles at the ramp's foot, each ramp centred
    on the model's prediction, so that both holds see the same levels."""
    macro.set(vcm=SEARCH_VCM, thr=0, cal=0)
    trips = []
    for code in range(16):
        macro.set(code=code)
        trips.append(macro.settled_trip_mv(model.trip_law_mv(parameters, code), strict=False, hold=hold))
    return trips


def largest_difference(first, second):
    return max(abs(one - other) for one, other in zip(first, second))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # LATCH BLOCK: TRIM LAW AND DELAY
    delay_patterns = {f"overdrive{index}": [overdrive * (-1) ** (cycle + 1) for cycle in range(DELAY_CYCLES)]
                      for index, overdrive in enumerate(OVERDRIVES_MV)}
    block = LatchBlock(patterns={**settled_ramp(RUNNING_HOLD), **delay_patterns}, save=("out", "clk"))
    fitted = block_trips(block)
    for code, trip in zip(FIT_CODES, fitted):
        report(f"block_trip_code{code:02d}_mv", trip)
    vos, slope, width = model.fit_trim_law(FIT_CODES, fitted)
    law = model.Parameters(vos_mv=vos, slope_mv=slope, width_units=width)

    block.set(code=DELAY_CODE)
    delays = block_delays(block, block.settled_trip_mv(model.trip_law_mv(law, DELAY_CODE), strict=False,
                                                       hold=RUNNING_HOLD))
    block.close()
    for overdrive, delay in zip(OVERDRIVES_MV, delays):
        report(f"block_tcq_{overdrive:g}mv_ns", delay)
    tcq_1mv, tau = model.fit_delay_law(OVERDRIVES_MV, delays)

    parameters = dataclasses.replace(law, tcq_1mv_ns=tcq_1mv, tau_ns=tau, noise_mv=noise_mv(folder))
    for name, value in dataclasses.asdict(parameters).items():
        report(name, value, 6)

    # MACRO AND MODEL
    # The model runs with the parameters above, which the model record and the datasheet carry.
    macro = Macro(patterns={**settled_ramp(), **settled_ramp(RUNNING_HOLD)})
    settled = macro_trips(macro, parameters, SETTLED_WARMUP)
    running = macro_trips(macro, parameters, RUNNING_HOLD)
    predicted = model.model_trips_mv(parameters, folder)
    for code, (trip, held, modelled) in enumerate(zip(settled, running, predicted)):
        report(f"trip_code{code:02d}_mv", trip)
        report(f"running_trip_code{code:02d}_mv", held)
        report(f"model_trip_code{code:02d}_mv", modelled)
    report("trip_error_mv", largest_difference(settled, predicted))
    report("running_trip_error_mv", largest_difference(running, predicted))
    report("hold_shift_mv", largest_difference(running, settled))

    # THE SEARCH ON BOTH
    on_macro = trim.search(Tester(macro))
    with model.ModelTester(parameters, folder) as tester:
        on_model = trim.search(tester)
    report("search_code", on_macro.code)
    report("model_search_code", on_model.code)
    report("search_code_difference", abs(on_macro.code - on_model.code))

    # RECORD
    # The model's parameters and the runs behind them, for the trim-yield record and the datasheet's plots.
    record = {
        "corner": environment("CORNER"),
        "parameters": dataclasses.asdict(parameters),
        "block": {"codes": FIT_CODES, "trips_mv": fitted, "hold_cycles": RUNNING_HOLD,
                  "overdrives_mv": OVERDRIVES_MV, "tcq_ns": delays},
        "macro": {"trips_mv": running, "hold_cycles": RUNNING_HOLD, "settled_trips_mv": settled,
                  "settled_hold_cycles": SETTLED_WARMUP, "search": on_macro.steps, "code": on_macro.code},
        "model": {"trips_mv": predicted, "search": on_model.steps, "code": on_model.code},
    }
    (folder / "model_record.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
