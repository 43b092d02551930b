"""Production trim: one reading of vref at 27 C, at code 16, gives the trim code."""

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


class TrimError(ValueError):
    pass


def ladder_output(reading_mv, code):
    """Output at `code` for a part that reads `reading_mv` at code 16."""
    return reading_mv * (BASE_UNITS + code) / MIDDLE_UNITS


def trim_code(reading_mv):
    """Code that brings a part reading `reading_mv` at code 16 nearest to 500 mV."""
    if reading_mv is None:
        raise TrimError("no reading")
    if isinstance(reading_mv, bool) or not isinstance(reading_mv, (int, float)):
        raise TrimError(f"reading {reading_mv!r} is not a number")
    if not math.isfinite(reading_mv):
        raise TrimError(f"reading {reading_mv} is not a finite number")
    if not LOWEST_MV <= reading_mv <= HIGHEST_MV:
        raise TrimError(f"reading {reading_mv} mV is outside the trim range of {LOWEST_MV} to {HIGHEST_MV} mV")
    code = round(TARGET_MV * MIDDLE_UNITS / reading_mv - BASE_UNITS)
    # the range check above keeps this inside the bus; a failure here is a bug, not a part
    assert 0 <= code < CODES, code
    return code


def parse_reading(text):
    if text is None or not text.strip():
        raise TrimError("no reading")
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"reading {text!r} is not a number") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m divot.trim READING_MV", file=sys.stderr)
        return 2
    try:
        reading = parse_reading(argv[0])
        code = trim_code(reading)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
