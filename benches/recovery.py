"""Recovery of the output after a disturbance with the supply up: restart, supply dip and slow ramp."""

import argparse
import math
import sys

import numpy

from benches.measure import MeasureError, read_columns
from benches.startup import settle_time
from sim import run

BAND = 0.01
BEFORE = 10e-6

# Disturbances of each deck: figure, end of the disturbance and end of its window, in s. The
# output before is its mean over the 10 us before the disturbance starts.
RESTART = (("restart_us", 80e-6, 85.2e-6, 190e-6), ("kick_restart_us", 190e-6, 195.2e-6, 300e-6))
DIP = (("dip_zero_us", 70e-6, 122e-6, 230e-6), ("dip_low_us", 230e-6, 282e-6, 390e-6))
RAMP_END = 1e-3


def recovery_time(time, value, start, release, until, band=BAND):
    """Time after `release` from which the output stays within `band` of its mean over the
    10 us before `start`, with that mean and the highest output after the release.

    An output still outside the band at `until` never recovered, and gives infinity.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    before = (time >= start - BEFORE) & (time < start)
    window = (time >= release) & (time <= until)
    if before.sum() < 2 or window.sum() < 2 or time[-1] < until:
        raise MeasureError(f"record does not cover {start * 1e6:g} to {until * 1e6:g} us")
    level = float(numpy.mean(value[before]))
    if level <= 0:
        raise MeasureError(f"output before the disturbance {level} is not positive")
    error = numpy.abs(value[window] - level)
    peak = float(value[window].max())
    outside = numpy.nonzero(error > band * level)[0]
    if len(outside) == 0:
        return 0.0, level, peak
    if outside[-1] == len(error) - 1:
        return math.inf, level, peak
    return float(time[window][outside[-1] + 1] - release), level, peak


def print_recoveries(path, events):
    time, (vref,) = read_columns(path, 1)
    for name, start, release, until in events:
        elapsed, level, peak = recovery_time(time, vref, start, release, until)
        print(f"{name} = {elapsed * 1e6:.2f}")
        print(f"{name.removesuffix('_us')}_before_mv = {level * 1e3:.3f}")
        print(f"{name.removesuffix('_us')}_peak_mv = {peak * 1e3:.3f}")
        if math.isinf(elapsed):
            print(f"{name}: the output is still outside {BAND:.0%} of {level * 1e3:.2f} mV at "
                  f"{until * 1e6:g} us", file=sys.stderr)


def print_slow_ramp(path):
    """Time after the ramp's end until the output stays within 1% of its final value, zero where it
    already does at the end, and how long before the end it does so."""
    time, (vref,) = read_columns(path, 1)
    final, drift, settle = settle_time(time, vref)
    print(f"ramp_settle_us = {max(settle - RAMP_END, 0.0) * 1e6:.2f}")
    print(f"ramp_lead_us = {max(RAMP_END - settle, 0.0) * 1e6:.2f}")
    print(f"ramp_final_mv = {final * 1e3:.3f}")
    print(f"ramp_final_drift_mv = {drift * 1e3:.4f}")


BENCHES = {
    "restart": ("benches/restart.sp", lambda folder: print_recoveries(folder / "restart.txt", RESTART)),
    "supply_dip": ("benches/supply_dip.sp", lambda folder: print_recoveries(folder / "supply_dip.txt", DIP)),
    "slow_ramp": ("benches/slow_ramp.sp", lambda folder: print_slow_ramp(folder / "slow_ramp.txt")),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m benches.recovery")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args, rest = parser.parse_known_args(argv)
    deck, measure = BENCHES[args.bench]
    return run.main([deck, *rest], measure, f"python3 -m benches.recovery {args.bench}")


if __name__ == "__main__":
    sys.exit(main())
