import math
import re
import shutil
import subprocess
import tempfile
from collections.abc import Sequence
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parent.parent / "model"
MODEL = MODEL_DIR / "pumice.sv"
TRIP_BENCH = MODEL_DIR / "pumice_trip_tb.sv"
TESTER = MODEL_DIR / "pumice_tester.sv"

UNITS = 15
CODES = 16
SEARCH_VCM = 1.15  # the production tester's common mode, as in benches/fixture.py
TRIP_LINE = re.compile(r"trip_code(\d+)_mv\s*=\s*(\S+)")


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    vos_mv: float = 0.0
    slope_mv: float = 22.0
    width_units: float = 12.0
    thr_step_mv: float = 20.0
    vref_nominal_v: float = 1.2
    tcq_1mv_ns: float = 1.6
    tau_ns: float = 0.12
    tcq_min_ns: float = 0.5
    tcq_max_ns: float = 3.9
    noise_mv: float = 0.8
    seed: int = 1

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "seed":
                if isinstance(value, bool) or not isinstance(value, int):
                    raise ValueError(f"seed {value!r} is not an integer")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} {value!r} is not a finite number")

    def overrides(self, top: str) -> list[str]:
        """The iverilog arguments that pass every parameter to the top module `top`."""
        arguments = []
        for field in fields(self):
            value = getattr(self, field.name)
            text = str(value) if field.name == "seed" else repr(float(value))
            arguments += ["-P", f"{top}.{field.name.upper()}={text}"]
        return arguments


@dataclass(frozen=True)
class Units:
    """Widths of one part's trim units, in units, indexed as in the model (bit b owns 2^b - 1 to 2^(b+1) - 2)."""

    a: tuple[float, ...] = (1.0,) * UNITS
    b: tuple[float, ...] = (1.0,) * UNITS
    cal: float = 1.0

    def __post_init__(self):
        for side in (self.a, self.b):
            if len(side) != UNITS:
                raise ValueError(f"{len(side)} unit widths given, {UNITS} expected")


def _bit_units(bit: int) -> range:
    return range((1 << bit) - 1, (1 << (bit + 1)) - 1)


