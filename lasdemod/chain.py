"""Chain bench figures"""

import argparse
import os
import sys

import numpy as np

from lasdemod import manchester, raw, shift

FIGURES = ("errors", "supply_ua", "margin_mv", "release_ns", "rf_peak_mv", "latency_ns",
           "min_chip_ns")
EXTRA = ("first_bit_us", "sh_shift_mv")
NODES = {"rf": "v(rf)", "env": "v(env)", "ref": "v(ref)", "out": "v(out)", "supply": "i(vdd)",
         "sh": "v(sh)"}
LEAD_WINDOW = 500e-9


class FigureError(Exception):
    pass


class Chain:
    def __init__(self, waveforms, pattern, bit_period, data_start, first_bit=3, onset=None,
                 frequency=shift.CARRIER, vdd=None):
        self.waveforms = waveforms
        self.time = np.asarray(waveforms["time"], dtype=float)
        self.bits = manchester.parse_pattern(pattern)
        self.pattern = pattern
        self.bit_period = bit_period
        self.data_start = data_start
        self.first_bit = first_bit
        self.onset = data_start if onset is None else onset
        self.frequency = frequency
        self.vdd = vdd
        self._decoded = None
        if not 1 <= first_bit <= len(self.bits):
            raise FigureError(f"first bit {first_bit} is outside the {len(self.bits)}-bit pattern")

    def wave(self, name):
        try:
            return np.asarray(self.waveforms[name], dtype=float)
        except KeyError:
            raise FigureError(f"no waveform for {name}") from None

    @property
    def counted(self):
        """Start and end of the counted bits at the antenna."""
        start = self.data_start + (self.first_bit - 1) * self.bit_period
        return start, self.data_start + len(self.bits) * self.bit_period

    def _within(self, start, stop, what):
        if start < self.time[0] or stop > self.time[-1]:
            raise FigureError(f"{what} needs data from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                              f"the raw file holds {self.time[0] * 1e9:.1f} to "
                              f"{self.time[-1] * 1e9:.1f} ns")

    def decoded(self):
        if self._decoded is None:
            if self.vdd is None:
                raise FigureError("the supply voltage is not given, so out's levels can't be judged")
            self._decoded = manchester.decode(self.time, self.wave("out"), self.bits,
                                              self.bit_period, self.data_start, self.first_bit,
                                              vdd=self.vdd)
        return self._decoded

    def errors(self):
        return self.decoded().errors

    def latency_ns(self):
        return self.decoded().latency * 1e9

    def min_chip_ns(self):
        """Shortest time between two edges of out over the counted bits, after the latency.

        The span reaches up to half a chip beyond the counted bits at both ends, so the edges
        that bound the first and last chips are inside it even where out leads the latency.
        """
        start, stop = self.counted
        latency = self.decoded().latency
        self._within(start + latency, stop + latency, "min_chip_ns")
        margin = self.bit_period / 4
        first = max(start + latency - margin, self.time[0])
        last = min(stop + latency + margin, self.time[-1])
        return manchester.shortest_chip(self.time, self.wave("out"), first, last, self.vdd) * 1e9

    def supply_ua(self):
        start, stop = self.counted
        self._within(start, stop, "supply_ua")

        # negate the branch current, which is negative while the supply delivers
        return -shift.mean(self.time, self.wave("supply"), start, stop) * 1e6

    def rf_peak_mv(self):
        start, stop = self.data_start, self.counted[1]
        self._within(start, stop, "rf_peak_mv")
        inside = (self.time >= start) & (self.time <= stop)
        return float(np.max(self.wave("rf")[inside])) * 1e3

    def sh_shift_mv(self):
        """Shift of the second clamp node over the last 500 ns of the unmodulated lead-in."""
        start, stop = self.data_start - LEAD_WINDOW, self.data_start
        if start < self.time[0] or self.onset < self.data_start and start < self.onset:
            raise FigureError("sh_shift_mv needs a lead-in of 500 ns of unmodulated carrier")
        node = shift.clamp_node(self.time, self.wave("rf"), self.wave("sh"), start, stop,
                                self.frequency)
        return node.shift * 1e3

    def smoothed_env(self):
        return shift.smooth(self.time, self.wave("env"), self.frequency)

    def margin_mv(self):
        """Smallest env to ref distance in the correct direction, over the middle half of each chip."""
        centres, env = self.smoothed_env()
        ref = np.interp(centres, self.time, self.wave("ref"))
        starts, ends, carrier = manchester.chip_windows(self.bits, self.bit_period,
                                                        self.data_start, self.first_bit)
        self._within(starts[0], ends[-1], "margin_mv")

        worst = np.inf
        for start, end, level in zip(starts, ends, carrier):
            quarter = (end - start) / 4
            inside = (centres >= start + quarter) & (centres <= end - quarter)
            if not np.any(inside):
                raise FigureError(f"no samples in the chip at {start * 1e9:.1f} ns")

            # measure toward the correct decision
            distance = ref[inside] - env[inside] if level else env[inside] - ref[inside]
            worst = min(worst, float(np.min(distance)))
        return worst * 1e3

    def release_ns(self):
        """10 to 90 % rise of the smoothed env over the first low-carrier chip after a high one.

        The step runs from env's level at the end of the high chip to its level at the end of the
        low chip, so a release slower than a chip still gives the rise that the slicer sees.
        """
        starts, ends, carrier = manchester.chip_windows(self.bits, self.bit_period,
                                                        self.data_start, self.first_bit)
        falls = [index for index in range(1, len(carrier))
                 if carrier[index - 1] == 1 and carrier[index] == 0]
        if not falls:
            raise FigureError("the counted bits hold no high-to-low carrier edge")
        index = falls[0]
        edge, stop = starts[index], ends[index]
        chip = stop - edge
        self._within(edge - chip / 4, stop, "release_ns")

        # take the levels at the ends of the two chips
        centres, env = self.smoothed_env()
        before = shift.mean(centres, env, edge - chip / 4, edge)
        # one carrier period short of the end, so that the smoothing sees none of the next chip
        after = float(np.interp(stop - 1 / self.frequency, centres, env))
        if after - before < 1e-3:
            raise FigureError(f"env does not rise at the edge at {edge * 1e9:.1f} ns "
                              f"({before * 1e3:.1f} mV to {after * 1e3:.1f} mV)")

        inside = (centres >= edge - chip / 4) & (centres <= stop - 1 / self.frequency)
        low = _rising(centres[inside], env[inside], before + 0.1 * (after - before))
        high = _rising(centres[inside], env[inside], before + 0.9 * (after - before), low)
        return (high - low) * 1e9

    def first_bit_us(self):
        """End of the first bit of the error-free tail, after the carrier onset."""
        result = self.decoded()
        bit = manchester.error_free_tail(result)
        if bit is None:
            raise FigureError("the last bit is wrong, so there is no error-free tail")
        return (result.window(bit)[1] - self.onset) * 1e6

    def figure(self, name):
        if name not in FIGURES + EXTRA:
            raise FigureError(f"unknown figure {name}")
        return getattr(self, name)()


