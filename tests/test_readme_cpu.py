"""README CPU table from run folders with known times."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readme_table  # noqa: E402


def make_run(folder, start, end, deck="run.sp"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / "run.log", (end, end))


def test_run_time_from_deck_to_last_file(tmp_path):
    make_run(tmp_path / "tt", 1000.0, 1600.0)
    assert readme_table.run_seconds(tmp_path / "tt") == pytest.approx(600.0)


def test_command_bench_starts_at_its_command_line(tmp_path):
    make_run(tmp_path / "tt", 1000.0, 1090.0, deck="command.log.cmd")
    assert readme_table.run_seconds(tmp_path / "tt") == pytest.approx(90.0)


def test_bench_totals_and_longest_in_both_orders(tmp_path):
    make_run(tmp_path / "spec" / "whole" / "a", 0.0, 600.0)
    make_run(tmp_path / "spec" / "whole" / "b", 0.0, 1200.0)
    make_run(tmp_path / "spec" / "eff" / "b", 0.0, 300.0)
    make_run(tmp_path / "spec" / "eff" / "a", 0.0, 60.0)
    times = readme_table.bench_times(tmp_path / "spec")
    assert times["whole"] == (2, pytest.approx(1800.0), pytest.approx(1200.0))
    assert times["eff"] == (2, pytest.approx(360.0), pytest.approx(300.0))
    lines = readme_table.table(times)
    assert lines[2] == "| whole | 2 | 30.0 | 20.0 |"
    assert lines[3] == "| eff | 2 | 6.0 | 5.0 |"
    assert lines[4] == "| all | 4 | 36.0 | |"


def test_run_without_deck_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("log\n")
    with pytest.raises(readme_table.TableError):
        readme_table.run_seconds(tmp_path / "tt")


def test_missing_spec_fails(tmp_path):
    with pytest.raises(readme_table.TableError, match="missing"):
        readme_table.bench_times(tmp_path / "spec")
