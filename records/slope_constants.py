#!/usr/bin/env python3
"""The second trim mode's constants, from nominal runs at tt, for make slope-constants."""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy


from benches import measure
from divot import trim
from sim.ngspice import ROOT, BenchError, spice_number

CONFIG = "signoff/divot.toml"
CODES = (0, trim.SLOPE_CENTRE, trim.SLOPE_CODES - 1)
TEMPERATURES = (27, int(trim.HOT_C))
SPAN_C = trim.HOT_C - 27


class ConstantsError(RuntimeError):
    pass


def run(folder, jobs, bench, *at):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "-j", str(jobs),
               "--out", str(folder)]
    for item in at:
        command += ["--at", item]
    result = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    if not (Path(folder) / "spec" / "values.csv").exists():
        raise ConstantsError(f"{' '.join(command)} wrote no values:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def levels(folder):
    """Output in mV at (slope code, temperature) from the vref runs, with no sink."""
    found = {}
    with open(Path(folder) / "spec" / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] != "output_in_trim_range":
                continue
            where = dict(word.split("=") for word in row["where"].split()[1:])
            if spice_number(where.get("iload", "nan")) != 0:
                continue
            found[(round(float(where["slope"])), round(float(where["temp"])))] = float(row["value"])
    missing = [(code, t) for code in CODES for t in TEMPERATURES if (code, t) not in found]
    if missing:
        raise ConstantsError(f"{folder}: no vref reading at {missing}")
    return found


def curve(folder):
    files = list((Path(folder) / "spec" / "tc").glob("tt*/tc.txt"))
    if len(files) != 1:
        raise ConstantsError(f"{folder}: expected one tc.txt, found {len(files)}")
    celsius, (volts,) = measure.read_columns(files[0], 1)
    return numpy.asarray(celsius), numpy.asarray(volts) * 1e3


def best_tilt(celsius, millivolts):
    """The tilt in mV/C that gives the least box spread, searched to 0.1 uV/C."""
    tilts = numpy.arange(-0.05, 0.05, 1e-4)
    spreads = [numpy.ptp(millivolts + tilt * (celsius - 27)) for tilt in tilts]
    return float(tilts[int(numpy.argmin(spreads))])


def constants(found, celsius, millivolts):
    # CTAT share from level change
    centre = found[(trim.SLOPE_CENTRE, 27)]
    steps = [code for code in CODES if code != trim.SLOPE_CENTRE]
    change = numpy.array([trim.conductance(code) - 1 for code in steps])
    level = numpy.array([found[(code, 27)] / centre - 1 for code in steps])
    difference = numpy.array([(found[(code, 85)] - found[(code, 27)])
                              - (found[(trim.SLOPE_CENTRE, 85)] - centre) for code in steps])
    share = float(change @ level / (change @ change))

    # quadratic through the centre code
    offsets = numpy.array([code - trim.SLOPE_CENTRE for code in steps], dtype=float)
    per_code, curve = numpy.linalg.solve(numpy.column_stack([offsets, offsets ** 2]), difference)

    # 500 mV scale, best difference
    scale = trim.TARGET_MV / centre
    best = found[(trim.SLOPE_CENTRE, 85)] - centre + best_tilt(celsius, millivolts) * SPAN_C
    return {"CTAT_SHARE": share, "DIFFERENCE_PER_CODE_MV": float(per_code * scale),
            "DIFFERENCE_CURVE_MV": float(curve * scale), "BEST_DIFFERENCE_MV": best}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.slope_constants")
    parser.add_argument("folder", help="a folder for the runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        run(folder / "levels", args.jobs, "vref", "iload=0", "slope=" + ",".join(map(str, CODES)),
            "temp=" + ",".join(map(str, TEMPERATURES)))
        run(folder / "curve", args.jobs, "tc", "iload=0")
        found = levels(folder / "levels")
        values = constants(found, *curve(folder / "curve"))
    except (ConstantsError, BenchError, OSError, ValueError) as error:
        print(f"slope_constants: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"slope_constants: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}    (divot/trim.py: {getattr(trim, name)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
