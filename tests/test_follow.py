# Following a bench's log

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import follow  # noqa: E402


def test_new_lines_hold_back_a_partial_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("loop: probe\nloop: lock ru")
    lines, offset = follow.new_lines(log, 0)
    assert lines == ["loop: probe"]
    with log.open("a") as handle:
        handle.write("n\nband = 8\n")
    lines, offset = follow.new_lines(log, offset)
    assert lines == ["loop: lock run", "band = 8"]
    assert follow.new_lines(log, offset) == ([], offset)


def test_new_lines_restart_on_a_new_file(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("a long first line of an older run\n")
    _, offset = follow.new_lines(log, 0)
    log.write_text("new\n")
    assert follow.new_lines(log, offset)[0] == ["new"]


def test_new_lines_before_the_log_exists(tmp_path):
    assert follow.new_lines(tmp_path / "none.log", 0) == ([], 0)


def test_read_figures_keeps_only_assignments(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("loop: the model needs 57 cycles = too many\nhold_error_ps = 0.169\nstart_error_ps = 25.99\n")
    assert follow.read_figures(log) == {"hold_error_ps": "0.169", "start_error_ps": "25.99"}


def test_read_figures_of_a_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        follow.read_figures(tmp_path / "none.log")
