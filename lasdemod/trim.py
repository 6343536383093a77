"""Slicer offset trim"""

import argparse
import os
import pathlib
import queue
import subprocess
import sys
import threading
import time as clock
from dataclasses import dataclass

import numpy as np

from lasdemod import raw

STEP = 0.5e-3
COARSE_STEP = 4e-3
BITS = 4
NO_CORRECTION = 0b1000
# direction of the trim, four codes either side of no correction
POLARITY_CODES = (0b0100, 0b1100)
# Offset change per code at typical (a higher code lowers the offset). It only places the first
# windows of the polarity codes, and a window that misses falls back to a wide search.
NOMINAL_SLOPE = -2.1e-3
WIDE = 32e-3
# decision lags near its threshold, so a trip approached over fewer fine steps comes out a step
# late. Every trip must follow at least this much of 0.5 mV steps that did not flip it.
APPROACH = 2e-3
# Before each search ref is held this far beyond the other trip, so decision starts fully switched.
OVERDRIVE = 4e-3
# Gear at the reltol of the configurations. Trapezoidal integration moved one trip by 1.5 mV
# against Gear at 1e-4, while Gear at 1e-3 gave the same trips.
SOLVER = "reltol=1e-3 method=gear"
RAMP = 1e-6
SETTLE = 2e-6
HOLD = 10
SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
BUFFER = SPICE / "lasdemod_buf.spice"
BIAS = SPICE / "lasdemod_bias.spice"
# cells around the slicer, taken from spice/ where the netlist has none
FIXTURES = {"lasdemod_bias": BIAS, "lasdemod_buf": BUFFER}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FATAL = ("error", "timestep too small", "aborted", "singular matrix", "no convergence",
         "too many args")

# env at a high and a low chip in the fast-range chain, V, from the shifter block bench
# (python3 -m lasdemod.blocks shifter --corner CORNER, schematic). The slicer is tested at their mean.
ENV_CHIPS = {
    "typical": (0.155, 0.243),
    "slow": (0.240, 0.322),
    "fast": (0.099, 0.175),
}


@dataclass(frozen=True)
class Condition:
    name: str
    temp: float
    vdd: float
    chain: str

    @property
    def env(self):
        high, low = ENV_CHIPS[self.chain]
        return (high + low) / 2


# The code is chosen at the first condition and then held at the others.
CONDITIONS = (
    Condition("27 C, 1.2 V", 27, 1.2, "typical"),
    Condition("0 C, 1.1 V", 0, 1.1, "slow"),
    Condition("70 C, 1.3 V", 70, 1.3, "fast"),
)
ENV = CONDITIONS[0].env


class TrimError(Exception):
    pass


class Miss(TrimError):
    """A trip outside its window, which a wider search can still find."""


@dataclass
class Threshold:
    up: float
    down: float
    env: float = ENV
    delay: float = 0.0

    @property
    def offset(self):
        return (self.up + self.down) / 2 - self.env

    @property
    def hysteresis(self):
        return self.up - self.down

    def moved(self, env):
        """The same trips relative to another env level."""
        return Threshold(self.up - self.env + env, self.down - self.env + env, env)


def ladder(start, stop, step):
    count = int(round(abs(stop - start) / step))
    sign = 1 if stop >= start else -1
    return tuple(start + sign * index * step for index in range(count + 1))


@dataclass(frozen=True)
class Staircase:
    """ref for one code: held at reset, stepped up through rise, held at top, stepped down through fall.

    The first lead levels of rise and of fall must leave decision as it was.
    """

    reset: float
    rise: tuple
    top: float
    fall: tuple
    lead: int = 0
    step: float = STEP
    dwells: int = 1

    @property
    def levels(self):
        return (self.reset, *self.rise, self.top, *self.fall)


def wide(center, window=WIDE, step=COARSE_STEP):
    """Coarse steps from center - window to center + window and back.

    Each coarse step lasts two dwells. In one dwell the output lagged the ramp by up to one and a half
    coarse steps, which a fine window of one coarse step did not cover.
    """
    up = ladder(center - window, center + window, step)
    return Staircase(up[0], up[1:], up[-1], up[-2::-1], 0, step, 2)


