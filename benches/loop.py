"""Loop testbenches: loop gain by a Tian probe, from the settled state, and its phase margin."""

import math
import sys

import numpy

from benches.measure import MeasureError, read_columns
from sim import run


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (positive at DC).

    The phase is unwrapped from the lowest frequency and read at the first fall of abs(T)
    through one.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if not numpy.all(numpy.diff(frequency) > 0):
        raise MeasureError("frequencies not increasing")
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not positive")
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")

    # first fall through one
    k = int(below[0])
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))

    # log-log interpolation
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    phase_at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at_unity, unity


def tian_loop_gain(v_driver, v_load, i_probe):
    """Loop gain from the two runs of a Tian probe.

    Run 1 drives the probe's voltage source (driver side minus load side), giving the node
    voltages v_driver and v_load. Run 2 drives the current source into the load side, giving
    i_probe, the current through the voltage source from the driver side to the load side.
    """
    v_driver = numpy.asarray(v_driver, dtype=complex)
    v_load = numpy.asarray(v_load, dtype=complex)
    i_probe = numpy.asarray(i_probe, dtype=complex)
    voltage_ratio = -v_driver / v_load
    current_ratio = -i_probe / (1 + i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def print_loop(path):
    frequency, (v_driver_re, v_driver_im, v_load_re, v_load_im, i_re, i_im) = read_columns(path, 6)
    gain = tian_loop_gain(v_driver_re + 1j * v_driver_im, v_load_re + 1j * v_load_im, i_re + 1j * i_im)
    margin, unity = phase_margin(frequency, gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_khz = {unity / 1e3:.3f}")
    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.2f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or not argv[0].endswith(".sp"):
        print("usage: python3 -m benches.loop DECK [--rshunt]", file=sys.stderr)
        return 2
    return run.main([*argv, "--settle"], lambda folder: print_loop(folder / "loop.txt"), "python3 -m benches.loop")


if __name__ == "__main__":
    sys.exit(main())
