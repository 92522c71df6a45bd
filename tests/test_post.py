"""Bench post scripts on tables with known answers."""
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"


def write_table(path, x, columns):
    lines = []
    for index, position in enumerate(x):
        words = []
        for column in columns:
            words += [f"{position:.9e}", f"{column[index]:.9e}"]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def run(script, folder, *options):
    result = subprocess.run([sys.executable, str(SCRIPTS / script), *options, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def times(points, stop):
    return [stop * index / (points - 1) for index in range(points)]


# whole circuit
JOIN, STOP = 3.05e-6, 12.35e-6


def whole_table(path, parallel_end, droop=0.1, vout_dip=0.03, vlogic_dip=0.0, end_slope=0.0, early_vout=None, sag_at=None, sag_level=2.0, keep_at=None, end=STOP, fall_at=None):
    x = [t for t in times(1236, STOP) if t <= end * (1 + 1e-9)]
    vrect = []
    for t in x:
        if 6e-6 <= t < 7e-6:
            level = 2.0 - droop
        else:
            level = 2.0
        if t > STOP - 1e-6:
            level += end_slope * (t - (STOP - 1e-6))
        vrect.append(level)
    vout = []
    for t in x:
        if early_vout is not None and t < 2e-6:
            vout.append(early_vout)
        elif fall_at is not None and t >= fall_at:
            vout.append(0.8)
        elif 6e-6 <= t < 7e-6:
            vout.append(1.2 - vout_dip)
        else:
            vout.append(1.2)
    vlogic = [1.19 - (vlogic_dip if 8e-6 <= t < 8.5e-6 else 0.0) for t in x]
    parallel_h = [(2.0 if parallel_end else 0.0) if t > 11e-6 else (0.0 if parallel_end else 2.0) for t in x]
    sag = [sag_level if sag_at is not None and sag_at <= t < sag_at + 0.2e-6 else 0.0 for t in x]
    # the deck's kept node ramps at 1 V/us from the keep
    kept = [1e6 * (t - keep_at) if keep_at is not None and t > keep_at else 0.0 for t in x]
    # and its down node ramps at 1 V/us while VOUT is under 1.0 V after the join
    down, level = [], 0.0
    for index, t in enumerate(x):
        if index and t > JOIN and vout[index - 1] < 1.0:
            level += 1e6 * (t - x[index - 1])
        down.append(level)
    write_table(path, x, [vout, vrect, vlogic, parallel_h, [JOIN] * len(x), [STOP] * len(x), sag, kept, down])


def test_whole_reads_frame(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["vout"] == [pytest.approx(1.17), pytest.approx(1.2)]
    assert figures["stages"] == [2]
    assert figures["stages_start"] == [4]
    assert figures["droop_mv"] == [pytest.approx(100, abs=0.5)]
    assert figures["vlogic_min"] == [pytest.approx(1.19)]
    assert figures["join_step_mv"] == [pytest.approx(0, abs=0.5)]
    assert figures["vrect_next_v"] == [pytest.approx(2.0, abs=1e-3)]


def test_whole_sag_latch_clear(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["sag_set"] == [0]


@pytest.mark.parametrize("sag_at", [1e-6, 11.5e-6])
def test_whole_sag_latch_set_early_or_late(tmp_path, sag_at):
    whole_table(tmp_path / "whole.txt", parallel_end=True, sag_at=sag_at)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["sag_set"] == [1]


def test_whole_sag_latch_below_half_of_vrect_is_clear(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True, sag_at=5e-6, sag_level=0.9)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["sag_set"] == [0]


def test_whole_reads_series_from_gate_net(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=False)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["stages"] == [4]
    assert figures["stages_start"] == [2]


def test_whole_vout_window_starts_at_the_join(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True, early_vout=0.5)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["vout"] == [pytest.approx(1.17), pytest.approx(1.2)]


@pytest.mark.parametrize("dip", [0.05, 0.3])
def test_whole_vlogic_takes_the_least(tmp_path, dip):
    whole_table(tmp_path / "whole.txt", parallel_end=True, vlogic_dip=dip)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["vlogic_min"] == [pytest.approx(1.19 - dip)]


def test_whole_extrapolates_vrect_with_its_time_constant(tmp_path):
    # 10 mV/us falling at the end, over 12 us: 0.12 V lower by the next frame
    whole_table(tmp_path / "whole.txt", parallel_end=True, end_slope=-1e4)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["vrect_next_v"] == [pytest.approx(2.0 - 0.01 - 0.12, abs=2e-3)]


def test_whole_run_that_ends_early_fails(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True)
    lines = (tmp_path / "whole.txt").read_text().splitlines()
    (tmp_path / "whole.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, figures = run("post_whole.py", tmp_path)
    assert code != 0
    assert "vout" not in figures


def test_whole_run_stopped_after_the_keep_is_read_to_its_end(tmp_path):
    # kept at 9.5 us, the deck stops 1 us later, before the latest end
    whole_table(tmp_path / "whole.txt", parallel_end=True, keep_at=9.5e-6, end=10.5e-6)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["frame_kept"] == [1]
    assert figures["keep_us"] == [pytest.approx(9.5 - 3.05, abs=0.02)]
    assert figures["stages"] == [4]


def test_whole_run_that_stops_before_the_keep_has_passed_fails(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True, keep_at=9.5e-6, end=10.2e-6)
    code, figures = run("post_whole.py", tmp_path)
    assert code != 0
    assert "vout" not in figures


def test_whole_run_without_a_keep_says_so(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["frame_kept"] == [0]
    assert "keep_us" not in figures


def test_whole_run_stopped_after_vout_fell_is_read_to_its_end(tmp_path):
    # VOUT at 0.8 V from 8 us, the deck stops 1 us later
    whole_table(tmp_path / "whole.txt", parallel_end=True, fall_at=8e-6, end=9.05e-6)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["vout_fell"] == [1]
    assert figures["frame_kept"] == [0]
    assert min(figures["vout"]) == pytest.approx(0.8)


def test_whole_vout_dip_shorter_than_the_stop_does_not_count(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["vout_fell"] == [0]


def test_whole_garbled_fails(tmp_path):
    (tmp_path / "whole.txt").write_text("0 1.2 0 2.0\n")
    code, _ = run("post_whole.py", tmp_path)
    assert code != 0


# cold start
def startup_table(path, tau):
    import math

    x = times(1001, 10e-6)
    vout = [1.2 * (1 - math.exp(-t / tau)) for t in x]
    write_table(path, x, [vout, [2.0] * len(x), vout, [0.0] * len(x)])


def test_startup_settling_time(tmp_path):
    startup_table(tmp_path / "startup.txt", 1e-6)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    # ln(20) time constants
    assert figures["t_settle_us"] == [pytest.approx(3.0, abs=0.02)]


def test_startup_slower_start_takes_longer(tmp_path):
    startup_table(tmp_path / "startup.txt", 2e-6)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["t_settle_us"] == [pytest.approx(6.0, abs=0.02)]


def test_startup_never_settled_fails(tmp_path):
    startup_table(tmp_path / "startup.txt", 20e-6)
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert "t_settle_us" not in figures


# brown-out
def brownout_table(path, tau, low=0.8, absent=(2e-6, 6e-6)):
    import math

    x = times(1201, 12e-6)
    vout, rf_on = [], []
    for t in x:
        if t < absent[0]:
            vout.append(1.2)
        elif t < absent[1]:
            vout.append(1.2 - (1.2 - low) * (t - absent[0]) / (absent[1] - absent[0]))
        else:
            vout.append(1.2 - (1.2 - low) * math.exp(-(t - absent[1]) / tau))
        rf_on.append(0.0 if absent[0] <= t < absent[1] else 1.0)
    write_table(path, x, [vout, [2.0] * len(x), vout, rf_on])


def test_brownout_recovery_time(tmp_path):
    brownout_table(tmp_path / "brownout.txt", 1e-6)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    # from 0.8 V to within 60 mV of 1.2 V: ln(0.4 / 0.06) time constants after the return
    assert figures["t_recover_us"] == [pytest.approx(1.897, abs=0.02)]
    assert figures["vout_low"] == [pytest.approx(0.8, abs=0.01)]


def test_brownout_slower_recovery_takes_longer(tmp_path):
    brownout_table(tmp_path / "brownout.txt", 2e-6)
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["t_recover_us"] == [pytest.approx(3.794, abs=0.02)]


def test_brownout_that_never_drops_the_system_fails(tmp_path):
    brownout_table(tmp_path / "brownout.txt", 1e-6, low=1.1)
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert figures["vout_low"] == [pytest.approx(1.1, abs=0.01)]
    assert "t_recover_us" not in figures


def test_brownout_never_recovered_fails(tmp_path):
    brownout_table(tmp_path / "brownout.txt", 20e-6)
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert "t_recover_us" not in figures


def test_brownout_without_rf_return_fails(tmp_path):
    brownout_table(tmp_path / "brownout.txt", 1e-6, absent=(2e-6, 13e-6))
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert "t_recover_us" not in figures


def test_brownout_garbled_fails(tmp_path):
    (tmp_path / "brownout.txt").write_text("0 1.2 0 2.0 0 1.2\n")
    code, _ = run("post_startup.py", tmp_path)
    assert code != 0


def test_startup_prints_peak_before_failing(tmp_path):
    startup_table(tmp_path / "startup.txt", 20e-6)
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert "vout_peak" in figures


def test_startup_peak_is_the_overshoot(tmp_path):
    import math

    # rises to an overshoot of 1.30 V at 1 us, then settles at 1.2 V
    x = times(1001, 10e-6)
    vout = [min(1.3 * t / 1e-6, 1.2 + 0.1 * math.exp(-(t - 1e-6) / 0.5e-6)) for t in x]
    write_table(tmp_path / "startup.txt", x, [vout, [2.0] * len(x), vout, [0.0] * len(x)])
    code, figures = run("post_startup.py", tmp_path)
    assert code == 0
    assert figures["vout_peak"] == [pytest.approx(1.3, abs=2e-3)]
    assert figures["vout_end"] == [pytest.approx(1.2, abs=1e-3)]


def overshoot_table(path, vout_peak, vout_final, vrect_peak=1.5, vlogic_lag=0.0):
    import math

    # VOUT rises to its peak at 1 us, then decays to its final value; VRECT peaks at 0.5 us
    x = times(1001, 6e-6)
    vout = [min(vout_peak * t / 1e-6, vout_final + (vout_peak - vout_final) * math.exp(-(t - 1e-6) / 0.5e-6)) for t in x]
    vrect = [min(vrect_peak * t / 0.5e-6, vrect_peak - 0.2 * min(1.0, (t - 0.5e-6) / 1e-6)) if t > 0.5e-6 else vrect_peak * t / 0.5e-6 for t in x]
    vlogic = [max(0.0, value - vlogic_lag) for value in vout]
    write_table(path, x, [vout, vrect, vlogic, [0.0] * len(x)])


def test_peaks_of_every_rail(tmp_path):
    overshoot_table(tmp_path / "startup.txt", 1.25, 1.2, vrect_peak=1.7, vlogic_lag=0.05)
    code, figures = run("post_startup.py", tmp_path, "--peaks")
    assert code == 0
    assert figures["vout_peak"] == [pytest.approx(1.25, abs=2e-3)]
    assert figures["vrect_peak"] == [pytest.approx(1.7, abs=2e-3)]
    assert figures["vlogic_peak"] == [pytest.approx(1.20, abs=2e-3)]


def test_peaks_printed_when_vout_never_settles(tmp_path):
    # overshoots to 2.5 V and stays at 1.9 V: the peaks decide, so the run is measured
    overshoot_table(tmp_path / "startup.txt", 2.5, 1.9, vrect_peak=3.3)
    code, figures = run("post_startup.py", tmp_path, "--peaks")
    assert code == 0
    assert figures["vout_peak"] == [pytest.approx(2.5, abs=5e-3)]
    assert figures["vrect_peak"] == [pytest.approx(3.3, abs=5e-3)]
    assert "t_settle_us" not in figures


def test_unsettled_start_without_peaks_option_fails(tmp_path):
    overshoot_table(tmp_path / "startup.txt", 2.5, 1.9)
    code, figures = run("post_startup.py", tmp_path)
    assert code != 0
    assert figures["vout_peak"] == [pytest.approx(2.5, abs=5e-3)]


def test_start_that_never_reaches_the_band_fails(tmp_path):
    overshoot_table(tmp_path / "startup.txt", 1.0, 1.0)
    code, _ = run("post_startup.py", tmp_path, "--peaks")
    assert code != 0


# cold start judged where it ends
def low_start_table(path, vout_end, keep_at=None, stop=20e-6):
    import math

    # VOUT rises toward vout_end; the kept ramp starts at the keep and rises at 1 V/us
    x = times(2001, stop)
    vout = [vout_end * (1 - math.exp(-t / 2e-6)) for t in x]
    vrect = [value + 0.1 for value in vout]
    vlogic = [max(0.0, value - 0.05) for value in vout]
    kept = [0.0 if keep_at is None or t < keep_at else (t - keep_at) / 1e-6 for t in x]
    write_table(path, x, [vout, vrect, vlogic, kept])


def test_end_of_a_start_that_keeps_a_frame(tmp_path):
    low_start_table(tmp_path / "startup.txt", 1.2, keep_at=17e-6, stop=18e-6)
    code, figures = run("post_startup.py", tmp_path, "--end")
    assert code == 0
    assert figures["vout_end"] == [pytest.approx(1.2, abs=2e-3)]
    assert figures["vrect_end"] == [pytest.approx(1.3, abs=2e-3)]
    assert figures["vlogic_end"] == [pytest.approx(1.15, abs=2e-3)]
    assert figures["frame_kept"] == [1]
    assert figures["keep_us"] == [pytest.approx(17.0, abs=0.02)]


def test_later_keep_reads_later(tmp_path):
    low_start_table(tmp_path / "startup.txt", 1.2, keep_at=12e-6, stop=18e-6)
    _, figures = run("post_startup.py", tmp_path, "--end")
    assert figures["keep_us"] == [pytest.approx(12.0, abs=0.02)]


def test_stalled_start_prints_its_end_without_a_keep(tmp_path):
    # stalls under the system's 1.0 V, so no bias and no frame ever come: printed, not an error
    low_start_table(tmp_path / "startup.txt", 0.95, stop=30e-6)
    code, figures = run("post_startup.py", tmp_path, "--end")
    assert code == 0
    assert figures["vout_end"] == [pytest.approx(0.95, abs=2e-3)]
    assert figures["frame_kept"] == [0]
    assert "keep_us" not in figures


def test_end_of_a_garbled_start_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("0 0.1 0 0.2 0 nan 0 0\n")
    code, _ = run("post_startup.py", tmp_path, "--end")
    assert code != 0


def test_end_of_a_start_without_the_kept_column_fails(tmp_path):
    x = times(11, 1e-6)
    write_table(tmp_path / "startup.txt", x, [[1.0] * 11, [1.1] * 11, [1.0] * 11])
    code, _ = run("post_startup.py", tmp_path, "--end")
    assert code != 0
