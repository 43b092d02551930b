"""Laws of the Verilog-A model (model/divot.va) and their fits to block runs."""

import math

import numpy

# Constants keep the older values of constants.vams, since OpenVAF compiles the model with them.
BOLTZMANN = 1.3806503e-23
CHARGE = 1.602176462e-19
ZERO_CELSIUS = 273.15
NOMINAL_KELVIN = 300.15


class FitError(ValueError):
    pass


def kelvin(celsius):
    return numpy.asarray(celsius, dtype=float) + ZERO_CELSIUS


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / CHARGE


def offset_from_nominal(celsius):
    return kelvin(celsius) - NOMINAL_KELVIN


def read_table(path, columns, rows=2):
    """A block run's table of numbers: `columns` a line and at least `rows` lines, all finite."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[0] < rows or data.shape[1] != columns:
        raise FitError(f"{path}: expected {columns} columns and {rows} rows or more, got {data.shape}")
    if not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path}: a value is not a finite number")
    return data


def read_sweep(path, count, rows=2):
    """A wrdata file of `count` vectors, each after its own copy of the sweep: the sweep and the vectors."""
    data = read_table(path, 2 * count, rows)
    sweep = data[:, 0]
    if any(not numpy.allclose(data[:, 2 * k], sweep) for k in range(1, count)):
        raise FitError(f"{path}: the sweep columns disagree")
    return sweep, [data[:, 2 * k + 1] for k in range(count)]


def least_squares(columns, values, what):
    matrix = numpy.column_stack(columns)
    values = numpy.asarray(values, dtype=float)
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{what}: {matrix.shape[0]} points for {matrix.shape[1]} coefficients")
    if not numpy.all(numpy.isfinite(values)):
        raise FitError(f"{what}: a value is not a finite number")
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"{what}: the points do not fix every coefficient")
    return coefficients, float(numpy.max(numpy.abs(values - matrix @ coefficients)))


# Laws of model/divot.va

def resistor_law(celsius, nominal, tc1, tc2):
    dt = offset_from_nominal(celsius)
    return nominal * (1 + tc1 * dt + tc2 * dt * dt)


def vbe_law(celsius, gap, nominal, eta, square):
    t = kelvin(celsius)
    return (gap - (gap - nominal) * t / NOMINAL_KELVIN - eta * thermal_voltage(celsius) * numpy.log(t / NOMINAL_KELVIN)
            + square * offset_from_nominal(celsius) ** 2)


def polynomial_law(celsius, coefficients):
    dt = offset_from_nominal(celsius)
    return sum(c * dt ** k for k, c in enumerate(coefficients))


def leakage_law(celsius, nominal, coefficients):
    return nominal * numpy.exp(polynomial_law(celsius, (0.0,) + tuple(coefficients)))


def sink_shift(celsius, sink, resistance, tc1, square):
    return sink * resistance * (1 + tc1 * offset_from_nominal(celsius)) + square * sink * sink


def switch_leakage_law(celsius, volts, nominal, coefficients, dibl):
    """Leakage of an open slope switch at `volts` on its drain: a subthreshold current that
    falls to nothing with its drain and rises with it through DIBL."""
    volts = numpy.asarray(volts, dtype=float)
    return (leakage_law(celsius, nominal, coefficients) * numpy.exp(polynomial_law(celsius, dibl) * volts)
            * (1 - numpy.exp(-volts / thermal_voltage(celsius))))


def string_current(voltage, main, unit, switch, code, taps, leakage):
    """Current into R2 with `voltage` across it at slope `code`: the main units, `code` short
    units down the string and the closed switch, with `leakage(volts)` drawn by each open switch.

    The taps above the closed one sit at its voltage. The current is found by walking down the
    string from tap 0 and correcting it by the voltage left over at the closed switch, as
    model/divot.va does.
    """
    total = main + code * unit + switch
    current = voltage / total
    for _ in range(8):
        volts, passed = voltage - current * main, current
        for _ in range(code):
            passed -= leakage(volts)
            volts -= unit * passed
        passed -= (taps - 1 - code) * leakage(volts)
        current += (volts - switch * passed) / total
    return current


# Fits to block runs

def fit_resistor(celsius, ohms):
    """Resistance at 27 C, TC1 and TC2, and the largest relative residual."""
    dt = offset_from_nominal(celsius)
    (r0, a1, a2), residual = least_squares([numpy.ones_like(dt), dt, dt * dt], ohms, "resistor")
    if r0 <= 0:
        raise FitError(f"resistor: {r0} ohm at 27 C")
    return (float(r0), float(a1 / r0), float(a2 / r0)), residual / r0


def fit_vbe(celsius, vbe):
    """Extrapolated gap voltage, VBE at 27 C, the temperature exponent eta and a square term in
    (T - 27 C), which takes up the kit's emission coefficient moving with temperature, and the
    residual in volts."""
    t = kelvin(celsius)
    columns = [numpy.ones_like(t), t / NOMINAL_KELVIN, thermal_voltage(celsius) * numpy.log(t / NOMINAL_KELVIN),
               offset_from_nominal(celsius) ** 2]
    (gap, slope, log_term, square), residual = least_squares(columns, vbe, "VBE")
    return (float(gap), float(gap + slope), float(-log_term), float(square)), residual


def fit_emission(celsius, dvbe, logs):
    """Coefficients of the pair's emission coefficient in dVBE = N(T) Vt ln(density ratio x
    current ratio), with `logs` that log at each point, and the residual in volts."""
    scale = thermal_voltage(celsius) * numpy.asarray(logs, dtype=float)
    dt = offset_from_nominal(celsius)
    columns = [scale * dt ** k for k in range(4)]
    coefficients, residual = least_squares(columns, dvbe, "dVBE")
    return tuple(float(c) for c in coefficients), residual


def unit_slope(currents, vbes, current, celsius):
    """Emission coefficient of one unit at `current`: its VBE's slope against ln(current), over Vt."""
    step = 1.05
    rise = unit_vbe(currents, vbes, current * step) - unit_vbe(currents, vbes, current / step)
    return rise / (2 * math.log(step) * float(thermal_voltage(celsius)))


