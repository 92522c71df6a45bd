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


def test_transistors_count_every_copy_of_a_subcircuit(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt inv a y vdd vss\nxp y a vdd vdd sg13_lv_pmos w=1u l=0.13u\nxn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends inv\n"
        ".subckt buf a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\nxs y vss vss sg13_hv_nmos w=1u l=1u\nc1 y vss 1f\n.ends buf\n"
    )
    (tmp_path / "run.sp").write_text("title\nxb in out vdd 0 buf\nxi out o2 vdd 0 inv\nxc a b 0 cap_cmim w=5u l=5u\n")
    assert readme_table.transistors([tmp_path / "cells.spice", tmp_path / "run.sp"]) == 7


def test_whole_cost_over_every_run(tmp_path):
    for name, seconds, span in (("a", 600.0, 10e-6), ("b", 1800.0, 20e-6)):
        make_run(tmp_path / name, 0.0, seconds)
        (tmp_path / name / "cells.spice").write_text(".subckt inv a y vss\nxn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends inv\n")
        (tmp_path / name / "run.sp").write_text("title\nx1 a b 0 inv\n")
        (tmp_path / name / "whole.txt").write_text(f"0 1.2\n{span / 2:.6e} 1.2\n{span:.6e} 1.2\n")
        for file, stamp in (("run.sp", 0.0), ("cells.spice", 0.0), ("whole.txt", seconds)):
            os.utime(tmp_path / name / file, (stamp, stamp))
    count, rate = readme_table.whole_cost(tmp_path)
    assert count == 1
    # 2400 s over 30 us
    assert rate == pytest.approx(80.0)


def test_garbled_whole_table_fails(tmp_path):
    (tmp_path / "whole.txt").write_text("0 1.2\nnot numbers\n")
    with pytest.raises(readme_table.TableError, match="numbers"):
        readme_table.simulated_us(tmp_path / "whole.txt")
