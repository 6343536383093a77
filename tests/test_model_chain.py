import numpy as np
import pytest

from lasdemod import model

FAST = model.RANGES[0]
SHIFTER_TEXT = """shifter at typical: running in build
  rf_amp = {carrier}
  sh_mean = {mean}
  sh_amp = {swing}
  env_high = {high}
  env_low = {low}
  release_ns = 22.0
  attack_ns = 22.0
"""


def slicer(offset=0.0, half_hysteresis=0.0, sigma=1e-3):
    return model.Slicer(offset, half_hysteresis, sigma, 200e-6)


def shifter_run(carrier, mean, high, low, division=0.9):
    text = SHIFTER_TEXT.format(carrier=carrier, mean=mean, swing=division * carrier,
                               high=high, low=low)
    return model.ShifterRun.parse(carrier, text, "test")


def chain(taus=None, offset=0.0, half_hysteresis=0.0):
    runs = [shifter_run(0.4, -0.2, 0.15, 0.25), shifter_run(0.6, -0.35, 0.05, 0.10)]
    return model.ChainModel.build("typical", runs, taus or {"fast": 170e-9, "slow": 850e-9},
                                  slicer(offset, half_hysteresis))


def test_reference_wander_on_a_square_wave():
    # an RC on a 0 to 1 V square wave of half period h settles between
    # 1 / (1 + exp(-h / tau)) and exp(-h / tau) / (1 + exp(-h / tau))
    tau, half = 170e-9, 100e-9
    levels = np.tile([1.0, 0.0], 40)
    envs, refs = model.trace(levels, half, 0.0, 0.0, tau, 1.0, 0.0, samples=3)
    decay = np.exp(-half / tau)
    top, bottom = 1 / (1 + decay), decay / (1 + decay)
    quarter = np.exp(-half / 4 / tau)
    print(f"ref settles between {bottom:.4f} and {top:.4f} V")
    assert envs[-1] == pytest.approx(np.zeros(3), abs=1e-12)
    assert refs[-1][0] == pytest.approx(top * quarter, rel=1e-6)
    assert refs[-2][0] == pytest.approx(1 - (1 - bottom) * quarter, rel=1e-6)
    assert refs[-1][-1] == pytest.approx(top * np.exp(-0.75 * half / tau), rel=1e-6)
    assert top - bottom == pytest.approx(np.tanh(half / 2 / tau), rel=1e-9)


def test_follower_lag_against_fine_integration():
    # env's first-order lag feeding the RC, against Euler steps of both equations
    lag, tau, time = 20e-9, 170e-9, 300e-9
    env, ref = model.settle(0.1, -0.05, lag, tau, time)
    step = 1e-12
    e, r = 0.1, -0.05
    for _ in range(int(round(time / step))):
        e, r = e - e * step / lag, r + (e - r) * step / tau
    print(f"closed form {ref * 1e3:.4f} mV, integration {r * 1e3:.4f} mV")
    assert env == pytest.approx(e, rel=1e-3)
    assert ref == pytest.approx(r, rel=1e-3)
    same_env, same_ref = model.settle(0.1, -0.05, tau, tau, time)
    nearby_env, nearby_ref = model.settle(0.1, -0.05, tau * (1 + 1e-6), tau, time)
    assert same_ref == pytest.approx(nearby_ref, rel=1e-4)


def test_reference_line_by_hand():
    # with almost none of its own capacitance the line is one RC, and a line's own step is refitted
    lumped = model.Reference.line(1e-6, 8)
    print(f"lumped line: 63 % at {lumped.settling():.5f} RC")
    assert lumped.settling() == pytest.approx(1.0, rel=1e-4)
    assert lumped.weights.sum() == pytest.approx(1.0, rel=1e-9)
    line = model.Reference.line(2.0, 8)
    line = line.scaled(170e-9 / line.settling())
    residual = float(line.step(600e-9))
    fitted, share = model.Reference.fit(170e-9, residual, 600e-9, 8)
    print(f"residual {residual:.5f} against {np.exp(-600 / 170):.5f} lumped, share {share:.3f}")
    assert residual < np.exp(-600 / 170)
    assert share == pytest.approx(2.0, rel=1e-3)
    assert fitted.settling() == pytest.approx(170e-9, rel=1e-6)
    with pytest.raises(model.ModelError, match="lumped RC"):
        model.Reference.fit(170e-9, 1.1 * np.exp(-600 / 170), 600e-9, 8)


