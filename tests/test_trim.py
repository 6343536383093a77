import os
import subprocess
import sys

import numpy as np
import pytest

import synthetic
from lasdemod import trim

ROOT = synthetic.__file__.rsplit("/tests/", 1)[0]
ENV = trim.ENV


def comparator(run, trips, delay=30e-9, inverted=False, step=5e-9):
    """cmp of an ideal comparator with hysteresis whose trips (up, down) follow the code of each part."""
    times, levels = run.points()
    time = np.arange(0, run.stop + step, step)
    ref = np.interp(time, times, levels)
    part = np.searchsorted([starts[0] for starts in run.starts], time, side="right") - 1
    high = False
    state = np.zeros_like(time, dtype=bool)
    for index, level in enumerate(ref):
        up, down = trips[run.codes[part[index]]]
        if not high and level > up:
            high = True
        elif high and level < down:
            high = False
        state[index] = high
    shift = int(round(delay / step))
    state = np.concatenate((np.zeros(shift, dtype=bool), state[: len(state) - shift]))
    if inverted:
        state = ~state
    return time, np.where(state, 1.2, 0.0)


def trips_of(offset, hysteresis, env=ENV):
    return env + offset + hysteresis / 2, env + offset - hysteresis / 2


def measure_once(staircase, offset, hysteresis, **options):
    run = trim.Run((trim.NO_CORRECTION,), (staircase,), dwell=100e-9)
    time, cmp = comparator(run, {trim.NO_CORRECTION: trips_of(offset, hysteresis)}, **options)
    return trim.trip_points(time, cmp, run, 0.6)[0]


@pytest.mark.parametrize("inverted", [False, True])
@pytest.mark.parametrize("offset, hysteresis", [(6.23e-3, 18.31e-3), (-11.13e-3, 9.24e-3),
                                                (0.11e-3, 30.37e-3)])
def test_coarse_then_fine_finds_a_known_comparator(offset, hysteresis, inverted):
    coarse = measure_once(trim.wide(ENV), offset, hysteresis, inverted=inverted)
    found = measure_once(trim.refine(coarse), offset, hysteresis, inverted=inverted)
    print(f"coarse {coarse.down * 1e3:.1f} to {coarse.up * 1e3:.1f} mV, fine offset "
          f"{found.offset * 1e3:.2f} mV, hysteresis {found.hysteresis * 1e3:.2f} mV")

    # each trip is the first 0.5 mV step past the threshold
    up, down = trips_of(offset, hysteresis)
    assert 0 <= found.up - up < 0.5e-3
    assert 0 <= down - found.down < 0.5e-3
    assert found.offset == pytest.approx(offset, abs=0.25e-3)
    assert 29e-9 < found.delay < 37e-9


def test_fine_window_steps_in_half_millivolts():
    found = measure_once(trim.around(ENV + 8e-3, ENV - 2e-3, 1e-3), 3.1e-3, 10.4e-3)
    assert found.up == pytest.approx(ENV + 8.5e-3, abs=1e-9)
    assert found.down == pytest.approx(ENV - 2.5e-3, abs=1e-9)
    assert found.offset == pytest.approx(3.0e-3, abs=1e-9)
    assert found.hysteresis == pytest.approx(11.0e-3, abs=1e-9)


def test_fine_window_approaches_each_trip():
    stairs = trim.around(ENV + 8e-3, ENV - 2e-3, 1e-3)
    assert stairs.lead == 4
    assert stairs.rise[0] == pytest.approx(ENV + 5e-3) and stairs.rise[-1] == pytest.approx(ENV + 9e-3)
    assert stairs.fall[0] == pytest.approx(ENV + 1e-3) and stairs.fall[-1] == pytest.approx(ENV - 3e-3)
    assert stairs.top == pytest.approx(ENV + 13e-3) and stairs.reset == pytest.approx(ENV - 7e-3)
    assert np.allclose(np.diff(stairs.rise), 0.5e-3) and np.allclose(np.diff(stairs.fall), -0.5e-3)


