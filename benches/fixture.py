import os
from pathlib import Path

import numpy as np

from pumice import measure
from pumice.spice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 4.0
FIRST_EDGE_NS = 2.0
EDGE_NS = 0.05
INPUT_CHANGE_NS = 1.5  # before each clock edge, in precharge
SAMPLE_NS = 0.1        # OUT is read this long before the next edge, as the capturing flop would
# Trip points and ramp decisions at 40 ps steps matched those at 10 ps at tt, ss_cold and ff_hot to the
# bisection's 0.16 mV, but for one end code at ff_hot (0.23 mV); see the design notes, "Time step".
MAX_STEP = "40p"
# ngspice stops now and then with "timestep too small" at a clock edge for one step size and not for
# another; that transient is run again at the finer step, which has not stopped in any run so far, and
# the bench says so.
FINE_STEP = "10p"
SEARCH_VCM = 1.15      # the production tester's common mode for the trim search

# A settled trip point is taken on a slow rising ramp after a warm-up, as the part runs with its clock
# on. At the end codes kickback holds TH_P and TH_N apart by several mV once it has built up over about
# five cycles, which a bisection in 2-cycle runs from the operating point never sees.
SETTLED = "settled"
SETTLED_WARMUP = 16
SETTLED_SPAN_MV = 3.0  # either side of the centre; a ramp that misses the trip point moves and runs again
SETTLED_STEP_MV = 0.5
SETTLED_ATTEMPTS = 6
FIRST_GUESS_LSB_MV = 5.0  # brackets the end codes; a bracket widens where the LSB is larger


# the deck's parameters and the DC sources that each one sets
DEFAULTS = {"vcm": 1.15, "sense": 0.0, "offset": 0.0, "code3": 0, "code2": 1, "code1": 1, "code0": 1,
            "cal": 0, "thr1": 0, "thr0": 0}