def fit_polynomial(celsius, values, order, what):
    """Coefficients of a polynomial in T - 27 C, and the largest residual."""
    dt = offset_from_nominal(celsius)
    coefficients, residual = least_squares([dt ** k for k in range(order + 1)], values, what)
    return tuple(float(c) for c in coefficients), residual


def fit_leakage(celsius, currents, what):
    """A leakage current as L exp(a1 dT + a2 dT^2 + a3 dT^3): L at 27 C and a1 to a3, with the
    largest residual in amperes."""
    currents = numpy.asarray(currents, dtype=float)
    if not numpy.all(currents > 0):
        raise FitError(f"{what}: a current is not positive")
    coefficients, _ = fit_polynomial(celsius, numpy.log(currents), 3, what)
    law = leakage_law(celsius, numpy.exp(coefficients[0]), coefficients[1:])
    return (float(numpy.exp(coefficients[0])),) + coefficients[1:], float(numpy.max(numpy.abs(law - currents)))


def fit_switch_leakage(celsius, volts, currents):
    """Leakage law of an open switch from its currents at two drain voltages at each temperature:
    L at 27 C with a1 to a3 as in fit_leakage, the DIBL coefficient per volt with TC1 and TC2, and
    the largest residual relative to the current."""
    low, high = volts
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape[0] != 2 or not numpy.all(currents > 0):
        raise FitError("switch leakage: a current is not positive")
    vt = thermal_voltage(celsius)
    shape = [1 - numpy.exp(-v / vt) for v in volts]
    dibl = numpy.log(currents[1] * shape[0] / (currents[0] * shape[1])) / (high - low)
    dibl_law, _ = fit_polynomial(celsius, dibl, 2, "switch DIBL")
    scale = currents[0] / (numpy.exp(polynomial_law(celsius, dibl_law) * low) * shape[0])
    (nominal, *coefficients), _ = fit_leakage(celsius, scale, "switch leakage")
    law = [switch_leakage_law(celsius, v, nominal, coefficients, dibl_law) for v in volts]
    residual = max(float(numpy.max(numpy.abs(law[k] / currents[k] - 1))) for k in range(2))
    return (nominal, *coefficients), dibl_law, residual


def fit_mirror(celsius, drain_difference, ratios):
    """Ratio at 27 C with TC1 and TC2, and its change per volt of drain difference, with the residual."""
    dt = offset_from_nominal(celsius)
    columns = [numpy.ones_like(dt), dt, dt * dt, numpy.asarray(drain_difference, dtype=float)]
    (k0, a1, a2, drain), residual = least_squares(columns, ratios, "mirror ratio")
    if k0 <= 0:
        raise FitError(f"mirror ratio {k0} at 27 C")
    return (float(k0), float(a1 / k0), float(a2 / k0), float(drain)), residual


def fit_sink(celsius, sinks, shifts):
    """Output shift with the sink current: R (1 + TC1 dT) I + Q I^2, as R, TC1 and Q, with the residual."""
    dt = offset_from_nominal(celsius)
    sinks = numpy.asarray(sinks, dtype=float)
    (r, a1, square), residual = least_squares([sinks, sinks * dt, sinks * sinks], shifts, "sink shift")
    if r <= 0:
        raise FitError(f"the output falls with the sink current ({r} ohm)")
    return (float(r), float(a1 / r), float(square)), residual


