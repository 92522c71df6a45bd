"""Figures from waveform tables that the benches write."""
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file as lists, keyed by the names given in write order.

    wrdata writes a time (or sweep) column before every vector, so a row holds 2 * len(names) numbers.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    columns = {name: [] for name in ["x"] + list(names)}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} numbers, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        columns["x"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if not columns["x"]:
        raise MeasureError(f"{path} holds no rows")
    for earlier, later in zip(columns["x"], columns["x"][1:]):
        if later < earlier:
            raise MeasureError(f"{path}: the sweep runs backwards at {later}")
    return columns


def index_at(x, time):
    """Index of the first sample at or after time."""
    for index, position in enumerate(x):
        if position >= time:
            return index
    raise MeasureError(f"no sample at or after {time}; the data ends at {x[-1] if x else None}")


def window(x, y, start, stop):
    """Least and greatest value of y for start <= x <= stop."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if not x or x[0] > start or x[-1] < stop:
        raise MeasureError(f"the window {start} to {stop} is outside the data")
    inside = [value for position, value in zip(x, y) if start <= position <= stop]
    if not inside:
        raise MeasureError(f"no sample in {start} to {stop}")
    return min(inside), max(inside)


def mean(x, y, start, stop):
    """Time average of y over start to stop, by trapezoids."""
    if stop <= start or not x or x[0] > start or x[-1] < stop:
        raise MeasureError(f"the window {start} to {stop} is outside the data")
    area = 0.0
    for (x0, y0), (x1, y1) in zip(zip(x, y), zip(x[1:], y[1:])):
        left, right = max(x0, start), min(x1, stop)
        if right <= left:
            continue
        slope = (y1 - y0) / (x1 - x0)
        y_left = y0 + slope * (left - x0)
        y_right = y0 + slope * (right - x0)
        area += 0.5 * (y_left + y_right) * (right - left)
    return area / (stop - start)


def settle_time(x, y, target, tolerance, start=None):
    """First x after which y stays within target * (1 +- tolerance) to the end of the data.

    Returns None when y is outside the band at the last sample.
    """
    if not x:
        raise MeasureError("no data")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    low, high = target * (1 - tolerance), target * (1 + tolerance)
    if not low <= y[-1] <= high:
        return None
    settled = x[-1]
    for position, value in zip(reversed(x), reversed(y)):
        if not low <= value <= high:
            break
        settled = position
    if start is not None:
        settled -= start
    return settled


def drift(x, y, span):
    """Change of y over the last span of x: how far a settling run still moves."""
    if not x or x[-1] - x[0] < span:
        raise MeasureError("the data is shorter than the span")
    start = x[-1] - span
    for position, value in zip(x, y):
        if position >= start:
            return y[-1] - value
    raise MeasureError("no sample in the span")


def run_folder():
    """The folder of the run that a post script reads: its argument, else $SIGNOFF_DIR."""
    folders = [word for word in sys.argv[1:] if not word.startswith("--")]
    if folders:
        return Path(folders[0])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("no run folder: give it as the argument or in SIGNOFF_DIR")


def figure(name, value):
    """Print one figure as the sign-off tool reads it."""
    if value is None or (isinstance(value, float) and (math.isnan(value) or math.isinf(value))):
        raise MeasureError(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def main_guard(function):
    """Run a post script's main and turn a measurement error into a non-zero exit."""
    try:
        function()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
