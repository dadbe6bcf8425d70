"""Run times that the README's CPU table sums from a signoff output folder."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import run_times  # noqa: E402
from run_times import RunTimeError  # noqa: E402


def run(folder, relative, start, end, log="run.log"):
    path = folder / relative
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (path / log).write_text("done\n")
    os.utime(path / f"{log}.cmd", (start, start))
    os.utime(path / log, (end, end))


def test_runs_are_summed_by_check_and_bench(tmp_path):
    run(tmp_path, "spec/gain/tt", 1000, 1120)
    run(tmp_path, "spec/gain/ff_hot", 1000, 1060)
    run(tmp_path, "spec/trim/tt_sample_1", 2000, 2030, "command.log")
    totals = run_times.table(run_times.runs(tmp_path))
    assert totals == {"spec/gain": (2, 3.0), "spec/trim": (1, 0.5)}


def test_a_run_that_did_not_end_fails(tmp_path):
    run(tmp_path, "spec/gain/tt", 1000, 1120)
    (tmp_path / "spec/gain/tt/run.log").unlink()
    with pytest.raises(RunTimeError, match="did not end"):
        run_times.runs(tmp_path)


def test_a_log_older_than_its_command_fails(tmp_path):
    run(tmp_path, "spec/gain/tt", 1120, 1000)
    with pytest.raises(RunTimeError, match="older"):
        run_times.runs(tmp_path)


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(RunTimeError, match="no signoff output folder"):
        run_times.runs(tmp_path / "absent")
    with pytest.raises(RunTimeError, match="no run"):
        run_times.runs(tmp_path)
