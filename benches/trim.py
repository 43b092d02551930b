"""trim testbench: the production trim procedure applied to one ngspice session of the macro."""

import argparse
import os
import sys

from divot import trim
from sim.ngspice import ROOT, BenchError, Session, environment, parameters, write_deck

CIRCUIT = [
    f".include {ROOT / 'spice' / 'divot.spice'}",
    f".include {ROOT / 'benches' / 'harness.inc'}",
    "Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3"
    " vref divot",
]


def deck_text(header, netlist, environ=None):
    environ = os.environ if environ is None else environ
    return "\n".join(["divot trim bench", f".include {header}", f".include {netlist}"]
                      + CIRCUIT + parameters(environ) + [".end", ""])


def read_vref_mv(session, code, slope=trim.SLOPE_CENTRE, window=0, celsius=None):
    """The output at the end of a start-up with the trim pins at `code`, `slope` and `window`,
    at `celsius` or else at the temperature the session last had.

    Each reading ends a supply ramp, since an operating point can land in the zero-current state.
    alterparam and reset keep the sample's mismatch.
    """
    setup = [f"alterparam code = {code}", f"alterparam slope = {slope}",
             f"alterparam sink_window = {window}", "reset"]
    where = f"at code {code}, slope code {slope}, window {window}"
    if celsius is not None:
        setup.append(f"option temp = {celsius:g}")
        where += f", {celsius:g} C"
    return session.settled_mv(setup, where)


def trim_part(session, sink):
    """Readings, window and code of the first mode, or of the sink window with --sink."""
    if not sink:
        raw = read_vref_mv(session, trim.MIDDLE_CODE)
        print(f"vout_raw_mv = {raw:.3f}")
        return 0, trim.trim_code(raw)

    # sink window, two readings
    high, low = (read_vref_mv(session, code, window=1) for code in trim.SINK_CODES)
    print(f"vout_sink_16_mv = {high:.3f}")
    print(f"vout_sink_0_mv = {low:.3f}")
    level, shift = trim.sink_solution(high, low)
    print(f"vout_raw_mv = {level:.3f}")
    print(f"sink_shift_mv = {shift:.3f}")
    return trim.sink_trim(high, low)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.trim")
    parser.add_argument("--sink", action="store_true",
                        help="trim under the run's sink from two readings in the sink window")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 2
    deck = write_deck(folder, "trim_bench.sp", deck_text(header, netlist))
    session = Session(deck.name, folder, "trim_session.log")
    try:
        try:
            window, code = trim_part(session, args.sink)
        except trim.TrimError as error:
            # a refused part, no figure
            print(f"trim_bench: part rejected: {error}")
            return 0
        trimmed = read_vref_mv(session, code, window=window)
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
        for note in session.notes:
            print(f"trim_bench: {note}")
    # printed figures
    error_mv = trimmed - trim.TARGET_MV
    print(f"code = {code}")
    print(f"window = {window}")
    print(f"vout_trim_mv = {trimmed:.3f}")
    print(f"error_mv = {error_mv:.4f}")
    print(f"error_pct = {error_mv / trim.TARGET_MV * 100:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
