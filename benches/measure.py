"""Figures taken from ngspice waveforms written by the benches."""

import math
import sys

import numpy


# lowest reading that the trim can bring to 500 mV, in volts
TRIM_LOWEST = 0.4652

# ladder units of the 42 taps, of the first window's 32, and of its code 16
TAP_UNITS = range(174, 216)
WINDOW_UNITS = range(184, 216)
MIDDLE_UNIT = 200


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Read a wrdata file of `count` value columns, each preceded by its own scale column."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns and two rows or more, got {data.shape}")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    scale = data[:, 0]
    return scale, [data[:, 2 * k + 1] for k in range(count)]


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
    outside = numpy.abs(value - final) > band * final
    if not outside.any():
        return final, drift, float(time[0])
    index = int(numpy.nonzero(outside)[0][-1])
    if index + 1 >= len(time):
        return final, drift, float(end)
    # interpolate the last exit from the band
    t0, t1 = time[index], time[index + 1]
    e0 = abs(value[index] - final) - band * final
    e1 = abs(value[index + 1] - final) - band * final
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return final, drift, float(crossing)


def peak_and_dip(time, value, threshold):
    """First peak of a rising output and its lowest value after it first reaches `threshold`.

    The first peak is the largest value before the output next falls below `threshold`, or the
    largest of the record where it never does. A start-up that collapses after its first peak
    shows a dip far below the threshold, long before it becomes a limit cycle.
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


def box_tempco(temperature, value):
    """Box-method temperature coefficient in ppm/C: (max - min) / (mean x span)."""
    temperature = numpy.asarray(temperature, dtype=float)
    value = numpy.asarray(value, dtype=float)
    span = float(temperature.max() - temperature.min())
    if span <= 0:
        raise MeasureError("no temperature span")
    mean = float(numpy.mean(value))
    if mean <= 0:
        raise MeasureError(f"mean output {mean} is not positive")
    return (float(value.max()) - float(value.min())) / (mean * span) * 1e6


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
    k = int(below[0])
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    # interpolate on log frequency and log magnitude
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


def code_errors(codes, outputs, middle=16, base=184, units=200):
    """Error of each code's output from V(middle) (base + code) / units, in the outputs' unit."""
    table = dict(zip((int(c) for c in codes), (float(v) for v in outputs)))
    if middle not in table:
        raise MeasureError(f"code {middle} was not simulated")
    reference = table[middle] * units / (base + middle)
    return {code: value - reference * (base + code) / units for code, value in sorted(table.items())}


def tap_errors(units, outputs):
    """Error of each tap's output from V(200) unit / 200, with taps named by their ladder unit."""
    return code_errors(units, outputs, middle=MIDDLE_UNIT, base=0, units=MIDDLE_UNIT)


def _loop(path):
    frequency, (v_driver_re, v_driver_im, v_load_re, v_load_im, i_re, i_im) = read_columns(path, 6)
    gain = tian_loop_gain(v_driver_re + 1j * v_driver_im, v_load_re + 1j * v_load_im, i_re + 1j * i_im)
    margin, unity = phase_margin(frequency, gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_khz = {unity / 1e3:.3f}")
    print(f"dc_gain_db = {20 * math.log10(abs(gain[0])):.2f}")


def _startup(path):
    time, (vref,) = read_columns(path, 1)
    final, drift, settle = settle_time(time, vref)
    print(f"final_mv = {final * 1e3:.3f}")
    print(f"final_drift_mv = {drift * 1e3:.4f}")
    print(f"settle_us = {settle * 1e6:.2f}")
    # an output that never reaches the trim range has no dip, and its rows on the dip go
    # unmeasured and fail, while the final value above still fails its own row
    try:
        peak, dip = peak_and_dip(time, vref, TRIM_LOWEST)
    except MeasureError as error:
        print(f"measure: {error}, so no dip", file=sys.stderr)
        return
    print(f"peak_mv = {peak * 1e3:.3f}")
    print(f"overshoot_mv = {(peak - final) * 1e3:.3f}")
    print(f"dip_mv = {dip * 1e3:.3f}")


def _tempco(path):
    temperature, (vref,) = read_columns(path, 1)
    print(f"tc_ppm = {box_tempco(temperature, vref):.3f}")
    print(f"vref_min_mv = {vref.min() * 1e3:.3f}")
    print(f"vref_max_mv = {vref.max() * 1e3:.3f}")


def _codes(path):
    units, (vref,) = read_columns(path, 1)
    if sorted(int(u) for u in units) != list(TAP_UNITS) or not numpy.all(units == numpy.round(units)):
        raise MeasureError(f"{path}: not every ladder unit {TAP_UNITS[0]} to {TAP_UNITS[-1]} once")
    errors = tap_errors(units, vref * 1e3)
    worst = max(errors, key=lambda unit: abs(errors[unit]))
    window = vref[[int(u) in WINDOW_UNITS for u in units]]
    print(f"max_error_mv = {abs(errors[worst]):.4f}")
    print(f"worst_unit = {worst}")
    print(f"span_mv = {(window.max() - window.min()) * 1e3:.3f}")
    print(f"sink_span_mv = {(vref.max() - vref.min()) * 1e3:.3f}")


COMMANDS = {"loop": _loop, "startup": _startup, "tempco": _tempco, "codes": _codes}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m benches.measure {{{','.join(COMMANDS)}}} FILE", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](argv[1])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
