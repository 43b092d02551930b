"""Production trim of the Divot reference: the ladder code, the sink window and the slope code.

Each reading is the mean of vref over one second, taken at least 10 ms after the supply and the
pins settle, through a bandwidth of at most 10 Hz (a 10 Hz filter, or an integrating meter over
100 ms averaged ten times). Its noise is then the macro's 0.1 to 10 Hz output noise in
doc/datasheet.rst, a small share of the 1.5 mV that the trimmed output may be off.
"""

import math
import sys

TARGET_MV = 500.0
MIDDLE_CODE = 16
BASE_UNITS = 184
MIDDLE_UNITS = BASE_UNITS + MIDDLE_CODE
CODES = 32

# readings that codes 31 and 0 bring to 500 mV, rounded inwards
LOWEST_MV = 465.2
HIGHEST_MV = 543.4

# sink window: trim_sink moves the 32 taps ten units down the same string
WINDOW_UNITS = 10
LOWEST_TAP = BASE_UNITS - WINDOW_UNITS
HIGHEST_TAP = BASE_UNITS + CODES - 1
SINK_CODES = (MIDDLE_CODE, 0)

# slope code: R2 is 64 main units and s of 15 short units in series, code 8 the old 67
SLOPE_CODES = 16
SLOPE_CENTRE = 8
MAIN_UNITS = 64.0
SHORT_UNIT = 0.379
HOT_C = 85.0

# Second mode, from make slope-constants on the circuit of 87c1325 (nominal devices at tt): the share of the 27 C
# output carried by the R2 current, the change of V(85 C) - V(27 C) with the slope code at a
# 500 mV output, as a quadratic about the centre, and the difference V(85 C) - V(27 C) that gives
# the least box TC
CTAT_SHARE = 0.5049
DIFFERENCE_PER_CODE_MV = 0.2744
DIFFERENCE_CURVE_MV = -0.00154
BEST_DIFFERENCE_MV = 0.063


class TrimError(ValueError):
    pass


def ladder_output(reading_mv, code, window=0):
    """Output at `code` for a part that reads `reading_mv` at code 16 of window 0, with no sink."""
    return reading_mv * (BASE_UNITS - WINDOW_UNITS * window + code) / MIDDLE_UNITS


def check_reading(reading_mv, where="reading"):
    if reading_mv is None:
        raise TrimError(f"no {where}")
    if isinstance(reading_mv, bool) or not isinstance(reading_mv, (int, float)):
        raise TrimError(f"{where} {reading_mv!r} is not a number")
    if not math.isfinite(reading_mv):
        raise TrimError(f"{where} {reading_mv} is not a finite number")
    return float(reading_mv)


def check_range(reading_mv, where="reading"):
    if not LOWEST_MV <= reading_mv <= HIGHEST_MV:
        raise TrimError(f"{where} {reading_mv:g} mV is outside the trim range of {LOWEST_MV} to "
                        f"{HIGHEST_MV} mV")


def trim_code(reading_mv):
    """Code that brings a part reading `reading_mv` at code 16 nearest to 500 mV."""
    reading_mv = check_reading(reading_mv)
    check_range(reading_mv)
    code = round(TARGET_MV * MIDDLE_UNITS / reading_mv - BASE_UNITS)
    # the range check above keeps this inside the bus; a failure here is a bug, not a part
    assert 0 <= code < CODES, code
    return code


# trim under the application's sink

def sink_solution(reading_16_mv, reading_0_mv):
    """(a, S) of V(code) = a (174 + code)/200 + S from two readings in the sink window."""
    high = check_reading(reading_16_mv, "reading at code 16")
    low = check_reading(reading_0_mv, "reading at code 0")
    if low >= high:
        raise TrimError(f"reading at code 0 ({low:g} mV) is not below the reading at code 16 "
                        f"({high:g} mV)")
    lever = SINK_CODES[0] - SINK_CODES[1]
    scale = (high - low) * MIDDLE_UNITS / lever
    shift = high - scale * (LOWEST_TAP + SINK_CODES[0]) / MIDDLE_UNITS
    check_range(scale, "no-sink level")
    return scale, shift


