"""Run a bench deck from the state the macro settles in after its supply ramp.

The macro has a zero-current state besides its working one, and ngspice's own search for an
operating point (gmin and source stepping, then a transient from the sources' time-zero values)
does not reliably reach the working state. So each bench is run in two passes:

1. the settling pass: the bench's circuit, with the supply and trim pins ramped from 0 V as the
   harness does, run to 300 us; every node voltage at the end becomes a .nodeset;
2. the bench's own deck, with those nodesets, so that its operating points start from the
   settled state (with --rshunt, 1 TOhm from each node to ground to help Newton). The pass
   checks that its first operating point gives the settled output within 1 mV, and fails
   otherwise.

A pass that stops with a timestep too small is run again with each setting of RETRIES in turn,
and says so on its output. No one setting has converged in every run of this macro
(doc/failures/startup-sense-diode-timestep.md).

Used by signoff as a command bench:  python3 -m sim.ngspice benches/NAME.sp [--rshunt] [--measure KIND FILE]
with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Prints the deck's "name = number" lines.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck"]
                      + [f"osdi {os.path.expandvars(OSDI)}/{name}.osdi"
                         for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]) + "\n"
SETTLE_END = "300u"
SETTLE_FROM = "299u"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$")
# a singular-matrix warning that ngspice recovers from is no error; the check of the first
# operating point against the settled output still stands behind it
ERROR = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
TOLERANCE_MV = 1.0
# A transient that stops with a timestep too small is run again with these settings in turn:
# options and the largest step. Every stop seen came in the cold supply ramp, as npn13G2 units
# turned on, and a 0.1 us step got through each of them under either integration method
# (doc/failures/startup-sense-diode-timestep.md).
RETRIES = (("a step of at most 0.1 us", (), 0.1e-6),
           ("the trapezoidal rule and a step of at most 0.1 us", ("method=trap",), 0.1e-6),
           ("a step of at most 20 ns", (), 20e-9))
RESTORE = ("method=gear",)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
STOPPED = re.compile(r"timestep too small", re.IGNORECASE)
# 1 TOhm from every node to ground, for the buffer loop: at ss_cold with a 1 uA sink Newton does
# not converge from the nodesets without it. It is not used where it is not needed, since the
# start-up's hold node runs on picoamperes when hot and a dc sweep at ss_cold jumped states with it
SHUNT = ".option rshunt=1e12"


class BenchError(RuntimeError):
    pass


def read_figures(path):
    """The `name = number` lines of a bench's output file; a name printed twice is refused."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        if match.group(1) in figures:
            raise BenchError(f"{path}: {match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    return figures


def environment(environ=None):
    """SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR of a command bench's run."""
    environ = os.environ if environ is None else environ
    try:
        return environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], pathlib.Path(environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"environment incomplete: {error}") from None


def write_deck(folder, name, text):
    """The deck in the run folder, with the .spiceinit that loads the kit's compiled models."""
    deck = pathlib.Path(folder) / name
    deck.write_text(text)
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    return deck


def spice_number(word):
    """A SPICE number with its scale suffix (1u, 0.5u, 160u, 50n, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise BenchError(f"not a number: {word!r}")
    suffix = match.group(2).lower()
    scale = SUFFIXES.get("meg" if suffix.startswith("meg") else suffix[:1], 1.0) if suffix else 1.0
    return float(match.group(1)) * scale


def limited_step(line, largest):
    """A tran line whose largest step is at most `largest` seconds; other lines as they are."""
    words = line.split()
    if not words or words[0].lower() != "tran":
        return line
    values = [word for word in words[1:] if word.lower() != "uic"]
    if len(values) < 2:
        raise BenchError(f"a tran line without its step and stop: {line.strip()!r}")
    step, stop = values[0], values[1]
    start = values[2] if len(values) > 2 else "0"
    default = min(spice_number(step), (spice_number(stop) - spice_number(start)) / 50)
    limit = min(spice_number(values[3]) if len(values) > 3 else default, largest)
    indent = line[:len(line) - len(line.lstrip())]
    return f"{indent}tran {step} {stop} {start} {limit:.6g}" + (" uic" if "uic" in words[1:] else "")


def retry_text(text, options, largest):
    """The deck with a retry's options ahead of its control section and its tran steps limited."""
    lines = with_options(text, options).splitlines()
    inside = False
    for k, line in enumerate(lines):
        word = line.strip().lower()
        if word in (".control", ".endc"):
            inside = word == ".control"
        elif inside:
            lines[k] = limited_step(line, largest)
    return "\n".join(lines) + "\n"


def with_options(text, options):
    """The deck with .option lines for `options` ahead of its control section (or its .end)."""
    lines = text.splitlines()
    added = [f".option {option}" for option in options]
    for k, line in enumerate(lines):
        if line.strip().lower() in (".control", ".end"):
            return "\n".join(lines[:k] + added + lines[k:]) + "\n"
    raise BenchError("the deck has neither a .control section nor an .end")


