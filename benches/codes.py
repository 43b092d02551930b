"""codes testbench: every ladder tap, stepped through on the transistor ladder, buffer and decoder."""

import sys

import numpy

from benches.measure import MeasureError, read_columns
from divot.trim import BASE_UNITS, CODES, HIGHEST_TAP, LOWEST_TAP, MIDDLE_CODE, MIDDLE_UNITS
from sim import run

TAP_UNITS = range(LOWEST_TAP, HIGHEST_TAP + 1)
WINDOW_UNITS = range(BASE_UNITS, HIGHEST_TAP + 1)


def tap_unit(step):
    """The ladder unit of the deck's step: codes 0 to 31 of the first window, then the sink window's taps."""
    return BASE_UNITS + step if step < CODES else LOWEST_TAP + step - CODES


def read_taps(path):
    """Ladder units in order and their outputs, from the deck's (step, output) lines."""
    steps, (vref,) = read_columns(path, 1)
    if sorted(steps) != list(range(len(TAP_UNITS))):
        raise MeasureError(f"{path}: not every step 0 to {len(TAP_UNITS) - 1} once")
    units = numpy.array([tap_unit(int(step)) for step in steps])
    order = numpy.argsort(units)
    return units[order], vref[order]


def code_errors(codes, outputs, middle=MIDDLE_CODE, base=BASE_UNITS, units=MIDDLE_UNITS):
    """Error of each code's output from V(middle) (base + code) / units, in the outputs' unit."""
    table = dict(zip((int(c) for c in codes), (float(v) for v in outputs)))
    if middle not in table:
        raise MeasureError(f"code {middle} was not simulated")
    reference = table[middle] * units / (base + middle)
    return {code: value - reference * (base + code) / units for code, value in sorted(table.items())}


def tap_errors(units, outputs):
    """Error of each tap's output from V(200) unit / 200, with taps named by their ladder unit."""
    return code_errors(units, outputs, middle=MIDDLE_UNITS, base=0, units=MIDDLE_UNITS)


def print_codes(path):
    units, vref = read_taps(path)
    errors = tap_errors(units, vref * 1e3)
    worst = max(errors, key=lambda unit: abs(errors[unit]))
    window = vref[[int(u) in WINDOW_UNITS for u in units]]
    print(f"max_error_mv = {abs(errors[worst]):.4f}")
    print(f"worst_unit = {worst}")
    print(f"span_mv = {(window.max() - window.min()) * 1e3:.3f}")
    print(f"sink_span_mv = {(vref.max() - vref.min()) * 1e3:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run.main(["benches/codes.sp", *argv], lambda folder: print_codes(folder / "codes.txt"),
                    "python3 -m benches.codes", given={"taps": len(TAP_UNITS)})


if __name__ == "__main__":
    sys.exit(main())
