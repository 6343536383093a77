import numpy as np
import pytest

import rawfiles
import synthetic
from lasdemod import manchester, raw

PATTERN = synthetic.PATTERN
BIT = 200e-9
START = 400e-9


def stream(out_chips=None, latency=41e-9, bit=BIT, pattern=PATTERN, tail=300e-9):
    waves = synthetic.chain(pattern=pattern, bit=bit, latency=latency, out_chips=out_chips,
                            tail=tail)
    return waves["time"], waves["v(out)"]


def decode(time, out, pattern=PATTERN, bit=BIT, **options):
    return manchester.decode(time, out, pattern, bit, START, 3, vdd=1.2, **options)


def test_chips_follow_ieee_802_3():
    assert manchester.chips([1, 0]) == [0, 1, 1, 0]


def test_clean_stream():
    result = decode(*stream())
    print(f"latency {result.latency * 1e9:.2f} ns, bits {result.bits}")
    assert result.errors == 0
    assert result.bits == [int(bit) for bit in PATTERN]
    assert result.latency == pytest.approx(41e-9, abs=0.5e-9)


@pytest.mark.parametrize("latency", [3e-9, 41e-9, 97e-9, 160e-9])
def test_latency_found_within_one_bit(latency):
    result = decode(*stream(latency=latency))
    assert result.errors == 0
    assert result.latency == pytest.approx(latency, abs=0.5e-9)


def test_slow_bits():
    pattern = "01101"
    time, out = stream(latency=120e-9, bit=1e-6, pattern=pattern)
    result = decode(time, out, pattern, 1e-6)
    assert result.errors == 0
    assert result.latency == pytest.approx(120e-9, abs=2e-9)


def test_wrong_bit_period_fails():
    time, out = stream()
    assert decode(time, out, bit=2 * BIT).errors > 0
    assert decode(time, out, bit=BIT / 2).errors > 0


def test_inverted_output_counts_errors():
    time, out = stream()
    inverted = 1.2 - out
    result = decode(time, inverted)
    print(f"inverted: {result.errors} errors at latency {result.latency * 1e9:.1f} ns")
    assert result.errors >= 3


def test_inverted_convention_decodes_every_bit_wrong():
    # G. E. Thomas coding, a 1 is high then low
    thomas = [level for bit in PATTERN for level in ((1, 0) if bit == "1" else (0, 1))]
    time, out = stream(out_chips=thomas)
    result = decode(time, out, latency=41e-9)
    assert result.errors == len(PATTERN) - 2
    assert result.bits == [1 - int(bit) for bit in PATTERN]
    assert decode(time, out).errors > 0


def test_single_wrong_bit_counted():
    chips = synthetic.chip_levels(PATTERN)
    chips[8], chips[9] = chips[9], chips[8]
    result = decode(*stream(out_chips=chips))
    assert result.errors == 1
    assert result.wrong() == [5]


def test_bits_before_the_first_counted_one_are_ignored():
    chips = synthetic.chip_levels(PATTERN)
    chips[2], chips[3] = chips[3], chips[2]
    result = decode(*stream(out_chips=chips))
    assert result.bits[1] != int(PATTERN[1])
    assert result.errors == 0


def test_stuck_output_is_all_errors():
    time, out = stream()
    for level in (0.0, 1.2):
        result = decode(time, np.full_like(out, level))
        assert result.errors == len(PATTERN) - 2


def test_bit_past_the_end_is_an_error():
    time, out = stream(tail=0)
    result = decode(time, out, latency=41e-9)
    print(f"decoded {result.bits}")
    assert result.bits[-1] is None
    assert result.errors == 1


def test_error_free_tail():
    chips = synthetic.chip_levels(PATTERN)
    for bit in (3, 6):
        chips[2 * bit - 2], chips[2 * bit - 1] = chips[2 * bit - 1], chips[2 * bit - 2]
    result = decode(*stream(out_chips=chips))
    assert result.wrong() == [3, 6]
    assert manchester.error_free_tail(result) == 7

    result = decode(*stream())
    assert manchester.error_free_tail(result) == 3

    chips = synthetic.chip_levels(PATTERN)
    chips[-2], chips[-1] = chips[-1], chips[-2]
    assert manchester.error_free_tail(decode(*stream(out_chips=chips))) is None


def test_from_raw_file_and_truncated(cases):
    waves = synthetic.chain()
    path = rawfiles.write(cases / "out.raw", {"time": waves["time"], "v(out)": waves["v(out)"]})
    plot = raw.read(path)
    assert decode(plot["time"], plot["v(out)"]).errors == 0

    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize("pattern", ["", "10201", "abc"])
