import cmath
import math

import numpy
import pytest

from benches import codes, loop, measure, startup, tc


def first_order_step(final=0.5, tau=5e-6, delay=10e-6, end=160e-6, points=3201):
    time = numpy.linspace(0, end, points)
    value = numpy.where(time < delay, 0.0, final * (1 - numpy.exp(-(time - delay) / tau)))
    return time, value


def test_settle_of_known_step():
    time, value = first_order_step()
    final, drift, settle = startup.settle_time(time, value)
    assert final == pytest.approx(0.5, rel=1e-6)
    assert abs(drift) < 1e-9
    # 1% of the final value is reached after ln(100) time constants
    assert settle == pytest.approx(10e-6 + 5e-6 * math.log(100), rel=0.01)


def test_settle_counts_late_excursion():
    time, value = first_order_step()
    value = value.copy()
    glitch = (time > 80e-6) & (time < 90e-6)
    value[glitch] += 0.02
    _, _, settle = startup.settle_time(time, value)
    assert settle == pytest.approx(90e-6, abs=0.2e-6)


def test_settle_reports_drift_of_a_creeping_output():
    time, value = first_order_step(tau=200e-6)
    _, drift, settle = startup.settle_time(time, value)
    assert drift > 1e-3
    assert settle > 150e-6


def test_settle_refuses_dead_output():
    time = numpy.linspace(0, 160e-6, 100)
    with pytest.raises(measure.MeasureError):
        startup.settle_time(time, numpy.zeros_like(time))


def test_peak_and_dip_of_a_clean_rise():
    time, value = first_order_step()
    peak, dip = startup.peak_and_dip(time, value, 0.4652)
    assert peak == pytest.approx(0.5, rel=1e-4)
    assert dip == pytest.approx(0.4652, abs=2e-3)


def test_peak_and_dip_of_a_collapse():
    time = numpy.linspace(0, 100e-6, 2001)
    value = numpy.interp(time, [0, 10e-6, 15e-6, 25e-6, 40e-6, 50e-6, 100e-6],
                         [0, 0, 0.65, 0.2, 0.2, 0.5, 0.5])
    peak, dip = startup.peak_and_dip(time, value, 0.4652)
    assert peak == pytest.approx(0.65, abs=1e-4)
    assert dip == pytest.approx(0.2, abs=1e-4)


def test_peak_is_the_first_of_two():
    time = numpy.linspace(0, 100e-6, 1001)
    value = numpy.full_like(time, 0.1)
    value[(time > 10e-6) & (time < 20e-6)] = 0.55
    value[(time > 50e-6) & (time < 60e-6)] = 0.70
    value[time >= 60e-6] = 0.5
    peak, dip = startup.peak_and_dip(time, value, 0.4652)
    assert peak == pytest.approx(0.55)
    assert dip == pytest.approx(0.1)


def test_peak_and_dip_refuses_output_that_never_rises():
    time = numpy.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        startup.peak_and_dip(time, numpy.full_like(time, 0.3), 0.4652)


def test_startup_of_a_low_output_keeps_its_final_value(tmp_path, capsys):
    time = numpy.linspace(0, 160e-6, 321)
    value = numpy.interp(time, [0, 10e-6, 160e-6], [0, 0.35, 0.35])
    path = tmp_path / "startup.txt"
    numpy.savetxt(path, numpy.column_stack([time, value]))
    startup.print_startup(path)
    out = capsys.readouterr().out
    assert "final_mv = 350.000" in out
    assert "dip_mv" not in out


