import math

import numpy
import pytest

from model import fit as model_fit

CELSIUS = numpy.arange(-40.0, 85.1, 12.5)
# ideal unit: I = IS exp(V / (N Vt)), with IS at 27 C; only its shape matters here
UNIT_IS = 2e-18
UNIT_N = 1.02


def ideal_vbe(current, celsius=27.0):
    return UNIT_N * float(model_fit.thermal_voltage(celsius)) * math.log(current / UNIT_IS)


def test_resistor_law_recovered():
    ohms = model_fit.resistor_law(CELSIUS, 52.1e3, -2300e-6, 2.1e-6)
    (r0, tc1, tc2), residual = model_fit.fit_resistor(CELSIUS, ohms)
    assert r0 == pytest.approx(52.1e3, rel=1e-9)
    assert tc1 == pytest.approx(-2300e-6, rel=1e-6)
    assert tc2 == pytest.approx(2.1e-6, rel=1e-5)
    assert residual < 1e-12


def test_rppd_law_keeps_its_sign():
    ohms = model_fit.resistor_law(CELSIUS, 7.0e3, 170e-6, 0.4e-6)
    (r0, tc1, tc2), _ = model_fit.fit_resistor(CELSIUS, ohms)
    assert tc1 == pytest.approx(170e-6, rel=1e-6)
    assert tc2 == pytest.approx(0.4e-6, rel=1e-5)


def test_vbe_law_recovered():
    vbe = model_fit.vbe_law(CELSIUS, 1.17, 0.55, 3.2, -2e-8)
    (gap, nominal, eta, square), residual = model_fit.fit_vbe(CELSIUS, vbe)
    assert gap == pytest.approx(1.17, abs=1e-9)
    assert nominal == pytest.approx(0.55, abs=1e-9)
    assert eta == pytest.approx(3.2, rel=1e-6)
    assert square == pytest.approx(-2e-8, rel=1e-5)
    assert residual < 1e-12


def test_vbe_law_at_27_is_nominal_and_falls():
    values = model_fit.vbe_law(numpy.array([27.0, 85.0]), 1.17, 0.55, 3.2, 0.0)
    assert values[0] == pytest.approx(0.55, abs=1e-12)
    assert values[1] < values[0]


def test_emission_recovered_with_its_ratio():
    coefficients = (1.0246, 1.6e-4, 1.8e-7, 2.1e-9)
    # Q1 carries 0.1% more than Q2, on top of the 8:1 density
    logs = numpy.full(len(CELSIUS), math.log(8 * 1.001))
    dvbe = model_fit.polynomial_law(CELSIUS, coefficients) * model_fit.thermal_voltage(CELSIUS) * logs
    found, residual = model_fit.fit_emission(CELSIUS, dvbe, logs)
    assert found == pytest.approx(coefficients, rel=1e-6)
    assert residual < 1e-12
    # Vt ln 8 is 53.8 mV at 27 C
    at_27 = model_fit.polynomial_law(27.0, found) * model_fit.thermal_voltage(27.0) * math.log(8)
    assert float(at_27) == pytest.approx(0.053785 * 1.0246, rel=1e-4)


def test_unit_slope_of_an_ideal_unit():
    currents = [0.1e-9 * 2 ** (k / 2) for k in range(21)]
    vbes = [ideal_vbe(current) for current in currents]
    assert model_fit.unit_slope(currents, vbes, 5e-9, 27.0) == pytest.approx(UNIT_N, rel=1e-9)


def test_leakage_recovered():
    currents = model_fit.leakage_law(CELSIUS, 6.7e-11, (0.011, 1.4e-4, 2e-6))
    (nominal, tc1, tc2, tc3), residual = model_fit.fit_leakage(CELSIUS, currents, "test")
    assert nominal == pytest.approx(6.7e-11, rel=1e-9)
    assert (tc1, tc2, tc3) == pytest.approx((0.011, 1.4e-4, 2e-6), rel=1e-6)
    assert residual < 1e-20


def test_leakage_that_is_not_positive_fails():
    currents = model_fit.leakage_law(CELSIUS, 6.7e-11, (0.011, 0.0, 0.0))
    currents[0] = -1e-13
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.fit_leakage(CELSIUS, currents, "test")


def test_mirror_recovered():
    celsius = numpy.repeat(CELSIUS, 3)
    difference = numpy.tile([-0.15, -0.1, -0.05], len(CELSIUS)) + 0.002 * celsius
    ratios = model_fit.resistor_law(celsius, 1.0012, 2e-6, 3e-8) - 0.0062 * difference
    (k0, tc1, tc2, drain), residual = model_fit.fit_mirror(celsius, difference, ratios)
    assert k0 == pytest.approx(1.0012, rel=1e-9)
    assert tc1 == pytest.approx(2e-6, rel=1e-5)
    assert tc2 == pytest.approx(3e-8, rel=1e-4)
    assert drain == pytest.approx(-0.0062, rel=1e-6)


