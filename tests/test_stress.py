import numpy as np
import pytest

import rawfiles
from lasdemod import raw, stress

# a top cell with a clamp-like PMOS and a MIM cap below a subcircuit, a wire load and
# a resistor whose bulk sits at vss
NETLIST = """* stress test cells
.subckt leaf a b vdd vss
XP1 vss vss a vss sg13_lv_pmos w=1u l=0.5u ; diode to vss, n-well at vss
XC1 a b cap_cmim w=2u l=2u
XW1 a vss cparasitic c=1f
.ends leaf

.subckt top rf vdd vss
Xleaf inner rf vdd vss leaf
XR1 inner
+ vdd vss rppd w=0.5u l=10u
XN1 vdd rf vss vss sg13_lv_nmos w=1u l=1u m=2
.ends top
"""

FREQUENCY = 2.4e9


def carrier(points_per_period=40, periods=3):
    time = np.arange(periods * points_per_period + 1) / (points_per_period * FREQUENCY)
    phase = 2 * np.pi * FREQUENCY * time
    return time, phase


def write(cases, columns, name="run.raw"):
    return raw.read(rawfiles.write(cases / name, columns))


def devices(text=NETLIST, line="Xdut rf vdd 0 top"):
    return stress.flatten(stress.parse(text, "cells.spice"), line)


def test_flatten_names_nets_as_ngspice_does():
    print("flattening two levels")
    found = {device.name: device for device in devices()}
    assert sorted(found) == ["xdut.xleaf.xc1", "xdut.xleaf.xp1", "xdut.xn1", "xdut.xr1"]
    assert found["xdut.xleaf.xp1"].nets == {"drain": "0", "gate": "0", "source": "xdut.inner",
                                            "bulk": "0"}
    assert found["xdut.xleaf.xc1"].nets == {"plus": "xdut.inner", "minus": "rf"}
    assert found["xdut.xr1"].nets == {"plus": "xdut.inner", "minus": "vdd", "bulk": "0"}
    assert stress.nets(list(found.values())) == ["rf", "vdd", "xdut.inner"]


def test_known_answer(cases):
    print("carrier on rf, inner clamped 0.45 V below it, vdd at 1.3 V")
    time, phase = carrier()
    rf = 0.6 * np.sin(phase)
    inner = rf - 0.45
    plot = write(cases, {"time": time, "v(rf)": rf, "v(vdd)": np.full_like(time, 1.3),
                         "v(xdut.inner)": inner})
    results = stress.measure(devices(), plot)
    by_name = {item.device: item for item in results}

    # vdd to inner peaks at 1.3 + 1.05 when the carrier is at its trough
    worst = results[0]
    assert worst.device == "xdut.xr1"
    assert worst.pair == ("plus", "minus")
    assert worst.volts == pytest.approx(2.35, abs=1e-3)
    assert worst.time == pytest.approx(0.75 / FREQUENCY, rel=1e-3)

    # the clamp diode sees the trough of inner, 1.05 V
    assert by_name["xdut.xleaf.xp1"].volts == pytest.approx(1.05, abs=1e-3)
    assert by_name["xdut.xleaf.xp1"].pair == ("drain", "source")
    assert by_name["xdut.xleaf.xc1"].volts == pytest.approx(0.45, abs=1e-3)
    assert by_name["xdut.xn1"].pair == ("drain", "gate")
    assert by_name["xdut.xn1"].volts == pytest.approx(1.9, abs=1e-3)


def test_bulk_pairs_apart(cases):
    print("the same run, wells and substrate only")
    time, phase = carrier()
    rf = 0.6 * np.sin(phase)
    plot = write(cases, {"time": time, "v(rf)": rf, "v(vdd)": np.full_like(time, 1.3),
                         "v(xdut.inner)": rf - 0.45})
    terminals = stress.measure(devices(), plot)
    body = stress.measure(devices(), plot, bulk=True)
    assert all("bulk" not in item.pair for item in terminals)
    assert all("bulk" in item.pair for item in body)

    # the resistor's plus end dips to -1.05 V over its substrate, and vdd sits 1.3 V above it
    assert body[0].device == "xdut.xr1"
    assert body[0].volts == pytest.approx(1.3, abs=1e-3)
    by_name = {item.device: item for item in body}
    assert by_name["xdut.xleaf.xp1"].volts == pytest.approx(1.05, abs=1e-3)


