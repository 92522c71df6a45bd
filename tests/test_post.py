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


def run(script, folder):
    result = subprocess.run([sys.executable, str(SCRIPTS / script), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def times(points, stop):
    return [stop * index / (points - 1) for index in range(points)]


# efficiency ramp
def eff_table(path, drop_load, pav_w=251.19e-6):
    x = times(1601, 16e-6)
    load = [0.0 if t < 4e-6 else 100e-6 * (t - 4e-6) / 12e-6 for t in x]
    vout = [1.2 if i <= drop_load else 1.0 for i in load]
    write_table(path, x, [vout, load, [2.0] * len(x), [pav_w] * len(x)])


@pytest.mark.parametrize("series_load, parallel_load", [(30e-6, 50e-6), (50e-6, 30e-6)])
def test_eff_picks_the_better_configuration(tmp_path, series_load, parallel_load):
    eff_table(tmp_path / "eff_0.txt", series_load)
    eff_table(tmp_path / "eff_1.txt", parallel_load)
    code, figures = run("post_eff.py", tmp_path)
    assert code == 0
    # 1.2 V x 50 uA of 251.19 uW
    assert figures["eff_pct"] == [pytest.approx(23.89, abs=0.1)]
    assert figures["eff_series_pct"] == [pytest.approx(100 * 1.2 * series_load / 251.19e-6, abs=0.1)]


def test_eff_missing_ramp_fails(tmp_path):
    eff_table(tmp_path / "eff_0.txt", 30e-6)
    code, figures = run("post_eff.py", tmp_path)
    assert code != 0
    assert "eff_pct" not in figures


def test_eff_run_that_ends_before_the_ramp_fails(tmp_path):
    x = times(21, 20e-9)
    for name in ("eff_0.txt", "eff_1.txt"):
        write_table(tmp_path / name, x, [[1.2] * len(x), [0.0] * len(x), [2.0] * len(x), [251e-6] * len(x)])
    code, figures = run("post_eff.py", tmp_path)
    assert code != 0
    assert "eff_pct" not in figures


# whole circuit
def whole_table(path, parallel_end, droop=0.1, vout_dip=0.03, drift=0.0):
    x = times(1821, 18.2e-6)
    release, stop = 7.05e-6, 18.2e-6
    vrect = []
    for t in x:
        if t < release:
            vrect.append(2.0 - drift * max(0.0, t - 4e-6) / 2e-6)
        elif 10e-6 <= t < 11e-6:
            vrect.append(2.0 - droop)
        else:
            vrect.append(2.0)
    vout = [1.2 - (vout_dip if 10e-6 <= t < 11e-6 else 0.0) for t in x]
    vlogic = [1.19] * len(x)
    parallel_h = [(2.0 if parallel_end else 0.0) if t > 14e-6 else (0.0 if parallel_end else 2.0) for t in x]
    write_table(path, x, [vout, vrect, vlogic, parallel_h, [0.0] * len(x), [release] * len(x), [stop] * len(x)])


def test_whole_reads_frame(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["vout"] == [pytest.approx(1.17), pytest.approx(1.2)]
    assert figures["stages"] == [2]
    assert figures["stages_start"] == [4]
    assert figures["droop_mv"] == [pytest.approx(100, abs=0.5)]
    assert figures["vlogic_min"] == [pytest.approx(1.19)]


def test_whole_reads_series_from_gate_net(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=False)
    code, figures = run("post_whole.py", tmp_path)
    assert code == 0
    assert figures["stages"] == [4]
    assert figures["stages_start"] == [2]


def test_whole_unsettled_fails(tmp_path):
    whole_table(tmp_path / "whole.txt", parallel_end=True, drift=0.1)
    code, figures = run("post_whole.py", tmp_path)
    assert code != 0
    assert "vout" not in figures


def test_whole_garbled_fails(tmp_path):
    (tmp_path / "whole.txt").write_text("0 1.2 0 2.0\n")
    code, _ = run("post_whole.py", tmp_path)
    assert code != 0


# cold start
def startup_table(path, tau):
    import math

    x = times(1001, 10e-6)
    vout = [1.2 * (1 - math.exp(-t / tau)) for t in x]
    write_table(path, x, [vout, [2.0] * len(x), vout])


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
