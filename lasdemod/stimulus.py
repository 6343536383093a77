"""Antenna envelopes for the chain benches"""

import argparse
import sys

FAST_PATTERN = "101100101110"
SLOW_PATTERN = "01101"
CONSTANT_PATTERN = "111111111111"

# The first counted bit is a 0 after a 0, so its high chip follows a single low chip while ref
# is still leaving the lead-in's level.
LONE_LOW_PATTERN = "100001011100"
PRBS_SEED = 0b1001011


def prbs7(seed, count):
    """Bits of the x^7 + x^6 + 1 sequence from a 7-bit seed, oldest first."""
    state = seed
    bits = []
    for _ in range(count):
        bits.append(str(state >> 6 & 1))
        state = (state << 1 | ((state >> 6) ^ (state >> 5)) & 1) & 0x7F
    return "".join(bits)


LOW_LEVEL = 0.5
EDGE_SHARE = 0.05

# onset, lead-in, bit period and pattern of each chain bench (times in ns)
# The chain benches start from a settled operating point, so their carrier starts at 100 ns.
BENCHES = {
    "chain_fast": dict(onset=100, lead_in=2000, bit=200, pattern=FAST_PATTERN),
    "chain_fast_lone_low": dict(onset=100, lead_in=2000, bit=200, pattern=LONE_LOW_PATTERN),
    "chain_constant": dict(onset=100, lead_in=2000, bit=200, pattern=CONSTANT_PATTERN),
    "chain_slow": dict(onset=100, lead_in=2000, bit=1000, pattern=SLOW_PATTERN),
    "chain_fast_prbs": dict(onset=100, lead_in=2000, bit=200, pattern=prbs7(PRBS_SEED, 12)),
    "chain_slow_prbs": dict(onset=100, lead_in=2000, bit=1000, pattern=prbs7(PRBS_SEED, 8)),
    "startup": dict(onset=1000, lead_in=0, bit=200, pattern=FAST_PATTERN + "010"),
    "startup_settled": dict(onset=100, lead_in=0, bit=200, pattern=FAST_PATTERN + "010"),
}


def chips(pattern):
    """IEEE 802.3 Manchester: a 1 is a low chip then a high chip."""
    levels = []
    for bit in pattern:
        levels += [LOW_LEVEL, 1.0] if bit == "1" else [1.0, LOW_LEVEL]
    return levels


def envelope(onset, lead_in, bit, pattern):
    chip = bit / 2
    edge = EDGE_SHARE * chip
    start = onset + lead_in

    # an unmodulated lead-in holds the high level from onset to the first bit
    segments = [(onset, 1.0)] if lead_in else []
    segments += [(start + index * chip, target) for index, target in enumerate(chips(pattern))]

    points = [(0.0, 0.0)]
    level = 0.0
    for time, target in segments:
        if target != level:
            points += [(time, level), (time + edge, target)]
            level = target
    points.append((start + len(pattern) * bit + bit, level))
    return points


def pwl_line(name, points):
    pairs = [f"{time:g}n {value:g}" for time, value in points]
    lines = [f"V{name} {name} 0 PWL("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    print(pwl_line("envelope", envelope(**BENCHES[args.bench])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