def on_grid(level, env, step=STEP):
    """The nearest level a whole number of steps from env."""
    return env + round((level - env) / step) * step


def around(up, down, margin, step=STEP):
    """Fine steps through up +- margin and down +- margin, each after an approach of APPROACH."""
    if up < down:
        raise TrimError(f"a rising trip at {up * 1e3:.1f} mV below the falling trip at "
                        f"{down * 1e3:.1f} mV")
    lead = int(round(APPROACH / step))
    rise = ladder(up - margin - APPROACH, up + margin, step)
    fall = ladder(down + margin + APPROACH, down - margin, step)
    return Staircase(fall[-1] - OVERDRIVE, rise, rise[-1] + OVERDRIVE, fall, lead, step)


def refine(coarse, margin=2.5e-3, step=COARSE_STEP):
    """Fine windows from the levels at which decision flipped on a coarse staircase.

    The rising trip lies within one coarse step below coarse.up, the falling one within one above
    coarse.down.
    """
    return around(coarse.up - step / 2, coarse.down + step / 2, margin)


@dataclass
class Run:
    """One transient: a supply ramp, then a staircase for each code in turn."""

    codes: tuple
    staircases: tuple
    dwell: float = 200e-9
    settle: float = SETTLE
    hold: int = HOLD
    edge: float = 1e-9

    def __post_init__(self):
        # start time and level of every step, by code
        self.starts = []
        self.levels = []
        moment = 0.0
        for index, staircase in enumerate(self.staircases):
            # The first reset spans the supply ramp. Later ones hold 2 us after a code change, because
            # a change of the upper bits moved the next trips by up to 1.5 mV after 0.6 us.
            length = [self.settle if index == 0 else self.hold * self.dwell]
            length += [staircase.dwells * self.dwell] * len(staircase.rise) + [2 * self.dwell]
            length += [staircase.dwells * self.dwell] * len(staircase.fall)
            starts = moment + np.concatenate(([0.0], np.cumsum(length[:-1])))
            self.starts.append(starts)
            self.levels.append(np.array(staircase.levels))
            moment = starts[-1] + length[-1]
        self.stop = moment

    def points(self):
        """PWL points of ref, each step with an edge of its own."""
        times = [0.0]
        values = [self.levels[0][0]]
        for starts, levels in zip(self.starts, self.levels):
            for start, level in zip(starts, levels):
                if start > 0:
                    times += [start, start + self.edge]
                    values += [values[-1], level]
        times.append(self.stop)
        values.append(values[-1])
        return np.array(times), np.array(values)

    def pins(self, bit, vdd):
        """PWL points of one trim pin, which follows the supply ramp and then each code."""
        times = [0.0, RAMP]
        values = [0.0, vdd if self.codes[0] >> bit & 1 else 0.0]
        for starts, code in zip(self.starts[1:], self.codes[1:]):
            times += [starts[0], starts[0] + self.edge]
            values += [values[-1], vdd if code >> bit & 1 else 0.0]
        return np.array(times), np.array(values)


def logic_levels(values, threshold, band):
    """The pin as a logic input reads it: high above threshold + band, low below threshold - band,
    and unchanged between them."""
    high = np.empty(len(values), dtype=bool)
    state = values[0] > threshold
    for index, value in enumerate(values):
        if value > threshold + band:
            state = True
        elif value < threshold - band:
            state = False
        high[index] = state
    return high


def trip_points(time, decision, run, threshold, env=ENV):
    """Trips of each code of a run: a Threshold, or a Miss where a trip left its window.

    A flip counts once decision passes a third of the way from mid-supply to a rail. Near a trip
    decision can dwell at mid-supply for tens of nanoseconds, where a single threshold read one
    slow flip as several.
    """
    time = np.asarray(time, dtype=float)
    high = logic_levels(np.asarray(decision, dtype=float), threshold, threshold / 3)
    if time[-1] < run.stop - run.dwell:
        raise TrimError(f"the run ends at {time[-1] * 1e6:.2f} us, before the staircase does")
    return [segment_trips(time, high, run, index, env) for index in range(len(run.codes))]