def test_bad_pattern(pattern):
    time, out = stream()
    with pytest.raises(manchester.DecodeError):
        decode(time, out, pattern=pattern)


def test_bad_inputs():
    time, out = stream()
    with pytest.raises(manchester.DecodeError):
        decode(time[::-1], out)
    with pytest.raises(manchester.DecodeError):
        decode(time, out[:-1])
    with pytest.raises(manchester.DecodeError):
        manchester.decode(time, out, PATTERN, BIT, START, 13, vdd=1.2)


def test_jittered_slow_edges_decode():
    # edges of 2 ns, each moved by up to 12 ns, as a slicer's data-dependent delay does
    chips = [1] * 4 + synthetic.chip_levels(PATTERN) + [1] * 4
    edges = START - 4 * BIT / 2 + BIT / 2 * np.arange(len(chips) + 1) + 41e-9
    jitter = np.random.default_rng(7).uniform(-12e-9, 12e-9, len(edges))
    time = [0.0]
    out = [1.2]
    for index in range(1, len(chips)):
        if chips[index] != chips[index - 1]:
            at = edges[index] + jitter[index]
            time += [at - 1e-9, at + 1e-9]
            out += [1.2 * chips[index - 1], 1.2 * chips[index]]
    time.append(edges[-1] + BIT)
    out.append(1.2)
    result = decode(np.array(time), np.array(out))
    assert result.errors == 0
    assert result.latency == pytest.approx(41e-9, abs=5e-9)


def test_low_chip_only_at_its_end_is_an_error():
    # the slicer releases late, so out falls only 10 ns before each low chip ends
    time, out = synthetic.shaped_out(fall=90e-9)
    assert manchester.decode(time, out, PATTERN, BIT, START, 3, latency=41e-9, vdd=1.2).errors > 0
    result = decode(time, out)
    print(f"late release: {result.errors} errors at {result.latency * 1e9:.1f} ns, {result.bits}")
    assert result.errors > 0


def test_clean_narrow_chips_decode():
    # every chip 80 ns wide, centred on its slot
    time, out = synthetic.shaped_out(fall=10e-9, rise=-10e-9)
    result = decode(time, out)
    assert result.errors == 0
    assert result.latency == pytest.approx(41e-9, abs=2e-9)


@pytest.mark.parametrize("fall, rise", [(20e-9, -20e-9), (-20e-9, 20e-9)])
def test_unequal_chips_in_both_orders_decode(fall, rise):
    # 60 ns low and 140 ns high single chips, then the reverse
    assert decode(*synthetic.shaped_out(fall=fall, rise=rise)).errors == 0


@pytest.mark.parametrize("fall, rise", [(35e-9, -35e-9), (-35e-9, 35e-9)])
def test_too_unequal_chips_in_both_orders_fail(fall, rise):
    # 30 ns single chips miss their middle half whatever the latency
    result = decode(*synthetic.shaped_out(fall=fall, rise=rise))
    print(f"30 ns chips: {result.errors} errors, {result.bits}")
    assert result.errors > 0


def test_level_between_the_thresholds_is_an_error():
    time, out = stream()
    chips = synthetic.chip_levels(PATTERN)
    assert decode(time, np.where(out > 0.6, 0.75 * 1.2, out)).errors == 0
    assert decode(time, np.where(out > 0.6, 0.65 * 1.2, out)).errors == len(PATTERN) - 2
    assert decode(time, np.where(out < 0.6, 0.35 * 1.2, out)).errors == len(PATTERN) - 2
    assert chips


@pytest.mark.parametrize("fall, rise, shortest", [(10e-9, -10e-9, 80e-9), (-15e-9, 15e-9, 70e-9)])
def test_shortest_chip_in_both_orders(fall, rise, shortest):
    time, out = synthetic.shaped_out(fall=fall, rise=rise)
    counted = START + 2 * BIT + 41e-9, START + len(PATTERN) * BIT + 41e-9
    found = manchester.shortest_chip(time, out, *counted, 1.2)
    assert found == pytest.approx(shortest, abs=0.2e-9)


def test_shortest_chip_needs_edges_and_data():
    time, out = synthetic.shaped_out()
    with pytest.raises(manchester.DecodeError, match="crosses"):
        manchester.shortest_chip(time, np.full_like(out, 1.2), START, START + BIT, 1.2)
    with pytest.raises(manchester.DecodeError, match="not recorded"):
        manchester.shortest_chip(time, out, START, time[-1] + BIT, 1.2)
