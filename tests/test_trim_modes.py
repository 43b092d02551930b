import math
import subprocess
import sys
from dataclasses import dataclass

import pytest

from divot import trim

TEMPERATURES = [-40 + 12.5 * k for k in range(11)]


@dataclass
class SinkPart:
    """A part whose output under its sink is level (tap/200) + shift."""

    level: float
    shift: float

    def read(self, code, window):
        return self.level * (trim.BASE_UNITS - trim.WINDOW_UNITS * window + code) / 200 + self.shift

    def best(self):
        taps = [(window, code) for window in (1, 0) for code in range(32)]
        return min(taps, key=lambda tap: abs(self.read(tap[1], tap[0]) - 500))


@pytest.mark.parametrize("level, shift", [
    (500.0, 0.0), (500.0, 24.6), (527.0, 24.6), (540.0, 19.0), (466.0, 31.0),
    (512.3, 28.2), (488.8, 22.1), (543.0, 5.0), (470.0, 0.0),
])
def test_sink_trim_finds_the_nearest_tap(level, shift):
    part = SinkPart(level, shift)
    window, code = trim.sink_trim(part.read(16, 1), part.read(0, 1))
    assert abs(part.read(code, window) - 500) == pytest.approx(abs(part.read(*reversed(part.best())) - 500))
    assert abs(part.read(code, window) - 500) <= part.level / 400 + 1e-9


def test_sink_trim_known_answers():
    # level 527 mV and a 24.6 mV shift: tap 500 - 24.6 = 475.4 mV, 180.4 units, window 1 code 6
    assert trim.sink_trim(*[SinkPart(527.0, 24.6).read(code, 1) for code in (16, 0)]) == (1, 6)
    # no shift at 500 mV: tap 200, in both windows, taken in the sink window at code 26
    assert trim.sink_trim(*[SinkPart(500.0, 0.0).read(code, 1) for code in (16, 0)]) == (1, 26)
    # 540 mV and a 5 mV shift: tap 183.3 rounds to 183, code 9 of the sink window
    assert trim.sink_trim(*[SinkPart(540.0, 5.0).read(code, 1) for code in (16, 0)]) == (1, 9)
    # 468 mV with no shift: tap 213.7, which only window 0 reaches, at code 30
    assert trim.sink_trim(*[SinkPart(468.0, 0.0).read(code, 1) for code in (16, 0)]) == (0, 30)


def test_sink_trim_recovers_level_and_shift():
    part = SinkPart(512.3, 28.2)
    level, shift = trim.sink_solution(part.read(16, 1), part.read(0, 1))
    assert level == pytest.approx(512.3)
    assert shift == pytest.approx(28.2)


def test_sink_readings_in_the_wrong_order_refused():
    part = SinkPart(512.3, 28.2)
    with pytest.raises(trim.TrimError, match="not below"):
        trim.sink_trim(part.read(0, 1), part.read(16, 1))


@pytest.mark.parametrize("level, shift", [(460.0, 24.6), (550.0, 24.6)])
def test_sink_level_outside_range_refused(level, shift):
    part = SinkPart(level, shift)
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.sink_trim(part.read(16, 1), part.read(0, 1))


def test_sink_tap_outside_both_windows_refused():
    part = SinkPart(470.0, 95.0)
    with pytest.raises(trim.TrimError, match="needs tap"):
        trim.sink_trim(part.read(16, 1), part.read(0, 1))


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "480", True])
def test_sink_missing_or_garbled_refused(position, bad):
    readings = [490.0, 450.0]
    readings[position] = bad
    with pytest.raises(trim.TrimError):
        trim.sink_trim(*readings)


CTAT_FALL = 0.0033276


def ptat_exponent():
    """Exponent of the PTAT term's law that gives a nominal 500 mV part the best difference."""
    ptat = (1 - trim.CTAT_SHARE) * 500
    wanted = trim.BEST_DIFFERENCE_MV + CTAT_FALL * 58 * trim.CTAT_SHARE * 500
    return math.log(1 + wanted / ptat) / math.log(358.15 / 300.15)


EXPONENT = ptat_exponent()


def short_unit_tilt(slope):
    """The tilt over 58 C, in mV, that the short units' own TC adds at `slope` beside the R2
    current's change, so that a nominal part follows the procedure's law of the difference."""
    steps = slope - trim.SLOPE_CENTRE
    wanted = trim.DIFFERENCE_PER_CODE_MV * steps + trim.DIFFERENCE_CURVE_MV * steps ** 2
    return wanted + trim.CTAT_SHARE * 500 * (trim.conductance(slope) - 1) * CTAT_FALL * 58


@dataclass
class Part:
    """A synthetic part: a PTAT term, an R2 term that falls with temperature, and a bow."""

    ptat: float
    ctat: float
    bow: float = 0.0

    def read(self, celsius, code=16, slope=trim.SLOPE_CENTRE):
        kelvin = celsius + 273.15
        level = (self.ptat * (kelvin / 300.15) ** EXPONENT
                 + self.ctat * trim.conductance(slope) * (1 - CTAT_FALL * (celsius - 27))
                 + short_unit_tilt(slope) * (celsius - 27) / 58
                 + self.bow * ((celsius - 22.5) / 62.5) ** 2)
        return level * (trim.BASE_UNITS + code) / 200

    def difference(self, slope):
        return self.read(85, slope=slope) - self.read(27, slope=slope)

    def best_slope(self):
        return min(range(16), key=lambda slope: abs(self.difference(slope) - trim.BEST_DIFFERENCE_MV))

    def best_code(self, slope):
        return min(range(32), key=lambda code: abs(self.read(27, code, slope) - 500))

    def box_ppm(self, slope, code):
        values = [self.read(t, code, slope) for t in TEMPERATURES]
        return (max(values) - min(values)) / 500 / 125 * 1e6


