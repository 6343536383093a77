"""Slicer trim through rf and out"""

import argparse
import os
import pathlib
import sys
import time as clock
from dataclasses import dataclass, field

import numpy as np

from lasdemod import model, raw, trim
from lasdemod.trim import BITS, NO_CORRECTION, Miss, Threshold, TrimError

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANTENNA = ROOT / "benches" / "antenna.spice"
AMPLITUDE = 0.4

# The tester's model of the chain in the fast range at typical, fitted to env and ref of the
# extracted chain after a step from full carrier to the baseline (seed 1): Rr Cr as a first-order
# lag, env's fast step per unit of envelope, and the clamps' release toward a larger step.
TAU = 185e-9
GAIN = 0.188
RELEASE = 0.389
RELEASE_TIME = 2.08e-6
ATTACK_TIME = 200e-9

# carrier timing, as in chain_fast: onset at 100 ns, a full-carrier lead-in to 2.1 us
ONSET = 100e-9
LEAD_IN = 2.1e-6
EDGE = 5e-9
STEP = 20e-12

# The tests run below the shift that the lead-in set, so a test never lifts the carrier above the
# clamped amplitude. Above it the clamps attack at twice the gain and keep the larger shift.
BASELINE = 0.8
SETTLE = 0.6e-6
CEILING = 0.98
FLOOR = 0.3

# Envelope points within this of the straight line through their neighbours are dropped. In the
# tester's model it moves y by about 0.01 mV, against probes 1 mV apart.
TOLERANCE = 3e-5
# ngspice's alter takes at most 1000 words, its name, "=" and brackets included
ALTER_WORDS = 1000

# probe timing and levels of y = ref - env, V
DWELL = 200e-9
RESET = 150e-9
RESET_SPAN = 20e-3
RESOLUTION = 1e-3
# Code 1000 is searched without a guess and only places the next codes, so 2 mV serves there.
COARSE = 2e-3
REACH = 50e-3
# A positive y ends near the baseline's 38 mV of env above its ceiling less that y, so a balance
# stays at 20 mV or less and lasts longer instead.
BALANCE = 20e-3
# expected trip spacing through rf, which only places the first probe of the lower trip
HYSTERESIS = 7e-3
# A code change moves vbp, which the shifter's compensation also uses, so the next probe waits.
CODE_HOLD = 1e-6


@dataclass
class Segment:
    """y = ref - env held at level for a duration, or the envelope held at a fixed value."""

    duration: float
    level: float = 0.0
    envelope: float = None


@dataclass
class Tester:
    """The tester's model of env and ref, and the envelope that it writes.

    u is env above its full-carrier level, shift the part of it that the clamps' release adds, and
    model the reference, all in volts. Holding y means setting env to model - y, which makes the
    reference ramp at -y / tau.
    """

    tau: float = TAU
    gain: float = GAIN
    release: float = RELEASE
    release_time: float = RELEASE_TIME
    attack_time: float = ATTACK_TIME
    substep: float = 10e-9
    tolerance: float = TOLERANCE
    time: float = 0.0
    u: float = 0.0
    shift: float = 0.0
    model: float = 0.0
    times: list = field(default_factory=lambda: [0.0])
    values: list = field(default_factory=lambda: [0.0])

    def check(self, value):
        if not FLOOR <= value <= 1.0 + 1e-9:
            raise TrimError(f"the envelope would reach {value:.3f}, outside {FLOOR} to 1")
        return value

    def advance(self, envelope, duration):
        """Move shift and model on by duration with the envelope held."""
        target = self.release * (1 - envelope)
        lag = self.release_time if target > self.shift else self.attack_time
        self.shift = target + (self.shift - target) * np.exp(-duration / lag)
        self.u = self.gain * (1 - envelope) + self.shift
        self.model = self.u + (self.model - self.u) * np.exp(-duration / self.tau)

    def append(self, segment, start=None):
        start = self.time if start is None else start
        if start < self.time:
            raise TrimError(f"a segment at {start * 1e6:.3f} us starts before {self.time * 1e6:.3f} us")

        # hold the last value up to the new segment's edge
        if start > self.time:
            self.advance(self.values[-1], start - self.time)
        count = max(1, int(np.ceil(segment.duration / self.substep)))
        step = segment.duration / count
        moments, values = [], []
        for index in range(count):
            if segment.envelope is not None:
                value = segment.envelope
            else:
                value = 1 - (self.model - segment.level - self.shift) / self.gain
            value = self.check(value)
            self.advance(value, step)
            moments.append(start + (index + 0.5) * step)
            values.append(value)

        # an edge to the first value, then straight lines through the middle of each substep
        times = np.array([start, start + EDGE, *moments[1:], start + segment.duration])
        values = np.array([self.values[-1], *values, values[-1]])
        kept = reduced(times, values, self.tolerance)
        self.times += list(times[kept])
        self.values += list(values[kept])
        self.time = start + segment.duration
        return start

    def points(self, since=0.0):
        """The envelope from the last point at or before since."""
        times = np.array(self.times)
        first = max(int(np.searchsorted(times, since, side="right")) - 1, 0)
        return times[first:], np.array(self.values)[first:]