SOURCES = {"vcm": ("vsns_p", "vsns_n"), "sense": ("vsns_p", "vsns_n"), "offset": ("vsns_p", "vsns_n")}
SOURCES.update({pin: (f"v{pin}",) for pin in ("code3", "code2", "code1", "code0", "cal", "thr1", "thr0")})


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SystemExit(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


class Macro:
    """One ngspice session holding one mismatch draw of the macro.

    Each named pattern is a per-cycle differential input in mV, added to the DC input times its own
    scale (set with the pattern's name, 0 by default). Every setting is a parameter, so a run keeps
    its draw across alterparam and reset.
    """

    def __init__(self, patterns=None, save=("out",)):
        self.vdd = float(environment("VDD"))
        self.patterns = {name: values if isinstance(values, Corners) else list(values)
                         for name, values in (patterns or {}).items()}
        self.session = Session()
        self.session.load(self._deck(save))
        self.settings = dict(DEFAULTS, **{f"wave_{name}": 0.0 for name in self.patterns})
        self.reset_due = True

    def _deck(self, save):
        vdd = self.vdd
        lines = [
            "* pumice fixture",
            f".include {environment('HEADER')}",
            f".include {environment('NETLIST')}",
            f".include {ROOT / 'spice' / 'pumice.spice'}",
            ".param " + " ".join(f"{name}={value:g}" for name, value in DEFAULTS.items()),
            *(f".param wave_{name}=0" for name in self.patterns),

            # supplies and references
            # The bench's kit cells run from their own supply, so VDD carries the macro's current alone.
            "VDD vdd 0 {vdd}",
            "VDDX vddx 0 {vdd}",
            "VSS vss 0 0",
            "VREF vref 0 {vref}",
            "IBIAS vdd ibias {ibias}",

            # clock through a kit buffer
            f"VCLK clk_source 0 pulse(0 {vdd} {FIRST_EDGE_NS}n {EDGE_NS}n {EDGE_NS}n "
            f"{PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
            "XCLKBUF clk_source vss vss vddx vddx clk_buffered sky130_fd_sc_hd__clkbuf_4",
            "VCLK_PIN clk_buffered clk 0",

            # sense taps through 200 ohm, with the part's own offset in series
            "VSNS_P sense_p 0 {vcm + (sense + offset) * 0.5e-3}",
            "VSNS_N sense_n 0 {vcm - (sense + offset) * 0.5e-3}",
            "RSNS_P wave_p sns_p 200",
            "RSNS_N wave_n sns_n 200",
        ]
        # pattern sources in series, half of each on either tap
        chain_p, chain_n = "sense_p", "sense_n"
        for index, name in enumerate(self.patterns):
            next_p, next_n = f"pattern_p{index}", f"pattern_n{index}"
            lines += [f"VWAVE_{name.upper()}_P {next_p} {chain_p} pwl({self._pwl(name, 0.5)})",
                      f"VWAVE_{name.upper()}_N {chain_n} {next_n} pwl({self._pwl(name, 0.5)})"]
            chain_p, chain_n = next_p, next_n
        lines += [f"VWAVE_P wave_p {chain_p} 0", f"VWAVE_N {chain_n} wave_n 0"]
        lines += [
            # code pins
            *(f"V{pin} {pin.lower()} 0 {{{pin.lower()} * {vdd}}}"
              for pin in ("CODE3", "CODE2", "CODE1", "CODE0", "CAL", "THR1", "THR0")),

            *self._device_under_test(),

            # next stage
            "XFLOP clk out vss vss vddx vddx flop_q sky130_fd_sc_hd__dfxtp_1",
            "CLOAD out vss 10f",
            # KLU takes about a sixth off each transient step; the noise deck keeps Sparse, as KLU breaks .noise
            ".options klu",
            f".save {' '.join(node if '#' in node else f'v({node})' for node in save)}",
            ".end",
        ]
        return lines

    def _device_under_test(self):
        return ["XDUT vdd vss clk sns_p sns_n vref ibias thr1 thr0 code3 code2 code1 code0 cal out pumice"]

    def _pwl(self, name, share):
        pattern = self.patterns[name]
        if isinstance(pattern, Corners):
            return pattern.pwl(f"wave_{name}", share)
        points = ["0 0"]
        for cycle, value in enumerate(self.patterns[name]):
            start = FIRST_EDGE_NS + cycle * PERIOD_NS - INPUT_CHANGE_NS
            volts = f"{{wave_{name} * {share * value * 1e-3:.6g}}}"
            points.append(f"{start:.4f}n {volts}")
            points.append(f"{start + PERIOD_NS - EDGE_NS:.4f}n {volts}")
        return " ".join(points)

    def set(self, **settings):
        """vcm (V), sense and offset (mV), code, cal (bool), thr (0 to 3), and a scale for each pattern."""
        changes = {}
        for name, value in settings.items():
            if name == "code":
                changes.update(zip(("code3", "code2", "code1", "code0"), code_bits(value)))
            elif name == "thr":
                if not 0 <= value <= 3:
                    raise ValueError(f"threshold code {value} is outside 0 to 3")
                changes.update(thr1=value >> 1, thr0=value & 1)
            elif name == "cal":
                changes["cal"] = int(bool(value))
            elif name in ("vcm", "sense", "offset"):
                changes[name] = float(value)
            elif name in self.patterns:
                changes[f"wave_{name}"] = float(value)
            else:
                raise ValueError(f"unknown setting {name}")
        sources = set()
        for name, value in changes.items():
            if self.settings[name] == value:
                continue
            # The parameter keeps the deck right for the next reset, and a DC source is also altered in
            # place, because a reset costs about ten times the operating point. A pattern's scale sits
            # inside its PWL and needs the reset.
            self.session.command(f"alterparam {name} = {value:.9g}")
            self.settings[name] = value
            if name.startswith("wave_"):
                self.reset_due = True
            else:
                sources.update(SOURCES[name])
        for source in sorted(sources):
            self.session.command(f"alter {source} dc = {self._source_volts(source):.12g}")

    def _source_volts(self, source):
        settings = self.settings
        if source in ("vsns_p", "vsns_n"):
            sign = 1 if source == "vsns_p" else -1
            return settings["vcm"] + sign * (settings["sense"] + settings["offset"]) * 0.5e-3
        return settings[source[1:]] * self.vdd

    def run(self, cycles, max_step=MAX_STEP):
        """Transient of `cycles` clock periods; returns one decision per cycle."""
        stop = FIRST_EDGE_NS + cycles * PERIOD_NS
        try:
            if self.reset_due:
                self.session.command("reset")
                self.reset_due = False
            self.session.run(f"tran {max_step} {stop}n")
        except SimulationError as problem:
            if "timestep too small" not in str(problem).lower() or max_step == FINE_STEP:
                raise
            print(f"# timestep too small at {max_step} steps, this transient run again at {FINE_STEP}", flush=True)
            self.session.run(f"tran {FINE_STEP} {stop}n")
        time = self.session.vector("time")
        out = self.session.vector("out")
        instants = [(FIRST_EDGE_NS + (cycle + 1) * PERIOD_NS - SAMPLE_NS) * 1e-9 for cycle in range(cycles)]
        return measure.decisions(time, out, instants, self.vdd)

    def vector(self, name):
        return self.session.vector(name)

    def close(self):
        self.session.close()

    def quiet(self):
        """Every pattern off."""
        self.set(**{name: 0 for name in self.patterns})

    def above(self, sense_mv):
        """Decision of the second of two cycles at a DC input, as a trip-point bisection step."""
        self.quiet()
        self.set(sense=sense_mv)
        return self.run(2)[-1] == 1

    def settled_trip_mv(self, guess_mv, strict=True, hold=SETTLED_WARMUP):
        """Trip point on the settled ramp about guess_mv after `hold` cycles of warm-up; the Macro must hold
        settled_ramp(hold).

        A ramp that never crosses the trip point is moved by its span and run again. Where OUT toggles
        along the ramp, a strict trip point fails; otherwise the ramp is moved until it holds the whole
        toggling stretch, and the level that best splits its decisions is taken.
        """
        name = ramp_name(hold)
        if name not in self.patterns:
            raise ValueError(f"this Macro holds no settled ramp after {hold} cycles: pass settled_ramp({hold})")
        pattern = self.patterns[name]
        centre_mv = guess_mv
        for _ in range(SETTLED_ATTEMPTS):
            self.quiet()
            self.set(sense=centre_mv, **{name: 1})
            decided = self.run(len(pattern))[hold:]
            levels = [centre_mv + value for value in pattern[hold:]]
            if all(decided):
                centre_mv -= 2 * SETTLED_SPAN_MV
            elif not any(decided):
                centre_mv += 2 * SETTLED_SPAN_MV
            elif strict:
                self.quiet()
                return measure.ramp_trip(levels, decided)
            elif decided[0]:
                centre_mv -= SETTLED_SPAN_MV
            elif not decided[-1]:
                centre_mv += SETTLED_SPAN_MV
            else:
                self.quiet()
                trip = measure.step_trip(levels, decided)
                if sum(1 for first, second in zip(decided, decided[1:]) if first != second) > 1:
                    print(f"# OUT toggled along the ramp ({''.join(map(str, decided))}), "
                          f"best split at {trip:.3f} mV", flush=True)
                return trip
        raise measure.MeasureError(
            f"no trip point on the ramp after {SETTLED_ATTEMPTS} runs, last centred at {centre_mv:g} mV")

    def trip_mv(self, guess_mv, half_width_mv, steps=6, widen=2):
        return measure.bracket_trip(self.above, guess_mv, half_width_mv, steps, widen)

    def end_trips_mv(self):
        """Trip points at codes 0 and 15, with the code left at 15."""
        trips = []
        for code, sign in ((0, -1), (15, 1)):
            self.set(code=code)
            trips.append(self.trip_mv(sign * 7.5 * FIRST_GUESS_LSB_MV, 1.5 * FIRST_GUESS_LSB_MV, widen=6))
        return trips


class LatchBlock(Macro):
    """The latch block testbench: pumice_latch with the blocks that feed and load it in the macro.

    Its threshold inputs come from the string at THR 0, because the settled end-code trip points
    depend on the kickback that the string's gates and decaps filter. The top level's estimated wire
    loads are left out. The settings and decisions are those of the Macro.
    """

    def _device_under_test(self):
        return [
            "XCLKDRV vdd vss clk cki pumice_clkdrv",
            "XLADDER vdd vss vref thr1 thr0 th_p th_n pumice_ladder",
            "XLATCH vdd vss cki sns_p sns_n th_p th_n code3 code2 code1 code0 cal ibias lat_p lat_n pumice_latch",
            "XSRLATCH vdd vss lat_p lat_n q qb pumice_srlatch",
            "XINV q vss vss vdd vdd out sky130_fd_sc_hd__inv_2",
        ]


class RunningMacro(Macro):
    """The Macro with its code and CAL pins driven by kit buffers, as a tester's register drives them, so
    that a code changed while the clock runs reaches the pins with real edges."""

    def _device_under_test(self):
        buffers = [f"XBUF_{pin} {pin} vss vss vddx vddx {pin}_pin sky130_fd_sc_hd__buf_2"
                   for pin in ("code3", "code2", "code1", "code0", "cal")]
        # the buffers follow the macro so that its devices take the same mismatch draws as in the Macro
        return ["XDUT vdd vss clk sns_p sns_n vref ibias thr1 thr0 code3_pin code2_pin code1_pin code0_pin "
                "cal_pin out pumice", *buffers]


class RunningTester:
    """The production tester on a running part: one transient from the operating point at code 0 with
    CAL set, and every later code and CAL setting made while the clock runs.

    A setting takes effect INPUT_CHANGE_NS before the clock edge of its step's first cycle, so that
    step's first decisions are taken while the code still settles. The tester reads the last decision
    of a step at the next edge, so the next step starts one cycle later.
    """

    def __init__(self, macro, vcm=SEARCH_VCM, warmup=SETTLED_WARMUP, max_step=MAX_STEP):
        self.macro = macro
        self.vcm = vcm
        self.warmup = warmup
        self.max_step = max_step
        self.cycle = None  # the next step's first cycle

    def start(self, cycles):
        """Operating point and warm-up; `cycles` bounds the whole transient."""
        macro = self.macro
        macro.quiet()
        macro.set(vcm=self.vcm, sense=0, thr=0, code=0, cal=1)
        if macro.reset_due:
            macro.session.command("reset")
            macro.reset_due = False
        self.limit = self.warmup + cycles
        self.cycle = self.warmup
        self._stop_at(self._change_ns(self.cycle))
        macro.session.run(f"tran {self.max_step} {FIRST_EDGE_NS + (self.limit + 1) * PERIOD_NS}n")
        self._check_reached(self._change_ns(self.cycle))

    def _change_ns(self, cycle):
        return FIRST_EDGE_NS + cycle * PERIOD_NS - INPUT_CHANGE_NS

    def _sample_ns(self, cycle):
        return FIRST_EDGE_NS + (cycle + 1) * PERIOD_NS - SAMPLE_NS

    def _stop_at(self, time_ns):
        self.macro.session.command("delete all")
        self.macro.session.command(f"stop when time > {time_ns:.4f}n")

    def _check_reached(self, time_ns):
        reached = self.macro.session.vector("time")[-1]
        if reached < time_ns * 1e-9:
            raise SimulationError(f"the transient stopped at {reached:g} s, before {time_ns:g} ns")

    def _resume_to(self, time_ns):
        self._stop_at(time_ns)
        self.macro.session.command("resume")
        self._check_reached(time_ns)

    def decisions(self, code, cal, settle, count):
        if self.cycle is None:
            raise RuntimeError("the running tester has not been started")
        first = self.cycle
        last = first + settle + count - 1
        if last + 1 > self.limit:
            raise RuntimeError(f"the search ran past the {self.limit} cycles of its transient")
        macro = self.macro
        if macro.session.vector("time")[-1] < self._change_ns(first) * 1e-9:
            self._resume_to(self._change_ns(first))
        macro.set(code=code, cal=cal)
        self._resume_to(self._sample_ns(last))
        self.cycle = last + 2
        time = macro.session.vector("time")
        out = macro.session.vector("out")
        instants = [self._sample_ns(cycle) * 1e-9 for cycle in range(first + settle, last + 1)]
        return measure.decisions(time, out, instants, macro.vdd)

    def finish(self):
        self.macro.session.command("delete all")
        self.cycle = None


def running_search(macro, search, cycles, vcm=SEARCH_VCM):
    """search(tester) on the running part; a transient that stops on a too small timestep is run again
    from its start at the finer step."""
    for max_step in (MAX_STEP, FINE_STEP):
        tester = RunningTester(macro, vcm=vcm, max_step=max_step)
        try:
            tester.start(cycles)
            return search(tester)
        except SimulationError as problem:
            if "timestep too small" not in str(problem).lower() or max_step == FINE_STEP:
                raise
            print(f"# timestep too small at {max_step} steps, the running search run again at {FINE_STEP}",
                  flush=True)
        finally:
            tester.finish()


class Corners:
    """A continuous input through its corner points (cycle, mV), straight between them.

    Cycle c is the clock edge of decision c, so the input keeps moving while the latch decides.
    """

    def __init__(self, points):
        cycles, values = zip(*points)
        if cycles[0] != 0 or any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
            raise ValueError(f"corner cycles {cycles} must start at 0 and rise")
        self.cycles = np.array(cycles, dtype=float)
        self.values = np.array(values, dtype=float)

    def __len__(self):
        return int(self.cycles[-1]) + 1

    def __iter__(self):
        return iter(float(value) for value in np.interp(np.arange(len(self)), self.cycles, self.values))

    def pwl(self, scale, share):
        points = [f"0 {{{scale} * {share * self.values[0] * 1e-3:.6g}}}"]
        for cycle, value in zip(self.cycles, self.values):
            points.append(f"{FIRST_EDGE_NS + cycle * PERIOD_NS:.4f}n {{{scale} * {share * value * 1e-3:.6g}}}")
        return " ".join(points)


def triangle(span_mv, rate_mv, settle):
    """Settle cycles at -span_mv, then up to +span_mv and back at rate_mv a cycle."""
    half = round(2 * span_mv / rate_mv)
    return Corners([(0, -span_mv), (settle, -span_mv), (settle + half, span_mv), (settle + 2 * half, -span_mv)])


def settled_ramp(hold=SETTLED_WARMUP):
    return {ramp_name(hold): rising_ramp(SETTLED_SPAN_MV, SETTLED_STEP_MV, hold)}


def ramp_name(hold):
    return SETTLED if hold == SETTLED_WARMUP else f"{SETTLED}{hold}"


def rising_ramp(span_mv, step_mv, warmup):
    """Warm-up cycles at -span_mv, then a rising staircase to +span_mv."""
    steps = round(2 * span_mv / step_mv)
    return [-span_mv] * warmup + [-span_mv + index * step_mv for index in range(steps + 1)]


class Tester:
    """The production tester of the trim search: shorted taps at the search common mode, THR = 0."""

    def __init__(self, macro, vcm=SEARCH_VCM):
        self.macro = macro
        self.vcm = vcm

    def decisions(self, code, cal, settle, count):
        self.macro.quiet()
        self.macro.set(vcm=self.vcm, sense=0, thr=0, code=code, cal=cal)
        return self.macro.run(settle + count)[settle:]


def common_mode():
    """The row's sense common mode, 1.15 V where the row names none."""
    return float(os.environ.get("SIGNOFF_VCM", "1.15"))


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)