def split_deck(text):
    """The deck's circuit lines (title and .end dropped) and its .control section."""
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(k for k, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError("the deck has no .control section") from None
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    return circuit, lines[start + 1:end]


def absolute_includes(lines):
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        out.append(line)
    return out


def parameters(environ):
    """The bench parameters that signoff sets for this run, after the harness's defaults."""
    return [f".param {name}={environ['SIGNOFF_' + name.upper()]}"
            for name in ("code", "iload", "slope", "sink_window") if "SIGNOFF_" + name.upper() in environ]


def error_lines(lines):
    """The lines of ngspice output that void a run (the models' own OSDI notes aside).

    A stop can be printed on the same line as an OSDI note, since both streams share the log,
    so a line that names a stop counts whatever else it holds.
    """
    return [line.strip() for line in lines
            if ERROR.search(line) and ("OSDI" not in line or STOPPED.search(line))]


def run_once(deck, folder, log_name, timeout, spiceinit=SPICEINIT):
    """ngspice in batch mode: its output and the lines that void it."""
    (folder / ".spiceinit").write_text(spiceinit)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice took longer than {timeout} s") from None
    (folder / log_name).write_text(result.stdout)
    errors = error_lines(result.stdout.splitlines())
    if result.returncode != 0 and not errors:
        errors = [f"exit status {result.returncode}"]
    return result.stdout, errors


def stopped(errors):
    return any(STOPPED.search(line) for line in errors)


def run_ngspice(deck, folder, log_name, timeout=1800, spiceinit=SPICEINIT):
    """Run a deck; one that stops with a timestep too small is run again with each retry's options."""
    output, errors = run_once(deck, folder, log_name, timeout, spiceinit)
    text = deck.read_text() if stopped(errors) else ""
    for number, (name, options, largest) in enumerate(RETRIES, start=1):
        if not (errors and stopped(errors)):
            break
        print(f"{deck.name} stopped with a timestep too small (see {log_name}); run again with {name}")
        deck = deck.with_name(f"{pathlib.Path(deck.name).stem.split('_retry')[0]}_retry{number}.sp")
        deck.write_text(retry_text(text, options, largest))
        log_name = f"{pathlib.Path(log_name).stem.split('_retry')[0]}_retry{number}.log"
        output, errors = run_once(deck, folder, log_name, timeout, spiceinit)
    if errors:
        raise BenchError(f"{deck.name}: {errors[0]} (see {log_name})")
    return output


def read_last_point(path):
    """Every node voltage at the last point of an ASCII raw file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable raw file: {error}") from None
    values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(values) < count:
        raise BenchError(f"{path}: no complete point")
    last = [float(value) for value in values[-count:]]
    if not all(math.isfinite(value) for value in last):
        raise BenchError(f"{path}: a settled value is not a finite number")
    return dict(zip(names, last))


def nodesets(voltages):
    """.nodeset lines for the nets of the netlist, not the devices' own internal nodes."""
    lines = []
    for name, value in sorted(voltages.items()):
        if not name.startswith("v(") or name.startswith("v(n.") or "#" in name:
            continue
        lines.append(f".nodeset {name}={value:.9g}")
    if not lines:
        raise BenchError("the settling pass gave no node voltages")
    return "\n".join(lines) + "\n"


def settle(folder, header, netlist, circuit):
    """Run the settling pass and write nodeset.inc; returns the settled output in mV."""
    deck = folder / "settle.sp"
    deck.write_text("\n".join(
        ["divot settling pass: supply and trim pins ramp from 0 V", f".include {header}",
         f".include {netlist}"] + circuit
        + [".control", "save all", f"tran 0.5u {SETTLE_END} {SETTLE_FROM} 0.5u",
           "set filetype=ascii", "write settle.raw", ".endc", ".end", ""]))
    run_ngspice(deck, folder, "settle.log")
    voltages = read_last_point(folder / "settle.raw")
    (folder / "settle.raw").unlink()
    (folder / "nodeset.inc").write_text(nodesets(voltages))
    if "v(vref)" not in voltages:
        raise BenchError("the settling pass has no v(vref)")
    return voltages["v(vref)"] * 1e3


def bench(folder, header, netlist, circuit, control, settled_mv, shunt=False):
    """Run the bench's own control section from the settled state and return its output."""
    deck = folder / "bench.sp"
    check = ["op", 'echo "divot_settled_check $&v(vref)"']
    deck.write_text("\n".join(
        ["divot bench from the settled state", f".include {header}", f".include {netlist}"]
        + circuit + [".include nodeset.inc"] + ([SHUNT] if shunt else []) + [".control"]
        + check + control + [".endc", ".end", ""]))
    output = run_ngspice(deck, folder, "bench.log")
    checks = [line.split()[1] for line in output.splitlines() if line.startswith("divot_settled_check ")]
    if len(checks) != 1:
        raise BenchError("the bench printed no check of its operating point")
    op_mv = float(checks[0]) * 1e3
    if not abs(op_mv - settled_mv) <= TOLERANCE_MV:
        raise BenchError(f"the operating point gives {op_mv:.3f} mV against {settled_mv:.3f} mV settled, "
                         "so it left the working state")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sim.ngspice")
    parser.add_argument("deck")
    parser.add_argument("--rshunt", action="store_true", help="1 TOhm from each node to ground in the bench pass")
    parser.add_argument("--measure", nargs=2, metavar=("KIND", "FILE"),
                        help="run divot.measure KIND on FILE, written by the deck in the run folder")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
    except BenchError as error:
        print(f"settled: {error}", file=sys.stderr)
        return 2
    try:
        circuit, control = split_deck((ROOT / args.deck).read_text())
        circuit = absolute_includes(circuit) + parameters(os.environ)
        settled_mv = settle(folder, header, netlist, circuit)
        print(f"settled_vref_mv = {settled_mv:.4f}")
        output = bench(folder, header, netlist, circuit, control, settled_mv, args.rshunt)
    except (OSError, BenchError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1
    return report(output, folder, args.measure)


def report(output, folder, measurement=None):
    """Print a bench's figures, then run divot.measure (KIND, FILE) on a file of its run folder."""
    for line in output.splitlines():
        if FIGURE.match(line) and not line.lstrip().startswith("divot_settled_check"):
            print(line.strip())
    if measurement:
        from benches import measure
        return measure.main([measurement[0], str(folder / measurement[1])])
    return 0


if __name__ == "__main__":
    sys.exit(main())
