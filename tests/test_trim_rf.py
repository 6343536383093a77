import numpy as np
import pytest

from lasdemod import trim, trim_rf
from lasdemod.trim import TrimError


class Comparator(trim_rf.Search):
    """An ideal slicer whose trips in y follow the code: offset(code) = raw + slope * (code - 8)."""

    def __init__(self, raw, slope, hysteresis):
        self.raw = raw
        self.slope = slope
        self.hysteresis = hysteresis
        self.count = 0

    def trips(self, code):
        offset = self.raw + self.slope * (code - trim.NO_CORRECTION)
        return offset + self.hysteresis / 2, offset - self.hysteresis / 2

    def probe(self, code, level, rising):
        self.count += 1
        up, down = self.trips(code)
        return level >= up - 1e-12 if rising else level <= down + 1e-12


def settle(times, values, tester, step=1e-9):
    """env and a first-order ref from the tester's envelope, with the clamps' release, both relative
    to the full carrier."""
    time = np.arange(0, times[-1], step)
    envelope = np.interp(time, times, values)
    env = np.empty_like(time)
    ref = np.empty_like(time)
    shift = 0.0
    for index, value in enumerate(envelope):
        target = tester.release * (1 - value)
        lag = tester.release_time if target > shift else tester.attack_time
        shift += (target - shift) * step / lag
        env[index] = tester.gain * (1 - value) + shift
        ref[index] = env[0] if index == 0 else ref[index - 1] + (env[index - 1] - ref[index - 1]) * step / tester.tau
    return time, env, ref


# bracket and the next probe

def test_rising_trip_lies_between_held_and_flipped_levels():
    probes = [(-2e-3, False), (6e-3, True), (2e-3, False), (4e-3, True)]
    assert trim_rf.bracket(probes, True) == (2e-3, 4e-3)
    assert trim_rf.bracket(list(reversed(probes)), True) == (2e-3, 4e-3)


def test_falling_trip_lies_between_flipped_and_held_levels():
    probes = [(-6e-3, True), (1e-3, False), (-3e-3, True), (-1e-3, False)]
    assert trim_rf.bracket(probes, False) == (-3e-3, -1e-3)
    assert trim_rf.bracket(list(reversed(probes)), False) == (-3e-3, -1e-3)


def test_one_sided_probes_leave_the_other_bound_open():
    assert trim_rf.bracket([(1e-3, False), (3e-3, False)], True) == (3e-3, None)
    assert trim_rf.bracket([(1e-3, True)], False) == (1e-3, None)


def test_crossed_probes_fail():
    with pytest.raises(TrimError, match="not monotonic"):
        trim_rf.bracket([(2e-3, True), (5e-3, False)], True)
    with pytest.raises(TrimError, match="not monotonic"):
        trim_rf.bracket([(-2e-3, False), (4e-3, True)], False)


def test_next_level_doubles_away_then_halves():
    probes = []
    levels = []
    up = 9.3e-3
    while True:
        level = trim_rf.next_level(probes, True, 0.0, span=2e-3)
        if level is None:
            break
        levels.append(level)
        probes.append((level, level >= up))
    print("levels, mV:", [round(level * 1e3, 1) for level in levels])
    assert levels[:4] == pytest.approx([0.0, 2e-3, 6e-3, 14e-3])
    below, above = trim_rf.bracket(probes, True)
    assert above == pytest.approx(10e-3)
    assert above - below == pytest.approx(trim_rf.RESOLUTION)


def test_next_level_stops_at_the_reach():
    probes = [(0.0, False), (20e-3, False)]
    with pytest.raises(TrimError, match="beyond"):
        trim_rf.next_level(probes, True, 0.0, span=20e-3, reach=40e-3)


# offset per code from the probes

@pytest.mark.parametrize("raw, hysteresis", [(7.3e-3, 6.1e-3), (-11.6e-3, 4.4e-3), (0.2e-3, 8.9e-3)])
def test_measure_finds_a_known_comparator(raw, hysteresis):
    slicer = Comparator(raw, -2.5e-3, hysteresis)
    found = slicer.measure(trim.NO_CORRECTION)
    print(f"raw {raw * 1e3:+.2f} mV: found {found.offset * 1e3:+.2f} mV, hysteresis "
          f"{found.hysteresis * 1e3:.2f} mV in {slicer.count} probes")
    up, down = slicer.trips(trim.NO_CORRECTION)

    # each trip is the first probe past it on the coarse grid
    assert 0 <= found.up - up < trim_rf.COARSE
    assert 0 <= down - found.down < trim_rf.COARSE
    assert found.offset == pytest.approx(raw, abs=trim_rf.COARSE / 2)

    # with a guess the grid is fine
    found = slicer.measure(trim.NO_CORRECTION, guess=(up, down))
    assert 0 <= found.up - up < trim_rf.RESOLUTION
    assert 0 <= down - found.down < trim_rf.RESOLUTION