def test_box_tempco_known_answer():
    temperature = numpy.arange(-40, 90, 5.0)
    value = 0.5 + 1e-6 * (temperature - 27) ** 2   # a bow
    expected = (value.max() - value.min()) / (value.mean() * 125) * 1e6
    assert tc.box_tempco(temperature, value) == pytest.approx(expected)
    assert tc.box_tempco(temperature[::-1], value[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("temperature, value", [
    ([-40.0, 27.0, 85.0], [0.5, 0.5]),
    ([], []),
    ([27.0], [0.5]),
    ([-40.0, 85.0], [0.5, math.nan]),
    ([[-40.0, 85.0]], [[0.5, 0.51]]),
])
def test_box_tempco_refuses_missing_or_garbled_curves(temperature, value):
    with pytest.raises(measure.MeasureError):
        tc.box_tempco(temperature, value)


def test_box_tempco_of_a_slope():
    temperature = numpy.array([-40.0, 85.0])
    value = numpy.array([0.5, 0.5 + 0.5 * 125 * 20e-6])
    assert tc.box_tempco(temperature, value) == pytest.approx(20 / (1 + 125 * 10e-6), rel=1e-6)


def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    frequency = numpy.logspace(0, 9, 901)
    gain = two_pole_loop(frequency, 1e4, 10.0, 1e5)
    margin, unity = loop.phase_margin(frequency, gain)
    # the exact crossing of the same function
    w = numpy.logspace(4, 6, 200001)
    exact = w[numpy.argmin(abs(abs(two_pole_loop(w, 1e4, 10.0, 1e5)) - 1))]
    expected = 180 + math.degrees(cmath.phase(two_pole_loop(exact, 1e4, 10.0, 1e5)))
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_lower_for_closer_pole():
    frequency = numpy.logspace(0, 9, 901)
    wide, _ = loop.phase_margin(frequency, two_pole_loop(frequency, 1e4, 10.0, 1e6))
    close, _ = loop.phase_margin(frequency, two_pole_loop(frequency, 1e4, 10.0, 1e4))
    assert wide > 80 and close < 30


def test_phase_margin_refuses_positive_feedback():
    frequency = numpy.logspace(0, 9, 901)
    with pytest.raises(measure.MeasureError):
        loop.phase_margin(frequency, -two_pole_loop(frequency, 1e4, 10.0, 1e5))


def test_tian_probe_recovers_loaded_loop():
    # transconductor g from the load side into Za, probe, load Zb: T = g (Za || Zb)
    frequency = numpy.logspace(3, 9, 61)
    s = 2j * math.pi * frequency
    g, za, zb = 1e-3, 1 / (1 / 100e3 + s * 10e-12), 1 / (1 / 50e3 + s * 20e-12)
    # run 1: unit voltage from the driver side to the load side
    v_load = (1 / za) / (-g - 1 / za - 1 / zb)
    v_driver = 1 + v_load
    # run 2: unit current into the load side, probe current from driver to load side
    v_node = 1 / (g + 1 / za + 1 / zb)
    i_probe = v_node / zb - 1
    gain = loop.tian_loop_gain(v_driver, v_load, i_probe)
    assert numpy.allclose(gain, g * za * zb / (za + zb), rtol=1e-9)


def test_code_errors_known_answer():
    steps = range(32)
    outputs = [500.0 * (184 + c) / 200 for c in steps]
    outputs[2] += 0.7
    errors = codes.code_errors(steps, outputs)
    assert errors[16] == 0
    assert errors[2] == pytest.approx(0.7)
    assert max(abs(e) for c, e in errors.items() if c != 2) < 1e-9


def test_code_errors_swapped_codes_found():
    steps = list(range(32))
    outputs = [500.0 * (184 + c) / 200 for c in steps]
    outputs[2], outputs[28] = outputs[28], outputs[2]
    errors = codes.code_errors(steps, outputs)
    assert errors[2] == pytest.approx(65.0)
    assert errors[28] == pytest.approx(-65.0)


def test_tap_errors_known_answer():
    units = list(range(174, 216))
    outputs = [2.5 * u for u in units]
    outputs[3] -= 0.4
    errors = codes.tap_errors(units, outputs)
    assert errors[200] == 0
    assert errors[177] == pytest.approx(-0.4)
    assert max(abs(e) for u, e in errors.items() if u != 177) < 1e-9


def write_codes(path, rows):
    """The codes deck's file: each tap's step, first window then sink window, and its output."""
    steps = {unit: step for step, unit in enumerate(list(range(184, 216)) + list(range(174, 184)))}
    path.write_text("".join(f"{steps[unit]} {volts:.9e}\n" for unit, volts in rows))


def test_codes_of_both_windows(tmp_path, capsys):
    # first window, then the sink window's ten taps, with tap 176 given 0.3 mV too much
    units = list(range(184, 216)) + list(range(174, 184))
    rows = [(u, 0.0025 * u + (0.3e-3 if u == 176 else 0.0)) for u in units]
    write_codes(tmp_path / "codes.txt", rows)
    codes.print_codes(tmp_path / "codes.txt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_error_mv"]) == pytest.approx(0.3, abs=1e-4)
    assert printed["worst_unit"] == "176"
    assert float(printed["span_mv"]) == pytest.approx(77.5, abs=1e-3)
    assert float(printed["sink_span_mv"]) == pytest.approx(102.5, abs=1e-3)


def test_codes_sink_taps_swapped_found(tmp_path, capsys):
    units = list(range(184, 216)) + list(range(174, 184))
    volts = [0.0025 * u for u in units]
    volts[32], volts[41] = volts[41], volts[32]
    write_codes(tmp_path / "codes.txt", zip(units, volts))
    codes.print_codes(tmp_path / "codes.txt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["max_error_mv"]) == pytest.approx(22.5, abs=1e-3)


@pytest.mark.parametrize("units", [list(range(184, 216)), list(range(174, 215)) + [214]])
def test_codes_refuse_a_missing_tap(tmp_path, units):
    write_codes(tmp_path / "codes.txt", [(u, 0.0025 * u) for u in units])
    with pytest.raises(measure.MeasureError):
        codes.print_codes(tmp_path / "codes.txt")


def test_code_errors_needs_middle_code():
    with pytest.raises(measure.MeasureError):
        codes.code_errors([0, 1], [460.0, 462.5])


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 1\n1 nan\n", "a b\nc d\n", "0 1\n"])
def test_read_columns_refuses_garbled(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 1)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 1)


def test_tempco_of_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        tc.print_tempco(tmp_path / "absent.txt")

