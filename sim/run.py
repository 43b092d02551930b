"""Run a bench deck whose transients start from a supply ramp, with the retries of divot.settled.

signoff voids a deck's run at any ngspice error, so a transient that stops with a timestep too
small could not be run again inside the deck. This command runs the deck's circuit and control
section with the corner's header and netlist, runs a stopped deck again with each setting of
sim.ngspice.RETRIES in turn, and prints the deck's "name = number" lines.

Used by signoff as a command bench:  python3 -m sim.run benches/NAME.sp [--measure KIND FILE]
with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import argparse
import os
import sys

from sim.ngspice import (ROOT, BenchError, absolute_includes, environment, parameters, report,
                           run_ngspice, split_deck, write_deck)


def deck_text(title, header, netlist, circuit, control):
    return "\n".join([title, f".include {header}", f".include {netlist}"] + circuit
                     + [".control"] + control + [".endc", ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sim.run")
    parser.add_argument("deck")
    parser.add_argument("--measure", nargs=2, metavar=("KIND", "FILE"),
                        help="run divot.measure KIND on FILE, written by the deck in the run folder")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
    except BenchError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 2
    try:
        circuit, control = split_deck((ROOT / args.deck).read_text())
        circuit = absolute_includes(circuit) + parameters(os.environ)
        deck = write_deck(folder, "bench.sp", deck_text(f"divot bench {args.deck}", header, netlist,
                                                       circuit, control))
        output = run_ngspice(deck, folder, "bench.log")
    except (OSError, BenchError) as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    return report(output, folder, args.measure)


if __name__ == "__main__":
    sys.exit(main())
