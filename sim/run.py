"""Run a testbench deck with the corner's header and netlist, and print its figures."""

import argparse
import math
import os
import re
import sys

from sim import settle
from sim.conditions import temperature_list
from sim.ngspice import (ROOT, BenchError, absolute_includes, environment, figure_lines, parameters,
                         run_ngspice, split_deck, write_deck)


def deck_text(title, header, netlist, circuit, control):
    return "\n".join([title, f".include {header}", f".include {netlist}"] + circuit
                     + [".control"] + control + [".endc", ".end", ""])


def parameter_lines(values):
    """.param lines for the parameters that a testbench's Python module gives its deck."""
    lines = []
    for name, value in values.items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)):
            raise BenchError(f"not a parameter name: {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"parameter {name} is not a finite number: {value!r}")
        lines.append(f".param {name}={value:g}")
    return lines


def run(deck, header, netlist, folder, settled=False, shunt=False, given=None):
    """The deck's output, from a supply ramp or, with `settled`, from the settled state."""
    circuit, control = split_deck((ROOT / deck).read_text())
    circuit = absolute_includes(circuit) + parameters(os.environ) + parameter_lines(given or {})
    control = [temperature_list()] + control
    if settled:
        settled_mv = settle.settle(folder, header, netlist, circuit)
        print(f"settled_vref_mv = {settled_mv:.4f}")
        return settle.bench(folder, header, netlist, circuit, control, settled_mv, shunt)
    path = write_deck(folder, "bench.sp", deck_text(f"divot bench {deck}", header, netlist, circuit, control))
    return run_ngspice(path, folder, "bench.log")


def main(argv=None, measure=None, prog="python3 -m sim.run", given=None):
    """Run the deck and print its figures, then those of measure(folder) where one is given.

    `given` holds parameters that the deck takes from the calling module rather than typing again.
    """
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("deck")
    parser.add_argument("--settle", action="store_true", help="run the deck from the settled state")
    parser.add_argument("--rshunt", action="store_true",
                        help="1 TOhm from each node to ground in the pass from the settled state")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
    except BenchError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    try:
        output = run(args.deck, header, netlist, folder, args.settle, args.rshunt, given)
    except (OSError, BenchError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(output):
        print(line)
    if measure is None:
        return 0
    try:
        measure(folder)
    except (OSError, ValueError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
