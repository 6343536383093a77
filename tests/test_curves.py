import numpy as np
import pytest

import rawfiles
from lasdemod import curves


def write_log(folder, sample, raw_mv, trimmed_mv):
    run = folder / f"typical_sample_{sample}"
    run.mkdir(parents=True)
    lines = ["trim: corner typical", f"offset_raw_mv = {raw_mv}", f"offset_trimmed_mv = {trimmed_mv}",
             "code = 1001"]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def test_trim_results_in_sample_order(cases):
    # sample 10 is written first and must still come last
    write_log(cases, 10, -7.5, 1.25)
    write_log(cases, 2, 3.0, -0.5)
    write_log(cases, 1, 12.0, 2.0)
    results = curves.trim_results(cases)
    print(results)
    assert results.tolist() == [[12.0, 2.0], [3.0, -0.5], [-7.5, 1.25]]


def test_trim_results_fail_on_missing_figure(cases):
    write_log(cases, 1, 1.0, 0.5)
    run = cases / "typical_sample_2"
    run.mkdir()
    (run / "command.log").write_text("offset_raw_mv = 2.0\n")
    with pytest.raises(curves.CurveError, match="sample_2"):
        curves.trim_results(cases)
    with pytest.raises(curves.CurveError, match="no trim sample"):
        curves.trim_results(cases / "absent")


def test_transfer_needs_a_triangle(cases):
    time = np.linspace(0, 1e-6, 201)
    env = 0.25 + 0.05 * np.abs(time - 0.5e-6) / 0.5e-6
    cmp = np.where(env < 0.27, 1.2, 0.0)
    waves = {"time": time, "v(env)": env, "v(ref)": np.full_like(time, 0.27), "v(xslicer.cmp)": cmp,
             "v(decision)": 1.2 - cmp, "v(out)": cmp}
    path = rawfiles.write(cases / "sweep.raw", waves)
    chart = curves.transfer(path, "synthetic")
    assert chart.axes[0].get_xlabel() == "env - ref (mV)"

    # a ramp that only rises has no falling branch
    waves["v(env)"] = 0.25 + 0.05 * time / 1e-6
    path = rawfiles.write(cases / "ramp.raw", waves)
    with pytest.raises(curves.CurveError, match="triangle"):
        curves.transfer(path, "synthetic")