def trip_law_mv(parameters: Parameters, code: int, cal: int = 0, units: Units | None = None) -> float:
    """Trip point of the width-ratio law at THR 0, in mV."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    units = units or Units()
    side_a = 0.0
    side_b = units.cal if cal else 0.0
    for bit in range(4):
        for index in _bit_units(bit):
            if (code >> bit) & 1:
                side_a += units.a[index]
            else:
                side_b += units.b[index]
    ratio = (parameters.width_units + side_a) / (parameters.width_units + side_b)
    return parameters.vos_mv + parameters.slope_mv * math.log(ratio)


# FITS
# Where the law becomes linear the width runs away, so the scan stops at WIDTH_LIMIT units.
WIDTH_LIMIT = 1e4


def fit_trim_law(codes, trips_mv):
    """VOS, SLOPE and WIDTH of T(k) = VOS + SLOPE ln((W + k) / (W + 15 - k)), least squares."""
    codes = np.asarray(codes, dtype=float)
    trips = np.asarray(trips_mv, dtype=float)

    def solve(width):
        ratio = np.log((width + codes) / (width + 15 - codes))
        matrix = np.column_stack([np.ones_like(ratio), ratio])
        (vos, slope), *_ = np.linalg.lstsq(matrix, trips, rcond=None)
        residual = trips - matrix @ (vos, slope)
        return float(np.sum(residual ** 2)), float(vos), float(slope)

    widths = np.geomspace(0.5, WIDTH_LIMIT, 400)
    best = min(widths, key=lambda width: solve(width)[0])
    for step in np.geomspace(0.02, 1e-5, 60):
        neighbours = np.clip(best * np.array([1 - step, 1.0, 1 + step]), widths[0], WIDTH_LIMIT)
        best = float(min(neighbours, key=lambda width: solve(width)[0]))
    _, vos, slope = solve(best)
    return vos, slope, best


def fit_delay_law(overdrives_mv, delays_ns):
    """TCQ at 1 mV and TAU of tcq = TCQ_1MV - TAU ln(overdrive / 1 mV), least squares."""
    logs = np.log(np.asarray(overdrives_mv, dtype=float))
    slope, intercept = np.polyfit(logs, np.asarray(delays_ns, dtype=float), 1)
    return float(intercept), float(-slope)


# ICARUS

def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH; the pumice model needs Icarus Verilog (iverilog and vvp)")
    return path


def _compile(parameters: Parameters, bench: Path, workdir: Path) -> Path:
    iverilog = _tool("iverilog")
    _tool("vvp")
    top = bench.stem
    image = workdir / f"{top}.vvp"
    command = [iverilog, "-g2012", "-I", str(MODEL_DIR), "-o", str(image), "-s", top, *parameters.overrides(top),
               str(MODEL), str(bench)]
    completed = subprocess.run(command, capture_output=True, text=True)
    if completed.returncode != 0:
        raise ModelError(f"iverilog failed on {bench.name} (status {completed.returncode}):\n"
                         f"{completed.stdout}{completed.stderr}")
    return image


def read_trip_lines(text: str, source) -> list[float]:
    """The trip points of codes 0 to 15 from the `trip_codeNN_mv = value` lines of a bench's output."""
    trips: dict[int, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("trip_code"):
            continue
        match = TRIP_LINE.fullmatch(line.strip())
        try:
            code, value = int(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise ModelError(f"{source}, line {number}: cannot read {line!r}") from None
        if not math.isfinite(value) or not 0 <= code < CODES or code in trips:
            raise ModelError(f"{source}, line {number}: unexpected {line!r}")
        trips[code] = value
    missing = [code for code in range(CODES) if code not in trips]
    if missing:
        raise ModelError(f"{source} has no trip point for codes {missing}")
    return [trips[code] for code in range(CODES)]


def model_trips_mv(parameters: Parameters, workdir) -> list[float]:
    """Trip points of the model at codes 0 to 15, CAL clear, THR 0, without noise, in mV."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = _compile(parameters, TRIP_BENCH, workdir)
    completed = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    if completed.returncode != 0:
        raise ModelError(f"the trip bench failed (status {completed.returncode}):\n"
                         f"{completed.stdout[-2000:]}{completed.stderr[-2000:]}")

    return read_trip_lines(completed.stdout, "the trip bench's output")


# TESTER

class ModelTester:
    """The production tester of the trim search on the model: shorted taps at 1.15 V, THR 0.

    One vvp process holds one compiled model and answers a line at a time. The default part has no
    offset and nominal units.
    """

    def __init__(self, parameters: Parameters = Parameters(), workdir=None, vcm: float = SEARCH_VCM):
        self.parameters = parameters
        self.vcm = vcm
        self._temporary = None
        if workdir is None:
            self._temporary = tempfile.TemporaryDirectory(prefix="pumice_model_")
            workdir = self._temporary.name
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.process = None
        self._log = None
        try:
            image = _compile(parameters, TESTER, self.workdir)
            self._log = open(self.workdir / "pumice_tester.log", "w")
            self.process = subprocess.Popen(
                [_tool("vvp"), "-n", str(image)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=self._log, text=True, bufsize=1)
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def _ask(self, line: str) -> str:
        if self.process is None:
            raise ModelError("the model tester is closed")
        try:
            self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
            answer = self.process.stdout.readline()
        except (BrokenPipeError, OSError, ValueError):
            answer = ""
        if not answer:
            status = self.process.poll()
            raise ModelError(f"the model tester stopped (status {status}) before answering {line.split()[0]!r}")
        answer = answer.rstrip("\n")
        if answer.startswith("error"):
            self.close()
            raise ModelError(f"the model tester refused {line!r} and stopped: {answer}")
        return answer

    def set_part(self, offset_mv: float = 0.0, unit_a: Sequence[float] | None = None,
                 unit_b: Sequence[float] | None = None, unit_cal: float = 1.0):
        """A part of the given offset (added to VOS_MV) and trim unit widths."""
        nominal = (1.0,) * UNITS
        units = Units(tuple(nominal if unit_a is None else unit_a), tuple(nominal if unit_b is None else unit_b),
                      unit_cal)
        values = [offset_mv, *units.a, *units.b, units.cal]
        if not all(math.isfinite(value) for value in values):
            raise ValueError("a part's offset and unit widths must be finite")
        answer = self._ask("part " + " ".join(repr(float(value)) for value in values))
        if answer != "ok":
            raise ModelError(f"the model tester answered {answer!r} to a part")

    def decisions(self, code: int, cal: bool, settle: int, count: int) -> list[int]:
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code} is outside 0 to 15")
        if settle < 0 or count < 0:
            raise ValueError(f"settle {settle} and count {count} must not be negative")
        answer = self._ask(f"decide 0 {self.vcm!r} 0 {int(code)} {int(bool(cal))} {int(settle)} {int(count)}")
        word, _, decided = answer.partition(" ")
        if word != "decisions":
            raise ModelError(f"the model tester answered {answer!r} to a decide")
        if len(decided) != count:
            raise ModelError(f"{len(decided)} decisions returned, {count} asked for")
        if set(decided) - {"0", "1"}:
            raise ModelError(f"the model tester returned unknown decisions: {decided}")
        return [int(character) for character in decided]

    def close(self):
        process, self.process = self.process, None
        if process is not None:
            if process.poll() is None:
                try:
                    process.stdin.write("quit\n")
                    process.stdin.flush()
                except (BrokenPipeError, OSError, ValueError):
                    pass
            process.communicate()
        if self._log is not None:
            self._log.close()
            self._log = None
        if self._temporary is not None:
            self._temporary.cleanup()
            self._temporary = None