def test_margin_and_error_rate_by_hand():
    # 3.4 mV from ref, 0.2 mV of offset and 0.2 mV of half hysteresis leave 3 mV, Q(3) = 1.35e-3
    part = slicer(offset=0.2e-3, half_hysteresis=0.2e-3, sigma=1e-3)
    high = part.margins(np.array([3.0e-3]), np.array([1]))
    low = part.margins(np.array([3.4e-3]), np.array([0]))
    print(f"margins {high[0] * 1e3:.2f} and {low[0] * 1e3:.2f} mV")
    assert high[0] == pytest.approx(3.0e-3, abs=1e-9)
    assert low[0] == pytest.approx(3.0e-3, abs=1e-9)
    assert part.chip_errors(low)[0] == pytest.approx(1.35e-3, rel=0.01)
    assert part.chip_errors(-low)[0] == pytest.approx(1 - 1.35e-3, rel=1e-4)
    assert model.bit_errors([1e-3, 2e-3])[0] == pytest.approx(3e-3 - 2e-6, rel=1e-9)


def test_distance_sign_follows_the_carrier():
    envs = np.array([[0.10, 0.11], [0.30, 0.29]])
    refs = np.full((2, 2), 0.2)
    found = model.distances(np.array([1, 0]), envs, refs)
    print("distances", found)
    assert found == pytest.approx([0.09, 0.09])
    assert model.distances(np.array([0, 1]), envs, refs) == pytest.approx([-0.1, -0.1])


def test_worst_chip_is_picked_in_both_orders():
    result = chain().pattern(FAST, 0.4, 0.5, "1100")
    worst = result.worst_distance
    flipped = chain().pattern(FAST, 0.4, 0.5, "0011")
    print(f"worst {worst * 1e3:.2f} and {flipped.worst_distance * 1e3:.2f} mV")
    assert worst == pytest.approx(np.min(result.distances))
    for values in ([0.03, 0.01, 0.02], [0.01, 0.03, 0.02], [0.02, 0.03, 0.01]):
        picked = model.PatternResult(np.zeros(3), np.array(values), np.array(values),
                                     np.zeros(3), 0.0)
        assert picked.worst_distance == 0.01 and picked.worst_margin == 0.01


def test_slicer_noise_takes_the_larger_side():
    trips = "offset_mv = 3.2\nhalf_hysteresis_mv = 2.5\n"
    for above, below in ((390, 380), (380, 390)):
        noise = (f"noise_above_uv = {above}\nnoise_below_uv = {below}\nref_noise_uv = 220\n"
                 "gain_above = 6.4\ngain_below = 6.4\n")
        part = model.Slicer.parse(trips, noise, "typical")
        print(f"sides {above} and {below} uV: sigma {part.sigma * 1e6:.0f} uV")
        assert part.sigma == pytest.approx(390e-6)
        assert part.offset == pytest.approx(3.2e-3) and part.half_hysteresis == pytest.approx(2.5e-3)


def test_chip_levels_reproduce_the_bench():
    levels = chain().chip_levels(0.4, 0.5)
    print("env at 400 mV and 50 %", levels)
    assert levels == pytest.approx((0.15, 0.25), abs=1e-9)
    assert chain().chip_levels(0.6, 0.5) == pytest.approx((0.05, 0.10), abs=1e-9)
    high, low = chain().chip_levels(0.5, 1.0)
    assert low > high


def test_missing_bench_output_fails():
    with pytest.raises(model.ModelError, match="printed no env_low"):
        text = SHIFTER_TEXT.format(carrier=0.4, mean=-0.2, swing=0.36, high=0.15, low=0.25)
        model.ShifterRun.parse(0.4, text.split("  env_low")[0], "shifter at typical")
    with pytest.raises(model.ModelError, match="printed no"):
        model.bench_figures("", ("fast_tau_ns",), "reference at typical")
    print("missing figures refused")


def test_garbled_bench_output_fails():
    text = SHIFTER_TEXT.format(carrier=0.4, mean="-0.2", swing=0.36, high="0.15", low="0.2x5")
    with pytest.raises(model.ModelError, match="not a number"):
        model.ShifterRun.parse(0.4, text, "shifter at typical")
    with pytest.raises(model.ModelError, match="nan"):
        model.bench_figures("fast_tau_ns = nan\n", ("fast_tau_ns",), "reference at typical")
    noise = "noise_above_uv = 390\nnoise_below_uv = 380\nref_noise_uv = 0\ngain_above = 6\ngain_below = 6\n"
    with pytest.raises(model.ModelError, match="Rr made none"):
        model.Slicer.parse("offset_mv = 3\nhalf_hysteresis_mv = 2\n", noise, "typical")
    print("garbled figures refused")


