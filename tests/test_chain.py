import re
import subprocess
import sys

import numpy as np
import pytest

import rawfiles
from conftest import CASES
import synthetic
from lasdemod import chain

ROOT = synthetic.__file__.rsplit("/tests/", 1)[0]
BIT = 200e-9
START = 400e-9
NAMES = {"rf": "v(rf)", "env": "v(env)", "ref": "v(ref)", "out": "v(out)", "supply": "i(vdd)"}


def bench(**options):
    waves = synthetic.chain(**options)
    waveforms = {"time": waves["time"]}
    waveforms.update({name: waves[vector] for name, vector in NAMES.items()})
    return chain.Chain(waveforms, synthetic.PATTERN, BIT, START, 3, vdd=1.2)


def settled_margin(release=10e-9, high=0.20, low=0.36, ref=0.28):
    """Margin of the ideal chain: a low chip after a high one, a quarter chip into the release."""
    rising = low - (low - high) * np.exp(-25e-9 / release)
    return min(ref - high, rising - ref) * 1e3


def test_figures_of_the_ideal_chain():
    figures = {name: bench().figure(name) for name in chain.FIGURES + ("first_bit_us",)}
    print(figures)
    assert figures["errors"] == 0
    assert figures["latency_ns"] == pytest.approx(41, abs=0.5)
    assert figures["min_chip_ns"] == pytest.approx(100, abs=0.5)
    assert figures["supply_ua"] == pytest.approx(1.3, abs=1e-3)
    assert figures["margin_mv"] == pytest.approx(settled_margin(), abs=0.3)
    assert figures["release_ns"] == pytest.approx(10 * np.log(9), abs=0.3)
    assert figures["rf_peak_mv"] == pytest.approx(400, abs=2)
    assert figures["first_bit_us"] == pytest.approx((2 * BIT + BIT + 41e-9) * 1e6, abs=1e-3)


def rise_within_chip(release, chip=BIT / 2):
    """10 to 90 % time of a first-order rise measured to its level at the end of the chip."""
    reached = 1 - np.exp(-chip / release)
    return release * 1e9 * (np.log(1 - 0.1 * reached) - np.log(1 - 0.9 * reached))


@pytest.mark.parametrize("release", [5e-9, 10e-9, 20e-9])
def test_release_scales(release):
    assert bench(release=release).release_ns() == pytest.approx(rise_within_chip(release), abs=0.3)


def test_release_slower_than_a_chip():
    # the step ends where the low chip ends, 100 ns after the edge, short of the settled level
    assert bench(release=80e-9).release_ns() == pytest.approx(rise_within_chip(80e-9), rel=0.02)
    assert bench(release=80e-9).release_ns() > bench(release=40e-9).release_ns()


def test_margin_is_smoothed_over_a_carrier_period():
    # 10 mV of carrier ripple on env would cost 10 mV of margin unsmoothed
    assert bench(ripple=0.01).margin_mv() == pytest.approx(settled_margin(), abs=0.3)


def test_supply_excludes_the_lead_in():
    assert bench(supply=-2.6e-6, lead_supply=-0.1e-6).supply_ua() == pytest.approx(2.6, abs=1e-3)


@pytest.mark.parametrize("high_offset, low_offset", [(0.05, -0.06), (0.06, -0.05)])
def test_margin_picks_the_worst_chip_in_both_orders(high_offset, low_offset):
    # chip 14 has a high carrier and chip 17 a low one, both settled and after bit 3
    case = bench(release=1e-9, env_offsets={14: high_offset, 16: low_offset})
    expected = min(80 - high_offset * 1e3, 80 + low_offset * 1e3)
    assert case.margin_mv() == pytest.approx(expected, abs=0.3)


def test_margin_is_negative_on_the_wrong_side():
    case = bench(release=1e-9, env_offsets={14: 0.1})
    assert case.margin_mv() == pytest.approx(-20, abs=0.3)

    # a swapped env polarity is wrong on every chip
    assert bench(env_high=0.36, env_low=0.20, release=1e-9).margin_mv() == pytest.approx(-80, abs=1)


def test_inverted_output_counts_errors():
    case = bench(out_chips=[1 - level for level in synthetic.chip_levels(synthetic.PATTERN)])
    assert case.errors() > 0


def test_first_bit_after_early_errors():
    chips = synthetic.chip_levels(synthetic.PATTERN)
    for bit in (3, 5):
        chips[2 * bit - 2], chips[2 * bit - 1] = chips[2 * bit - 1], chips[2 * bit - 2]
    case = bench(out_chips=chips)
    assert case.errors() == 2
    assert case.first_bit_us() == pytest.approx((6 * BIT + 41e-9) * 1e6, abs=1e-3)


@pytest.mark.parametrize("offset", [-0.2, 0.1])
def test_sh_shift_in_both_directions(offset):
    waves = synthetic.chain(data_start=800e-9)
    waveforms = {"time": waves["time"], "rf": waves["v(rf)"], "sh": waves["v(rf)"] + offset}
    case = chain.Chain(waveforms, synthetic.PATTERN, BIT, 800e-9, 3, vdd=1.2)
    assert case.sh_shift_mv() == pytest.approx(-offset * 1e3, abs=0.5)


