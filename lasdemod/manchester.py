"""Manchester error counter"""

from dataclasses import dataclass

import numpy as np


class DecodeError(Exception):
    pass


@dataclass
class Decoded:
    errors: int
    latency: float
    bits: list
    expected: list
    first_bit: int
    bit_period: float
    data_start: float

    def window(self, bit):
        """Start and end of a bit's decision window (bits count from 1)."""
        start = self.data_start + self.latency + (bit - 1) * self.bit_period
        return start, start + self.bit_period

    def wrong(self):
        return [bit for bit in range(self.first_bit, len(self.expected) + 1)
                if self.bits[bit - 1] != self.expected[bit - 1]]


def parse_pattern(pattern):
    if not isinstance(pattern, str):
        return parse_pattern("".join(str(bit) for bit in pattern))
    text = pattern.replace(" ", "").replace(",", "")
    if not text or set(text) - set("01"):
        raise DecodeError(f"pattern {pattern!r} is not a string of 0 and 1")
    return [int(char) for char in text]


def chips(bits):
    """Chip levels, two a bit: a 1 is low then high, a 0 high then low."""
    return [level for bit in bits for level in ((0, 1) if bit else (1, 0))]


def chip_windows(pattern, bit_period, data_start, first_bit=1):
    """Start, end and carrier level (1 high) of every chip from first_bit on, at the antenna."""
    bits = parse_pattern(pattern)
    levels = np.array(chips(bits[first_bit - 1:]))
    chip = bit_period / 2
    starts = data_start + (first_bit - 1) * bit_period + chip * np.arange(len(levels))
    return starts, starts + chip, levels


def integral(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise DecodeError("time and waveform must be 1-D and of equal length, 2 points or more")
    if np.any(np.diff(time) < 0):
        raise DecodeError("time is not monotonic")
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return time, np.concatenate(([0.0], np.cumsum(steps)))


def level_runs(time, out, vdd):
    """Start and end of every run where out stays below LOW vdd (level 0) or above HIGH vdd (1)."""
    runs = {}
    for level, inside in ((0, out < LOW * vdd), (1, out > HIGH * vdd)):
        flips = np.flatnonzero(np.diff(inside.astype(int)))
        starts = list(flips[~inside[flips]] + 1)
        ends = list(flips[inside[flips]])
        if inside[0]:
            starts.insert(0, 0)
        if inside[-1]:
            ends.append(len(time) - 1)
        runs[level] = (time[np.array(starts, dtype=int)], time[np.array(ends, dtype=int)])
    return runs


def find_latency(time, out, bits, bit_period, data_start, first_bit, vdd, steps=1000):
    """Latency within about one bit at which the most counted chips hold their level mid-chip.

    Each chip is valid for a range of latencies, where its middle half fits inside a run of
    out at the expected level. Of the latencies that serve the most chips, the middle of the
    widest range is taken, so the sampling instants sit as far from the edges as they can.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    runs = level_runs(time, out, vdd)
    chip = bit_period / 2
    levels = chips(bits[first_bit - 1:])
    starts = data_start + (first_bit - 1) * bit_period + chip * np.arange(len(levels))
    latencies = np.linspace(-chip / 4, bit_period + chip / 4, steps + 1)

    # count the chips that each latency serves
    served = np.zeros(len(latencies), dtype=int)
    for start, level in zip(starts, levels):
        run_starts, run_ends = runs[level]
        earliest = run_starts - (start + chip / 4)
        latest = run_ends - (start + 3 * chip / 4)
        fits = (latencies[:, None] >= earliest[None, :]) & (latencies[:, None] <= latest[None, :])
        served += np.any(fits, axis=1)

    # take the middle of the widest range at the best count
    best = served == served.max()
    flips = np.flatnonzero(np.diff(best.astype(int)))
    edges = np.concatenate(([0], flips + 1, [len(best)]))
    ranges = [(low, high) for low, high in zip(edges[:-1], edges[1:]) if best[low]]
    low, high = max(ranges, key=lambda span: span[1] - span[0])
    return latencies[(low + high - 1) // 2], served


LOW = 0.3
HIGH = 0.7


def held_levels(time, out, starts, ends, vdd):
    """Level that out holds through each window: 0 below LOW vdd, 1 above HIGH vdd, else None."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    levels = []
    for start, end in zip(starts, ends):
        if start < time[0] or end > time[-1]:
            levels.append(None)
            continue
        inside = (time > start) & (time < end)
        values = np.concatenate((np.interp([start, end], time, out), out[inside]))
        if np.max(values) < LOW * vdd:
            levels.append(0)
        elif np.min(values) > HIGH * vdd:
            levels.append(1)
        else:
            levels.append(None)
    return levels


def decode(time, out, pattern, bit_period, data_start, first_bit=3, latency=None, *, vdd):
    """Decode every bit of the pattern from out and count the wrong ones from first_bit on.

    After one common latency, each chip must hold a valid level through its middle half, as a
    decoder that samples every chip would need. A bit whose chips are not
    both valid, or are equal, decodes to None and counts as wrong.
    """
    bits = parse_pattern(pattern)
    if not 1 <= first_bit <= len(bits):
        raise DecodeError(f"first counted bit {first_bit} is outside the {len(bits)}-bit pattern")
    if bit_period <= 0:
        raise DecodeError(f"bit period {bit_period} is not positive")
    if not vdd > 0:
        raise DecodeError(f"supply {vdd} is not positive")
    time, _ = integral(time, out)
    out = np.asarray(out, dtype=float)
    if latency is None:
        latency, _ = find_latency(time, out, bits, bit_period, data_start, first_bit, vdd)

    # sample the middle half of every chip
    chip = bit_period / 2
    starts = data_start + latency + chip * np.arange(2 * len(bits))
    levels = held_levels(time, out, starts + chip / 4, starts + 3 * chip / 4, vdd)

    decoded = []
    for first, second in zip(levels[0::2], levels[1::2]):
        if first is None or second is None or first == second:
            decoded.append(None)
        else:
            decoded.append(second)

    errors = sum(got != want for got, want in zip(decoded[first_bit - 1:], bits[first_bit - 1:]))
    return Decoded(errors, latency, decoded, bits, first_bit, bit_period, data_start)


def shortest_chip(time, out, start, stop, vdd):
    """Shortest time between two successive mid-supply crossings of out within start to stop."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(out, dtype=float) > vdd / 2
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 2:
        raise DecodeError(f"out is not recorded from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    index = np.flatnonzero(inside)
    flips = index[:-1][above[index[1:]] != above[index[:-1]]]
    if len(flips) < 2:
        raise DecodeError(f"out crosses mid-supply {len(flips)} times from {start * 1e9:.1f} "
                          f"to {stop * 1e9:.1f} ns")

    # interpolate each crossing
    values = np.asarray(out, dtype=float)
    fraction = (vdd / 2 - values[flips]) / (values[flips + 1] - values[flips])
    crossings = time[flips] + fraction * (time[flips + 1] - time[flips])
    return float(np.min(np.diff(crossings)))


def error_free_tail(result):
    """First bit from which every decoded bit to the end is correct, or None."""
    first = None
    for bit in range(len(result.expected), result.first_bit - 1, -1):
        if result.bits[bit - 1] != result.expected[bit - 1]:
            break
        first = bit
    return first