def segment_trips(time, high, run, index, env):
    staircase = run.staircases[index]
    starts = run.starts[index]
    end = run.starts[index + 1][0] if index + 1 < len(run.codes) else run.stop
    first_rise, top = 1, 1 + len(staircase.rise)
    first_fall = top + 1
    begin = np.searchsorted(time, starts[first_rise], side="right")
    finish = np.searchsorted(time, end, side="right")
    initial = high[begin - 1]

    # step in force at each sample; a sample on an edge's start still sees the old level
    def step_at(moment):
        return int(np.searchsorted(starts, moment, side="left")) - 1

    flips = begin + np.flatnonzero(high[begin:finish] != initial)
    if not len(flips):
        return Miss(f"decision never flips between {staircase.levels[1] * 1e3:.1f} and "
                    f"{staircase.top * 1e3:.1f} mV")
    up = time[flips[0]]
    rising = step_at(up)
    if rising >= top:
        return Miss(f"decision flips only after ref stops rising at {staircase.top * 1e3:.1f} mV")
    if rising - first_rise < staircase.lead:
        return Miss(f"decision flips at {staircase.levels[rising] * 1e3:.1f} mV, within the approach")

    back = flips[0] + np.flatnonzero(high[flips[0]:finish] == initial)
    if not len(back):
        return Miss(f"decision never flips back while ref falls to {staircase.fall[-1] * 1e3:.1f} mV")
    down = time[back[0]]
    falling = step_at(down)
    if falling < first_fall:
        raise TrimError(f"decision flips back at {down * 1e6:.3f} us while ref still rises "
                        "(oscillation or a glitch)")
    if falling - first_fall < staircase.lead:
        return Miss(f"decision flips back at {staircase.levels[falling] * 1e3:.1f} mV, within the approach")

    # time from each step's edge to its flip, which must stay inside a dwell
    delay = max(up - starts[rising], down - starts[falling])
    return Threshold(staircase.levels[rising], staircase.levels[falling], env, delay)


def polarity(low, high):
    """+1 if the offset rises from the lower polarity code to the upper one, -1 if it falls."""
    if high == low:
        raise TrimError(f"the offset is {low * 1e3:.2f} mV at both code "
                        f"{POLARITY_CODES[0]:04b} and {POLARITY_CODES[1]:04b}, so the trim has no effect")
    return 1 if high > low else -1


def worst(offsets):
    """The offset of largest magnitude, with its sign."""
    if not offsets:
        raise TrimError("no trimmed offset was measured")
    return max(offsets, key=abs)


def predict(found, code):
    """Trips at code, linear between the measured codes and along the nearest pair beyond them."""
    codes = sorted(found)
    if len(codes) < 2:
        raise TrimError("two measured codes are needed to predict another")
    below = [known for known in codes if known <= code]
    left = min(max(len(below) - 1, 0), len(codes) - 2)
    low, high = found[codes[left]], found[codes[left + 1]]
    weight = (code - codes[left]) / (codes[left + 1] - codes[left])
    return (low.up + weight * (high.up - low.up), low.down + weight * (high.down - low.down))


def best_code(offsets, direction):
    """The better of the two codes around the zero of the offset, or None if one is not measured.

    offsets maps each measured code to its offset, and direction * offset rises with the code.
    """
    rising = {code: direction * offset for code, offset in offsets.items()}
    below = [code for code, value in rising.items() if value <= 0]
    above = [code for code, value in rising.items() if value > 0]
    last = max(below) if below else None
    if last is None:
        return 0 if 0 in rising else None
    if last == (1 << BITS) - 1:
        return last
    if last + 1 not in rising:
        return None
    # a tie goes to the code below the zero
    return min((last, last + 1), key=lambda code: (abs(offsets[code]), code != last))


def next_codes(offsets, direction):
    """Codes to measure next: the unmeasured neighbours of the zero, as far as the data show it."""
    rising = {code: direction * offset for code, offset in offsets.items()}
    below = [code for code, value in rising.items() if value <= 0]
    above = [code for code, value in rising.items() if value > 0]
    wanted = []
    if below and max(below) + 1 < 1 << BITS:
        wanted.append(max(below) + 1)
    if above and min(above) > 0:
        wanted.append(min(above) - 1)
    return sorted({code for code in wanted if code not in offsets})