def test_sh_shift_needs_a_lead_in():
    waves = synthetic.chain()
    waveforms = {"time": waves["time"], "rf": waves["v(rf)"], "sh": waves["v(rf)"]}
    with pytest.raises(chain.FigureError, match="lead-in"):
        chain.Chain(waveforms, synthetic.PATTERN, BIT, START, 3, onset=200e-9).sh_shift_mv()


def test_shortest_chip_at_the_edge_of_the_counted_bits():
    # low chips 40 ns wide of their slot, so the first counted edge comes before the latency
    time, out = synthetic.shaped_out(pattern="01101", bit=1e-6, fall=-20e-9, rise=20e-9)
    waveforms = {"time": time, "out": out}
    case = chain.Chain(waveforms, "01101", 1e-6, START, 3, vdd=1.2)
    assert case.errors() == 0
    assert case.min_chip_ns() == pytest.approx(540, abs=1)


def test_errors_need_the_supply():
    waves = synthetic.chain()
    waveforms = {"time": waves["time"]}
    waveforms.update({name: waves[vector] for name, vector in NAMES.items()})
    case = chain.Chain(waveforms, synthetic.PATTERN, BIT, START, 3)
    with pytest.raises(chain.FigureError, match="supply voltage"):
        case.errors()


def test_flat_env_has_no_release():
    with pytest.raises(chain.FigureError, match="does not rise"):
        bench(env_low=0.20).release_ns()


# the command line, as a signoff post script runs it
def run(*arguments):
    result = subprocess.run([sys.executable, "-m", "lasdemod.chain", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(stdout):
    lines = stdout.splitlines()
    assert all(re.fullmatch(r"[a-z_]+ = -?[0-9.]+", line) for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


COMMON = ["--vdd", "1.2", "--pattern", synthetic.PATTERN, "--bit-ns", "200",
          "--data-start-ns", "400", "--first-bit", "3"]


@pytest.fixture(scope="module")
def chain_raw():
    folder = CASES / "chain"
    folder.mkdir(parents=True, exist_ok=True)
    return rawfiles.write(folder / "chain.raw", synthetic.chain())


def test_command_prints_every_figure(chain_raw):
    result = run("--raw", str(chain_raw), *COMMON)
    assert result.returncode == 0
    printed = figures(result.stdout)
    assert list(printed) == list(chain.FIGURES)
    assert printed["errors"] == 0
    assert printed["margin_mv"] == pytest.approx(settled_margin(), abs=0.3)
    assert printed["supply_ua"] == pytest.approx(1.3, abs=1e-3)


def test_command_prints_only_the_chosen_figures(chain_raw):
    result = run("--raw", str(chain_raw), *COMMON, "--figures", "errors,margin_mv")
    assert result.returncode == 0
    assert list(figures(result.stdout)) == ["errors", "margin_mv"]

    result = run("--raw", str(chain_raw), *COMMON[:-2], "--first-bit", "1",
                 "--onset-ns", "300", "--figures", "first_bit_us")
    assert figures(result.stdout)["first_bit_us"] == pytest.approx(0.1 + 0.2 + 0.041, abs=1e-3)


def test_command_with_prefixed_names(cases):
    waves = synthetic.chain()
    renamed = {("v(xdut.env)" if name == "v(env)" else name): values for name, values in waves.items()}
    renamed["i(vsupply)"] = renamed.pop("i(vdd)")
    path = rawfiles.write(cases / "prefixed.raw", renamed)
    result = run("--raw", str(path), *COMMON, "--node", "supply=i(vsupply)")
    assert result.returncode == 0
    assert figures(result.stdout)["supply_ua"] == pytest.approx(1.3, abs=1e-3)
    assert "v(xdut.env)" in result.stderr


@pytest.mark.parametrize("damage", ["missing file", "truncated", "partial row", "garbled",
                                    "missing vector"])
def test_command_fails_without_figures(chain_raw, cases, damage):
    data = chain_raw.read_bytes()
    path = cases / "damaged.raw"
    if damage == "truncated":
        path.write_bytes(data[: len(data) // 2])
    elif damage == "partial row":
        path.write_bytes(data[:-4])
    elif damage == "garbled":
        path.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    elif damage == "missing vector":
        path.write_bytes(data.replace(b"v(ref)", b"v(rfe)", 1))
    result = run("--raw", str(path), *COMMON)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_command_fails_on_a_figure_it_cannot_compute(cases):
    path = rawfiles.write(cases / "flat.raw", synthetic.chain(env_low=0.20))
    result = run("--raw", str(path), *COMMON)
    assert result.returncode != 0
    assert "release_ns" not in figures(result.stdout)
    assert "release_ns not computed" in result.stderr


def test_command_fails_when_the_data_ends_early(cases):
    path = rawfiles.write(cases / "short.raw", synthetic.chain(tail=-600e-9))
    result = run("--raw", str(path), *COMMON, "--figures", "supply_ua,margin_mv")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_rejects_bad_options(chain_raw):
    assert run("--raw", str(chain_raw), *COMMON, "--figures", "errors,gain_db").returncode != 0
    assert run("--raw", str(chain_raw), *COMMON, "--node", "env").returncode != 0
    assert run("--raw", str(chain_raw), *COMMON[:-1], "13").returncode != 0