def test_sink_recovered():
    celsius = numpy.repeat(CELSIUS, 3)
    sinks = numpy.tile([0.25e-6, 0.5e-6, 1e-6], len(CELSIUS))
    shifts = model_fit.sink_shift(celsius, sinks, 26.5e3, 1.2e-3, -1.5e9)
    (resistance, tc1, square), residual = model_fit.fit_sink(celsius, sinks, shifts)
    assert resistance == pytest.approx(26.5e3, rel=1e-9)
    assert tc1 == pytest.approx(1.2e-3, rel=1e-6)
    assert square == pytest.approx(-1.5e9, rel=1e-6)


def test_sink_that_lowers_the_output_fails():
    sinks = numpy.array([0.25e-6, 0.5e-6, 1e-6] * 2)
    celsius = numpy.array([0.0] * 3 + [50.0] * 3)
    with pytest.raises(model_fit.FitError, match="falls"):
        model_fit.fit_sink(celsius, sinks, -20e3 * sinks)


def test_too_few_points_fail():
    with pytest.raises(model_fit.FitError, match="points"):
        model_fit.fit_resistor(CELSIUS[:2], [1e3, 1.1e3])


def test_unit_interpolation_on_a_grid():
    currents = [0.1e-9 * 2 ** (k / 2) for k in range(21)]
    vbes = [ideal_vbe(current) for current in currents]
    for current in (0.13e-9, 1.7e-9, 23.456e-9, currents[0], currents[-1]):
        assert model_fit.unit_vbe(currents, vbes, current) == pytest.approx(ideal_vbe(current), abs=1e-12)


def test_unit_outside_its_grid_fails():
    currents = [1e-9, 2e-9, 4e-9, 8e-9]
    vbes = [ideal_vbe(current) for current in currents]
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.unit_vbe(currents, vbes, 9e-9)


def test_ideal_core_gives_ptat_current():
    r1 = 375e3
    solved = model_fit.solve_core(ideal_vbe, r1, 3.46e6, 0.0, 0.0, 24, 192, (1e-12, 1e-6))
    ptat = UNIT_N * float(model_fit.thermal_voltage(27.0)) * math.log(8) / r1
    assert solved["i_q2"] == pytest.approx(ptat, rel=1e-9)
    assert solved["i_q1"] == pytest.approx(ptat, rel=1e-9)
    assert solved["vbe1"] == pytest.approx(ideal_vbe(ptat / 24), abs=1e-9)
    assert solved["branch"] == pytest.approx(ptat + solved["vbe1"] / 3.46e6, rel=1e-9)


@pytest.mark.parametrize("offset", [-1e-3, 1e-3])
def test_core_offset_moves_current_against_it(offset):
    r1, r2 = 375e3, 3.46e6
    plain = model_fit.solve_core(ideal_vbe, r1, r2, 0.0, 0.0, 24, 192, (1e-12, 1e-6))
    moved = model_fit.solve_core(ideal_vbe, r1, r2, offset, 0.0, 24, 192, (1e-12, 1e-6))
    # va above vb leaves less of dVBE across R1
    assert (moved["i_q2"] < plain["i_q2"]) == (offset > 0)
    assert moved["i_q2"] * r1 == pytest.approx(moved["vbe1"] - moved["vbe2"] - offset, abs=1e-12)
    assert moved["i_q1"] == pytest.approx(moved["i_q2"] - offset / r2, rel=1e-12)


def test_core_leakage_goes_to_q1():
    solved = model_fit.solve_core(ideal_vbe, 375e3, 3.46e6, 0.0, 1e-10, 24, 192, (1e-12, 1e-6))
    assert solved["i_q1"] - solved["i_q2"] == pytest.approx(1e-10, rel=1e-6)


def test_core_outside_the_unit_run_fails():
    with pytest.raises(model_fit.FitError, match="no solution"):
        model_fit.solve_core(ideal_vbe, 375e3, 3.46e6, 0.0, 0.0, 24, 192, (1e-9, 1e-6))


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("start", [0.0, 0.5])
def test_root_of_monotonic_function(rising, start):
    def function(x):
        return math.tanh((x - 0.2371) / 1e-3) * (1 if rising else -1)

    assert model_fit.find_root(function, start, 1e-4, 1e-10, rising) == pytest.approx(0.2371, abs=1e-9)


def test_root_given_the_wrong_direction_fails():
    with pytest.raises(model_fit.FitError, match="sign change"):
        model_fit.find_root(lambda x: x - 1.0, 0.0, 0.01, 1e-9, rising=False, limit=20)


@pytest.mark.parametrize("model, transistors", [([500.1, 500.0, 499.7], [500.0, 500.0, 500.0]),
                                                ([500.0, 500.0, 500.0], [500.1, 500.0, 499.7])])
