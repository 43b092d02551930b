"""startup testbench: the output's settling after a supply ramp, its final value, peak and dip."""

import sys

import numpy

from benches.measure import MeasureError, read_columns
from divot.trim import LOWEST_MV
from sim import run


def settle_time(time, value, band=0.01, window=10e-6, drift_window=20e-6):
    """Final value, its drift and the time after which the value stays within band of it.

    The final value is the mean over the last `window` of the record, and the drift is the
    change of that mean over the `drift_window` before it.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    end = time[-1]
    if end < window + drift_window:
        raise MeasureError("record too short for a final value")
    last = time >= end - window
    earlier = (time >= end - window - drift_window) & (time < end - drift_window)
    final = float(numpy.mean(value[last]))
    drift = final - float(numpy.mean(value[earlier]))
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")

    # last exit from the band
    outside = numpy.abs(value - final) > band * final
    if not outside.any():
        return final, drift, float(time[0])
    index = int(numpy.nonzero(outside)[0][-1])
    if index + 1 >= len(time):
        return final, drift, float(end)
    t0, t1 = time[index], time[index + 1]
    e0 = abs(value[index] - final) - band * final
    e1 = abs(value[index + 1] - final) - band * final
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return final, drift, float(crossing)


def peak_and_dip(time, value, threshold):
    """First peak of a rising output and its lowest value after it first reaches `threshold`.

    The first peak is the largest value before the output next falls below `threshold`, or the
    largest of the record where it never does.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    above = numpy.nonzero(value >= threshold)[0]
    if len(above) == 0:
        raise MeasureError(f"the output never reaches {threshold:g}")
    start = int(above[0])
    rest = value[start:]
    below = numpy.nonzero(rest < threshold)[0]
    first = rest[:below[0]] if len(below) else rest
    return float(first.max()), float(rest.min())


def print_startup(path):
    time, (vref,) = read_columns(path, 1)
    final, drift, settle = settle_time(time, vref)
    print(f"final_mv = {final * 1e3:.3f}")
    print(f"final_drift_mv = {drift * 1e3:.4f}")
    print(f"settle_us = {settle * 1e6:.2f}")
    # An output that never reaches the trim range has no dip. Its dip rows then go unmeasured and
    # fail, and the final value above still fails its own row.
    try:
        peak, dip = peak_and_dip(time, vref, LOWEST_MV / 1e3)
    except MeasureError as error:
        print(f"startup: {error}, so no dip", file=sys.stderr)
        return
    print(f"peak_mv = {peak * 1e3:.3f}")
    print(f"overshoot_mv = {(peak - final) * 1e3:.3f}")
    print(f"dip_mv = {dip * 1e3:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run.main(["benches/startup.sp", *argv], lambda folder: print_startup(folder / "startup.txt"),
                    "python3 -m benches.startup")


if __name__ == "__main__":
    sys.exit(main())