@pytest.mark.parametrize("offset, hysteresis, words", [
    (9.0e-3, 10e-3, "never flips between"),          # above the rising window
    (1.2e-3, 10e-3, "within the approach"),          # rising trip in the approach
    (2.0e-3, 12e-3, "never flips back"),             # falling trip below the window
    (4.5e-3, 7e-3, "flips back at .* within the approach"),
])
def test_trip_outside_its_window_is_a_miss(offset, hysteresis, words):
    stairs = trim.around(ENV + 8e-3, ENV - 2e-3, 1e-3)
    found = measure_once(stairs, offset, hysteresis)
    print(found)
    assert isinstance(found, trim.Miss)
    assert __import__("re").search(words, str(found))


def test_glitch_while_rising_fails():
    stairs = trim.around(ENV + 5e-3, ENV - 5e-3, 2e-3)
    run = trim.Run((8,), (stairs,), dwell=100e-9)
    time, cmp = comparator(run, {8: trips_of(0.0, 10e-3)})
    up = np.flatnonzero(cmp > 0.6)[0]
    cmp[up + 3: up + 6] = 0.0
    with pytest.raises(trim.TrimError, match="while ref still rises") as error:
        trim.trip_points(time, cmp, run, 0.6)
    assert not isinstance(error.value, trim.Miss)


def test_short_run_fails():
    stairs = trim.around(ENV + 5e-3, ENV - 5e-3, 2e-3)
    run = trim.Run((8,), (stairs,), dwell=100e-9)
    time, cmp = comparator(run, {8: trips_of(0.0, 10e-3)})
    keep = time < run.stop / 2
    with pytest.raises(trim.TrimError, match="before the staircase"):
        trim.trip_points(time[keep], cmp[keep], run, 0.6)


@pytest.mark.parametrize("first, second", [((4.1e-3, 7.2e-3), (-9.3e-3, 5.1e-3)),
                                           ((-9.3e-3, 5.1e-3), (4.1e-3, 7.2e-3))])
def test_each_code_of_a_run_has_its_own_trips(first, second):
    codes = (0b0101, 0b1010)
    trips = {codes[0]: trips_of(*first), codes[1]: trips_of(*second)}
    staircases = tuple(trim.around(*trips[code], 1e-3) for code in codes)
    run = trim.Run(codes, staircases, dwell=100e-9)
    time, cmp = comparator(run, trips)
    found = trim.trip_points(time, cmp, run, 0.6)
    print([f"{result.offset * 1e3:.2f}" for result in found])
    for result, (offset, hysteresis) in zip(found, (first, second)):
        assert result.offset == pytest.approx(offset, abs=0.25e-3)
        assert 0 <= result.hysteresis - hysteresis < 1e-3

    # the trim pins follow the supply ramp, then change at the second part
    times, values = run.pins(0, 1.2)
    assert list(values) == [0.0, 1.2, 1.2, 0.0]
    assert times[2] == pytest.approx(run.starts[1][0])


def test_around_fails_on_crossed_trips():
    with pytest.raises(trim.TrimError, match="below the falling trip"):
        trim.around(ENV - 4e-3, ENV + 4e-3, 1e-3)


def test_on_grid_counts_steps_from_env():
    assert trim.on_grid(ENV + 1.3e-3, ENV) == pytest.approx(ENV + 1.5e-3)
    assert trim.on_grid(ENV - 1.2e-3, ENV) == pytest.approx(ENV - 1.0e-3)


def test_predict_between_and_beyond_measured_codes():
    found = {4: trim.Threshold(0.210, 0.200), 8: trim.Threshold(0.200, 0.192),
             12: trim.Threshold(0.188, 0.180)}
    assert trim.predict(found, 6) == pytest.approx((0.205, 0.196))
    assert trim.predict(found, 10) == pytest.approx((0.194, 0.186))
    assert trim.predict(found, 0) == pytest.approx((0.220, 0.208))
    assert trim.predict(found, 15) == pytest.approx((0.179, 0.171))
    with pytest.raises(trim.TrimError):
        trim.predict({8: found[8]}, 6)