def reduced(times, values, tolerance):
    """Indices of the points to keep, so that every dropped point lies within tolerance of the
    straight line between the kept points on either side of it."""
    kept = [0]
    anchor = 0
    for end in range(2, len(times)):
        span = times[end] - times[anchor]
        inner = slice(anchor + 1, end)
        if span <= 0:
            line = np.full(end - anchor - 1, values[end])
        else:
            line = values[anchor] + (values[end] - values[anchor]) * (times[inner] - times[anchor]) / span
        if np.any(np.abs(values[inner] - line) > tolerance):
            anchor = end - 1
            kept.append(anchor)
    if len(times) > 1:
        kept.append(len(times) - 1)
    return np.array(kept)


def balanced(reset, probe, balance_limit=BALANCE):
    """Segments for one probe, whose area in y is zero, and the index of the probe among them.

    A balance cancels the area of the reset and the probe. A negative balance goes first, where it
    lifts the reference, and a positive one last, so that a positive y never meets the ceiling of
    the envelope before the reference has been lifted.
    """
    area = -(reset * RESET + probe * DWELL)
    if abs(area) < 1e-15:
        return [Segment(RESET, reset), Segment(DWELL, probe)], 1
    duration = max(RESET, abs(area) / balance_limit)
    balance = Segment(duration, area / duration)
    if area < 0:
        return [balance, Segment(RESET, reset), Segment(DWELL, probe)], 2
    return [Segment(RESET, reset), Segment(DWELL, probe), balance], 1


