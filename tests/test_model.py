import shutil

import numpy as np
import pytest

import rawfiles
from lasdemod import model, raw, shift

THERMAL = model.thermal_voltage(27)


def diode(saturation=0.1e-9, ideality=1.0, thermal=0.025, leakage=0.0):
    volts = np.array([-1.0, -0.15])
    return model.Diode(saturation, ideality, thermal, volts, np.full(2, leakage))


def clamp(compensation, **law):
    return model.Clamp(diode(**law), np.array([-1.0, 0.5]), np.full(2, compensation))


def network(c1=600e-15, c2=250e-15, shunt1=30e-15, shunt2=15e-15):
    levels = np.array([-0.5, 0.0])
    division1 = c1 / (c1 + shunt1 + c2 * shunt2 / (c2 + shunt2))
    division2 = division1 * c2 / (c2 + shunt2)
    full = lambda value: np.full(2, value)
    return model.Network(full(c1), full(c2), full(shunt1), full(shunt2), levels,
                         full(division1), full(division2))


def test_idle_level_by_hand():
    # 5 nA through I0 = 0.1 nA at n Ut = 25 mV: V = 25 mV ln 50
    law = diode()
    print("idle", law.equilibrium(5e-9))
    assert law.equilibrium(5e-9) == pytest.approx(0.025 * np.log(50), abs=1e-6)
    assert clamp(5e-9).idle() == pytest.approx(0.0978, abs=0.1e-3)


def test_cycle_mean_against_quadrature():
    law = diode(ideality=1.05, thermal=THERMAL, leakage=0.2e-9)
    phase = np.linspace(0, 2 * np.pi, 20001)[:-1]
    for mean, amplitude in ((-0.2, 0.37), (-0.45, 0.56), (0.05, 0.0), (-0.6, 0.62)):
        volts = mean + amplitude * np.cos(phase)
        expected = np.mean(law.saturation * np.exp(volts / law.slope)) - law.leakage(mean)
        found = law.cycle_mean(mean, amplitude)
        print(f"mean {mean} V, amplitude {amplitude} V: {found * 1e9:.4f} nA")
        assert found == pytest.approx(expected, rel=1e-6)


def test_large_amplitude_does_not_overflow():
    law = diode(ideality=1.0, thermal=0.02)
    current = law.cycle_mean(-30.0, 30.0)
    print("cycle mean at 1500 nUt", current)
    assert np.isfinite(current) and current > 0


def test_equilibrium_under_carrier_by_hand():
    # I0 exp(V/nUt) I0(a/nUt) = Ic: with a/nUt = 10, I_0(10) = 2815.7166
    law = diode()
    volts = law.equilibrium(5e-9, 0.25)
    print("equilibrium under 250 mV", volts)
    assert volts == pytest.approx(0.025 * (np.log(50) - np.log(2815.7166)), abs=1e-6)
    assert law.cycle_mean(volts, 0.25) == pytest.approx(5e-9, rel=1e-9)


def test_integration_approaches_equilibrium():
    # 50 nA into about 0.9 pF at n Ut = 25 mV is a time constant near 0.5 us
    stages = (clamp(50e-9), clamp(50e-9, saturation=0.05e-9))
    circuit = model.Shifter(stages[0], stages[1], network())
    division1, division2 = circuit.network.division(0.0)
    expected = [stages[0].diode.equilibrium(50e-9, 0.4 * division1),
                stages[1].diode.equilibrium(50e-9, 0.4 * division2)]
    times = np.array([0.0, 5e-9, 20e-6])
    means = circuit.integrate(times, [0.0, 0.4, 0.4], 0.0, [0.2e-6, 15e-6])
    print("means at 0.2 and 15 us", means, "expected", expected)
    assert means[1] == pytest.approx(expected, abs=0.5e-3)
    assert abs(means[0][0] - expected[0]) > 10e-3


def test_integration_starts_at_idle():
    circuit = model.Shifter(clamp(5e-9), clamp(5e-9), network())
    means = circuit.integrate([0.0, 1e-6], [0.0, 0.0], 0.0, [0.5e-6])
    print("means with no carrier", means)
    assert means[0] == pytest.approx(circuit.idle(), abs=1e-6)


def test_fit_of_a_synthetic_sweep():
    volts = np.arange(-0.8, 0.35, 0.005)
    saturation, ideality, leakage = 80e-12, 1.05, 0.1e-9
    current = saturation * np.exp(volts / (ideality * THERMAL)) - leakage
    law = model.fit_diode(volts, current, THERMAL)
    print(f"I0 {law.saturation * 1e12:.3f} pA, n {law.ideality:.4f}, "
          f"leakage {law.leakage(-0.3) * 1e9:.4f} nA")
    assert law.saturation == pytest.approx(saturation, rel=0.02)
    assert law.ideality == pytest.approx(ideality, rel=0.01)
    assert law.leakage(-0.3) == pytest.approx(leakage, rel=0.01)

    # a diode twice as strong gives twice the I0
    stronger = model.fit_diode(volts, 2 * current, THERMAL)
    assert stronger.saturation / law.saturation == pytest.approx(2, rel=0.02)


