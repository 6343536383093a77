import math
import subprocess
import sys

import pytest

import synthetic
from conftest import CASES, ngspice

ROOT = synthetic.__file__.rsplit("/tests/", 1)[0]
PATTERN = synthetic.PATTERN


def envelope(pattern, bit=200e-9, start=400e-9, edge=5e-9):
    """PWL of the carrier level: 1 high, 0.5 low, edges of 5 % of a chip."""
    chips = synthetic.chip_levels(pattern)
    points = [(0.0, 1.0)]
    level = 1.0
    for index, chip in enumerate(chips + [1]):
        target = 1.0 if chip else 0.5
        if target != level:
            moment = start + index * bit / 2
            points += [(moment, level), (moment + edge, target)]
            level = target
    return " ".join(f"{moment:.4e} {value}" for moment, value in points)


# stand-ins for the chain: env follows the carrier level through a 10 ns RC
DECK = f"""chain stand-in
Vdd vdd 0 1.2
Rload vdd 0 1meg
Vlevel level 0 pwl({envelope(PATTERN)})
Brf rf 0 V = 0.4*v(level)*sin(2*pi*2.4e9*time)
Benv envsource 0 V = 0.52 - 0.32*v(level)
Renv envsource env 10k
Cenv env 0 1p
Vref ref 0 0.28
Bout out 0 V = 0.6*(1 + tanh(1000*(v(ref) - v(env))))
.control
tran 20p 3.1u 0 20p
write chain.raw v(rf) v(env) v(ref) v(out) i(vdd)
.endc
.end
"""


@pytest.fixture(scope="module")
def chain_raw():
    folder = CASES / "chain_ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, DECK)
    return folder / "chain.raw"


def test_command_on_an_ngspice_raw_file(chain_raw):
    result = subprocess.run([sys.executable, "-m", "lasdemod.chain", "--raw", str(chain_raw),
                             "--pattern", PATTERN, "--bit-ns", "200", "--data-start-ns", "400",
                             "--first-bit", "3", "--vdd", "1.2"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["errors"] == 0
    assert figures["supply_ua"] == pytest.approx(1.2, abs=1e-3)
    assert figures["rf_peak_mv"] == pytest.approx(400, abs=8)
    assert figures["latency_ns"] == pytest.approx(9, abs=5)

    # env's RC is symmetric, so every single chip keeps its 100 ns
    assert figures["min_chip_ns"] == pytest.approx(100, abs=3)

    # a 10 ns RC after a 5 ns edge, a quarter chip into the first low chip after a high one
    assert figures["release_ns"] == pytest.approx(10 * math.log(9) + 1, abs=2)
    settled = 0.36 - 0.16 * math.exp(-22.5e-9 / 10e-9)
    assert figures["margin_mv"] == pytest.approx((settled - 0.28) * 1e3, abs=3)
