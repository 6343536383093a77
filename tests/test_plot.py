import struct
import subprocess
import sys

import rawfiles
import synthetic

ROOT = synthetic.__file__.rsplit("/tests/", 1)[0]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lasdemod.plot", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_plot_size(cases):
    waves = synthetic.chain(pattern="1011", steps_per_period=8)
    waves["v(sh)"] = waves["v(rf)"] - 0.25
    path = rawfiles.write(cases / "chain.raw", waves)
    picture = cases / "chain.png"
    result = run("--raw", str(path), "--out", str(picture))
    print(result.stderr)
    assert result.returncode == 0
    data = picture.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (900, 600)
    assert result.stdout == ""


def test_plot_fails_without_env(cases):
    waves = synthetic.chain(pattern="1011", steps_per_period=8)
    del waves["v(env)"]
    path = rawfiles.write(cases / "chain.raw", waves)
    result = run("--raw", str(path), "--out", str(cases / "chain.png"))
    assert result.returncode != 0
    assert "v(env)" in result.stderr
    assert not (cases / "chain.png").exists()
    assert run("--raw", str(cases / "absent.raw"), "--out", str(cases / "x.png")).returncode != 0
