"""ngspice for every command testbench: batch runs, retries of a stopped transient, interactive sessions."""

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# kit's compiled models
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck"]
                      + [f"osdi {os.path.expandvars(OSDI)}/{name}.osdi"
                         for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]) + "\n"

# output lines
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$")
# A singular-matrix warning that ngspice recovers from is not counted, since the settled check of
# the first operating point still stands behind it.
ERROR = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)

# retries of a stopped transient (doc/failures/startup-sense-diode-timestep.md)
RETRIES = (("a step of at most 0.1 us", (), 0.1e-6),
           ("the trapezoidal rule and a step of at most 0.1 us", ("method=trap",), 0.1e-6),
           ("a step of at most 20 ns", (), 20e-9))
RESTORE = ("method=gear",)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
STOPPED = re.compile(r"timestep too small", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def read_figures(path):
    """The `name = number` lines of a bench's output file, refusing a name printed twice."""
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
    # With its own largest step given, the stop can be a control vector ($&stop_time).
    if len(values) > 3:
        limit = min(spice_number(values[3]), largest)
    else:
        limit = min(spice_number(step), (spice_number(stop) - spice_number(start)) / 50, largest)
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

    A stop can share its line with an OSDI note, so a line that names a stop always counts
    (doc/failures/timestep-stop-on-a-model-note-line.md).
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

    # retries after a stop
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


def figure_lines(output):
    """The "name = number" lines of a run's output."""
    return [line.strip() for line in output.splitlines() if FIGURE.match(line)]


# interactive sessions
MARK = "@@divot@@"
# Start-ups settle within 60 us at every corner and mismatch sample (the startup rows), so a
# reading is the output at 110 us.
STARTUP_READ = "tran 0.5u 110u 109u 0.5u"


class Session:
    """One interactive ngspice, so that a mismatch sample stays the same between readings.

    A stopped start-up is run again with each setting of RETRIES, and `notes` says where.
    """

    def __init__(self, deck, folder, log_name="session.log"):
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

    def settled_mv(self, setup, where):
        """The output at the end of a start-up, run after the control lines `setup`."""
        read = ("let last = v(vref)[length(v(vref)) - 1]", 'echo "vref_volts $&last"')
        output = self.command(*setup, "save v(vref)", STARTUP_READ, *read)
        errors = error_lines(output)

        # retries after a stop
        for name, options, largest in RETRIES:
            if not (errors and stopped(errors)):
                break
            self.notes.append(f"the start-up {where} stopped with a timestep too small and was run "
                              f"again with {name}")
            output = self.command(*(f"option {option}" for option in options),
                                  limited_step(STARTUP_READ, largest), *read)
            errors = error_lines(output)
            self.command(*(f"option {option}" for option in RESTORE))
        if errors:
            raise BenchError(f"the start-up {where} failed: {errors[0]}")

        # the reading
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
