# ============================================================================
# test_runtimes.py   run time of each bench from a sign-off folder
# ============================================================================

import os

import pytest

from gimlet import runtimes
from gimlet.waveform import MeasurementError


def run(folder, start, end, deck="run.sp"):
    folder.mkdir(parents=True)
    for name, stamp in ((deck, start), ("run.log", end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))
    return folder


def test_each_bench_sums_its_runs_and_keeps_the_longest(tmp_path):
    run(tmp_path / "spread" / "tt", 1000, 1330)
    run(tmp_path / "spread" / "ff_hot", 1000, 1300)
    run(tmp_path / "receive" / "tt", 1000, 1037)
    run(tmp_path / "model" / "tt", 2000, 2400, deck="command.log.cmd")
    times = runtimes.bench_times(tmp_path)
    assert times["spread"] == (2, pytest.approx(630), pytest.approx(330))
    assert times["receive"] == (1, pytest.approx(37), pytest.approx(37))
    assert times["model"] == (1, pytest.approx(400), pytest.approx(400))
    lines = runtimes.table(times).splitlines()
    assert lines[2].startswith("| spread | 2 | 630 | 330 |")
    assert lines[-1] == "| all | 4 | 1067 | 400 |"


def test_run_with_no_deck_fails(tmp_path):
    (tmp_path / "receive" / "tt").mkdir(parents=True)
    (tmp_path / "receive" / "tt" / "run.log").write_text("x\n")
    with pytest.raises(MeasurementError, match="no run.sp"):
        runtimes.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no bench folders"):
        runtimes.bench_times(tmp_path / "absent")
