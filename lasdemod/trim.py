"""Slicer offset trim"""

import argparse
import os
import pathlib
import queue
import subprocess
import sys
import threading
import time as clock
from dataclasses import dataclass, replace

import numpy as np

from lasdemod import raw

STEP = 0.5e-3
COARSE_STEP = 4e-3
BITS = 4
NO_CORRECTION = 0b1000
# The slicer creeps through mid-supply and can ring once at code 1111, so the direction of the
# trim is taken four codes either side of no correction.
POLARITY_CODES = (0b0100, 0b1100)
RAMP = 1e-6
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


@dataclass
class Staircase:
    """ref steps up from base to base + 2 window, then back down, one step a dwell."""

    base: float
    window: float = 60e-3
    dwell: float = 200e-9
    settle: float = 3e-6
    edge: float = 1e-9
    step: float = STEP

    @property
    def count(self):
        return int(round(2 * self.window / self.step))

    @property
    def turn(self):
        return self.settle + (self.count + 1) * self.dwell

    @property
    def stop(self):
        return self.turn + (self.count + 1) * self.dwell

    def points(self):
        """PWL points of the staircase above base, with an edge of its own on every step."""
        times = [0.0, self.settle]
        levels = [0.0, 0.0]
        for index in range(1, 2 * self.count + 2):
            level = index if index <= self.count else 2 * self.count + 1 - index
            start = self.settle + index * self.dwell
            times += [start, start + self.edge]
            levels += [levels[-1], level * self.step]
        times.append(self.stop)
        levels.append(levels[-1])
        return np.array(times), np.array(levels)

    def level_up(self, moment):
        index = int(np.floor((moment - self.settle) / self.dwell))
        return self.base + min(max(index, 0), self.count) * self.step

    def level_down(self, moment):
        index = int(np.floor((moment - self.turn) / self.dwell))
        return self.base + (self.count - min(max(index, 0), self.count)) * self.step


