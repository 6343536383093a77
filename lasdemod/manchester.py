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


def window_means(time, cumulative, starts, ends):
    """Mean of a piecewise-linear waveform over each window, from its running integral."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    area = np.interp(ends, time, cumulative) - np.interp(starts, time, cumulative)
    return area / (ends - starts)


def find_latency(time, out, bits, bit_period, data_start, first_bit=1, steps=1000):
    """Latency in 0 .. one bit at which out best matches the expected chip waveform."""
    time, cumulative = integral(time, out)
    level = (np.max(out) + np.min(out)) / 2
    cumulative = cumulative - level * (time - time[0])

    # sign the counted chips
    signs = 2.0 * np.array(chips(bits[first_bit - 1:])) - 1
    chip = bit_period / 2
    edges = data_start + (first_bit - 1) * bit_period + chip * np.arange(len(signs) + 1)

    # correlate at every latency
    latencies = np.linspace(0.0, bit_period, steps + 1)
    shifted = edges[None, :] + latencies[:, None]
    areas = np.diff(np.interp(shifted, time, cumulative), axis=1)
    score = areas @ signs
    return latencies[int(np.argmax(score))], score


def decode(time, out, pattern, bit_period, data_start, first_bit=3, latency=None, least=0.5):
    """Decode every bit of the pattern from out and count the wrong ones from first_bit on.

    A bit is decided by the sign of its second half's mean minus its first half's. A difference
    below least times the swing of out decides nothing, because an inverted stream one chip
    late matches the expected one except for ties at every bit edge.
    """
    bits = parse_pattern(pattern)
    if not 1 <= first_bit <= len(bits):
        raise DecodeError(f"first counted bit {first_bit} is outside the {len(bits)}-bit pattern")
    if bit_period <= 0:
        raise DecodeError(f"bit period {bit_period} is not positive")
    time, cumulative = integral(time, out)
    if latency is None:
        latency, _ = find_latency(time, out, bits, bit_period, data_start, first_bit)

    # compare the half-bit means
    starts = data_start + latency + bit_period * np.arange(len(bits))
    middles = starts + bit_period / 2
    ends = starts + bit_period
    first = window_means(time, cumulative, starts, middles)
    second = window_means(time, cumulative, middles, ends)

    # reject windows past the data or without a clear step
    span = (time >= starts[0]) & (time <= ends[-1])
    values = np.asarray(out, dtype=float)[span]
    swing = float(np.ptp(values)) if values.size else 0.0
    decoded = []
    for start, end, difference in zip(starts, ends, second - first):
        if start < time[0] or end > time[-1] or abs(difference) <= least * swing or not swing:
            decoded.append(None)
        else:
            decoded.append(1 if difference > 0 else 0)

    errors = sum(got != want for got, want in zip(decoded[first_bit - 1:], bits[first_bit - 1:]))
    return Decoded(errors, latency, decoded, bits, first_bit, bit_period, data_start)


def error_free_tail(result):
    """First bit from which every decoded bit to the end is correct, or None."""
    first = None
    for bit in range(len(result.expected), result.first_bit - 1, -1):
        if result.bits[bit - 1] != result.expected[bit - 1]:
            break
        first = bit
    return first
