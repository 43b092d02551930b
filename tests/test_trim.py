import math
import subprocess
import sys

import pytest

from divot import trim


@pytest.mark.parametrize("reading, code", [
    (500.0, 16),
    (465.2, 31),
    (466.5, 30),
    (543.4, 0),
    (540.9, 1),
    (503.2, 15),
    (496.9, 17),
])
def test_known_codes(reading, code):
    assert trim.trim_code(reading) == code


def test_trimmed_output_within_half_step():
    for tenth in range(4652, 5435):
        reading = tenth / 10
        code = trim.trim_code(reading)
        # half a step of 1/200 of the reading, at most 1.36 mV at the bottom of the range
        assert abs(trim.ladder_output(reading, code) - 500.0) <= reading / 400 + 1e-9


@pytest.mark.parametrize("low, high", [(480.0, 520.0), (520.0, 480.0), (497.0, 503.0), (503.0, 497.0)])
def test_unequal_readings_either_order(low, high):
    # a higher reading never gets a higher code
    codes = {reading: trim.trim_code(reading) for reading in (low, high)}
    smaller, larger = sorted((low, high))
    assert codes[smaller] > codes[larger]


@pytest.mark.parametrize("reading", [465.2, 543.4])
def test_range_edges_accepted(reading):
    assert 0 <= trim.trim_code(reading) <= 31


@pytest.mark.parametrize("reading", [465.1, 543.5, 0.0, -500.0, 1e6])
def test_outside_range_refused(reading):
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.trim_code(reading)


@pytest.mark.parametrize("reading", [None, math.nan, math.inf, -math.inf, "500", True])
def test_missing_or_garbled_refused(reading):
    with pytest.raises(trim.TrimError):
        trim.trim_code(reading)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "divot.trim", *arguments],
                          capture_output=True, text=True)


def test_command_line_prints_code():
    result = run_cli("503.2")
    assert result.returncode == 0
    assert result.stdout.strip() == "15"


@pytest.mark.parametrize("arguments", [(), ("",), ("abc",), ("nan",), ("465.1",), ("543.5",), ("5e2mV",), ("500", "501")])
def test_command_line_refuses(arguments):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
