"""Temperature coefficient of one part after production trim, in one ngspice session."""

import argparse
import os
import sys

from benches.tc import print_tempco
from benches.trim import deck_text, read_vref_mv
from divot import trim
from sim import mismatch
from sim.conditions import LIVE_HIGHEST_MV, LIVE_LOWEST_MV, TEMPERATURES
from sim.ngspice import BenchError, Session, environment, write_deck


class ReadingError(ValueError):
    pass


def check_readings(readings):
    """Refuse a set of (where, mV) readings if any is missing, not finite or out of range."""
    if not readings:
        raise ReadingError("no readings")
    bad = [f"{where}: {value}" for where, value in readings
           if not isinstance(value, (int, float)) or not LIVE_LOWEST_MV <= value <= LIVE_HIGHEST_MV]
    if bad:
        raise ReadingError(f"outside {LIVE_LOWEST_MV:g} to {LIVE_HIGHEST_MV:g} mV: {'; '.join(bad)}")


def write_tempco_file(path, readings):
    """The tc bench's file: temperature and output in volts, one line each."""
    with open(path, "w") as out:
        for temperature, value_mv in readings:
            out.write(f"{temperature:g} {value_mv / 1e3:.9g}\n")


def measure_part(session, two_temperature=False):
    """Readings at code 16, slope code, ladder code, trimmed output at 27 C and (temperature, mV) pairs."""

    # production readings
    raw = read_vref_mv(session, trim.MIDDLE_CODE, celsius=27)
    readings = [("code 16 at 27 C", raw)]
    if two_temperature:
        readings.append(("code 16 at 85 C", read_vref_mv(session, trim.MIDDLE_CODE, celsius=trim.HOT_C)))
    check_readings(readings)

    # trim and read again
    if two_temperature:
        slope, code = trim.two_temperature_trim(raw, readings[1][1])
    else:
        slope, code = trim.SLOPE_CENTRE, trim.trim_code(raw)
    trimmed = read_vref_mv(session, code, slope=slope, celsius=27)
    over_temperature = [(temperature, session.settled_mv([f"option temp = {temperature:g}"],
                                                         f"at {temperature:g} C"))
                        for temperature in TEMPERATURES]
    return readings, slope, code, trimmed, over_temperature


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.tc_trimmed")
    parser.add_argument("--two-temperature", action="store_true",
                        help="trim by the second mode, from readings at 27 C and 85 C")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
    except BenchError as error:
        print(f"tc_trimmed: {error}", file=sys.stderr)
        return 2
    text = deck_text(header, netlist)

    # mismatch of one group alone
    group = os.environ.get(mismatch.VARIABLE)
    if group is not None:
        try:
            text, on, off = mismatch.restrict(group, text, folder)
        except mismatch.GroupError as error:
            print(f"tc_trimmed: {error}", file=sys.stderr)
            return 1
        print(f"tc_trimmed: mismatch on for group {group} alone")
        print(f"mismatch_on = {on}")
        print(f"mismatch_off = {off}")

    # one session for the part
    deck = write_deck(folder, "tc_trimmed.sp", text)
    session = Session(deck.name, folder, "trim_session.log")
    try:
        readings, slope, code, trimmed, over_temperature = measure_part(session, args.two_temperature)
    except (BenchError, ReadingError, trim.TrimError) as error:
        print(f"tc_trimmed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
        for note in session.notes:
            print(f"tc_trimmed: {note}")

    # printed figures
    print(f"code = {code}")
    print(f"slope_code = {slope}")
    print(f"vout_raw_mv = {readings[0][1]:.3f}")
    if args.two_temperature:
        print(f"vout_hot_mv = {readings[1][1]:.3f}")
    print(f"vout_trim_mv = {trimmed:.3f}")
    print(f"error_mv = {trimmed - trim.TARGET_MV:.4f}")
    worst = max((value - trim.TARGET_MV for _, value in over_temperature), key=abs)
    print(f"total_error_pct = {worst / trim.TARGET_MV * 100:.4f}")
    path = folder / "tc.txt"
    write_tempco_file(path, over_temperature)
    try:
        print_tempco(path)
    except ValueError as error:
        print(f"tc_trimmed: {error}", file=sys.stderr)
        return 1
    try:
        check_readings([(f"code {code} at 27 C", trimmed)]
                       + [(f"code {code} at {t:g} C", value) for t, value in over_temperature])
    except ReadingError as error:
        print(f"tc_trimmed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