def test_sign_matters(cases):
    print("inner above rf, so the trough no longer adds to vdd")
    time, phase = carrier()
    rf = 0.6 * np.sin(phase)
    plot = write(cases, {"time": time, "v(rf)": rf, "v(vdd)": np.full_like(time, 1.3),
                         "v(xdut.inner)": rf + 0.45})
    by_name = {item.device: item for item in stress.measure(devices(), plot)}
    assert by_name["xdut.xr1"].volts == pytest.approx(1.3 - 0.45 + 0.6, abs=1e-3)
    assert by_name["xdut.xn1"].volts == pytest.approx(1.9, abs=1e-3)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_in_both_orders(cases, order):
    print(f"two devices of unequal stress, {order}")
    lines = [".subckt pair a b c vss",
             "XN1 a a vss vss sg13_lv_nmos w=1u l=1u",
             "XN2 b c vss vss sg13_lv_nmos w=1u l=1u",
             ".ends"]
    if order == "reversed":
        lines[1], lines[2] = lines[2], lines[1]
    found = devices("\n".join(lines), "Xdut a b c 0 pair")
    time = np.linspace(0, 1e-9, 101)
    ramp = time / time[-1]
    columns = {"time": time, "v(a)": 0.9 * ramp, "v(b)": 1.2 - ramp, "v(c)": 0.2 + ramp}
    if order == "reversed":
        columns = {"time": time, "v(c)": columns["v(c)"], "v(b)": columns["v(b)"],
                   "v(a)": columns["v(a)"]}
    results = stress.measure(found, write(cases, columns))

    # b to c swings from +1.0 V to -1.0 V, a to vss reaches 0.9 V
    assert [item.device for item in results] == ["xdut.xn2", "xdut.xn1"]
    assert results[0].volts == pytest.approx(1.2, abs=1e-9)
    assert results[0].pair == ("drain", "source")
    assert results[1].volts == pytest.approx(0.9, abs=1e-9)


def test_peak_between_samples(cases):
    print("20 samples a period with the crest between two, as at 20 ps steps")
    time, phase = carrier(points_per_period=20)
    shifted = phase + np.pi / 20
    plot = write(cases, {"time": time, "v(rf)": 0.6 * np.sin(shifted),
                         "v(vdd)": np.zeros_like(time), "v(xdut.inner)": np.zeros_like(time)})
    sampled = np.max(np.abs(0.6 * np.sin(shifted)))
    result = {item.device: item for item in stress.measure(devices(), plot)}["xdut.xleaf.xc1"]
    assert sampled < 0.6 * 0.99
    assert result.volts == pytest.approx(0.6, rel=1e-3)


def test_truncated_raw_fails(cases):
    print("raw file cut short")
    time, phase = carrier()
    path = rawfiles.write(cases / "run.raw", {"time": time, "v(rf)": np.sin(phase),
                                             "v(vdd)": np.ones_like(time),
                                             "v(xdut.inner)": np.sin(phase)})
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)
    assert stress.main(["measure", "--raw", str(path), "--netlist", str(netlist_file(cases)),
                        "--top", "Xdut rf vdd 0 top"]) == 1


def test_missing_net_fails(cases):
    print("a net that the run did not save")
    time, phase = carrier()
    plot = write(cases, {"time": time, "v(rf)": np.sin(phase), "v(vdd)": np.ones_like(time)})
    with pytest.raises(stress.StressError, match="xdut.inner is not saved"):
        stress.measure(devices(), plot)


def test_non_finite_fails(cases):
    print("a waveform with a NaN")
    time, phase = carrier()
    inner = np.sin(phase)
    inner[5] = np.nan
    plot = write(cases, {"time": time, "v(rf)": np.sin(phase), "v(vdd)": np.ones_like(time),
                         "v(xdut.inner)": inner})
    with pytest.raises(stress.StressError, match="not finite"):
        stress.measure(devices(), plot)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends top", ""), "has no .ends"),
    (NETLIST.replace("sg13_lv_nmos", "mystery_fet"), "unknown subcircuit or device model"),
    (NETLIST.replace("XC1 a b cap_cmim", "XC1 a cap_cmim"), "has 1 nets, not 2"),
    (NETLIST.replace("Xleaf inner rf vdd vss leaf", "Xleaf inner rf vss leaf"), "has 4 ports"),
    (NETLIST.replace("XN1 vdd", "V1 vdd"), "not a device"),
])
def test_garbled_netlist_fails(text, message):
    print(f"garbled netlist: {message}")
    with pytest.raises(stress.StressError, match=message):
        devices(text)


def test_measure_command_prints_figure(cases, capsys):
    print("command line on a known answer")
    time, phase = carrier()
    rf = 0.6 * np.sin(phase)
    path = rawfiles.write(cases / "run.raw", {"time": time, "v(rf)": rf,
                                             "v(vdd)": np.full_like(time, 1.3),
                                             "v(xdut.inner)": rf - 0.45})
    status = stress.main(["measure", "--raw", str(path), "--netlist", str(netlist_file(cases)),
                          "--top", "Xdut rf vdd 0 top"])
    output = capsys.readouterr()
    assert status == 0
    assert "max_stress_v = 2.3500" in output.out
    assert "xdut.xr1 (rppd) plus-minus" in output.err


def netlist_file(cases):
    path = cases / "cells.spice"
    path.write_text(NETLIST)
    return path