@pytest.mark.parametrize("direction", [1, -1])
def test_best_code_needs_both_codes_around_the_zero(direction):
    offsets = {4: -3.0e-3 * direction, 8: 1.9e-3 * direction}
    assert trim.best_code(offsets, direction) is None
    assert trim.next_codes(offsets, direction) == [5, 7]
    offsets[5] = -0.7e-3 * direction
    offsets[6] = 0.6e-3 * direction
    assert trim.best_code(offsets, direction) == 6
    offsets[6] = 0.7e-3 * direction
    # a tie goes to the code below the zero
    assert trim.best_code(offsets, direction) == 5


def test_best_code_at_the_ends_of_the_range():
    assert trim.best_code({0: 2.0e-3, 4: 9.0e-3}, 1) == 0
    assert trim.best_code({15: -2.0e-3, 12: -9.0e-3}, 1) == 15
    assert trim.best_code({14: -2.0e-3, 12: -9.0e-3}, 1) is None


def slicer(raw_offset, lsb, direction, hysteresis=9e-3, drift_mv=(0, 0, 0)):
    """Trips of a slicer with a linear trim at each condition."""
    shifts = {condition.name: shift * 1e-3 for condition, shift in zip(trim.CONDITIONS, drift_mv)}

    def trips(code, condition):
        offset = raw_offset + direction * lsb * (code - trim.NO_CORRECTION) + shifts[condition.name]
        return trips_of(offset, hysteresis, condition.env)

    return trips


def bench_of(trips, calls=None, draws=None):
    """measure(codes, staircases, condition) on the ideal comparator."""

    def measure(codes, staircases, condition):
        if calls is not None:
            calls.append((tuple(codes), condition.name))
        run = trim.Run(tuple(codes), tuple(staircases), dwell=100e-9)
        levels = {code: trips(code, condition) for code in codes}
        if draws is not None:
            shift = draws(condition)
            levels = {code: (up + shift, down + shift) for code, (up, down) in levels.items()}
        time, cmp = comparator(run, levels)
        return trim.trip_points(time, cmp, run, condition.vdd / 2, condition.env)

    return measure


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("raw_offset, lsb", [(13.2e-3, 2.9e-3), (-17.4e-3, 2.6e-3),
                                             (0.4e-3, 3.0e-3), (4.6e-3, 2.2e-3)])
def test_procedure_finds_the_best_code(raw_offset, lsb, direction):
    trips = slicer(raw_offset, lsb, direction)
    calls = []
    figures = trim.procedure(bench_of(trips, calls))
    first = trim.CONDITIONS[0]
    measured = {code: sum(trips(code, first)) / 2 - first.env for code in range(16)}
    best = min(range(16), key=lambda code: (abs(measured[code]), code))
    print(f"code {figures['code']:04b} after {len(calls)} runs")
    assert figures["code"] == best or abs(measured[figures["code"]]) <= abs(measured[best]) + 0.5e-3
    assert figures["offset_raw_mv"] == pytest.approx(raw_offset * 1e3, abs=0.25)
    assert figures["offset_trimmed_mv"] == pytest.approx(measured[figures["code"]] * 1e3, abs=0.25)
    assert 4.5 <= figures["half_hysteresis_min_mv"] <= figures["half_hysteresis_max_mv"] < 5.0
    assert calls[0] == ((0b1000,), first.name)


def test_procedure_order_of_runs():
    calls = []
    figures = trim.procedure(bench_of(slicer(-3.1e-3, 2.1e-3, -1), calls))
    names = [condition.name for condition in trim.CONDITIONS]
    assert figures["code"] == 0b0111
    assert calls == [((0b1000,), names[0]), ((0b1000,), names[0]), ((0b0100, 0b1100), names[0]),
                     ((0b0110, 0b0111), names[0]), ((0b0111,), names[1]), ((0b0111,), names[2]),
                     ((0b0110, 0b0111), names[0])]


