"""Capacitance per net"""

import pytest

from lasdemod import capacitance

NETLIST = """* two devices
.subckt cell in out vdd vss
X0 out in vss vss sg13_lv_nmos w=1u
+ l=0.5u
X1 out out vdd vdd sg13_lv_pmos w=1u l=0.5u
C0 out vss 2f
C1 out in 1.5e-15
.ends
"""


def operating(**changes):
    values = {name: 0.0 for name in capacitance.PARAMETERS}
    values.update(cgg=3e-15, cdd=1e-16, css=2e-15, cbb=6e-16, cgsol=6e-16, cgdol=6e-16,
                  cjs=4e-16, cjd=3e-16)
    values.update(changes)
    return values


def test_subckt_reads_devices_and_capacitors():
    ports, devices, capacitors = capacitance.subckt(NETLIST, "cell")
    assert ports == ["in", "out", "vdd", "vss"]
    assert [name for name, _, _ in devices] == ["x0", "x1"]
    assert devices[0][1] == {"d": "out", "g": "in", "s": "vss", "b": "vss"}
    assert capacitors == [("out", "vss", pytest.approx(2e-15)), ("out", "in", pytest.approx(1.5e-15))]


def test_subckt_missing_is_an_error():
    with pytest.raises(ValueError):
        capacitance.subckt(NETLIST, "other")


def test_wire_splits_ground_and_coupling():
    grounded, coupled, pairs = capacitance.wire([("out", "vss", 2e-15), ("out", "in", 1.5e-15)])
    assert grounded["out"] == pytest.approx(2e-15)
    assert coupled["out"] == pytest.approx(1.5e-15)
    assert coupled["in"] == pytest.approx(1.5e-15)
    assert pairs["in", "out"] == pytest.approx(1.5e-15)
    assert "vss" not in coupled


def test_gate_of_a_device_counts_gate_and_overlaps():
    devices = [("x0", {"d": "out", "g": "in", "s": "vss", "b": "vss"}, "sg13_lv_nmos")]
    totals = capacitance.device_capacitance(devices, {"x0": operating()})
    assert totals["in"] == pytest.approx(3e-15 + 1.2e-15)
    assert totals["out"] == pytest.approx(1e-16 + 6e-16 + 3e-16)


def test_diode_counts_its_gate_drain_overlap_once():
    devices = [("x1", {"d": "out", "g": "out", "s": "vdd", "b": "vdd"}, "sg13_lv_pmos")]
    totals = capacitance.device_capacitance(devices, {"x1": operating()})
    gate = 3e-15 + 1.2e-15
    drain = 1e-16 + 6e-16 + 3e-16
    assert totals["out"] == pytest.approx(gate + drain - 2 * 6e-16)


def test_values_take_spice_suffixes():
    assert capacitance.value("1.39932e-15") == pytest.approx(1.39932e-15)
    assert capacitance.value("2f") == pytest.approx(2e-15)
    assert capacitance.value("0.6p") == pytest.approx(0.6e-12)