def sink_trim(reading_16_mv, reading_0_mv):
    """(window, code) for a part read under its sink at codes 16 and 0 of the sink window."""
    scale, shift = sink_solution(reading_16_mv, reading_0_mv)
    tap = round((TARGET_MV - shift) * MIDDLE_UNITS / scale)
    if not LOWEST_TAP <= tap <= HIGHEST_TAP:
        raise TrimError(f"a part with a no-sink level of {scale:.1f} mV and a sink shift of "
                        f"{shift:.1f} mV needs tap {tap}, outside {LOWEST_TAP} to {HIGHEST_TAP}")
    if tap <= LOWEST_TAP + CODES - 1:
        return 1, tap - LOWEST_TAP
    return 0, tap - BASE_UNITS


# second mode: readings at 27 C and 85 C

def conductance(slope_code):
    """R2's conductance at `slope_code`, relative to the centre code."""
    centre = MAIN_UNITS + SHORT_UNIT * SLOPE_CENTRE
    return centre / (MAIN_UNITS + SHORT_UNIT * slope_code)


def level_at(reading_mv, slope_code):
    """27 C output at code 16 after the slope code moves from the centre to `slope_code`."""
    return reading_mv * (1 - CTAT_SHARE + CTAT_SHARE * conductance(slope_code))


def difference_at(reading_mv, difference_mv, slope_code):
    """V(85 C) - V(27 C) at code 16 after the slope code moves to `slope_code`."""
    steps = slope_code - SLOPE_CENTRE
    return difference_mv + (DIFFERENCE_PER_CODE_MV * steps + DIFFERENCE_CURVE_MV * steps ** 2) * reading_mv / TARGET_MV


def slope_code(reading_mv, hot_reading_mv):
    """Slope code that brings V(85 C) - V(27 C) nearest to that of the least box TC."""
    reading_mv = check_reading(reading_mv, "reading at 27 C")
    hot_reading_mv = check_reading(hot_reading_mv, "reading at 85 C")
    check_range(reading_mv, "reading at 27 C")
    difference = hot_reading_mv - reading_mv
    # the difference rises with the code over the whole reach, so half a step past either end
    # bounds what the codes can take back
    lowest, highest = (difference_at(reading_mv, difference, edge) for edge in (-0.5, SLOPE_CODES - 0.5))
    if not lowest <= BEST_DIFFERENCE_MV <= highest:
        side = "below code 0" if BEST_DIFFERENCE_MV < lowest else f"above code {SLOPE_CODES - 1}"
        raise TrimError(f"V(85 C) - V(27 C) of {difference:.3f} mV needs a slope code {side}")
    return min(range(SLOPE_CODES),
               key=lambda code: abs(difference_at(reading_mv, difference, code) - BEST_DIFFERENCE_MV))


def two_temperature_trim(reading_mv, hot_reading_mv):
    """(slope code, ladder code) from readings at code 16 and slope code 8, at 27 C and 85 C."""
    slope = slope_code(reading_mv, hot_reading_mv)
    level = level_at(reading_mv, slope)
    try:
        return slope, trim_code(level)
    except TrimError as error:
        raise TrimError(f"after slope code {slope}: {error}") from None


def parse_reading(text):
    if text is None or not text.strip():
        raise TrimError("no reading")
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"reading {text!r} is not a number") from None


USAGE = """usage: python3 -m divot.trim READING_MV
       python3 -m divot.trim --sink READING_16_MV READING_0_MV
       python3 -m divot.trim --two-temperature READING_27C_MV READING_85C_MV"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 1 and not argv[0].startswith("--"):
            print(trim_code(parse_reading(argv[0])))
        elif len(argv) == 3 and argv[0] == "--sink":
            window, code = sink_trim(*(parse_reading(text) for text in argv[1:]))
            print(f"trim_sink={window} trim={code}")
        elif len(argv) == 3 and argv[0] == "--two-temperature":
            slope, code = two_temperature_trim(*(parse_reading(text) for text in argv[1:]))
            print(f"trim_slope={slope} trim={code}")
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