def trip_points(time, cmp, staircase, threshold, env=ENV):
    """Ref levels at which cmp flips on the way up and flips back on the way down."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(cmp, dtype=float) > threshold
    if time[-1] < staircase.stop - staircase.dwell:
        raise TrimError(f"the run ends at {time[-1] * 1e6:.2f} us, before the staircase does")

    start = np.searchsorted(time, staircase.settle)
    initial = high[start]
    flips = start + np.flatnonzero(high[start:] != initial)
    if not len(flips):
        raise TrimError(f"cmp never flips between {staircase.base * 1e3:.1f} and "
                        f"{(staircase.base + 2 * staircase.window) * 1e3:.1f} mV")
    up = time[flips[0]]
    if up >= staircase.turn:
        raise TrimError("cmp flips only after ref turns down, so the window is too narrow")

    back = flips[0] + np.flatnonzero(high[flips[0]:] == initial)
    if not len(back):
        raise TrimError("cmp never flips back while ref falls")
    down = time[back[0]]
    if down < staircase.turn:
        raise TrimError(f"cmp flips back at {down * 1e6:.3f} us while ref still rises "
                        "(oscillation or a glitch)")
    # time from the last step edge to each flip, which must stay well inside a dwell
    delay = max((up - staircase.settle) % staircase.dwell, (down - staircase.turn) % staircase.dwell)
    return Threshold(staircase.level_up(up), staircase.level_down(down), env, delay)


def refine(coarse, template, coarse_step=COARSE_STEP):
    """Fine staircase from one coarse step below the falling trip to one above the rising trip.
    coarse holds the levels at which cmp flipped on a staircase of coarse_step, so the rising
    trip lies within one coarse step below coarse.up and the falling one within one above coarse.down.
    """
    if coarse.up < coarse.down:
        raise TrimError(f"the coarse search found a rising trip at {coarse.up * 1e3:.1f} mV "
                        f"below the falling trip at {coarse.down * 1e3:.1f} mV")
    base = coarse.down - coarse_step
    window = (coarse.up + coarse_step - base) / 2
    return replace(template, base=base, window=window)


def successive_approximation(measure, direction):
    """Code with the smallest offset, from trials that set one bit at a time, MSB first.

    measure(code) gives the offset. direction is +1 when a higher code raises the offset.
    Returns the chosen code and every offset measured on the way.
    """
    offsets = {}

    def offset(code):
        if code not in offsets:
            offsets[code] = measure(code)
        return offsets[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if direction * offset(trial) <= 0:
            code = trial

    # choose between code and the next one up
    candidates = [code] + ([code + 1] if code + 1 < 1 << BITS else [])
    best = min(candidates, key=lambda candidate: abs(offset(candidate)))
    return best, offsets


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


def procedure(measure, report=print, conditions=CONDITIONS):
    """The whole trim, from measure(code, condition), which gives the threshold.

    The code is chosen at the first condition and kept at the others, as on a tested part.
    """
    first = conditions[0]
    thresholds = {}

    def offset(code):
        if code not in thresholds:
            thresholds[code] = measure(code, first)
            report(f"{first.name}, code {code:04b}: offset {thresholds[code].offset * 1e3:+.2f} mV, "
                   f"hysteresis {thresholds[code].hysteresis * 1e3:.2f} mV")
        return thresholds[code].offset

    raw_offset = offset(NO_CORRECTION)
    direction = polarity(*(offset(code) for code in POLARITY_CODES))
    report(f"a higher code {'raises' if direction > 0 else 'lowers'} the offset")
    code, _ = successive_approximation(offset, direction)

    # hold the chosen code at the other conditions
    results = [thresholds[code]]
    for condition in conditions[1:]:
        found = measure(code, condition)
        report(f"{condition.name}, code {code:04b}: offset {found.offset * 1e3:+.2f} mV, "
               f"hysteresis {found.hysteresis * 1e3:.2f} mV")
        results.append(found)

    # repeat the first condition, which must give the same trip points if the draw held
    again = measure(code, first)
    if (again.up, again.down) != (results[0].up, results[0].down):
        raise TrimError(f"{first.name} gives {again.offset * 1e3:+.2f} mV after the other "
                        f"conditions against {results[0].offset * 1e3:+.2f} mV before, so the "
                        "sample did not keep its mismatch")
    report(f"{first.name} repeated with the same trip points, so the sample kept its mismatch")
    return {"offset_raw_mv": raw_offset * 1e3,
            "offset_trimmed_mv": worst([found.offset for found in results]) * 1e3,
            "code": code,
            "hysteresis_mv": min(found.hysteresis for found in results) * 1e3}


def spiceinit(folder):
    """Required start-up lines, added to any that signoff has already placed in the folder."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    required = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    path = folder / ".spiceinit"
    lines = path.read_text().splitlines() if path.exists() else []
    lines += [line for line in required if line not in lines]
    path.write_text("\n".join(lines) + "\n")


