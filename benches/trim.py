"""Trim bench: the production trim procedure applied to one ngspice session of the macro.

Run by signoff for each corner and mismatch sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
and SIGNOFF_DIR set. Prints vout_raw_mv, code, vout_trim_mv, error_mv and error_pct. With --sink
the part is read under the run's sink at codes 16 and 0 of the sink window and trimmed by
divot.trim.sink_trim, and the bench prints the window too.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

from divot import trim
from sim.ngspice import (RESTORE, RETRIES, BenchError, environment, error_lines, limited_step, parameters,
                           stopped, write_deck)

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARK = "@@divot@@"
CIRCUIT = [
    f".include {ROOT / 'spice' / 'divot.spice'}",
    f".include {ROOT / 'benches' / 'harness.inc'}",
    "Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3"
    " vref divot",
]


SETTLE = "tran 0.5u 150u 149u 0.5u"


def deck_text(header, netlist, environ=None):
    environ = os.environ if environ is None else environ
    return "\n".join(["divot trim bench", f".include {header}", f".include {netlist}"]
                      + CIRCUIT + parameters(environ) + [".end", ""])


class Session:
    """One interactive ngspice, so that the mismatch sample stays the same between readings.

    A start-up that stops with a timestep too small is run again with each setting of
    sim.ngspice.RETRIES in turn, and `notes` says where.
    """

    def __init__(self, deck, folder, log_name="trim_session.log"):
        self.notes = []
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(pathlib.Path(folder) / log_name, "w")
        self.command(f"source {deck}")

    def command(self, *lines):
        for line in lines + (f"echo {MARK}",):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                return output
            output.append(line)
        raise BenchError("ngspice ended during the session")

    def read_vref_mv(self, code, slope=trim.SLOPE_CENTRE, window=0, celsius=None):
        """The output at the end of a start-up with the trim pins at `code`, `slope` and `window`,
        at `celsius` or else at the temperature the session last had.

        The macro has a zero-current state that ngspice's operating-point search can land in,
        so each reading is the end of a supply ramp, as in the start-up bench; alterparam and
        reset keep the sample's mismatch.
        """
        setup = [f"alterparam code = {code}", f"alterparam slope = {slope}",
                 f"alterparam sink_window = {window}", "reset"]
        where = f"at code {code}, slope code {slope}, window {window}"
        if celsius is not None:
            setup.append(f"option temp = {celsius:g}")
            where += f", {celsius:g} C"
        return self.settled_mv(setup, where)

    def settled_mv(self, setup, where):
        """The output at the end of a start-up, run after the control lines `setup`."""
        read = ("let last = v(vref)[length(v(vref)) - 1]", 'echo "vref_volts $&last"')
        output = self.command(*setup, "save v(vref)", SETTLE, *read)
        errors = error_lines(output)
        for name, options, largest in RETRIES:
            if not (errors and stopped(errors)):
                break
            self.notes.append(f"the start-up {where} stopped with a timestep too small and was run "
                              f"again with {name}")
            output = self.command(*(f"option {option}" for option in options),
                                  limited_step(SETTLE, largest), *read)
            errors = error_lines(output)
            self.command(*(f"option {option}" for option in RESTORE))
        if errors:
            raise BenchError(f"the start-up {where} failed: {errors[0]}")
        values = [line.split()[1] for line in output if line.startswith("vref_volts ")]
        if len(values) != 1:
            raise BenchError(f"no reading of vref {where}")
        value = float(values[0]) * 1e3
        if not math.isfinite(value):
            raise BenchError(f"reading {where} is {value}")
        return value

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


def trim_part(session, sink):
    """Readings, window and code of the first mode, or of the sink window with --sink."""
    if not sink:
        raw = session.read_vref_mv(trim.MIDDLE_CODE)
        print(f"vout_raw_mv = {raw:.3f}")
        return 0, trim.trim_code(raw)
    high, low = (session.read_vref_mv(code, window=1) for code in trim.SINK_CODES)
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
    session = Session(deck.name, folder)
    try:
        try:
            window, code = trim_part(session, args.sink)
        except trim.TrimError as error:
            # a part outside the trim range is rejected, so it has no trimmed figure
            print(f"trim_bench: part rejected: {error}")
            return 0
        trimmed = session.read_vref_mv(code, window=window)
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
        for note in session.notes:
            print(f"trim_bench: {note}")
    error_mv = trimmed - trim.TARGET_MV
    print(f"code = {code}")
    print(f"window = {window}")
    print(f"vout_trim_mv = {trimmed:.3f}")
    print(f"error_mv = {error_mv:.4f}")
    print(f"error_pct = {error_mv / trim.TARGET_MV * 100:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