def test_measure_from_a_wrong_guess_still_brackets():
    slicer = Comparator(4e-3, -2.5e-3, 5e-3)
    found = slicer.measure(trim.NO_CORRECTION, guess=(-10e-3, -16e-3))
    assert found.offset == pytest.approx(4e-3, abs=trim_rf.RESOLUTION / 2)
    print(f"found {found.offset * 1e3:+.2f} mV in {slicer.count} probes from a guess 14 mV off")


def test_threshold_needs_a_flip_on_each_side():
    with pytest.raises(TrimError, match="no probe"):
        trim_rf.threshold([(1e-3, False)], [(-1e-3, True)])


# code choice

@pytest.mark.parametrize("raw, expected", [(7.4e-3, 0b1011), (-8.2e-3, 0b0101), (0.4e-3, 0b1000),
                                           (1.6e-3, 0b1001)])
def test_search_picks_the_code_nearest_zero(raw, expected):
    slicer = Comparator(raw, -2.5e-3, 6e-3)
    code, found = trim_rf.search(slicer, report=print)
    offsets = {known: threshold.offset for known, threshold in found.items()}
    print(f"raw {raw * 1e3:+.1f} mV: code {code:04b}, offsets "
          + ", ".join(f"{known:04b} {value * 1e3:+.1f}" for known, value in sorted(offsets.items())))
    assert code == expected
    assert code == trim.best_code(offsets, -1)
    assert abs(found[code].offset) <= 1.25e-3 + trim_rf.RESOLUTION / 2


def test_search_when_the_slope_is_half_the_nominal():
    slicer = Comparator(9e-3, -1.25e-3, 6e-3)
    code, found = trim_rf.search(slicer, report=print)
    assert code == 0b1111
    assert code in found


def test_search_fails_when_the_code_does_nothing():
    slicer = Comparator(9e-3, 0.0, 6e-3)
    with pytest.raises(TrimError):
        trim_rf.search(slicer, report=print)


# the tester's envelope

@pytest.mark.parametrize("reset, probe", [(-20e-3, 3e-3), (30e-3, 10e-3), (-4e-3, 16e-3),
                                          (12e-3, -8e-3)])
def test_balanced_probe_has_no_area(reset, probe):
    segments, index = trim_rf.balanced(reset, probe)
    area = sum(segment.level * segment.duration for segment in segments)
    assert area == pytest.approx(0, abs=1e-15)

    # the reset comes just before the probe, and a negative balance first
    assert segments[index].level == probe and segments[index].duration == trim_rf.DWELL
    assert segments[index - 1].level == reset
    assert all(abs(segment.level) <= max(abs(reset), abs(probe), trim_rf.BALANCE) + 1e-12 for segment in segments)
    if len(segments) == 3:
        balance = segments[0] if index == 2 else segments[2]
        assert (balance.level < 0) == (index == 2)


def test_tester_holds_y_on_a_first_order_reference():
    tester = trim_rf.Tester()
    tester.append(trim_rf.Segment(2e-6, envelope=1.0), 0.1e-6)
    tester.append(trim_rf.Segment(1e-6, envelope=trim_rf.BASELINE))
    starts = []
    for level in (-8e-3, 5e-3, 12e-3, -3e-3):
        starts.append(tester.append(trim_rf.Segment(200e-9, level)))
    time, env, ref = settle(*tester.points(), tester)
    y = ref - env
    for start, level in zip(starts, (-8e-3, 5e-3, 12e-3, -3e-3)):
        window = (time > start + 20e-9) & (time < start + 180e-9)
        print(f"held {level * 1e3:+.1f} mV: {y[window].min() * 1e3:+.2f} to {y[window].max() * 1e3:+.2f} mV")
        assert y[window] == pytest.approx(level, abs=0.2e-3)


def test_tester_refuses_a_carrier_above_the_clamped_level():
    tester = trim_rf.Tester()
    tester.append(trim_rf.Segment(1e-6, envelope=trim_rf.BASELINE))
    with pytest.raises(TrimError, match="envelope"):
        tester.append(trim_rf.Segment(1e-6, 30e-3))


def test_tester_refuses_a_segment_in_the_past():
    tester = trim_rf.Tester()
    tester.append(trim_rf.Segment(1e-6, envelope=1.0))
    with pytest.raises(TrimError, match="before"):
        tester.append(trim_rf.Segment(1e-6, envelope=1.0), 0.5e-6)


# watching out

def test_flips_in_each_direction():
    time = np.linspace(0, 1e-6, 1001)
    out = np.where(time > 0.4e-6, 1.2, 0.0)
    assert trim_rf.flips(time, out, 0.3e-6, 0.5e-6, 0.6, True)
    assert not trim_rf.flips(time, out, 0.1e-6, 0.3e-6, 0.6, True)
    assert trim_rf.flips(time, 1.2 - out, 0.3e-6, 0.5e-6, 0.6, False)
    assert not trim_rf.state_at(time, out, 0.3e-6, 0.6)
    assert trim_rf.state_at(time, out, 0.5e-6, 0.6)