def test_fit_needs_forward_points():
    volts = np.arange(-0.8, 0.0, 0.005)
    with pytest.raises(model.ModelError, match="too few to fit"):
        model.fit_diode(volts, np.full(len(volts), -0.1e-9), THERMAL)


def test_network_from_known_capacitances():
    c1, c2, shunt1, shunt2 = 600e-15, 250e-15, 33e-15, 15e-15
    omega = 2 * np.pi * shift.CARRIER
    matrix = np.array([[c1 + c2 + shunt1, -c2], [-c2, c2 + shunt2]])
    impedance = np.linalg.inv(1j * omega * matrix)
    drive = np.linalg.solve(matrix, [c1, 0.0])
    found = model.network_from_ac([0.0], [drive], [impedance[:, 0]], [impedance[:, 1]])
    print(found)
    assert found.at(0.0) == pytest.approx((c1, c2, shunt1, shunt2), rel=1e-6)
    assert found.division(0.0) == pytest.approx(tuple(drive), rel=1e-9)


def test_carrier_envelope():
    time = np.arange(0, 200e-9, 10e-12)
    amplitude = 0.4 * np.clip(time / 50e-9, 0, 1)
    rf = amplitude * np.sin(2 * np.pi * shift.CARRIER * time) + 0.01
    centres, found = model.carrier_envelope(time, rf, 0.0, time[-1])
    print("envelope at 100 ns", np.interp(100e-9, centres, found))
    assert np.interp(100e-9, centres, found) == pytest.approx(0.4, rel=1e-3)
    assert np.interp(25e-9, centres, found) == pytest.approx(0.2, rel=0.02)


def test_worst_in_both_orders():
    model_shifts = [0.200, 0.330]
    transistor_shifts = [0.190, 0.300]
    forward = model.summary(model_shifts, transistor_shifts)
    backward = model.summary(model_shifts[::-1], transistor_shifts[::-1])
    print(forward, backward)
    assert forward == backward
    assert forward["shift_error_pct"] == pytest.approx(10.0)
    assert forward["min_shift_mv"] == pytest.approx(190.0)


def test_small_shift_is_refused():
    with pytest.raises(shift.ShiftError):
        model.summary([0.09, 0.3], [0.095, 0.3])


def test_missing_sweep_fails(cases):
    with pytest.raises(raw.RawError, match="cannot read"):
        model.read_sweep(cases / "sweep_v1.raw", "vhold1", ["x28"])


def test_short_sweep_fails(cases):
    path = rawfiles.write(cases / "sweep_v1.raw", {
        "v(v-sweep)": np.linspace(-0.8, 0.0, 20), "i(vhold1)": np.zeros(20),
        "i(@n.xdut.x28.nsg13_lv_pmos[ids])": np.full(20, 5e-9)}, plotname="DC transfer characteristic")
    with pytest.raises(model.ModelError, match="sweep points"):
        model.read_sweep(path, "vhold1", ["x28"])


def test_truncated_transient_fails(cases):
    time = np.arange(0, 100e-9, 20e-12)
    path = rawfiles.write(cases / "shifters.raw", {"time": time, "v(rf400)": np.zeros(len(time))})
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 1000])
    with pytest.raises(raw.RawError):
        model.read_transient(path, 99e-9)

    # whole but short of the stop time
    path = rawfiles.write(cases / "short.raw", {"time": time, "v(rf400)": np.zeros(len(time))})
    with pytest.raises(model.ModelError, match="before"):
        model.read_transient(path, 2.5e-6)


def test_missing_division_fails(cases):
    frequency = np.array([shift.CARRIER])
    path = cases / "division.raw"
    rawfiles.write(path, {"frequency": frequency.astype(complex), "v(xdut.v1)": [0.93 + 0j],
                          "v(xdut.sh)": [0.88 + 0j]}, plotname="AC Analysis")
    with pytest.raises(model.ModelError, match="AC analyses"):
        model.read_division(path)


def test_bench_without_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_failed_simulation_fails(cases):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "failing deck\nX1 a 0 no_such_cell\n.op\n.end\n"
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.simulate(cases, "failing", deck, timeout=60)


def test_prediction_under_a_carrier_step():
    # a long run settles to the equilibrium shift, and 600 mV shifts further than 400 mV
    stages = (clamp(50e-9), clamp(50e-9, saturation=0.05e-9))
    circuit = model.Shifter(stages[0], stages[1], network())
    division1, _ = circuit.network.division(0.0)
    shifts = model.predict(circuit, amplitudes=(0.4, 0.6), instants=(1e-6, 15e-6))
    print(shifts)
    assert sorted(shifts) == sorted(f"{node}_{amplitude}mv_{instant}us" for node in ("v1", "sh")
                                    for amplitude in (400, 600) for instant in (1, 15))
    expected = -stages[0].diode.equilibrium(50e-9, 0.4 * division1)
    assert shifts["v1_400mv_15us"] == pytest.approx(expected, abs=0.5e-3)
    assert shifts["v1_600mv_15us"] > shifts["v1_400mv_15us"] + 0.1
