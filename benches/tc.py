"""tc testbench: the output over temperature at the mid code, and its box-method coefficient."""

import sys

import numpy

from benches.measure import MeasureError, read_columns
from sim import run


def box_tempco(temperature, value):
    """Box-method temperature coefficient in ppm/C: (max - min) / (mean x span)."""
    temperature = numpy.asarray(temperature, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if temperature.ndim != 1 or temperature.shape != value.shape or len(value) < 2:
        raise MeasureError(f"{temperature.shape} temperatures against {value.shape} values")
    if not (numpy.all(numpy.isfinite(temperature)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("a temperature or value is not a finite number")
    span = float(temperature.max() - temperature.min())
    if span <= 0:
        raise MeasureError("no temperature span")
    mean = float(numpy.mean(value))
    if mean <= 0:
        raise MeasureError(f"mean output {mean} is not positive")
    return (float(value.max()) - float(value.min())) / (mean * span) * 1e6


def print_tempco(path):
    temperature, (vref,) = read_columns(path, 1)
    print(f"tc_ppm = {box_tempco(temperature, vref):.3f}")
    print(f"vref_min_mv = {vref.min() * 1e3:.3f}")
    print(f"vref_max_mv = {vref.max() * 1e3:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run.main(["benches/tc.sp", *argv], lambda folder: print_tempco(folder / "tc.txt"),
                    "python3 -m benches.tc")


if __name__ == "__main__":
    sys.exit(main())