def flips(time, out, start, stop, threshold, rising):
    """True if out crosses threshold in the given direction between start and stop."""
    window = (time > start) & (time <= stop)
    if not window.any():
        raise TrimError(f"no samples of out between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    high = out[window] > threshold
    return bool(high.any()) if rising else bool((~high).any())


def state_at(time, out, moment, threshold):
    index = np.searchsorted(time, moment, side="right") - 1
    if index < 0:
        raise TrimError(f"no sample of out at {moment * 1e6:.3f} us")
    return bool(out[index] > threshold)


def bracket(probes, rising):
    """Bounds of one trip from probes (level, flipped).

    A rising trip lies above every level that did not flip out high and at or below every level that
    did. A falling trip lies at or above every level that flipped out low and below every level that
    did not. Returns (below, above), either None where no probe bounds it.
    """
    flipped = [level for level, result in probes if result]
    held = [level for level, result in probes if not result]
    if rising:
        below, above = (max(held) if held else None), (min(flipped) if flipped else None)
    else:
        below, above = (max(flipped) if flipped else None), (min(held) if held else None)
    if below is not None and above is not None and below >= above:
        kind = "rising" if rising else "falling"
        raise TrimError(f"the {kind} trip is not monotonic in the probes: "
                        + ", ".join(f"{level * 1e3:+.1f} mV {'flip' if result else 'hold'}"
                                    for level, result in sorted(probes)))
    return below, above


def next_level(probes, rising, guess, span=4e-3, resolution=RESOLUTION, reach=REACH):
    """The next probe level for one trip, or None once the trip is bracketed to resolution.

    The first probe goes to guess. While only one side is bounded the step away from it doubles,
    and then the bracket is halved on a grid of resolution.
    """
    if not probes:
        return on_grid(guess, resolution)
    below, above = bracket(probes, rising)
    if below is not None and above is not None:
        if above - below <= resolution + 1e-9:
            return None
        return on_grid((below + above) / 2, resolution, below, above)
    levels = [level for level, _ in probes]
    tries = len(probes)
    if above is None:
        level = max(levels) + span * 2 ** (tries - 1)
    else:
        level = min(levels) - span * 2 ** (tries - 1)
    if abs(level) > reach:
        raise TrimError(f"the {'rising' if rising else 'falling'} trip lies beyond "
                        f"{reach * 1e3:.0f} mV of y")
    return on_grid(level, resolution)


def on_grid(level, resolution, below=None, above=None):
    value = round(level / resolution) * resolution
    if below is not None and value <= below + 1e-12:
        value += resolution
    if above is not None and value >= above - 1e-12:
        value -= resolution
    return value


def threshold(up_probes, down_probes):
    """Trips of one code from its probes, as the CI trim reports them (env taken as zero)."""
    _, up = bracket(up_probes, True)
    down, _ = bracket(down_probes, False)
    if up is None or down is None:
        raise TrimError("a trip has no probe that flipped out")
    return Threshold(up, down, 0.0)


def drawn_port(text):
    """True if the netlist's level shifter is extracted, which its parasitic capacitors show."""
    body = text.lower().split(".subckt lasdemod_shifter", 1)[1].split(".ends", 1)[0]
    return any(line.startswith("c") for line in body.splitlines())


def deck(header, netlist, vdd, drawn=True):
    # The fixture is tuned for the drawn port, so a schematic shifter takes its own port.
    port = [] if drawn else [f".param cport={model.SCHEMATIC_PORT}"]
    lines = [
        "* lasdemod trim through rf and out",
        f".include {header}",
        f".include {netlist}",
        f".include {ANTENNA}",
        *port,
        f".param amp={AMPLITUDE}",
        f".options {trim.SOLVER}",
        "",
        "* supply and fast range",
        f"Vdd vdd 0 pwl(0 0 {trim.RAMP:g} {vdd})",
        "Vss vss 0 0",
        "",
        "* trim pins",
        *[f"Vtrim{bit} trim{bit} 0 pwl(0 0 {trim.RAMP:g} {vdd if NO_CORRECTION >> bit & 1 else 0})"
          for bit in reversed(range(BITS))],
        "",
        "* carrier through the antenna fixture, off until the search through rf",
        "Venvelope envelope 0 pwl(0 0 1 0)",
        "Xantenna envelope rf vss antenna_fixture",
        "",
        "* the top level's blocks in its own order, so each device takes the draw it has in the chain",
        "Xbias vbp vbn vcp vdd vss lasdemod_bias",
        "Xshifter rf chain_env rg vdd vbp vcp vdd vss lasdemod_shifter",
        "Xref chain_env chain_ref vdd vdd vss lasdemod_ref",
        "Xslicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd vss lasdemod_slicer",
        "Xbuf decision out vdd vss lasdemod_buf",
        "Xload load out vdd vss sg13g2_inv_1",
        "",
        "* Each slicer input has a link from the chain and a tester path (10k and a 1 pF cable).",
        "* The deck starts with the tester paths in and the links open; alter swaps them.",
        "Rlink_env chain_env env 1e12",
        "Rlink_ref chain_ref ref 1e12",
        f"Venv envsource 0 {trim.ENV}",
        "Renv envsource env 10k",
        "Cenv env env_cable 1p",
        "Rcable_env env_cable 0 1m",
        f"Vstairs refsource 0 pwl(0 {trim.ENV} 1 {trim.ENV})",
        "Rref refsource ref 10k",
        "Cref ref ref_cable 1p",
        "Rcable_ref ref_cable 0 1m",
        ".end",
        "",
    ]
    return "\n".join(lines)


PIN_MODE = {"rlink_env": 1e12, "rlink_ref": 1e12, "renv": 1e4, "rref": 1e4,
            "rcable_env": 1e-3, "rcable_ref": 1e-3}
CHAIN_MODE = {"rlink_env": 1e-3, "rlink_ref": 1e-3, "renv": 1e12, "rref": 1e12,
              "rcable_env": 1e12, "rcable_ref": 1e12}


def pins(changes, vdd, edge=1e-9):
    """PWL points of each trim pin from (time, code) changes, the first at time zero."""
    points = {}
    for bit in range(BITS):
        times, values = [0.0], [vdd if changes[0][1] >> bit & 1 else 0.0]
        for moment, code in changes[1:]:
            times += [moment, moment + edge]
            values += [values[-1], vdd if code >> bit & 1 else 0.0]
        points[bit] = (times, values)
    return points


class Chain(trim.Bench):
    """One ngspice session on the whole chain, which serves the pin trim and the search through rf."""

    def __init__(self, folder, header, netlist, vdd, dwell=200e-9):
        self.folder = folder
        self.vdd = vdd
        self.dwell = dwell
        text = pathlib.Path(netlist).read_text().lower()
        for cell in ("lasdemod_bias", "lasdemod_shifter", "lasdemod_ref", "lasdemod_slicer",
                     "lasdemod_buf"):
            if f".subckt {cell}" not in text:
                raise TrimError(f"{netlist} holds no {cell}")
        (folder / "trim_rf.sp").write_text(deck(header, netlist, vdd, drawn_port(text)))
        trim.spiceinit(folder)
        self.session = trim.Session(folder, "trim_rf.sp", timeout=3600)
        self.runs = 0
        self.mode = "pin"

    def switch(self, values):
        for name, value in values.items():
            self.session.command(f"alter {name} = {value:g}")

    def measure(self, codes, staircases, condition=trim.CONDITIONS[0]):
        if self.mode != "pin":
            self.session.command("delete all")
            self.switch(PIN_MODE)
            self.session.command(f"alter @venvelope[pwl] = [ 0 0 1 0 ]")
            self.session.command(f"option {trim.SOLVER}")
            self.mode = "pin"
        return super().measure(codes, staircases, condition)

    def offset(self, code, condition=trim.CONDITIONS[0]):
        """Offset of one code at the pins: a wide staircase, then fine windows around its trips."""
        coarse = self.measure((code,), (trim.wide(condition.env),), condition)[0]
        if isinstance(coarse, Miss):
            raise TrimError(f"at the pins, code {code:04b}: {coarse}")
        fine = self.measure((code,), (trim.refine(coarse),), condition)[0]
        if isinstance(fine, Miss):
            raise TrimError(f"at the pins, code {code:04b}: {fine}")
        return fine


class Search:
    """Trips of a code from probes of y, each reset and then held for a dwell while out is watched."""

    def probe(self, code, level, rising):
        raise NotImplementedError

    def trip(self, code, rising, guess, span=4e-3, resolution=RESOLUTION):
        probes = []
        while True:
            level = next_level(probes, rising, guess, span, resolution)
            if level is None:
                return probes
            result = self.probe(code, level, rising)
            if isinstance(result, Miss):
                raise TrimError(f"code {code:04b}: {result}")
            probes.append((level, result))

    def measure(self, code, guess=None):
        """Trips of code; guess is an expected (up, down) pair in y."""
        if guess is None:
            up = self.trip(code, True, 0.0, 6e-3, COARSE)
            high = bracket(up, True)[1]
            down = self.trip(code, False, high - HYSTERESIS, 4e-3, COARSE)
        else:
            up = self.trip(code, True, guess[0], 2e-3)
            down = self.trip(code, False, guess[1], 2e-3)
        return threshold(up, down)


class Carrier(Search):
    """The search through rf: one transient that halts after every probe, so the next one can
    follow from what out did."""

    def __init__(self, chain, report=print, tester=None):
        self.chain = chain
        self.session = chain.session
        self.report = report
        self.tester = Tester() if tester is None else tester
        self.changes = [(0.0, NO_CORRECTION)]
        self.code = NO_CORRECTION
        self.halted = 0.0
        self.writes = 0
        self.started = clock.monotonic()
        self.probes = 0
        self.threshold = chain.vdd / 2

        chain.mode = "chain"
        chain.switch(CHAIN_MODE)
        vdd = chain.vdd
        self.session.command(f"option temp={trim.CONDITIONS[0].temp:g}")
        self.session.command(f"option {trim.SOLVER.replace('gear', 'trap')}")
        self.session.command(f"alter @vdd[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]")
        self.set_pins()

        # carrier onset, lead-in and the step down to the baseline
        self.tester.times, self.tester.values = [0.0], [0.0]
        self.tester.append(Segment(LEAD_IN - ONSET, envelope=1.0), ONSET)
        self.tester.append(Segment(SETTLE, envelope=BASELINE))
        self.write_envelope()
        self.session.command("save v(out) v(decision) v(env) v(ref)")
        self.session.command("optran 1 1 1 100n 40u 0")
        self.session.command("delete all")
        self.stop_at(self.tester.time)

        # Gmin stepping warns of a singular matrix on the reference line before source stepping
        # finds the operating point, so that warning alone is let through and the halt is checked.
        try:
            self.session.command(f"tran {STEP:g} 40u 0 {STEP:g}")
        except TrimError as error:
            if "singular matrix" not in str(error):
                raise
            report("gmin stepping found a singular matrix; source stepping follows")
        self.halt_at(self.tester.time)

    def set_pins(self):
        for bit, (times, values) in pins(self.changes, self.chain.vdd).items():
            self.session.command(f"alter @vtrim{bit}[pwl] = [ {trim.pwl(times, values)} ]")

    def write_envelope(self):
        # Write only the envelope from the halt on, because ngspice refuses an alter of more than
        # ALTER_WORDS words and the envelope behind the halt no longer acts.
        times, values = self.tester.points(self.halted)
        if 2 * len(times) + 4 > ALTER_WORDS:
            raise TrimError(f"the envelope from {self.halted * 1e6:.3f} us has {len(times)} points, "
                            f"more than one alter takes")
        self.session.command(f"alter @venvelope[pwl] = [ {trim.pwl(times, values)} ]")

    def stop_at(self, moment):
        # Write the halt with 10 digits and keep the value written, because at 6 digits a halt
        # after 10 us rounds down by up to 5 ps and ngspice then stops short of the segment's end.
        self.stop = float(f"{moment:.9e}")
        self.session.command(f"stop when time > {self.stop:.9e}")

    def halt_at(self, moment):
        moment = min(moment, self.stop)
        self.halted = moment
        self.writes += 1
        self.session.command(f"write rf.raw v(out) v(env) v(ref)")
        plot = raw.read(self.chain.folder / "rf.raw", "tran")
        self.time = plot["time"].real
        self.out = plot["v(out)"].real
        if self.time[-1] < moment:
            raise TrimError(f"the transient halted at {self.time[-1] * 1e6:.6f} us, "
                            f"before {moment * 1e6:.6f} us")
        self.halted = self.time[-1]

    def run(self, segments, code=None):
        """Append segments after the halt, resume to their end, and return their start times."""
        start = self.halted + 2 * EDGE
        if code is not None and code != self.code:
            self.changes.append((start, code))
            self.code = code
            self.set_pins()
            self.tester.append(Segment(CODE_HOLD, 0.0), start)
            start = self.tester.time
        starts = []
        for segment in segments:
            starts.append(self.tester.append(segment, start))
            start = None
        self.write_envelope()
        self.session.command("delete all")
        self.stop_at(self.tester.time)
        self.session.command("resume")
        self.halt_at(self.tester.time)
        return starts

    def probe(self, code, level, rising, span=RESET_SPAN):
        """Reset the slicer from span beyond level on the other side, hold y at level, and say
        whether out flipped. A reset that does not take is tried once more from twice as far."""
        reset = level - span if rising else level + span
        segments, index = balanced(reset, level)
        starts = self.run(segments, code)
        begin = starts[index]
        if state_at(self.time, self.out, begin, self.threshold) == rising:
            if span < 2 * RESET_SPAN:
                self.report(f"code {code:04b}: the reset at {reset * 1e3:+.1f} mV did not take")
                return self.probe(code, level, rising, 2 * span)
            return Miss(f"the reset at {reset * 1e3:+.1f} mV did not set out "
                        f"{'low' if rising else 'high'}")
        self.probes += 1
        flipped = flips(self.time, self.out, begin + EDGE, begin + DWELL, self.threshold, rising)
        self.report(f"code {code:04b}: y {level * 1e3:+.1f} mV {'rising' if rising else 'falling'}, "
                    f"{'flips' if flipped else 'holds'} ({self.halted * 1e6:.2f} us of carrier, "
                    f"{clock.monotonic() - self.started:.0f} s)")
        return flipped


def search(carrier, report=print):
    """Code nearest zero offset through rf, by the CI trim's rule."""
    found = {}
    raw_offset = carrier.measure(NO_CORRECTION)
    found[NO_CORRECTION] = raw_offset
    report(f"through rf, code {NO_CORRECTION:04b}: offset {raw_offset.offset * 1e3:+.2f} mV, "
           f"hysteresis {raw_offset.hysteresis * 1e3:.2f} mV")

    # a higher code lowers the offset
    direction = -1
    slope = trim.NOMINAL_SLOPE
    offsets = {NO_CORRECTION: raw_offset.offset}
    while trim.best_code(offsets, direction) is None:
        guesses = {}
        if len(found) == 1:
            guess = int(np.clip(round(NO_CORRECTION - raw_offset.offset / slope), 0, (1 << BITS) - 1))
            wanted = [guess] if guess not in found else trim.next_codes(offsets, direction)
            for code in wanted:
                guesses[code] = (raw_offset.up + slope * (code - NO_CORRECTION),
                                 raw_offset.down + slope * (code - NO_CORRECTION))
        else:
            wanted = trim.next_codes(offsets, direction)
            for code in wanted:
                guesses[code] = trim.predict(found, code)
        if not wanted:
            raise TrimError("the offset through rf does not change monotonically with the code")
        for code in wanted:
            result = carrier.measure(code, guesses[code])
            found[code] = result
            offsets[code] = result.offset
            report(f"through rf, code {code:04b}: offset {result.offset * 1e3:+.2f} mV, "
                   f"hysteresis {result.hysteresis * 1e3:.2f} mV")
    # the measured codes must move the offset the way the design does
    low, high = min(found), max(found)
    if len(found) > 1 and trim.polarity(offsets[low], offsets[high]) != direction:
        raise TrimError(f"through rf the offset rises from code {low:04b} to {high:04b}")
    code = trim.best_code(offsets, direction)
    return code, found


def bench():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim-rf: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    def report(text):
        print(f"trim-rf: {text}", file=sys.stderr, flush=True)

    def figure(name, value):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}", flush=True)

    report(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}")
    chain = None
    try:
        folder.mkdir(parents=True, exist_ok=True)
        chain = Chain(folder, header, netlist, vdd)

        # the CI procedure at the slicer's pins, at its first condition, where it picks the code
        pins = trim.procedure(chain.measure, report=lambda text: report(f"pins: {text}"),
                              conditions=trim.CONDITIONS[:1])
        figure("pin_code", pins["code"])
        figure("pin_offset_mv", pins["offset_trimmed_mv"])
        figure("pin_raw_mv", pins["offset_raw_mv"])

        # the same draw through rf and out
        carrier = Carrier(chain, report)
        code, found = search(carrier, report)
        figure("rf_code", code)
        figure("rf_offset_mv", found[code].offset * 1e3)
        figure("rf_raw_mv", found[NO_CORRECTION].offset * 1e3)
        figure("rf_hysteresis_mv", found[code].hysteresis * 1e3)
        figure("carrier_us", carrier.halted * 1e6)
        figure("probes", carrier.probes)

        # the code that rf chose, measured at the pins
        if code == pins["code"]:
            trimmed = pins["offset_trimmed_mv"]
        else:
            trimmed = chain.offset(code).offset * 1e3
        figure("offset_trimmed_mv", trimmed)
        figure("same_code", int(code == pins["code"]))
    except (TrimError, raw.RawError, OSError) as error:
        report(str(error))
        return 1
    finally:
        if chain is not None:
            chain.close()
    return 0