def test_largest_difference_either_side(model, transistors):
    error, where = model_fit.largest_difference([-40, 22.5, 85], model, [-40, 22.5, 85], transistors)
    assert error == pytest.approx(0.3)
    assert where == 85


def test_difference_at_other_temperatures_fails():
    with pytest.raises(model_fit.FitError, match="different temperatures"):
        model_fit.largest_difference([-40, 85], [500, 500], [-40, 72.5], [500, 500])


def test_difference_with_nan_fails():
    with pytest.raises(model_fit.FitError, match="finite"):
        model_fit.largest_difference([-40, 85], [500, float("nan")], [-40, 85], [500, 500])


def test_sweep_read(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("-40 0.6 -40 1e-7\n85 0.4 85 2e-7\n")
    sweep, (vbe, current) = model_fit.read_sweep(path, 2)
    assert list(sweep) == [-40, 85]
    assert list(current) == [1e-7, 2e-7]


def test_missing_run_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_sweep(tmp_path / "devices.txt", 2)


@pytest.mark.parametrize("text, match", [
    ("-40 0.6 -40 1e-7\n85 0.4 85\n", None),
    ("-40 0.6 -40 1e-7\n85 nan 85 2e-7\n", "finite"),
    ("-40 0.6 -40 1e-7\n", "rows"),
    ("-40 0.6 -40\n85 0.4 85\n", "columns"),
    ("-40 0.6 -27.5 1e-7\n85 0.4 85 2e-7\n", "disagree"),
    ("Error: no such vector\n", None),
])
def test_garbled_run_fails(tmp_path, text, match):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    with pytest.raises(model_fit.FitError, match=match):
        model_fit.read_sweep(path, 2)


def test_string_without_leakage_is_its_sum():
    current = model_fit.string_current(0.6, 3.3e6, 20e3, 1e3, 8, 16, lambda volts: 0.0)
    assert current == pytest.approx(0.6 / (3.3e6 + 8 * 20e3 + 1e3), rel=1e-12)


def test_string_with_one_leaking_tap():
    # slope code 1 and two taps: tap 0 leaks 1 nA a volt above the switch's drop, tap 1 is closed
    main, unit, switch = 3e6, 20e3, 1e3
    current = model_fit.string_current(0.6, main, unit, switch, 1, 2, lambda volts: 1e-9 * volts)
    tap = 0.6 - current * main
    passed = current - 1e-9 * tap
    assert tap - unit * passed == pytest.approx(switch * passed, rel=1e-9)
    assert current > 0.6 / (main + unit + switch)


def test_string_taps_beyond_the_switch_leak_at_its_voltage():
    leaking = model_fit.string_current(0.6, 3e6, 20e3, 1e3, 0, 16, lambda volts: 1e-9 * (volts > 0))
    # 15 open taps at the switch's drop take 15 nA from it, so that drop falls by 15 uV
    assert leaking * 3.001e6 - 0.6 == pytest.approx(15e-9 * 1e3, rel=1e-3)


def test_switch_leakage_recovered():
    volts = (5e-3, 40e-3)
    leakage, dibl = (1.9e-10, (0.051, -1.4e-4, 4.5e-7)), (1.5, -6e-3, 2.7e-5)
    currents = [model_fit.switch_leakage_law(CELSIUS, v, leakage[0], leakage[1], dibl) for v in volts]
    (nominal, *coefficients), found_dibl, residual = model_fit.fit_switch_leakage(CELSIUS, volts, currents)
    assert nominal == pytest.approx(1.9e-10, rel=1e-6)
    assert coefficients == pytest.approx(leakage[1], rel=1e-5)
    assert found_dibl == pytest.approx(dibl, rel=1e-5)
    assert residual < 1e-9
    # the readings in the other order give a DIBL of the other sign
    (_, *_), swapped, _ = model_fit.fit_switch_leakage(CELSIUS, volts, currents[::-1])
    assert swapped[0] < 0


def test_switch_leakage_that_is_not_positive_fails():
    volts = (5e-3, 40e-3)
    currents = [model_fit.switch_leakage_law(CELSIUS, v, 1e-10, (0.05, 0.0, 0.0), (0.0, 0.0, 0.0)) for v in volts]
    currents[1][3] = 0.0
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.fit_switch_leakage(CELSIUS, volts, currents)


def test_switch_leakage_falls_to_nothing_with_its_drain():
    assert float(model_fit.switch_leakage_law(85.0, 0.0, 1e-9, (0.05, 0.0, 0.0), (1.5, 0.0, 0.0))) == 0.0
    # 1 - exp(-V/Vt) is 0.8 at a drain of Vt ln 5
    volts = float(model_fit.thermal_voltage(27.0)) * math.log(5)
    assert float(model_fit.switch_leakage_law(27.0, volts, 1e-9, (0.0, 0.0, 0.0), (0.0, 0.0, 0.0))) == \
        pytest.approx(0.8e-9, rel=1e-12)