def test_procedure_searches_widely_when_the_direction_is_not_the_nominal_one():
    calls = []
    figures = trim.procedure(bench_of(slicer(13.2e-3, 2.9e-3, 1), calls))
    assert figures["code"] == 0b0011
    assert figures["offset_trimmed_mv"] == pytest.approx(-1.5, abs=0.25)
    # both polarity codes miss their windows and the widened ones, then are searched widely
    assert calls.count(((0b0100,), trim.CONDITIONS[0].name)) == 3
    assert calls.count(((0b1100,), trim.CONDITIONS[0].name)) == 3


@pytest.mark.parametrize("drift_mv, worst", [((0, -2.5, 2.0), -2.5), ((0, 2.0, -2.5), -2.5),
                                             ((0, 0.5, 3.0), 3.0), ((0, 3.0, 0.5), 3.0)])
def test_procedure_prints_the_worst_condition(drift_mv, worst):
    figures = trim.procedure(bench_of(slicer(-0.25e-3, 2.9e-3, 1, drift_mv=drift_mv)))
    assert figures["code"] == 0b1000
    assert figures["offset_trimmed_mv"] == pytest.approx(-0.25 + worst, abs=0.3)


def test_a_drift_beyond_the_window_is_found_in_a_wider_one():
    calls = []
    figures = trim.procedure(bench_of(slicer(-0.25e-3, 2.9e-3, 1, drift_mv=(0, 0, -3.2)), calls))
    hot = trim.CONDITIONS[2].name
    assert calls.count(((0b1000,), hot)) == 2
    assert figures["offset_trimmed_mv"] == pytest.approx(-0.25 - 3.2, abs=0.3)


def test_code_is_chosen_at_the_first_condition_alone():
    # a large drift at the other conditions must not move the code
    figures = trim.procedure(bench_of(slicer(5.9e-3, 2.9e-3, -1, drift_mv=(0, 9.0, -9.0))))
    assert figures["code"] == 0b1010
    assert figures["offset_trimmed_mv"] == pytest.approx(5.9 - 2 * 2.9 + 9.0, abs=0.3)


def test_procedure_fails_when_the_draw_changes():
    others = []

    def draws(condition):
        # a new draw after the other conditions shifts the first one
        if condition != trim.CONDITIONS[0]:
            others.append(condition)
        return 1.5e-3 if others else 0.0

    with pytest.raises(trim.TrimError, match="did not keep its mismatch"):
        trim.procedure(bench_of(slicer(13.2e-3, 2.9e-3, -1), draws=draws))


def test_worst_keeps_the_sign():
    assert trim.worst([1.0e-3, -2.5e-3, 2.0e-3]) == -2.5e-3
    assert trim.worst([-2.0e-3, 2.5e-3]) == 2.5e-3
    with pytest.raises(trim.TrimError):
        trim.worst([])


def test_env_levels_are_the_chip_means():
    levels = {condition.name: condition.env for condition in trim.CONDITIONS}
    assert list(levels) == ["27 C, 1.2 V", "0 C, 1.1 V", "70 C, 1.3 V"]
    assert [condition.temp for condition in trim.CONDITIONS] == [27, 0, 70]
    assert [condition.vdd for condition in trim.CONDITIONS] == [1.2, 1.1, 1.3]
    assert levels["27 C, 1.2 V"] == pytest.approx(0.199)
    assert levels["0 C, 1.1 V"] == pytest.approx(0.281)
    assert levels["70 C, 1.3 V"] == pytest.approx(0.137)


def test_procedure_without_trim_effect_fails():
    with pytest.raises(trim.TrimError, match="no effect"):
        trim.procedure(bench_of(slicer(3.0e-3, 0.0, 1)))


