import pathlib
import re
import shutil
import subprocess
import sys

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parent.parent))


@pytest.fixture
def cases(request):
    """A folder of its own under tests/cases for each test."""
    folder = CASES / re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.name)[:80]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def ngspice(folder, deck, name="deck.sp"):
    """Run a deck in batch mode in folder; the tests keep to one ngspice at a time."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / name).write_text(deck)
    print(f"ngspice {folder.name}/{name}")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return result
