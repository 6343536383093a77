import dataclasses
import os
import subprocess
import sys

import numpy as np
import pytest

import synthetic
from lasdemod import trim

ROOT = synthetic.__file__.rsplit("/tests/", 1)[0]
ENV = trim.ENV


def comparator(staircase, offset, hysteresis, delay=30e-9, inverted=False, step=5e-9):
    """cmp of an ideal comparator with hysteresis on the staircase, sampled every step."""
    times, levels = staircase.points()
    time = np.arange(0, staircase.stop + step, step)
    ref = np.interp(time, times, levels + staircase.base)
    high = False
    state = np.zeros_like(time, dtype=bool)
    for index, level in enumerate(ref):
        if not high and level - ENV > offset + hysteresis / 2:
            high = True
        elif high and level - ENV < offset - hysteresis / 2:
            high = False
        state[index] = high
    shift = int(round(delay / step))
    state = np.concatenate((np.zeros(shift, dtype=bool), state[: len(state) - shift]))
    if inverted:
        state = ~state
    return time, np.where(state, 1.2, 0.0)


def staircase(window=40e-3, dwell=100e-9):
    return trim.Staircase(base=ENV - window, window=window, dwell=dwell)


@pytest.mark.parametrize("inverted", [False, True])
@pytest.mark.parametrize("offset, hysteresis", [(6.23e-3, 18.31e-3), (-11.13e-3, 9.24e-3),
                                                (0.11e-3, 30.37e-3)])
def test_trip_points_of_a_known_comparator(offset, hysteresis, inverted):
    stairs = staircase()
    time, cmp = comparator(stairs, offset, hysteresis, inverted=inverted)
    found = trim.trip_points(time, cmp, stairs, 0.6)
    print(f"offset {found.offset * 1e3:.2f} mV, hysteresis {found.hysteresis * 1e3:.2f} mV")

    # each trip is the first 0.5 mV step past the threshold
    assert found.offset == pytest.approx(offset, abs=0.25e-3)
    assert 0 <= found.hysteresis - hysteresis < 1e-3
    assert 0 <= found.up - (ENV + offset + hysteresis / 2) < 0.5e-3
    assert 0 <= (ENV + offset - hysteresis / 2) - found.down < 0.5e-3
    assert 29e-9 < found.delay < 37e-9


def test_trip_points_step_in_half_millivolts():
    stairs = staircase()
    time, cmp = comparator(stairs, 3.1e-3, 10.2e-3)
    found = trim.trip_points(time, cmp, stairs, 0.6)
    assert found.up == pytest.approx(ENV + 8.5e-3, abs=1e-9)
    assert found.down == pytest.approx(ENV - 2.0e-3, abs=1e-9)


def test_trip_outside_the_window_fails():
    stairs = staircase(window=10e-3)
    time, cmp = comparator(stairs, 15e-3, 10e-3)
    with pytest.raises(trim.TrimError, match="never flips"):
        trim.trip_points(time, cmp, stairs, 0.6)


def test_no_flip_back_fails():
    stairs = staircase(window=10e-3)
    time, cmp = comparator(stairs, -3.1e-3, 24.1e-3)
    with pytest.raises(trim.TrimError, match="never flips back"):
        trim.trip_points(time, cmp, stairs, 0.6)


def test_glitch_while_rising_fails():
    stairs = staircase()
    time, cmp = comparator(stairs, 0.0, 10e-3)
    up = np.flatnonzero(cmp > 0.6)[0]
    cmp[up + 3: up + 6] = 0.0
    with pytest.raises(trim.TrimError, match="while ref still rises"):
        trim.trip_points(time, cmp, stairs, 0.6)


def test_short_run_fails():
    stairs = staircase()
    time, cmp = comparator(stairs, 0.0, 10e-3)
    keep = time < stairs.turn
    with pytest.raises(trim.TrimError, match="before the staircase"):
        trim.trip_points(time[keep], cmp[keep], stairs, 0.6)


@pytest.mark.parametrize("offset, hysteresis", [(6.23e-3, 4.31e-3), (-11.13e-3, 2.74e-3),
                                                (0.11e-3, 18.37e-3)])
