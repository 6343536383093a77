import math

import numpy as np
import pytest

import rawfiles
from conftest import CASES, ngspice
from lasdemod import raw

# RC step and a 0.5 mA load, so v(b) and i(vdd) have known values
TRAN = """rc step
Vdd vdd 0 1
Rload vdd 0 2k
V1 a 0 pwl(0 0 1p 1)
Xcell a b cell
.subckt cell a b
R1 a b 1k
C1 b 0 1p
Cinner inner 0 1f
Rinner b inner 1
.ends
.control
tran 10p 5n
write tran_bin.raw v(a) v(b) v(xcell.inner) i(vdd)
set filetype=ascii
write tran_ascii.raw v(a) v(b) v(xcell.inner) i(vdd)
.endc
.end
"""

# RC low-pass at its corner, 159.15 MHz for 1 kOhm and 1 pF
AC = """rc corner
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
ac lin 3 100meg 159.1549431meg
write ac_bin.raw v(b)
set filetype=ascii
write ac_ascii.raw v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def tran():
    folder = CASES / "raw_tran"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, TRAN)
    return folder


@pytest.fixture(scope="module")
def ac():
    folder = CASES / "raw_ac"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, AC)
    return folder


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_ascii.raw"])
def test_transient_known_values(tran, name):
    plot = raw.read(tran / name)
    time = plot["time"]
    assert plot.name == "Transient Analysis"
    assert not plot.complex

    # v(b) rises with a 1 ns time constant
    at = np.searchsorted(time, 1e-9)
    expected = 1 - math.exp(-(time[at] - 1e-12) / 1e-9)
    assert plot["v(b)"][at] == pytest.approx(expected, abs=0.01)
    assert plot["v(b)"][-1] == pytest.approx(1 - math.exp(-5), abs=0.01)

    # the supply delivers 0.5 mA, which its branch current shows as negative
    assert np.allclose(plot["i(vdd)"], -0.5e-3, rtol=1e-6)


def test_binary_and_ascii_agree(tran):
    binary = raw.read(tran / "tran_bin.raw")
    ascii_ = raw.read(tran / "tran_ascii.raw")
    assert binary.names == ascii_.names
    for name in binary.names:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)


def test_names_ignore_case_and_find_prefix(tran):
    plot = raw.read(tran / "tran_bin.raw")
    assert np.array_equal(plot["V(B)"], plot["v(b)"])
    assert np.array_equal(plot["I(Vdd)"], plot["vdd#branch"])
    assert np.array_equal(plot.find("v(inner)"), plot["v(xcell.inner)"])
    with pytest.raises(raw.RawError, match="no vector"):
        plot["v(inner)"]
    with pytest.raises(raw.RawError, match="no vector"):
        plot.find("v(nowhere)")


@pytest.mark.parametrize("name", ["ac_bin.raw", "ac_ascii.raw"])
def test_ac_complex(ac, name):
    plot = raw.read(ac / name)
    assert plot.complex
    corner = plot["v(b)"][-1]
    assert plot["frequency"][-1].real == pytest.approx(159.1549431e6)
    assert abs(corner) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert np.degrees(np.angle(corner)) == pytest.approx(-45, abs=1e-4)


def test_plot_by_name(cases):
    path = cases / "two.raw"
    first = rawfiles.header(["time", "v(a)"], 2) + "Binary:\n"
    second = rawfiles.header(["frequency", "v(a)"], 1, plotname="AC Analysis", flags="complex")
    data = (first.encode() + np.array([0, 1, 1e-9, 2], "<f8").tobytes()
            + (second + "Binary:\n").encode() + np.array([1e6, 0, 3, 4], "<f8").tobytes())
    path.write_bytes(data)
    assert list(raw.read(path, "tran")["v(a)"]) == [1, 2]
    assert raw.read(path, "ac")["v(a)"][0] == 3 + 4j
    assert len(raw.read_all(path)) == 2
    with pytest.raises(raw.RawError, match="no plot"):
        raw.read(path, "noise")


def test_written_file_round_trip(cases):
    time = np.linspace(0, 1e-9, 7)
    for binary in (True, False):
        path = rawfiles.write(cases / f"round{binary}.raw", {"time": time, "v(x)": 2 * time},
                              binary=binary)
        assert np.allclose(raw.read(path)["v(x)"], 2 * time)


# truncations and damage, each of which must raise
def cut_rows(data, rows, row_bytes):
    return data[: len(data) - rows * row_bytes]


def test_truncated_binary(tran, cases):
    data = (tran / "tran_bin.raw").read_bytes()
    row = 5 * 8
    for label, damaged in [("missing rows", cut_rows(data, 3, row)),
                           ("partial row", data[:-12]),
                           ("no data", data[: data.index(b"Binary:\n") + 8])]:
        path = cases / "cut.raw"
        path.write_bytes(damaged)
        print(f"binary, {label}")
        with pytest.raises(raw.RawError, match="truncated"):
            raw.read(path)


def test_truncated_ascii(tran, cases):
    text = (tran / "tran_ascii.raw").read_text()
    rows = text.split("\n\n")
    partial = text[: text.rstrip().rfind("\n")]
    for label, damaged in [("missing rows", "\n\n".join(rows[:-4]) + "\n"),
                           ("partial row", partial)]:
        path = cases / "cut.raw"
        path.write_text(damaged)
        print(f"ascii, {label}")
        with pytest.raises(raw.RawError, match="truncated"):
            raw.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: ", "No. Points: x", "garbled header"),
    ("No. Variables: 5", "No. Variables: 6", "garbled variable line"),
    ("\t2\tv(b)\tvoltage\n", "", "garbled variable line"),
    ("Flags: real", "Flags: sideways", "unknown flags"),
    ("Plotname: Transient Analysis\n", "", "garbled header"),
    ("Title:", "Heading:", "not an ngspice raw file"),
])
def test_garbled_header(tran, cases, old, new, message):
    for name in ("tran_bin.raw", "tran_ascii.raw"):
        data = (tran / name).read_bytes()
        assert old.encode() in data
        path = cases / name
        path.write_bytes(data.replace(old.encode(), new.encode(), 1))
        with pytest.raises(raw.RawError, match=message):
            raw.read(path)


def test_garbled_ascii_values(tran, cases):
    text = (tran / "tran_ascii.raw").read_text()
    path = cases / "bad.raw"
    path.write_text(text.replace("\n 7\t", "\n 8\t", 1))
    with pytest.raises(raw.RawError, match="row 7"):
        raw.read(path)
    marker = text.index("Values:")
    value = text.index("e", text.index("\n 3\t", marker) + 4)
    path.write_text(text[:value - 3] + "abc" + text[value:])
    with pytest.raises(raw.RawError, match="garbled value"):
        raw.read(path)


def test_trailing_junk(tran, cases):
    path = cases / "junk.raw"
    path.write_bytes((tran / "tran_bin.raw").read_bytes() + b"\x00\x01junk")
    with pytest.raises(raw.RawError):
        raw.read(path)


@pytest.mark.parametrize("content", [b"", b"hello world\n", b"\x89PNG\r\n\x1a\n" + bytes(64),
                                     "Title: x\nDate: y\n".encode()],
                         ids=["empty", "text", "png", "header only"])
def test_unknown_format(cases, content):
    path = cases / "other.raw"
    path.write_bytes(content)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file(cases):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(cases / "absent.raw")