FIGURES = ("pin_code", "pin_offset_mv", "pin_raw_mv", "rf_code", "rf_offset_mv", "rf_raw_mv",
           "rf_hysteresis_mv", "carrier_us", "probes", "offset_trimmed_mv", "same_code")


def figures(log):
    """The figures that one sample printed, from its command log; every one must be there."""
    found = {}
    for line in pathlib.Path(log).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in FIGURES:
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise TrimError(f"{log} lacks {', '.join(missing)}")
    return found


def netlist_kind(folder):
    """schematic or extracted, from the run's values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    kinds = {line.rsplit(",", 1)[-1] for line in path.read_text().splitlines()[1:] if line}
    if len(kinds) != 1:
        raise TrimError(f"{path} names {sorted(kinds) or 'no'} netlists")
    return kinds.pop()


def code_text(value):
    return f"{int(value):04b}"


def table(folder):
    """Rows of the results table, one per sample, with each sample's CPU minutes."""
    from lasdemod import cputime

    folder = pathlib.Path(folder)
    samples = sorted((folder / "spec" / "trim").glob("typical_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise TrimError(f"{folder} holds no samples of the trim bench")
    minutes = {relative.parts[-1]: seconds / 60
               for _, relative, seconds in cputime.runs(folder / "spec" / "trim")}
    rows = []
    for sample in samples:
        values = figures(sample / "command.log")
        rows.append(f"| {sample.name.rsplit('_', 1)[1]} | {code_text(values['pin_code'])} | "
                    f"{values['pin_offset_mv']:+.2f} | {code_text(values['rf_code'])} | "
                    f"{values['rf_offset_mv']:+.2f} | {values['offset_trimmed_mv']:+.2f} | "
                    f"{values['pin_raw_mv']:+.2f} / {values['rf_raw_mv']:+.2f} | "
                    f"{values['rf_hysteresis_mv']:.1f} | {int(values['probes'])} | "
                    f"{values['carrier_us']:.1f} | {minutes.get(sample.name, float('nan')):.0f} |")
    return rows


def record(folder, document, command, commit):
    rows = table(folder)
    kind = netlist_kind(folder)
    text = pathlib.Path(document).read_text()
    start = text.index(RESULTS)
    end = text.index("\n## ", start + len(RESULTS))
    lines = [RESULTS, "",
             f"From `{command}` ({kind} netlists, typical corner, commit {commit}).", "",
             "| Sample | Code at the pins | Offset at the pins, mV | Code through rf | "
             "Offset through rf, mV | Offset of that code at the pins, mV | Raw offset, pins / rf, mV | "
             "Hysteresis through rf, mV | Probes | Carrier, us | CPU minutes |",
             "|---|---|---|---|---|---|---|---|---|---|---|", *rows, ""]
    pathlib.Path(document).write_text(text[:start] + "\n".join(lines) + text[end:])


RESULTS = "## Results"
RUN = "signoff sim signoff/lasdemod_trim_rf.toml trim --corner typical --samples 3"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.trim_rf", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="one sample, as the signoff command bench")
    recorder = commands.add_parser("record", help="write the results table of doc/trim_rf.md")
    recorder.add_argument("--runs", default="build/trim-rf")
    recorder.add_argument("--doc", default="doc/trim_rf.md")
    recorder.add_argument("--run", default=RUN, help="the command that made the runs")
    recorder.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    if args.command == "bench":
        return bench()
    try:
        record(args.runs, args.doc, args.run, args.commit)
    except (TrimError, OSError, ValueError) as error:
        print(f"trim-rf: {error}", file=sys.stderr)
        return 1
    print(f"trim-rf: wrote {args.doc}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