def procedure(measure, report=print, conditions=CONDITIONS):
    """The whole trim, from measure(codes, staircases, condition), which gives a Threshold or a
    Miss for each code of one transient.

    The code is chosen at the first condition and kept at the others, as on a tested part.
    """
    first = conditions[0]
    found = {}
    source = {}

    def describe(condition, code, threshold):
        report(f"{condition.name}, code {code:04b}: offset {threshold.offset * 1e3:+.2f} mV, "
               f"hysteresis {threshold.hysteresis * 1e3:.2f} mV")

    def search(code, condition, center):
        """Wide coarse staircase, then fine windows around its trips."""
        # keep every code on one coarse grid, so equal trips read equal
        center = on_grid(center, condition.env, COARSE_STEP)
        coarse = measure((code,), (wide(center),), condition)[0]
        if isinstance(coarse, Miss):
            report(f"{condition.name}, code {code:04b}: {coarse}, so the window is doubled")
            coarse = measure((code,), (wide(center, 2 * WIDE),), condition)[0]
        if isinstance(coarse, Miss):
            raise TrimError(f"{condition.name}, code {code:04b}: {coarse}")
        report(f"{condition.name}, code {code:04b}: coarse trips at {coarse.up * 1e3:.1f} and "
               f"{coarse.down * 1e3:.1f} mV")
        staircases = (refine(coarse),)
        fine = measure((code,), staircases, condition)[0]
        if isinstance(fine, Miss):
            report(f"{condition.name}, code {code:04b}: {fine}, so the windows are widened")
            staircases = (refine(coarse, 2 * COARSE_STEP),)
            fine = measure((code,), staircases, condition)[0]
        if isinstance(fine, Miss):
            raise TrimError(f"{condition.name}, code {code:04b}: {fine}")
        return fine, ((code,), staircases, (fine,))

    def windows(expected, condition, margin):
        """Fine windows for several codes in one run; a code that misses is searched widely."""
        codes = tuple(expected)
        staircases = tuple(around(*(on_grid(level, condition.env) for level in expected[code]), margin)
                           for code in codes)
        results = measure(codes, staircases, condition)
        thresholds = {}
        for code, result in zip(codes, results):
            origin = (codes, staircases, results)
            if isinstance(result, Miss):
                report(f"{condition.name}, code {code:04b}: {result}, so the windows are widened")
                retry = (around(*(on_grid(level, condition.env) for level in expected[code]),
                                4e-3),)
                result = measure((code,), retry, condition)[0]
                origin = ((code,), retry, (result,))
            if isinstance(result, Miss):
                report(f"{condition.name}, code {code:04b}: {result}, so it is searched widely")
                up, down = expected[code]
                result, origin = search(code, condition, (up + down) / 2)
            describe(condition, code, result)
            thresholds[code] = result
            if condition == first:
                source[code] = origin
        return thresholds

    # raw offset
    raw_offset, origin = search(NO_CORRECTION, first, first.env)
    describe(first, NO_CORRECTION, raw_offset)
    found[NO_CORRECTION] = raw_offset
    source[NO_CORRECTION] = origin

    # direction and slope from the polarity codes
    expected = {code: (raw_offset.up + NOMINAL_SLOPE * (code - NO_CORRECTION),
                       raw_offset.down + NOMINAL_SLOPE * (code - NO_CORRECTION))
                for code in POLARITY_CODES}
    found.update(windows(expected, first, 1.5e-3))
    direction = polarity(*(found[code].offset for code in POLARITY_CODES))
    report(f"a higher code {'raises' if direction > 0 else 'lowers'} the offset")

    # the predicted code and its neighbour across the zero, then further only if both miss it
    offsets = {code: threshold.offset for code, threshold in found.items()}
    estimates = {code: sum(predict(found, code)) / 2 - first.env for code in range(1 << BITS)}
    guess = min(estimates, key=lambda code: abs(estimates[code]))
    beside = guess - 1 if direction * estimates[guess] > 0 else guess + 1
    wanted = sorted(code for code in (guess, beside) if 0 <= code < 1 << BITS and code not in found)
    report(f"the slope predicts code {guess:04b}")
    while best_code(offsets, direction) is None:
        if not wanted:
            wanted = next_codes(offsets, direction)
        if not wanted:
            raise TrimError("the offset does not change monotonically with the code")
        found.update(windows({code: predict(found, code) for code in wanted}, first, 1e-3))
        offsets = {code: threshold.offset for code, threshold in found.items()}
        wanted = []
    code = best_code(offsets, direction)

    # hold the chosen code at the other conditions
    results = [found[code]]
    for condition in conditions[1:]:
        expected = {code: (found[code].moved(condition.env).up, found[code].moved(condition.env).down)}
        results.append(windows(expected, condition, 1.5e-3)[code])

    # repeat the run that measured the chosen code, which must give the same trips if the draw held
    codes, staircases, before = source[code]
    again = measure(codes, staircases, first)
    for known, result, previous in zip(codes, again, before):
        if isinstance(previous, Miss) and known != code:
            continue
        if isinstance(result, Miss) or (result.up, result.down) != (previous.up, previous.down):
            now = f"{result.offset * 1e3:+.2f} mV" if isinstance(result, Threshold) else str(result)
            raise TrimError(f"{first.name}, code {known:04b} gives {now} after the other conditions "
                            f"against {previous.offset * 1e3:+.2f} mV before, so the sample did not "
                            "keep its mismatch")
    report(f"{first.name} repeated with the same trip points, so the sample kept its mismatch")
    return {"offset_raw_mv": raw_offset.offset * 1e3,
            "offset_trimmed_mv": worst([result.offset for result in results]) * 1e3,
            "code": code,
            "half_hysteresis_min_mv": min(result.hysteresis for result in results) * 500,
            "half_hysteresis_max_mv": max(result.hysteresis for result in results) * 500}


