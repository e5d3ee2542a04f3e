import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ci_estimate  # noqa: E402


def write_run(folder, start, end, text):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("bench\n")
    (folder / "command.log").write_text(text)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_schedule_places_each_run_on_the_first_free_core():
    assert ci_estimate.schedule([100, 30, 30, 30], 2) == [90, 100]
    assert ci_estimate.schedule([100, 30, 30, 30], 1) == [190]


def test_faults_start_once_every_row_has_ended(tmp_path):
    write_run(tmp_path / "spec/whole/tt", 0, 10, "x = 1\ncpu_s = 600\n")
    write_run(tmp_path / "spec/model/slow", 1, 10, "cpu_s = 200\n")
    write_run(tmp_path / "spec/model/fast", 2, 10, "cpu_s = 200\n")
    write_run(tmp_path / "faults/f/run/spec/model/slow", 20, 30, "cpu_s = 200\n")
    rows, faults, rows_end, end = ci_estimate.estimate(tmp_path, 2)
    assert rows_end == 600 and end == 800
    assert [name for _, _, name, _ in rows] == ["whole tt", "model slow", "model fast"]
    assert len(faults) == 1


def test_a_run_without_cpu_is_costed_at_its_wall_time(tmp_path):
    write_run(tmp_path / "spec/flow/nominal", 100, 160, "no figure\n")
    rows, _, rows_end, _ = ci_estimate.estimate(tmp_path, 8)
    assert rows[0][1:] == (60, "flow nominal", True)
    assert rows_end == 60


def test_a_run_without_its_command_file_fails(tmp_path):
    (tmp_path / "spec/model/tt").mkdir(parents=True)
    (tmp_path / "spec/model/tt/command.log").write_text("cpu_s = 1\n")
    with pytest.raises(ci_estimate.EstimateError):
        ci_estimate.estimate(tmp_path, 2)


def test_no_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ci_estimate.EstimateError):
        ci_estimate.estimate(tmp_path, 2)


def test_a_run_that_prints_its_cpu_twice_fails(tmp_path):
    write_run(tmp_path / "spec/model/tt", 0, 10, "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(ci_estimate.EstimateError):
        ci_estimate.estimate(tmp_path, 2)