# Core solution

def unit_vbe(currents, vbes, current):
    """VBE of one unit at `current`, by cubic interpolation in ln(current) over a block run's grid."""
    logs = numpy.log(numpy.asarray(currents, dtype=float))
    if not numpy.all(numpy.diff(logs) > 0):
        raise FitError("unit currents not increasing")
    if not currents[0] <= current <= currents[-1]:
        raise FitError(f"unit current {current:.4g} A outside the block run's "
                       f"{currents[0]:.4g} to {currents[-1]:.4g} A")
    x = math.log(current)
    start = min(max(int(numpy.searchsorted(logs, x)) - 2, 0), len(logs) - 4)
    value = 0.0
    for i in range(start, start + 4):
        weight = 1.0
        for j in range(start, start + 4):
            if j != i:
                weight *= (x - logs[j]) / (logs[i] - logs[j])
        value += weight * vbes[i]
    return value


def solve_core(vbe_of, r1, r2, offset, leakage, q1_units, q2_units, unit_range):
    """Currents and VBEs of the core with va = vb + offset and `leakage` drawn from vb besides
    the core, for a unit law vbe_of(current) that holds over unit_range (lowest, highest).

    The mirror gives both branches the same current, so Q1 carries offset/R2 less than Q2 and
    the leakage more, and R1 carries Q2's current: R1 I_Q2 = VBE1 - VBE2 - offset.
    """
    extra = leakage - offset / r2

    # R1 against the VBE difference
    def excess(i_q2):
        return vbe_of((i_q2 + extra) / q1_units) - vbe_of(i_q2 / q2_units) - offset - i_q2 * r1

    # The bracket starts on the working state's side, since the excess turns negative again where
    # Q1 starves under a positive offset.
    lowest, highest = unit_range
    low = max(q2_units * lowest, q1_units * lowest - extra) * (1 + 1e-9)
    high = min(q2_units * highest, q1_units * highest - extra) * (1 - 1e-9)
    while low < high and excess(low) <= 0:
        low *= 1.25
    if not (low < high and excess(high) < 0):
        raise FitError("the core has no solution inside the unit's block run")

    # bisection in log current
    while high / low > 1 + 1e-12:
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    i_q2 = math.sqrt(low * high)
    i_q1 = i_q2 + extra
    vbe1 = vbe_of(i_q1 / q1_units)
    return {"i_q1": i_q1, "i_q2": i_q2, "vbe1": vbe1, "vbe2": vbe_of(i_q2 / q2_units),
            "branch": i_q1 + vbe1 / r2}


def find_root(function, start, step, tolerance, rising, limit=60):
    """A root of a monotonic function, rising or falling, near `start`: steps from `start` towards
    the root, doubling each step, until the sign changes, then the Illinois rule until a step is
    shorter than `tolerance`. The direction is known beforehand, because a saturated
    amplifier's output is too flat to show it. The root returned is the last point evaluated,
    so a simulator session is left there."""
    a, fa = start, function(start)
    if fa == 0:
        return a

    # widening steps to sign change
    step = abs(step) if (fa < 0) == rising else -abs(step)
    b, fb = a + step, function(a + step)
    count = 2
    while fa * fb > 0:
        if count >= limit:
            raise FitError(f"no sign change from {start:g} in {count} steps")
        step *= 2
        a, fa = b, fb
        b, fb = b + step, function(b + step)
        count += 1

    # Illinois rule
    while True:
        if count >= limit:
            raise FitError(f"no root within {tolerance:g} in {count} steps")
        c = (a * fb - b * fa) / (fb - fa)
        fc = function(c)
        count += 1
        if fc == 0:
            return c
        if fc * fb < 0:
            a, fa = b, fb
        else:
            fa /= 2
        moved = abs(c - b)
        b, fb = c, fc
        if moved < tolerance:
            return b


def largest_difference(celsius_model, model, celsius_transistors, transistors):
    """Largest |model - transistors| and the temperature where it falls."""
    celsius_model = numpy.asarray(celsius_model, dtype=float)
    celsius_transistors = numpy.asarray(celsius_transistors, dtype=float)
    if celsius_model.shape != celsius_transistors.shape or not numpy.allclose(celsius_model, celsius_transistors):
        raise FitError("the model and the transistors were run at different temperatures")
    difference = numpy.abs(numpy.asarray(model, dtype=float) - numpy.asarray(transistors, dtype=float))
    if not numpy.all(numpy.isfinite(difference)):
        raise FitError("a model or transistor output is not a finite number")
    worst = int(numpy.argmax(difference))
    return float(difference[worst]), float(celsius_model[worst])