def deck(header, netlist, vdd, staircase, env=ENV, fixtures=()):
    times, levels = staircase.points()
    stairs = " ".join(f"{moment:.6e} {level:.6e}" for moment, level in zip(times, levels))
    lines = [
        "* lasdemod slicer trim search",
        f".include {header}",
        f".include {netlist}",
        *[f".include {path}" for path in fixtures],
        ".options reltol=1e-4 method=gear",
        "",
        "* supply ramp, so the bias starts as it does in the chip",
        f"Vdd vdd 0 pwl(0 0 {RAMP:g} {vdd})",
        "Vss vss 0 0",
        "",
        "* trim pins",
        *[f"Vtrim{bit} trim{bit} 0 pwl(0 0 {RAMP:g} {vdd if NO_CORRECTION >> bit & 1 else 0})"
          for bit in reversed(range(BITS))],
        "",
        "* env held, ref stepped, both through a source resistance and a cable capacitance",
        f"Venv envsource 0 {env}",
        "Renv envsource env 10k",
        "Cenv env 0 1p",
        f"Vstairs refsource refbase pwl({stairs})",
        f"Vbase refbase 0 {staircase.base}",
        "Rref refsource ref 10k",
        "Cref ref 0 1p",
        "",
        "Xbias vbp vbn vcp vdd vss lasdemod_bias",
        "Xslicer env ref trim3 trim2 trim1 trim0 cmp vbp vbn vdd vss lasdemod_slicer",
        "Xbuf cmp out vdd vss lasdemod_buf",
        ".end",
        "",
    ]
    return "\n".join(lines)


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
    def __init__(self, folder, header, netlist, vdd, staircase, env=ENV, coarse_step=COARSE_STEP):
        self.folder = folder
        self.coarse_step = coarse_step
        self.vdd = vdd
        self.staircase = staircase
        self.env = env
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
        (folder / "trim.sp").write_text(deck(header, netlist, vdd, staircase, env, fixtures))
        spiceinit(folder)
        self.session = Session(folder, "trim.sp")
        self.runs = 0

    def set_condition(self, code, condition):
        """Temperature, supply and env level of a condition, with the trim pins at code."""
        self.session.command(f"option temp={condition.temp:g}")
        self.session.command(f"alter @vdd[pwl] = [ 0 0 {RAMP:g} {condition.vdd:g} ]")
        for bit in range(BITS):
            level = condition.vdd if code >> bit & 1 else 0
            self.session.command(f"alter @vtrim{bit}[pwl] = [ 0 0 {RAMP:g} {level:g} ]")
        self.session.command(f"alter @venv[dc] = {condition.env:g}")
        self.staircase = replace(self.staircase, base=condition.env - self.staircase.window)
        self.vdd = condition.vdd
        self.env = condition.env

    def threshold(self, code, condition=CONDITIONS[0]):
        """Trip points from a coarse staircase over the whole window, then a fine one around them."""
        self.set_condition(code, condition)
        coarse = replace(self.staircase, step=self.coarse_step)
        found = self.search(code, condition, coarse, "coarse")
        fine = refine(found, self.staircase, self.coarse_step)
        return self.search(code, condition, fine, "fine")

    def search(self, code, condition, staircase, name):
        times, levels = staircase.points()
        points = " ".join(f"{moment:.6e} {level:.6e}" for moment, level in zip(times, levels))
        self.session.command(f"alter @vbase[dc] = {staircase.base:g}")
        self.session.command(f"alter @vstairs[pwl] = [ {points} ]")

        started = clock.monotonic()
        # ngspice caps its time step at the print step, so that step is half a dwell, not an edge.
        step = staircase.dwell / 2
        try:
            self.session.command(f"tran {step:.6e} {staircase.stop:.6e} 0 {step:.6e} uic")
        except TrimError as error:
            if "timestep too small" not in str(error).lower():
                raise

            # retry once with a tenth of the step: the flip of cmp can stall the solver
            # The solver's own words stay in trim.log, because this output is read for faults.
            print(f"trim: the solver stalled at code {code:04b}; rerunning with a step of "
                  f"{step / 10:.1e} s", file=sys.stderr)
            step /= 10
            self.session.command(f"tran {step:.6e} {staircase.stop:.6e} 0 {step:.6e} uic")
        self.runs += 1
        raw_name = f"code{code:04b}_{self.runs}.raw"
        self.session.command(f"write {raw_name} v(cmp) v(ref)")
        plot = raw.read(self.folder / raw_name, "tran")
        found = trip_points(plot["time"].real, plot["v(cmp)"].real, staircase, self.vdd / 2,
                            self.env)
        print(f"trim: run {self.runs} at {condition.name}, code {code:04b}, {name} "
              f"{staircase.step * 1e3:g} mV steps, took {clock.monotonic() - started:.1f} s, "
              f"flip {found.delay * 1e9:.0f} ns after its step", file=sys.stderr)
        return found

    def close(self):
        self.session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.trim", description=__doc__)
    parser.add_argument("--window-mv", type=float, default=60,
                        help="search from env minus this to env plus this")
    parser.add_argument("--dwell-ns", type=float, default=200, help="time on each step")
    parser.add_argument("--coarse-mv", type=float, default=COARSE_STEP * 1e3,
                        help="step of the first search over the whole window")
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

    staircase = Staircase(base=ENV - args.window_mv * 1e-3, window=args.window_mv * 1e-3,
                          dwell=args.dwell_ns * 1e-9)
    print(f"trim: corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"seed {os.environ.get('SIGNOFF_SEED', '?')}, vdd {vdd} V", file=sys.stderr)
    bench = None
    try:
        folder.mkdir(parents=True, exist_ok=True)
        bench = Bench(folder, header, netlist, vdd, staircase, ENV, args.coarse_mv * 1e-3)
        figures = procedure(bench.threshold,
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
