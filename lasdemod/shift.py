"""Clamp-node shift and levels"""

from dataclasses import dataclass

import numpy as np

from lasdemod import raw
from lasdemod.manchester import chip_windows

CARRIER = 2.4e9


class ShiftError(Exception):
    pass


@dataclass
class ClampNode:
    shift: float
    mean: float
    top: float
    trough: float
    amplitude: float
    start: float
    stop: float


@dataclass
class ChipLevels:
    starts: np.ndarray
    levels: np.ndarray
    carrier: np.ndarray
    high: float
    low: float

    @property
    def swing(self):
        return self.low - self.high


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ShiftError("time and waveform must be 1-D and of equal length, 2 points or more")
    if np.any(np.diff(time) < 0):
        raise ShiftError("time is not monotonic")
    return time, values


def whole_periods(start, stop, frequency=CARRIER):
    """Window from start that holds as many whole carrier periods as fit before stop."""
    periods = int(np.floor((stop - start) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise ShiftError(f"window {start:g} to {stop:g} s holds no whole carrier period")
    return start, start + periods / frequency


def _inside(time, start, stop):
    if start < time[0] or stop > time[-1]:
        raise ShiftError(f"window {start:g} to {stop:g} s is outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")


def _cumulative(time, values):
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def mean(time, values, start, stop):
    """Mean of the piecewise-linear waveform between start and stop."""
    time, values = _check(time, values)
    _inside(time, start, stop)
    cumulative = _cumulative(time, values)
    ends = np.interp([start, stop], time, cumulative)
    return (ends[1] - ends[0]) / (stop - start)


def _clip(time, values, start, stop):
    """Samples inside the window, with the interpolated values at both ends."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def fundamental(time, values, start, stop, frequency=CARRIER):
    """Amplitude of the carrier component over the window."""
    time, values = _check(time, values)
    _inside(time, start, stop)
    time, values = _clip(time, values, start, stop)

    # fit offset, drift and carrier, weighted by time
    weights = np.zeros_like(time)
    weights[:-1] += np.diff(time) / 2
    weights[1:] += np.diff(time) / 2
    phase = 2 * np.pi * frequency * (time - start)
    basis = np.column_stack([np.ones_like(time), (time - start) / (stop - start),
                             np.cos(phase), np.sin(phase)])
    root = np.sqrt(weights)[:, None]
    fit, *_ = np.linalg.lstsq(basis * root, values * root[:, 0], rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def clamp_node(time, rf, node, start, stop, frequency=CARRIER):
    """Shift (rf's mean minus the node's), top, trough and carrier amplitude of a clamp node."""
    start, stop = whole_periods(start, stop, frequency)
    time, rf = _check(time, rf)
    time, node = _check(time, node)
    node_mean = mean(time, node, start, stop)
    _, inside = _clip(time, node, start, stop)
    return ClampNode(shift=mean(time, rf, start, stop) - node_mean, mean=node_mean,
                     top=float(np.max(inside)), trough=float(np.min(inside)),
                     amplitude=fundamental(time, node, start, stop, frequency),
                     start=start, stop=stop)


def clamp_nodes(path, nodes, start, stop, rf="v(rf)", frequency=CARRIER):
    """clamp_node for each named vector of a raw file's transient plot."""
    plot = raw.read(path, "tran")
    time = plot["time"].real
    source = plot.find(rf).real
    return {name: clamp_node(time, source, plot.find(name).real, start, stop, frequency)
            for name in nodes}


def smooth(time, values, frequency=CARRIER):
    """Mean over one carrier period centred on every sample that has a whole period around it."""
    time, values = _check(time, values)
    half = 0.5 / frequency
    keep = (time - half >= time[0]) & (time + half <= time[-1])
    if not np.any(keep):
        raise ShiftError("the data is shorter than one carrier period")
    cumulative = _cumulative(time, values)
    centres = time[keep]
    area = np.interp(centres + half, time, cumulative) - np.interp(centres - half, time, cumulative)
    return centres, area * frequency


def chip_levels(time, env, pattern, bit_period, data_start, first_bit=1, frequency=CARRIER):
    """Smoothed follower level over the middle half of every chip, and the worst of each kind.

    A high-carrier chip pulls the follower low, so its worst level is the highest one, and the
    worst low-carrier level is the lowest one.
    """
    centres, smoothed = smooth(time, env, frequency)
    starts, ends, carrier = chip_windows(pattern, bit_period, data_start, first_bit)
    quarter = (ends - starts) / 4
    levels = np.array([mean(centres, smoothed, begin + q, end - q)
                       for begin, end, q in zip(starts, ends, quarter)])
    return ChipLevels(starts=starts, levels=levels, carrier=carrier,
                      high=float(np.max(levels[carrier == 1])),
                      low=float(np.min(levels[carrier == 0])))


def shift_error_pct(model, transistors, least=0.1):
    """Largest model error in percent of the transistor shift, over matched pairs of shifts.

    A shift smaller than least (V) makes the percentage meaningless, so it is refused.
    """
    model = np.atleast_1d(np.asarray(model, dtype=float))
    transistors = np.atleast_1d(np.asarray(transistors, dtype=float))
    if model.shape != transistors.shape or not model.size:
        raise ShiftError("model and transistor shifts must pair up")
    small = np.abs(transistors) < least
    if np.any(small):
        raise ShiftError(f"transistor shift {transistors[small][0] * 1e3:.1f} mV is below "
                         f"{least * 1e3:.0f} mV, too small to compare in percent")
    return float(np.max(np.abs(model - transistors) / np.abs(transistors)) * 100)