def test_spiceinit_lines(cases, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (cases / ".spiceinit").write_text("set numdgt=10\nset num_threads=1\n")
    trim.spiceinit(cases)
    lines = (cases / ".spiceinit").read_text().splitlines()
    assert lines == ["set numdgt=10", "set num_threads=1", "set ng_nomodcheck",
                     "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                     "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi",
                     "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi",
                     "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi"]


# a behavioural slicer and bias, so the command can run ngspice without the kit
FAKE_CELLS = """* behavioural cells for the trim tests
.subckt lasdemod_bias vbp vbn vcp vdd vss
Rbp vbp vss 1meg
Rbn vbn vss 1meg
Rcp vcp vss 1meg
.ends
.subckt lasdemod_slicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd vss
Bcode code vss V = (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / max(v(vdd), 0.1)
Bx x vss V = max(v(vdd), 0) * (1 + tanh(1e5*({sense}*(v(ref) - v(env) - {offset}
+ - {direction}*{lsb}*(v(code) - 8)) + {hysteresis}/2*(2*v(decision)/max(v(vdd), 0.1) - 1)))) / 2
Rx x decision 10k
Cx decision vss 100f
.ends
.subckt lasdemod_buf decision out vdd vss
Cin decision vss 2f
Bout out vss V = v(vdd) - v(decision)
.ends
"""


def run_trim(folder, cells, *arguments):
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="typical",
                       SIGNOFF_SEED="1")
    print(f"trim on {folder.name}")
    result = subprocess.run([sys.executable, "-m", "lasdemod.trim", "--dwell-ns", "40", *arguments],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    return result


@pytest.mark.parametrize("sense, direction, code", [(1, 1, 3), (-1, 1, 3), (1, -1, 13)])
def test_command_on_behavioural_cells(cases, sense, direction, code):
    cells = FAKE_CELLS.format(sense=sense, offset="13.2m", direction=direction, lsb="2.9m",
                              hysteresis="18.2m")
    result = run_trim(cases, cells)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["offset_raw_mv", "offset_trimmed_mv", "code", "half_hysteresis_min_mv",
                            "half_hysteresis_max_mv"]
    assert float(figures["offset_raw_mv"]) == pytest.approx(13.2, abs=0.3)
    assert int(figures["code"]) == code
    assert float(figures["offset_trimmed_mv"]) == pytest.approx(-1.3, abs=0.3)
    assert float(figures["half_hysteresis_min_mv"]) == pytest.approx(9.1, abs=0.3)
    deck = (cases / "run" / "trim.sp").read_text()
    assert "Xslicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd vss lasdemod_slicer" in deck
    assert "Xbias vbp vbn vcp vdd vss lasdemod_bias" in deck


def test_command_fails_on_a_simulation_error(cases):
    cells = FAKE_CELLS.format(sense=1, offset="13.2m", direction=1, lsb="2.9m",
                              hysteresis="18.2m").replace("Rx x decision 10k", "Rx x decision nowhere")
    result = run_trim(cases, cells)
    assert result.returncode != 0
    assert result.stdout == ""


def test_deck_loads_decision_with_the_project_buffer(cases):
    text = trim.deck("header.spice", "cells.spice", 1.2, fixtures=[trim.BUFFER])
    assert f".include {trim.BUFFER}" in text
    assert "Xbuf decision out vdd vss lasdemod_buf" in text
    assert f"Venv envsource 0 {trim.ENV}" in text and "Vstairs refsource 0 pwl(" in text
    assert "Renv envsource env 10k" in text and "Rref refsource ref 10k" in text
    assert "Vtrim3 trim3 0 pwl(0 0 1e-06 1.2)" in text and "Vtrim0 trim0 0 pwl(0 0 1e-06 0)" in text
    assert ".options reltol=1e-3 method=gear" in text


def test_command_fails_without_the_cells(cases):
    result = run_trim(cases, "* empty\n")
    assert result.returncode != 0
    assert "lasdemod_slicer" in result.stderr
    assert result.stdout == ""


def test_deck_takes_the_project_bias_when_the_netlist_has_none(cases):
    text = trim.deck("header.spice", "cells.spice", 1.2, fixtures=[trim.BIAS])
    assert f".include {trim.BIAS}" in text
    assert "Xbias vbp vbn vcp vdd vss lasdemod_bias" in text
    assert f".include {trim.BIAS}" not in trim.deck("header.spice", "cells.spice", 1.2)


def test_command_fails_without_environment():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lasdemod.trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