PTAT, CTAT = (1 - trim.CTAT_SHARE) * 500, trim.CTAT_SHARE * 500
PARTS = [
    Part(PTAT, CTAT),
    Part(PTAT * 1.03, CTAT),            # +30 ppm/C or so of PTAT error
    Part(PTAT * 0.97, CTAT),
    Part(PTAT * 1.035, CTAT * 1.02),
    Part(PTAT * 0.98, CTAT * 0.99),
    Part(PTAT * 1.025, CTAT * 0.99, bow=0.1),
    Part(PTAT * 1.02, CTAT * 1.04, bow=0.1),
]


def test_nominal_part_keeps_centre_code():
    assert trim.two_temperature_trim(PARTS[0].read(27), PARTS[0].read(85)) == (8, 16)


def miss(part, slope):
    return abs(part.difference(slope) - trim.BEST_DIFFERENCE_MV)


@pytest.mark.parametrize("part", PARTS)
def test_two_temperature_trim_matches_search(part):
    # the procedure scales the slope code's effect with the part's level, which the synthetic
    # part does only in its R2 term, so a part near the middle of two codes may get either; a
    # fifth of a step still tells that from a code off by one
    slope, code = trim.two_temperature_trim(part.read(27), part.read(85))
    best = part.best_slope()
    step = abs(part.difference(best + (1 if best < 15 else -1)) - part.difference(best))
    assert miss(part, slope) <= miss(part, best) + 0.2 * step
    nearest = part.best_code(slope)
    assert abs(part.read(27, code, slope) - 500) <= abs(part.read(27, nearest, slope) - 500) + 0.25


@pytest.mark.parametrize("part", PARTS[1:3])
def test_slope_moves_against_the_error(part):
    slope, _ = trim.two_temperature_trim(part.read(27), part.read(85))
    # a PTAT excess tilts the output up, which a lower R2 (lower code) takes back
    if part.ptat > PTAT:
        assert slope < trim.SLOPE_CENTRE
    else:
        assert slope > trim.SLOPE_CENTRE


@pytest.mark.parametrize("part", PARTS[1:])
def test_second_mode_lowers_the_tc(part):
    first = part.box_ppm(trim.SLOPE_CENTRE, trim.trim_code(part.read(27)))
    slope, code = trim.two_temperature_trim(part.read(27), part.read(85))
    assert part.box_ppm(slope, code) < min(first, 12.0)


@pytest.mark.parametrize("part", PARTS[1:3])
def test_readings_in_the_wrong_order_give_another_answer(part):
    right = trim.two_temperature_trim(part.read(27), part.read(85))
    swapped = trim.slope_code(part.read(85), part.read(27))
    assert swapped != right[0]


@pytest.mark.parametrize("factor", [1.07, 0.93])
def test_slope_out_of_reach_refused(factor):
    part = Part(PTAT * factor, CTAT)
    with pytest.raises(trim.TrimError, match="needs a slope code"):
        trim.two_temperature_trim(part.read(27), part.read(85))


def test_level_out_of_range_after_slope_refused():
    # high and PTAT-heavy: the lower slope code lifts the level past what code 0 can take back
    part = Part(PTAT * 1.03 * 1.06, CTAT * 1.06)
    with pytest.raises(trim.TrimError, match="after slope code"):
        trim.two_temperature_trim(part.read(27), part.read(85))


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("bad", [None, math.nan, -math.inf, "500", False])
def test_two_temperature_missing_or_garbled_refused(position, bad):
    readings = [500.0, 500.05]
    readings[position] = bad
    with pytest.raises(trim.TrimError):
        trim.two_temperature_trim(*readings)


@pytest.mark.parametrize("reading", [465.1, 543.5])
def test_two_temperature_outside_range_refused(reading):
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.two_temperature_trim(reading, reading)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "divot.trim", *arguments], capture_output=True, text=True)


def test_command_line_modes():
    part = SinkPart(527.0, 24.6)
    result = run_cli("--sink", f"{part.read(16, 1):.4f}", f"{part.read(0, 1):.4f}")
    assert (result.returncode, result.stdout.strip()) == (0, "trim_sink=1 trim=6")
    result = run_cli("--two-temperature", f"{PARTS[0].read(27):.4f}", f"{PARTS[0].read(85):.4f}")
    assert (result.returncode, result.stdout.strip()) == (0, "trim_slope=8 trim=16")


@pytest.mark.parametrize("arguments", [("--sink", "490"), ("--sink", "450", "490"), ("--two-temperature", "500", "x"),
                                       ("--two-temperature", "600", "600"), ("--slope", "500", "500")])
def test_command_line_modes_refuse(arguments):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
