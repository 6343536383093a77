import os

import pytest

from lasdemod import cputime


def run_files(folder, relative, start, stop, name="run.log"):
    where = folder / relative
    where.mkdir(parents=True, exist_ok=True)
    command = where / f"{name}.cmd"
    log = where / name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (stop, stop))


def test_minutes_per_bench(cases):
    # two chain runs of unequal length, one trim sample and a fault's rerun
    run_files(cases, "spec/chain_fast/typical", 1000, 1000 + 600)
    run_files(cases, "spec/chain_fast/slow", 1000, 1000 + 840)
    run_files(cases, "spec/chain_fast/slow", 1900, 1900 + 60, name="post.log")
    run_files(cases, "spec/trim/typical_sample_1", 2000, 2000 + 12, name="command.log")
    run_files(cases, "faults/feeder/spec/bias/fast", 3000, 3000 + 120)
    rows = cputime.table(cputime.runs(cases))
    print(rows)
    assert rows[0] == ("chain_fast", 2, pytest.approx(25.0))
    assert rows[1] == ("fault feeder", 1, pytest.approx(2.0))
    assert rows[2] == ("trim", 1, pytest.approx(0.2))


def test_unfinished_or_missing_runs_fail(cases):
    with pytest.raises(cputime.CpuTimeError, match="no tool runs"):
        cputime.runs(cases)
    run_files(cases, "spec/port/typical", 0, 60)
    (cases / "spec/port/typical/run.log").unlink()
    with pytest.raises(cputime.CpuTimeError, match="did not end"):
        cputime.runs(cases)