def spiceinit(folder):
    """Required start-up lines, added to any that signoff has already placed in the folder."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    required = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    path = folder / ".spiceinit"
    lines = path.read_text().splitlines() if path.exists() else []
    lines += [line for line in required if line not in lines]
    path.write_text("\n".join(lines) + "\n")


def deck(header, netlist, vdd, env=ENV, fixtures=()):
    lines = [
        "* lasdemod slicer trim search",
        f".include {header}",
        f".include {netlist}",
        *[f".include {path}" for path in fixtures],
        f".options {SOLVER}",
        "",
        "* supply ramp, so the bias starts as it does in the chip",
        f"Vdd vdd 0 pwl(0 0 {RAMP:g} {vdd})",
        "Vss vss 0 0",
        "",
        "* trim pins, set for each run",
        *[f"Vtrim{bit} trim{bit} 0 pwl(0 0 {RAMP:g} {vdd if NO_CORRECTION >> bit & 1 else 0})"
          for bit in reversed(range(BITS))],
        "",
        "* env held, ref stepped, both through a source resistance and a cable capacitance",
        f"Venv envsource 0 {env}",
        "Renv envsource env 10k",
        "Cenv env 0 1p",
        f"Vstairs refsource 0 pwl(0 {env} 1 {env})",
        "Rref refsource ref 10k",
        "Cref ref 0 1p",
        "",
        "Xbias vbp vbn vcp vdd vss lasdemod_bias",
        "Xslicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd vss lasdemod_slicer",
        "Xbuf decision out vdd vss lasdemod_buf",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pwl(times, values):
    return " ".join(f"{moment:.6e} {value:.6e}" for moment, value in zip(times, values))


class Session:
    """One ngspice process in pipe mode, which keeps the sample's mismatch draw."""

    def __init__(self, folder, deck_name, timeout=600):
        self.folder = folder
        self.timeout = timeout
        self.log = open(folder / "trim.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.marks = 0
        self.command("set noaskquit")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        self.marks += 1
        mark = f"@@done {self.marks}@@"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        output = []
        deadline = clock.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - clock.monotonic(), 0.1))
            except queue.Empty:
                raise TrimError(f"ngspice gave no answer to {text!r} in {self.timeout} s") from None
            if line is None:
                raise TrimError(f"ngspice ended during {text!r}, see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        self.log.flush()
        failures = [line.strip() for line in output if "->" not in line
                    and any(word in line.lower() for word in FATAL)]
        if failures:
            raise TrimError(f"ngspice failed on {text!r}: {failures[0]}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


class Bench:
    def __init__(self, folder, header, netlist, vdd, dwell=200e-9):
        self.folder = folder
        self.vdd = vdd
        self.dwell = dwell
        text = pathlib.Path(netlist).read_text().lower()
        if ".subckt lasdemod_slicer" not in text:
            raise TrimError(f"{netlist} holds no lasdemod_slicer")

        # take the bias and the output buffer from spice/ where the netlist has none
        fixtures = []
        for cell, path in FIXTURES.items():
            if f".subckt {cell}" not in text:
                if not path.exists():
                    raise TrimError(f"{netlist} holds no {cell}, and {path} is missing")
                fixtures.append(path)
        (folder / "trim.sp").write_text(deck(header, netlist, vdd, ENV, fixtures))
        spiceinit(folder)
        self.session = Session(folder, "trim.sp")
        self.runs = 0

    def measure(self, codes, staircases, condition=CONDITIONS[0]):
        """Trips of each code in one transient at a condition, with the trim pins set in turn."""
        run = Run(tuple(codes), tuple(staircases), self.dwell)
        self.session.command(f"option temp={condition.temp:g}")
        self.session.command(f"alter @vdd[pwl] = [ 0 0 {RAMP:g} {condition.vdd:g} ]")
        for bit in range(BITS):
            self.session.command(f"alter @vtrim{bit}[pwl] = [ {pwl(*run.pins(bit, condition.vdd))} ]")
        self.session.command(f"alter @venv[dc] = {condition.env:g}")
        self.session.command(f"alter @vstairs[pwl] = [ {pwl(*run.points())} ]")

        started = clock.monotonic()
        # ngspice caps its time step at the print step, so that step is half a dwell, not an edge.
        step = run.dwell / 2
        try:
            self.session.command(f"tran {step:.6e} {run.stop:.6e} 0 {step:.6e} uic")
        except TrimError as error:
            if "timestep too small" not in str(error).lower():
                raise

            # Retry once with Gear at reltol 1e-4, which rides out a stall on the supply ramp or a flip.
            # The solver's own words stay in trim.log, because this output is read for faults.
            print("trim: the solver stalled; rerunning with Gear at reltol 1e-4", file=sys.stderr)
            self.session.command("option reltol=1e-4 method=gear")
            try:
                self.session.command(f"tran {step:.6e} {run.stop:.6e} 0 {step:.6e} uic")
            finally:
                self.session.command(f"option {SOLVER}")
        self.runs += 1
        raw_name = f"run{self.runs}.raw"
        self.session.command(f"write {raw_name} v(decision) v(ref)")
        plot = raw.read(self.folder / raw_name, "tran")
        results = trip_points(plot["time"].real, plot["v(decision)"].real, run, condition.vdd / 2,
                              condition.env)
        steps = [f"{'wide' if staircase.step > STEP else 'fine'} {code:04b}"
                 for code, staircase in zip(codes, staircases)]
        delays = [f"{result.delay * 1e9:.0f}" for result in results if isinstance(result, Threshold)]
        print(f"trim: run {self.runs} at {condition.name}, {', '.join(steps)}, "
              f"{run.stop * 1e6:.1f} us, took {clock.monotonic() - started:.1f} s, "
              f"flips {', '.join(delays) or 'none'} ns after their steps", file=sys.stderr)
        return results

    def close(self):
        self.session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.trim", description=__doc__)
    parser.add_argument("--dwell-ns", type=float, default=200, help="time on each step")
    args = parser.parse_args(argv)

    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"trim: SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 1

    print(f"trim: corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"seed {os.environ.get('SIGNOFF_SEED', '?')}, vdd {vdd} V", file=sys.stderr)
    bench = None
    try:
        folder.mkdir(parents=True, exist_ok=True)
        bench = Bench(folder, header, netlist, vdd, args.dwell_ns * 1e-9)
        figures = procedure(bench.measure,
                            report=lambda text: print(f"trim: {text}", file=sys.stderr))
    except (TrimError, raw.RawError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if bench is not None:
            bench.close()

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