def test_fine_search_around_the_coarse_trips_gives_the_full_search(offset, hysteresis):
    full = staircase()
    time, cmp = comparator(full, offset, hysteresis)
    expected = trim.trip_points(time, cmp, full, 0.6)

    coarse = dataclasses.replace(full, step=4e-3)
    time, cmp = comparator(coarse, offset, hysteresis)
    rough = trim.trip_points(time, cmp, coarse, 0.6)
    fine = trim.refine(rough, full, 4e-3)
    print(f"coarse {rough.down * 1e3:.1f} to {rough.up * 1e3:.1f} mV, fine from "
          f"{fine.base * 1e3:.1f} mV over {fine.count} steps")

    # the fine staircase is shorter, starts below the falling trip and ends above the rising one
    assert fine.count < full.count / 2
    assert fine.base < expected.down and fine.base + 2 * fine.window > expected.up
    time, cmp = comparator(fine, offset, hysteresis)
    found = trim.trip_points(time, cmp, fine, 0.6)
    assert found.up == pytest.approx(expected.up, abs=1e-9)
    assert found.down == pytest.approx(expected.down, abs=1e-9)


def test_refine_fails_on_crossed_trips():
    crossed = trim.Threshold(up=ENV - 4e-3, down=ENV + 4e-3)
    with pytest.raises(trim.TrimError, match="below the falling trip"):
        trim.refine(crossed, staircase())


def dac(raw_offset, lsb, direction):
    return lambda code: raw_offset + direction * lsb * (code - trim.NO_CORRECTION)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("raw_offset, lsb", [(13.2e-3, 2.9e-3), (-17.4e-3, 2.6e-3),
                                             (0.4e-3, 3.0e-3), (4.6e-3, 2.9e-3)])
def test_successive_approximation_finds_the_best_code(raw_offset, lsb, direction):
    offset = dac(raw_offset, lsb, direction)
    code, measured = trim.successive_approximation(offset, direction)
    best = min(range(16), key=lambda candidate: abs(offset(candidate)))
    print(f"code {code:04b}, {len(measured)} codes measured")
    assert code == best
    assert len(measured) <= 5


@pytest.mark.parametrize("direction, expected", [(1, 0), (-1, 15)])
def test_successive_approximation_at_the_end_of_the_range(direction, expected):
    assert trim.successive_approximation(dac(40e-3, 2.5e-3, direction), direction)[0] == expected
    assert trim.successive_approximation(dac(-40e-3, 2.5e-3, direction), direction)[0] == 15 - expected


def test_wrong_direction_misses():
    offset = dac(13.2e-3, 2.9e-3, 1)
    code, _ = trim.successive_approximation(offset, -1)
    assert abs(offset(code)) > 5e-3


def drifting(offset, drift_mv, calls=None):
    """measure(code, condition) of a slicer whose offset moves by drift_mv at each condition."""
    shifts = {condition.name: shift * 1e-3 for condition, shift in zip(trim.CONDITIONS, drift_mv)}

    def measure(trial, condition):
        if calls is not None:
            calls.append((trial, condition.name))
        level = offset(trial) + shifts[condition.name]
        return trim.Threshold(ENV + level + 9e-3, ENV + level - 9e-3)

    return measure


@pytest.mark.parametrize("direction, code", [(1, 0b0011), (-1, 0b1101)])
def test_procedure_measures_the_direction(direction, code):
    offset = dac(13.2e-3, 2.9e-3, direction)
    calls = []
    figures = trim.procedure(drifting(offset, (0, 0, 0), calls))
    first = trim.CONDITIONS[0].name
    assert figures["code"] == code
    assert figures["offset_raw_mv"] == pytest.approx(13.2)
    assert figures["offset_trimmed_mv"] == pytest.approx(offset(code) * 1e3)
    assert abs(figures["offset_trimmed_mv"]) < 1.5
    assert figures["hysteresis_mv"] == pytest.approx(18.0)
    assert calls[:3] == [(0b1000, first), (0b0100, first), (0b1100, first)]

    # the chosen code at the other conditions, then the first again
    others = [(code, condition.name) for condition in trim.CONDITIONS[1:]]
    assert calls[-3:] == others + [(code, first)]
    assert calls.count((code, first)) == 2


@pytest.mark.parametrize("drift_mv, worst", [((0, -2.6, 1.9), -2.6), ((0, 1.9, -2.6), -2.6),
                                             ((0, 0.7, 3.1), 3.1), ((0, 3.1, 0.7), 3.1)])
def test_procedure_prints_the_worst_condition(drift_mv, worst):
    offset = dac(-0.2e-3, 2.9e-3, 1)
    figures = trim.procedure(drifting(offset, drift_mv))
    assert figures["code"] == 0b1000
    assert figures["offset_trimmed_mv"] == pytest.approx(-0.2 + worst)


