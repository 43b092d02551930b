#!/usr/bin/env python3
"""Run the trim decoder's Icarus testbench on the RTL and on the mapped netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from sim.ngspice import ROOT

TESTBENCH = ROOT / "decoder" / "divot_decoder_tb.sv"
RTL = ROOT / "decoder" / "divot_decoder.sv"
NETLIST = ROOT / "build" / "decoder" / "divot_decoder.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
FIGURES = ("checks", "failures", "unknowns")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")
LEADING_WORD = re.compile(r"[A-Za-z_]+")


class BenchError(RuntimeError):
    pass


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / name for name in CELL_MODELS]


def parse_output(text):
    """The testbench's counts, from the lines it prints at its end."""
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        word = LEADING_WORD.match(line)
        if not word or word.group() not in FIGURES:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"cannot read the testbench line {line!r}")
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"the testbench printed {name} twice")
        counts[name] = int(value)

    # every count, and some checks
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    if counts["checks"] == 0:
        raise BenchError("the testbench made no checks")
    return counts


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def last_lines(path, count=10):
    return "\n".join(Path(path).read_text().splitlines()[-count:])


def run_bench(label, sources, folder):
    """Compile the testbench with `sources` and simulate it; return its counts."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{label}: {source} does not exist")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{label}.vvp"
    log = folder / f"{label}.log"

    # Compiler output goes to the log and counts only when the compile fails, since the kit's cell
    # models draw 'sorry' messages for their specify blocks.
    compile_command = [tool("iverilog"), "-g2012", "-o", str(image), str(TESTBENCH)]
    compile_command += [str(source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{label}: iverilog failed with exit code {compiled.returncode}\n{last_lines(log)}")

    # vvp simulation
    simulated = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    with log.open("a") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{label}: vvp failed with exit code {simulated.returncode}\n{last_lines(log)}")
    return parse_output(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="where the compiled benches and logs go (default: SIGNOFF_DIR or a temporary folder)")
    args = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix="decoder_bench_") as scratch:
            folder = args.folder or Path(scratch)
            runs = {
                "rtl": run_bench("rtl", [args.rtl], folder),
                "netlist": run_bench("netlist", [args.netlist, *cell_models()], folder),
            }
    except BenchError as error:
        print(f"decoder bench: {error}", file=sys.stderr)
        return 1

    for label, counts in runs.items():
        print(f"{label}: {counts['checks']} checks, {counts['failures']} failed, "
              f"{counts['unknowns']} unknown outputs", file=sys.stderr)
    print(f"failures = {sum(counts['failures'] for counts in runs.values())}")
    print(f"unknowns = {sum(counts['unknowns'] for counts in runs.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
