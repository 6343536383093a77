import numpy as np
import pytest

import rawfiles
import synthetic
from lasdemod import raw, shift

CARRIER = shift.CARRIER
PERIOD = 1 / CARRIER


def grid(stop=60e-9, seed=3):
    # uneven steps of at most 20 ps, as ngspice takes them
    steps = np.random.default_rng(seed).uniform(5e-12, 20e-12, int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def carrier(time, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * CARRIER * time + phase)


def test_known_clamp_node():
    time = grid()
    rf = carrier(time, 0.4)
    sh = carrier(time, 0.35, 0.2) - 0.23

    # a window of 50.3 periods would bias a plain mean by several mV
    node = shift.clamp_node(time, rf, sh, 5e-9, 5e-9 + 50.3 * PERIOD)
    print(node)
    assert node.stop - node.start == pytest.approx(50 * PERIOD)
    assert node.shift == pytest.approx(0.23, abs=0.2e-3)
    assert node.mean == pytest.approx(-0.23, abs=0.2e-3)
    assert node.amplitude == pytest.approx(0.35, abs=1e-3)
    assert node.top == pytest.approx(0.12, abs=2e-3)
    assert node.trough == pytest.approx(-0.58, abs=2e-3)


def test_shift_counts_from_the_rf_mean():
    time = grid()
    rf = carrier(time, 0.4) + 0.05
    node = carrier(time, 0.3) - 0.2
    assert shift.clamp_node(time, rf, node, 1e-9, 40e-9).shift == pytest.approx(0.25, abs=0.2e-3)

    # a node above rf has a negative shift, so swapped inputs swap the sign
    assert shift.clamp_node(time, node, rf, 1e-9, 40e-9).shift == pytest.approx(-0.25, abs=0.2e-3)


def test_equal_means_give_equal_shifts():
    time = grid()
    rf = carrier(time, 0.4)
    v1 = carrier(time, 0.38) - 0.25
    sh = carrier(time, 0.33, 0.4) - 0.25
    levels = {name: shift.clamp_node(time, rf, node, 2e-9, 50e-9)
              for name, node in (("v1", v1), ("sh", sh))}
    assert levels["v1"].shift == pytest.approx(0.25, abs=0.2e-3)
    assert levels["sh"].shift == pytest.approx(0.25, abs=0.2e-3)
    assert levels["v1"].amplitude == pytest.approx(0.38, abs=1e-3)
    assert levels["sh"].amplitude == pytest.approx(0.33, abs=1e-3)
    assert levels["v1"].top - levels["sh"].top == pytest.approx(0.05, abs=3e-3)


def test_shift_crossing_zero():
    # the node's mean drifts from +40 mV to -40 mV, so the shift goes from -40 to +40 mV
    time = grid(100e-9)
    rf = carrier(time, 0.4)
    node = carrier(time, 0.39) + 0.04 - 0.8e6 * time
    shifts = []
    for start in (0.0, 40e-9, 50e-9 - 6 * PERIOD, 60e-9, 90e-9):
        stop = start + 12 * PERIOD
        centre = start + 6 * PERIOD
        found = shift.clamp_node(time, rf, node, start, stop).shift
        assert found == pytest.approx(-0.04 + 0.8e6 * centre, abs=0.2e-3)
        shifts.append(found)
    print("shifts", [f"{value * 1e3:.2f} mV" for value in shifts])
    assert shifts[0] < 0 < shifts[-1]
    assert abs(shifts[2]) < 0.2e-3


def test_window_holds_whole_periods_only():
    time = grid()
    with pytest.raises(shift.ShiftError, match="no whole carrier period"):
        shift.clamp_node(time, carrier(time, 0.4), carrier(time, 0.3), 1e-9, 1e-9 + 0.9 * PERIOD)
    with pytest.raises(shift.ShiftError, match="outside the data"):
        shift.clamp_node(time, carrier(time, 0.4), carrier(time, 0.3), 50e-9, 70e-9)


def test_smooth_removes_the_carrier():
    time = grid()
    centres, smoothed = shift.smooth(time, carrier(time, 0.01) + 0.2)
    assert np.max(np.abs(smoothed - 0.2)) < 0.1e-3
    assert centres[0] >= PERIOD / 2


def env_case(offsets):
    waves = synthetic.chain(env_offsets=offsets, release=5e-9)
    return shift.chip_levels(waves["time"], waves["v(env)"], synthetic.PATTERN, 200e-9, 400e-9, 3)


def test_chip_levels():
    levels = env_case({})
    assert levels.high == pytest.approx(0.20, abs=1e-3)
    assert levels.low == pytest.approx(0.36, abs=2e-3)
    assert levels.swing == pytest.approx(0.16, abs=2e-3)
    assert len(levels.levels) == 20


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_worst_high_chip_in_both_orders(first, second):
    # chips 5 and 14 from bit 1 have a high carrier, and env rises there by the offsets
    levels = env_case({5: first, 14: second})
    assert levels.carrier[5 - 4] == 1 and levels.carrier[14 - 4] == 1
    assert levels.high == pytest.approx(0.20 + max(first, second), abs=1e-3)


@pytest.mark.parametrize("first, second", [(-0.04, -0.02), (-0.02, -0.04)])
def test_worst_low_chip_in_both_orders(first, second):
    levels = env_case({4: first, 16: second})
    assert levels.carrier[4 - 4] == 0 and levels.carrier[16 - 4] == 0
    assert levels.low == pytest.approx(0.36 + min(first, second), abs=2e-3)


def test_swapped_carrier_polarity_shows_in_the_levels():
    waves = synthetic.chain(env_high=0.36, env_low=0.20, release=1e-9)
    levels = shift.chip_levels(waves["time"], waves["v(env)"], synthetic.PATTERN, 200e-9, 400e-9, 3)
    assert levels.swing == pytest.approx(-0.16, abs=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_shift_error_picks_the_worst_in_both_orders(order):
    model = [0.21, 0.33][::order]
    transistors = [0.20, 0.30][::order]
    assert shift.shift_error_pct(model, transistors) == pytest.approx(10.0)
    assert shift.shift_error_pct([0.18, 0.30][::order], transistors) == pytest.approx(10.0)
    assert shift.shift_error_pct([0.19, 0.30][::order], transistors) == pytest.approx(5.0)


@pytest.mark.parametrize("measured", [0.0, 0.02, -0.05])
def test_shift_error_refuses_small_shifts(measured):
    with pytest.raises(shift.ShiftError, match="too small"):
        shift.shift_error_pct([0.2, 0.0], [0.2, measured])


def test_extractor_from_raw_and_truncated(cases):
    time = grid()
    columns = {"time": time, "v(rf)": carrier(time, 0.4), "v(xdut.v1)": carrier(time, 0.38) - 0.25,
               "v(xdut.sh)": carrier(time, 0.33) - 0.30}
    path = rawfiles.write(cases / "shifter.raw", columns)
    levels = shift.clamp_nodes(path, ["v(v1)", "v(sh)"], 10e-9, 50e-9)
    assert levels["v(v1)"].shift == pytest.approx(0.25, abs=0.2e-3)
    assert levels["v(sh)"].shift == pytest.approx(0.30, abs=0.2e-3)

    data = path.read_bytes()
    path.write_bytes(data[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        shift.clamp_nodes(path, ["v(v1)", "v(sh)"], 10e-9, 50e-9)

    path.write_bytes(data)
    with pytest.raises(raw.RawError, match="no vector"):
        shift.clamp_nodes(path, ["v(v2)"], 10e-9, 50e-9)