def test_chain_values_file(cases):
    path = cases / "values.csv"
    rows = ["row,where,value,unit,netlist"]
    rows += [f"margin_fast,{corner},{value},mV,layout"
             for corner, value in (("typical", 28.1), ("slow", 26.1), ("fast", 22.8))]
    rows += [f"margin_slow,{corner},{value},mV,layout"
             for corner, value in (("typical", 33.8), ("slow", 40.9), ("fast", 21.4), ("fast", 19.0))]
    path.write_text("\n".join(rows) + "\n")
    found, sources = model.chain_margins(path)
    print(found)
    assert found["fast"]["slow"] == pytest.approx(26.1)
    assert found["slow"]["fast"] == pytest.approx(19.0)

    path.write_text("\n".join(rows[:2] + ["margin_fast,slow,n/a,mV,layout"]) + "\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.chain_margins(path)
    path.write_text("\n".join(rows[:3]) + "\n")
    with pytest.raises(model.ModelError, match="no fast margin"):
        model.chain_margins(path)
    found, sources = model.chain_margins(cases / "absent.csv")
    assert found["fast"]["typical"] == pytest.approx(28.1) and "f7c01c1" in sources["fast"]


def test_amplitude_spans_below_the_target():
    amplitudes = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    spans = model.good_ranges([1e-3, 1e-12, 1e-10, 1e-6, 1e-20], amplitudes)
    print("spans", spans)
    assert spans == [(0.2, 0.3), (0.5, 0.5)]
    assert model.good_ranges([1e-20, 1e-6, 1e-6, 1e-6, 1e-3], amplitudes) == [(0.1, 0.1)]
    assert model.good_ranges(np.full(5, 0.5), amplitudes) == []


def test_reference_modes_follow_the_reference_cell(cases):
    # fit the line to the reference bench, then drive the cell with a chip pattern in ngspice
    from lasdemod import blocks, manchester, raw
    from conftest import ngspice

    output, failed = blocks.run("reference", "typical", {"step": model.REFERENCE_STEP},
                                cases / "bench")
    assert not failed, output
    values = model.bench_figures(output, model.REFERENCE_FIGURES, "reference at typical")
    line, share = model.Reference.fit(values["fast_tau_ns"] * 1e-9,
                                      values["fast_bit3_mv"] * 1e-3 / model.REFERENCE_STEP,
                                      model.REFERENCE_TIMES["fast"], model.reference_segments())
    print(f"line's own capacitance {share:.2f} times Cr")

    # env steps between chip levels with first-order edges, from a settled lead-in
    high, low, attack, release, chip, lead = 0.15, 0.24, 9e-9, 11e-9, 100e-9, 1e-6
    carrier = np.array(manchester.chips(manchester.parse_pattern(FAST.pattern)))
    levels = np.where(carrier == 1, high, low)
    times, envs, env = [0.0, lead], [high, high], high
    steps = np.arange(1, 201) * 0.5e-9
    for level in levels:
        lag = attack if level < env else release
        piece = level + (env - level) * np.exp(-steps / lag)
        times += list(times[-1] + steps)
        envs += list(piece)
        env = piece[-1]
    points = " ".join(f"{time:.5e} {value:.6f}" for time, value in zip(times, envs))
    (cases / ".spiceinit").write_text(blocks.spiceinit())
    deck = ["reference cell on a chip pattern"] + blocks.header_lines(blocks.corner_named("typical"))
    deck += [f".include {model.ROOT}/spice/lasdemod_ref.spice", ".options reltol=1e-4 method=gear",
             "Vdd vdd 0 {vdd}", f"Venv env 0 PWL({points})", "Xref env ref vdd vdd 0 lasdemod_ref",
             ".control", "set filetype=binary", f"tran 0.5n {times[-1]:.5e} 0 0.5n",
             "write ref.raw v(ref)", ".endc", ".end", ""]
    ngspice(cases, "\n".join(deck))
    plot = raw.read(cases / "ref.raw", "tran")

    envs_model, refs_model = model.trace(levels, chip, attack, release, line, high, high)
    inside = lead + chip * (np.arange(len(levels))[:, None] + np.linspace(0.25, 0.75, model.SAMPLES))
    refs_cell = np.interp(inside, plot.scale.real, plot["v(ref)"].real)
    difference = np.max(np.abs(refs_cell - refs_model))
    wander = np.ptp(refs_model)
    print(f"ref wanders {wander * 1e3:.1f} mV, model and cell differ by {difference * 1e3:.3f} mV")
    assert wander > 0.02
    assert difference < 0.5e-3