def _rising(time, values, level, after=None):
    """First time after the given one at which values cross level going up."""
    start = 0 if after is None else np.searchsorted(time, after)
    for index in range(max(start, 1), len(values)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise FigureError(f"env never rises through {level * 1e3:.1f} mV")


def load(path, nodes):
    """Waveforms from the transient plot of a raw file, by node name."""
    plot = raw.read(path, "tran")
    waveforms = {"time": plot["time"].real}
    for name, vector in nodes.items():
        found = plot.lookup(vector)
        if found != vector.lower():
            print(f"chain: {name} is {found}", file=sys.stderr)
        waveforms[name] = plot.find(vector).real
    return waveforms


NEEDS = {"errors": ["out"], "latency_ns": ["out"], "first_bit_us": ["out"], "min_chip_ns": ["out"],
         "supply_ua": ["supply"], "rf_peak_mv": ["rf"], "margin_mv": ["env", "ref"],
         "release_ns": ["env"], "sh_shift_mv": ["rf", "sh"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.chain", description=__doc__)
    parser.add_argument("--raw", required=True, help="ngspice raw file of the chain bench")
    parser.add_argument("--pattern", required=True, help="transmitted bits, such as 101100101110")
    parser.add_argument("--bit-ns", type=float, required=True, help="bit period in ns")
    parser.add_argument("--data-start-ns", type=float, required=True,
                        help="start of the first bit at the antenna, in ns")
    parser.add_argument("--first-bit", type=int, default=3, help="first counted bit, from 1")
    parser.add_argument("--onset-ns", type=float,
                        help="carrier onset for first_bit_us, in ns (default: the data start)")
    parser.add_argument("--carrier-ghz", type=float, default=shift.CARRIER / 1e9)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply voltage that out swings to (default: $SIGNOFF_VDD)")
    parser.add_argument("--node", action="append", default=[], metavar="NAME=VECTOR",
                        help=f"vector for one of {', '.join(NODES)}, such as env=v(xdut.env)")
    parser.add_argument("--figures", default=",".join(FIGURES),
                        help=f"comma-separated, from {', '.join(FIGURES + EXTRA)}")
    args = parser.parse_args(argv)

    try:
        nodes = dict(NODES)
        for item in args.node:
            name, separator, vector = item.partition("=")
            if not separator or name not in NODES or not vector:
                raise FigureError(f"--node {item!r} is not NAME=VECTOR with NAME in "
                                  f"{', '.join(NODES)}")
            nodes[name] = vector
        figures = [name.strip() for name in args.figures.split(",") if name.strip()]
        unknown = [name for name in figures if name not in FIGURES + EXTRA]
        if unknown or not figures:
            raise FigureError(f"unknown figures {', '.join(unknown) or '(none)'}")

        needed = {node for name in figures for node in NEEDS[name]}
        waveforms = load(args.raw, {node: nodes[node] for node in NODES if node in needed})

        chain = Chain(waveforms, args.pattern, args.bit_ns * 1e-9, args.data_start_ns * 1e-9,
                      args.first_bit, None if args.onset_ns is None else args.onset_ns * 1e-9,
                      args.carrier_ghz * 1e9, args.vdd)
    except (raw.RawError, manchester.DecodeError, shift.ShiftError, FigureError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    # print every figure that computes
    failed = False
    for name in figures:
        try:
            value = chain.figure(name)
        except (manchester.DecodeError, shift.ShiftError, FigureError) as error:
            print(f"chain: {name} not computed: {error}", file=sys.stderr)
            failed = True
            continue
        if not np.isfinite(value):
            print(f"chain: {name} is {value}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value}" if name == "errors" else f"{name} = {value:.3f}", flush=True)

    if "out" in waveforms:
        try:
            result = chain.decoded()
        except (manchester.DecodeError, FigureError):
            return 1
        bits = "".join("x" if bit is None else str(bit) for bit in result.bits)
        print(f"chain: decoded {bits} at {result.latency * 1e9:.1f} ns, "
              f"wrong bits {result.wrong() or 'none'}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