def test_code_is_chosen_at_the_first_condition_alone():
    offset = dac(5.9e-3, 2.9e-3, -1)
    # a large drift at the other conditions must not move the code
    figures = trim.procedure(drifting(offset, (0, 9.0, -9.0)))
    assert figures["code"] == 0b1010
    assert figures["offset_trimmed_mv"] == pytest.approx(5.9 - 2 * 2.9 + 9.0)


def test_procedure_fails_when_the_draw_changes():
    offset = dac(13.2e-3, 2.9e-3, 1)
    others = []

    def measure(trial, condition):
        # a new draw after the other conditions shifts the first one
        if condition != trim.CONDITIONS[0]:
            others.append(condition)
        level = offset(trial) + (1.5e-3 if others else 0.0)
        return trim.Threshold(ENV + level + 9e-3, ENV + level - 9e-3)

    with pytest.raises(trim.TrimError, match="did not keep its mismatch"):
        trim.procedure(measure)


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
        trim.procedure(lambda code, condition: trim.Threshold(ENV + 0.01, ENV - 0.01))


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
.subckt lasdemod_slicer env ref trim3 trim2 trim1 trim0 cmp vbp vbn vdd vss
Bcode code vss V = (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / max(v(vdd), 0.1)
Bx x vss V = max(v(vdd), 0) * (1 + tanh(1e5*({sense}*(v(ref) - v(env) - {offset}
+ - {direction}*{lsb}*(v(code) - 8)) + {hysteresis}/2*(2*v(cmp)/max(v(vdd), 0.1) - 1)))) / 2
Rx x cmp 10k
Cx cmp vss 100f
.ends
.subckt lasdemod_buf cmp out vdd vss
Cin cmp vss 2f
Bout out vss V = v(vdd) - v(cmp)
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
    assert list(figures) == ["offset_raw_mv", "offset_trimmed_mv", "code", "hysteresis_mv"]
    assert float(figures["offset_raw_mv"]) == pytest.approx(13.2, abs=0.3)
    assert int(figures["code"]) == code
    assert float(figures["offset_trimmed_mv"]) == pytest.approx(-1.3, abs=0.3)
    assert float(figures["hysteresis_mv"]) == pytest.approx(18.2, abs=0.6)
    deck = (cases / "run" / "trim.sp").read_text()
    assert "Xslicer env ref trim3 trim2 trim1 trim0 cmp vbp vbn vdd vss lasdemod_slicer" in deck
    assert "Xbias vbp vbn vcp vdd vss lasdemod_bias" in deck


def test_command_fails_on_a_simulation_error(cases):
    cells = FAKE_CELLS.format(sense=1, offset="13.2m", direction=1, lsb="2.9m",
                              hysteresis="18.2m").replace("Rx x cmp 10k", "Rx x cmp nowhere")
    result = run_trim(cases, cells)
    assert result.returncode != 0
    assert result.stdout == ""


def test_deck_loads_cmp_with_the_project_buffer(cases):
    stairs = staircase()
    text = trim.deck("header.spice", "cells.spice", 1.2, stairs, fixtures=[trim.BUFFER])
    assert f".include {trim.BUFFER}" in text
    assert "Xbuf cmp out vdd vss lasdemod_buf" in text
    assert f"Venv envsource 0 {trim.ENV}" in text and "Vstairs refsource refbase pwl(" in text and "Renv envsource env 10k" in text
    assert "Vtrim3 trim3 0 pwl(0 0 1e-06 1.2)" in text and "Vtrim0 trim0 0 pwl(0 0 1e-06 0)" in text


def test_command_fails_without_the_cells(cases):
    result = run_trim(cases, "* empty\n")
    assert result.returncode != 0
    assert "lasdemod_slicer" in result.stderr
    assert result.stdout == ""


def test_deck_takes_the_project_bias_when_the_netlist_has_none(cases):
    stairs = staircase()
    text = trim.deck("header.spice", "cells.spice", 1.2, stairs, fixtures=[trim.BIAS])
    assert f".include {trim.BIAS}" in text
    assert "Xbias vbp vbn vcp vdd vss lasdemod_bias" in text
    assert f".include {trim.BIAS}" not in trim.deck("header.spice", "cells.spice", 1.2, stairs)


def test_command_fails_without_environment():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lasdemod.trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
