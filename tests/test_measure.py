"""Measurement helpers against signals with known answers."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ramp(points, start, stop):
    step = (stop - start) / (points - 1)
    return [start + step * index for index in range(points)]


# window extremes
def test_window_finds_sine_extremes():
    x = ramp(2001, 0.0, 2e-6)
    y = [1.2 + 0.05 * math.sin(2 * math.pi * 1e6 * t) for t in x]
    low, high = measure.window(x, y, 0.5e-6, 1.5e-6)
    assert low == pytest.approx(1.15, abs=1e-4)
    assert high == pytest.approx(1.25, abs=1e-4)


def test_window_ignores_samples_outside():
    x = [0, 1, 2, 3, 4]
    y = [5.0, 1.0, 2.0, 3.0, -5.0]
    assert measure.window(x, y, 1, 3) == (1.0, 3.0)


def test_window_worst_in_both_orders():
    x = [0, 1, 2, 3]
    assert measure.window(x, [1.1, 1.3, 1.2, 1.2], 0, 3) == (1.1, 1.3)
    assert measure.window(x, [1.3, 1.1, 1.2, 1.2], 0, 3) == (1.1, 1.3)


def test_window_outside_data_fails():
    with pytest.raises(measure.MeasureError):
        measure.window([0, 1], [1, 1], 0.5, 2)
    with pytest.raises(measure.MeasureError):
        measure.window([0, 1], [1, 1], 1, 0.5)


# sample index
def test_index_at_first_sample_at_or_after():
    assert measure.index_at([0, 1, 2, 3], 1.5) == 2
    assert measure.index_at([0, 1, 2, 3], 1) == 1


def test_index_at_past_the_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.index_at([0, 1], 2)


# averages
def test_mean_of_ramp_is_midpoint():
    x = ramp(11, 0.0, 10.0)
    assert measure.mean(x, x, 2.0, 6.0) == pytest.approx(4.0)


def test_mean_of_sine_over_whole_periods_is_offset():
    x = ramp(4001, 0.0, 4e-6)
    y = [1.5 + math.sin(2 * math.pi * 1e6 * t) for t in x]
    assert measure.mean(x, y, 1e-6, 3e-6) == pytest.approx(1.5, abs=1e-4)


# settling
def test_settle_time_of_exponential():
    tau = 1e-6
    x = ramp(10001, 0.0, 10e-6)
    y = [1.2 * (1 - math.exp(-t / tau)) for t in x]
    # within 5 % after ln(20) time constants
    assert measure.settle_time(x, y, 1.2, 0.05) == pytest.approx(tau * math.log(20), rel=2e-3)


def test_settle_time_counts_the_last_entry_into_the_band():
    x = [0, 1, 2, 3, 4, 5]
    y = [0.0, 1.2, 1.0, 1.19, 1.2, 1.21]
    assert measure.settle_time(x, y, 1.2, 0.05) == 3


def test_settle_time_overshoot_is_not_settled():
    x = [0, 1, 2, 3]
    y = [0.0, 1.4, 1.2, 1.3]
    assert measure.settle_time(x, y, 1.2, 0.05) is None


def test_settle_time_from_start():
    x = [0, 1, 2, 3]
    y = [0.0, 0.5, 1.2, 1.2]
    assert measure.settle_time(x, y, 1.2, 0.05, start=1) == 1


# drift
def test_drift_sign():
    x = ramp(11, 0.0, 10.0)
    assert measure.drift(x, [2.0 * t for t in x], 2.0) == pytest.approx(4.0)
    assert measure.drift(x, [-2.0 * t for t in x], 2.0) == pytest.approx(-4.0)


# tables
def test_read_table_pairs_columns():
    table = measure.read_table(CASES / "table_two.txt", ["vout", "vrect"])
    assert table["x"] == [0.0, 1e-9, 2e-9]
    assert table["vout"] == [1.0, 1.1, 1.2]
    assert table["vrect"] == [2.0, 2.1, 2.2]


def test_read_table_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "no_such_table.txt", ["vout"])


def test_read_table_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "table_garbled.txt", ["vout", "vrect"])


def test_read_table_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "table_short.txt", ["vout", "vrect"])


def test_read_table_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "table_empty.txt", ["vout"])


def test_figure_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.figure("vout", float("nan"))