def test_flips_without_samples_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(TrimError, match="no samples"):
        trim_rf.flips(time, time * 0, 2e-6, 3e-6, 0.6, True)


def test_pins_follow_each_code():
    points = trim_rf.pins([(0.0, 0b1000), (1e-6, 0b0111)], 1.2)
    assert points[3] == ([0.0, 1e-6, 1e-6 + 1e-9], [1.2, 1.2, 0.0])
    assert points[0] == ([0.0, 1e-6, 1e-6 + 1e-9], [0.0, 0.0, 1.2])


# fewer envelope points

def test_reduced_envelope_holds_y_as_the_full_one_does():
    held = {}
    for tolerance in (0.0, trim_rf.TOLERANCE):
        tester = trim_rf.Tester(tolerance=tolerance)
        tester.append(trim_rf.Segment(2e-6, envelope=1.0), 0.1e-6)
        tester.append(trim_rf.Segment(0.6e-6, envelope=trim_rf.BASELINE))
        for reset, probe in [(-20e-3, 0.0), (28e-3, 8e-3), (-30e-3, -10e-3)]:
            segments, _ = trim_rf.balanced(reset, probe)
            for segment in segments:
                tester.append(segment)
        time, env, ref = settle(*tester.points(), tester)
        held[tolerance] = (len(tester.times), time, ref - env)
    (full, time, y), (fewer, _, reduced_y) = held[0.0], held[trim_rf.TOLERANCE]
    error = np.abs(reduced_y - y)[time > 2.7e-6].max()
    print(f"{fewer} of {full} points, y moved by {error * 1e3:.3f} mV at most")
    assert error < 0.05e-3
    assert fewer < full


def test_reduction_keeps_the_ends_of_a_straight_line_only():
    times = np.linspace(0, 1e-6, 101)
    kept = trim_rf.reduced(times, 0.9 - 0.2 * times / 1e-6, 1e-4)
    assert list(kept) == [0, 100]


def test_reduction_stays_within_tolerance_of_a_ramp():
    times = np.linspace(0, 2e-6, 201)
    values = 0.8 + 0.15 * (1 - np.exp(-times / 185e-9))
    kept = trim_rf.reduced(times, values, 1e-4)
    rebuilt = np.interp(times, times[kept], values[kept])
    print(f"{len(kept)} of {len(times)} points, worst error {np.abs(rebuilt - values).max():.2e}")
    assert kept[0] == 0 and kept[-1] == len(times) - 1
    assert np.abs(rebuilt - values).max() <= 1e-4
    assert len(kept) < len(times) / 5


def test_reduction_keeps_an_edge_and_drops_repeated_points():
    times = np.array([0.0, 1e-6, 1e-6, 1e-6 + 5e-9, 2e-6, 3e-6])
    values = np.array([1.0, 1.0, 1.0, 0.8, 0.8, 0.8])
    kept = trim_rf.reduced(times, values, 1e-4)
    assert list(zip(times[kept], values[kept])) == [(0.0, 1.0), (1e-6, 1.0), (1e-6 + 5e-9, 0.8), (3e-6, 0.8)]


def test_each_probe_fits_one_alter():
    tester = trim_rf.Tester()
    tester.append(trim_rf.Segment(trim_rf.LEAD_IN - trim_rf.ONSET, envelope=1.0), trim_rf.ONSET)
    tester.append(trim_rf.Segment(trim_rf.SETTLE, envelope=trim_rf.BASELINE))
    for reset, probe in [(-20e-3, 0.0), (-14e-3, 6e-3), (28e-3, 8e-3), (-30e-3, -10e-3)]:
        halt = tester.time
        segments, _ = trim_rf.balanced(reset, probe)
        start = halt + 2 * trim_rf.EDGE
        for segment in segments:
            tester.append(segment, start)
            start = None
        times, values = tester.points(halt)
        assert times[0] <= halt < times[1]
        assert 2 * len(times) + 4 <= trim_rf.ALTER_WORDS
    print(f"{len(tester.times)} points over {tester.time * 1e6:.1f} us, at most {len(times)} a probe")


# fixture

def test_schematic_shifter_takes_its_own_port():
    schematic = ".subckt lasdemod_shifter rf env\nXC1 v1 rf cap_cmim w=20u l=20u\n.ends\n"
    extracted = ".subckt lasdemod_shifter rf env\nX0 p1 vss vss vss sg13_lv_pmos\nC0 rf vss 1f\n.ends\n"
    assert not trim_rf.drawn_port(schematic)
    assert trim_rf.drawn_port(extracted)
    assert f"cport={trim_rf.model.SCHEMATIC_PORT}" in trim_rf.deck("h", "n", 1.2, drawn=False)
    assert "cport" not in trim_rf.deck("h", "n", 1.2, drawn=True)
