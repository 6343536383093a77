"""Synthetic chain waveforms"""

import numpy as np

CARRIER = 2.4e9
PATTERN = "101100101110"


def chip_levels(pattern):
    return [level for bit in pattern for level in ((0, 1) if bit == "1" else (1, 0))]


def chain(pattern=PATTERN, bit=200e-9, data_start=400e-9, tail=300e-9, latency=41e-9,
          amplitude=0.4, depth=0.5, env_high=0.20, env_low=0.36, ref=0.28, release=10e-9,
          attack=1e-9, ripple=0.002, supply=-1.3e-6, lead_supply=-5e-6, out_chips=None,
          env_offsets=None, vdd=1.2, steps_per_period=12):
    """Waveforms of an ideal chain.

    env follows the carrier level with a first-order attack and release, ref is constant, out
    is the chip stream delayed by latency. out_chips replaces the chip stream at out, and
    env_offsets adds {chip index from the first bit: volts} to env's target in that chip.
    """
    chip = bit / 2
    levels = chip_levels(pattern)
    stop = data_start + len(pattern) * bit + tail
    time = np.arange(0.0, stop, 1 / (CARRIER * steps_per_period))

    # carrier level over time, high during the lead-in and after the pattern
    index = np.floor((time - data_start) / chip).astype(int)
    inside = (index >= 0) & (index < len(levels))
    carrier = np.ones_like(time)
    carrier[inside] = np.array(levels)[index[inside]]
    envelope = np.where(carrier == 1, 1.0, 1 - depth)
    rf = amplitude * envelope * np.sin(2 * np.pi * CARRIER * time)

    # env moves to each chip's target with its attack or release
    targets = np.where(carrier == 1, env_high, env_low)
    for chip_index, offset in (env_offsets or {}).items():
        targets[index == chip_index] += offset
    env = np.empty_like(time)
    level = env_high
    boundaries = np.flatnonzero(np.diff(targets)) + 1
    segments = np.split(np.arange(len(time)), boundaries)
    for segment in segments:
        target = targets[segment[0]]
        constant = attack if target < level else release
        elapsed = time[segment] - time[segment[0]]
        env[segment] = target + (level - target) * np.exp(-elapsed / constant)
        level = env[segment[-1]]
    env = env + ripple * np.sin(2 * np.pi * CARRIER * time + 0.7)

    # out is the chip stream, delayed
    stream = chip_levels(pattern) if out_chips is None else list(out_chips)
    delayed = np.floor((time - data_start - latency) / chip).astype(int)
    known = (delayed >= 0) & (delayed < len(stream))
    out = np.ones_like(time)
    out[known] = np.array(stream)[delayed[known]]
    out = out * vdd

    current = np.where(time < data_start + 2 * bit, lead_supply, supply)
    return {"time": time, "v(rf)": rf, "v(env)": env, "v(ref)": np.full_like(time, ref),
            "v(out)": out, "i(vdd)": current}


def shaped_out(pattern=PATTERN, bit=200e-9, data_start=400e-9, latency=41e-9, fall=0.0,
               rise=0.0, tail=300e-9, vdd=1.2, edge=1e-9):
    """out with 1 ns edges, each falling edge moved by fall and each rising edge by rise."""
    chip = bit / 2
    levels = [1, 1] + chip_levels(pattern) + [1, 1]
    start = data_start - 2 * chip + latency
    time = [0.0]
    out = [vdd]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = start + index * chip + (fall if levels[index] == 0 else rise)
            time += [at - edge / 2, at + edge / 2]
            out += [vdd * levels[index - 1], vdd * levels[index]]
    time.append(data_start + len(pattern) * bit + tail)
    out.append(vdd)
    return np.array(time), np.array(out)
