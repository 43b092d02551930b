import math

import numpy
import pytest

from benches import measure, tc, tc_trimmed
from divot import trim


class FakeSession:
    """Readings of a part whose output is `at_code_16` (mV) scaled by the ladder, with a slope.

    A slope code below 8 raises the R2 current, which lifts the level and tilts the output down
    by 9 ppm/C a code.
    """

    def __init__(self, at_code_16, slope_ppm=0.0, dead_at=None):
        self.at_code_16 = at_code_16
        self.slope_ppm = slope_ppm
        self.dead_at = dead_at
        self.code = None
        self.slope = None
        self.temperature = 27.0
        self.calls = []

    def settled_mv(self, setup, where):
        """The start-up's end after the control lines that benches.trim.read_vref_mv and
        benches.tc_trimmed send."""
        values = {}
        for line in setup:
            words = line.replace("=", " = ").split()
            if words[0] == "alterparam":
                values[words[1]] = int(words[3])
            elif words[:2] == ["option", "temp"]:
                self.temperature = float(words[3])
            else:
                assert line == "reset"
        if values:
            assert values["sink_window"] == 0
            self.code, self.slope = values["code"], values["slope"]
            self.calls.append(("code", self.code, self.slope, self.temperature))
        else:
            self.calls.append(("temp", self.temperature))
            if self.temperature == self.dead_at:
                return 0.02
        return self.output()

    def output(self):
        value = trim.ladder_output(trim.level_at(self.at_code_16, self.slope), self.code)
        slope_ppm = self.slope_ppm + 9.0 * (self.slope - trim.SLOPE_CENTRE)
        return value * (1 + slope_ppm * 1e-6 * (self.temperature - 27))


def test_part_is_trimmed_then_read_over_temperature():
    session = FakeSession(510.0, slope_ppm=20.0)
    readings, slope, code, trimmed, over_temperature = tc_trimmed.measure_part(session)
    assert readings == [("code 16 at 27 C", 510.0)]
    assert slope == 8
    assert code == trim.trim_code(510.0) == 12
    assert trimmed == pytest.approx(510.0 * 196 / 200)
    assert session.calls[:2] == [("code", 16, 8, 27), ("code", 12, 8, 27)]
    assert [t for t, _ in over_temperature] == list(tc_trimmed.TEMPERATURES)
    assert over_temperature[0][1] < over_temperature[-1][1]


def test_second_mode_reads_hot_then_sets_the_slope_code():
    session = FakeSession(505.0, slope_ppm=40.0)
    readings, slope, code, trimmed, over_temperature = tc_trimmed.measure_part(session, two_temperature=True)
    assert [where for where, _ in readings] == ["code 16 at 27 C", "code 16 at 85 C"]
    assert session.calls[:2] == [("code", 16, 8, 27), ("code", 16, 8, 85)]
    assert readings[1][1] == pytest.approx(505.0 * (1 + 40e-6 * 58))
    assert (slope, code) == trim.two_temperature_trim(readings[0][1], readings[1][1])
    # a positive tilt is taken back by a lower slope code, read at 27 C
    assert slope < 8
    assert session.calls[2] == ("code", code, slope, 27)
    values = [value for _, value in over_temperature]
    first = FakeSession(505.0, slope_ppm=40.0)
    _, _, _, _, first_over = tc_trimmed.measure_part(first)
    assert max(values) - min(values) < max(v for _, v in first_over) - min(v for _, v in first_over)


def test_tempco_file_gives_the_known_slope(tmp_path):
    session = FakeSession(500.0, slope_ppm=20.0)
    _, _, _, _, over_temperature = tc_trimmed.measure_part(session)
    path = tmp_path / "tc.txt"
    tc_trimmed.write_tempco_file(path, over_temperature)
    temperature, (vref,) = measure.read_columns(path, 1)
    assert list(temperature) == list(tc_trimmed.TEMPERATURES)
    assert vref[0] == pytest.approx(0.5 * (1 - 67 * 20e-6), rel=1e-8)
    # a straight slope of 20 ppm/C reads as 20 ppm/C over the mean
    assert tc.box_tempco(temperature, vref) == pytest.approx(20 / (1 + 20e-6 * (22.5 - 27)), rel=1e-4)


def test_temperature_order_does_not_matter_for_the_figure(tmp_path):
    readings = [(t, 500.0 + 0.01 * (t - 27)) for t in tc_trimmed.TEMPERATURES]
    path = tmp_path / "tc.txt"
    tc_trimmed.write_tempco_file(path, readings[::-1])
    temperature, (vref,) = measure.read_columns(path, 1)
    assert tc.box_tempco(temperature, vref) == pytest.approx(1.25 / 500 / 125 * 1e6, rel=1e-3)


def test_dead_reading_over_temperature_is_refused():
    session = FakeSession(500.0, dead_at=-40)
    _, _, code, trimmed, over_temperature = tc_trimmed.measure_part(session)
    with pytest.raises(tc_trimmed.ReadingError, match="-40"):
        tc_trimmed.check_readings([(t, v) for t, v in over_temperature])


def test_dead_part_is_refused_before_trim():
    with pytest.raises(tc_trimmed.ReadingError):
        tc_trimmed.measure_part(FakeSession(20.0))


def test_part_outside_the_trim_range_is_refused():
    with pytest.raises(trim.TrimError):
        tc_trimmed.measure_part(FakeSession(560.0))


@pytest.mark.parametrize("value", [400.0, 500.0, 600.0])
def test_readings_in_range_pass(value):
    tc_trimmed.check_readings([("27 C", value)])


@pytest.mark.parametrize("value", [399.9, 600.1, -500.0, 0.5, math.nan, math.inf, None, "500"])
def test_readings_out_of_range_or_garbled_fail(value):
    with pytest.raises(tc_trimmed.ReadingError):
        tc_trimmed.check_readings([("27 C", 500.0), ("85 C", value)])


def test_no_readings_fail():
    with pytest.raises(tc_trimmed.ReadingError):
        tc_trimmed.check_readings([])


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tc_trimmed.main([]) == 2


def test_bench_with_unknown_group_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("DIVOT_MISMATCH_GROUP", "bipolars")
    assert tc_trimmed.main([]) == 1
    monkeypatch.setenv("DIVOT_MISMATCH_GROUP", "npn")
    assert tc_trimmed.main([]) == 1
    assert not (tmp_path / "tc_trimmed.sp").exists()


def test_box_tempco_catches_a_factor_of_two():
    temperature = numpy.array(tc_trimmed.TEMPERATURES, dtype=float)
    slope = 0.5 * (1 + 10e-6 * (temperature - 27))
    steeper = 0.5 * (1 + 20e-6 * (temperature - 27))
    assert tc.box_tempco(temperature, steeper) == pytest.approx(
        2 * tc.box_tempco(temperature, slope), rel=1e-3)
