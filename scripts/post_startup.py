#!/usr/bin/env python3
"""Cold start and brown-out: peaks, and the time until VOUT is within 5 % of its target to the end of the run.

With --peaks, a cold start that never settles still prints its peaks and passes; the
high-power cold starts are judged on their peaks alone. With --end, a cold start is judged
on the rails where the run ended, whether or not the bias or a frame ever came.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TARGET = 1.2
TOLERANCE = 0.05
SYSTEM_ON = 1.0
# the kept ramp rises at 1 V/us from the keep; 10 mV is 10 ns after it
KEPT_MARK = 0.01


def cold_start(path, mode):
    """Peaks of VOUT, VRECT and VLOGIC, then the settling time, which only the -10 dBm start must have."""
    table = measure.read_table(path, ["vout", "vrect", "vlogic", "kept"])
    vout = table["vout"]
    measure.figure("vout_end", vout[-1])
    measure.figure("vout_peak", max(vout))
    measure.figure("vrect_peak", max(table["vrect"]))
    measure.figure("vlogic_peak", max(table["vlogic"]))

    # report the first frame's keep, which the bench's kept ramp marks
    kept_at = next((time for time, level in zip(table["x"], table["kept"]) if level > KEPT_MARK), None)
    measure.figure("frame_kept", 0 if kept_at is None else 1)
    if kept_at is not None:
        measure.figure("keep_us", 1e6 * kept_at)
    if mode == "end":
        measure.figure("vrect_end", table["vrect"][-1])
        measure.figure("vlogic_end", table["vlogic"][-1])
        return
    peaks_only = mode == "peaks"
    if max(vout) < TARGET * (1 - TOLERANCE):
        raise measure.MeasureError(f"VOUT never reached the band: its peak is {max(vout):.4f} V")
    settled = measure.settle_time(table["x"], vout, TARGET, TOLERANCE)
    if settled is not None:
        measure.figure("t_settle_us", 1e6 * settled)
    elif not peaks_only:
        raise measure.MeasureError(f"VOUT is {vout[-1]:.4f} V at the end, outside 5 % of {TARGET} V")


def brownout(path):
    table = measure.read_table(path, ["vout", "vrect", "vlogic", "rf_on"])
    x, vout, rf_on = table["x"], table["vout"], table["rf_on"]

    # find the RF's return after its absence
    off = next((index for index, level in enumerate(rf_on) if level < 0.5), None)
    if off is None:
        raise measure.MeasureError("the RF is never absent")
    back = next((index for index in range(off, len(x)) if rf_on[index] >= 0.5), None)
    if back is None:
        raise measure.MeasureError("the RF never returns")
    returned = x[back]
    print(f"post_startup: RF absent from {1e6 * x[off]:.3f} us to {1e6 * returned:.3f} us", file=sys.stderr, flush=True)

    # report the depth of the brown-out, then the recovery
    lowest = min(vout[: back + 1])
    measure.figure("vout_low", lowest)
    measure.figure("vout_end", vout[-1])
    if lowest >= SYSTEM_ON:
        raise measure.MeasureError(f"VOUT fell only to {lowest:.4f} V, so the system never went down")
    settled = measure.settle_time(x, vout, TARGET, TOLERANCE, start=returned)
    if settled is None:
        raise measure.MeasureError(f"VOUT is {vout[-1]:.4f} V at the end, outside 5 % of {TARGET} V")
    measure.figure("t_recover_us", 1e6 * max(settled, 0.0))


def main():
    folder = measure.run_folder()
    options = sys.argv[1:]
    mode = "peaks" if "--peaks" in options else "end" if "--end" in options else "settle"
    for name, function in (("startup.txt", lambda path: cold_start(path, mode)), ("brownout.txt", brownout)):
        path = folder / name
        if path.exists():
            print(f"post_startup: reading {path}", file=sys.stderr, flush=True)
            function(path)
            return
    raise measure.MeasureError(f"{folder} holds neither startup.txt nor brownout.txt")


if __name__ == "__main__":
    measure.main_guard(main)
