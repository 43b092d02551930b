"""Run the benches once at the crossings of the specification's ranges and write doc/crossings.rst."""

import csv
import os
import pathlib
import subprocess
import sys

from divot import trim

CONFIG = "records/crossings.toml"
CROSSINGS = ["ss_hot_low", "ff_cold_high", "ff_cold_low", "ff_hot_low", "ss_cold_high", "ss_bcs_cold",
             "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
PASSIVES_CROSSED = ["ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]
BENCHES = ["vref", "startup", "bgr_loop", "buf_loop", "psrr"]
OUT = pathlib.Path("build/crossings")
JOBS = os.environ.get("JOBS", "8")
FAILED = []
NOT_RUN = []

# --record-only COMMIT rewrites the record from the run folders of COMMIT, without simulating.
RECORD_ONLY = ""
USAGE = "usage: python3 -m records.crossings [--record-only COMMIT]"

# record columns and headings
COLUMNS = [
    ("output_in_trim_range", "iload=0", "vref, no sink (mV)"),
    ("output_in_trim_range", "iload=1u", "vref, 1 uA sink (mV)"),
    ("startup_time", "", "start-up (us)"),
    ("startup_dip", "", f"lowest after {trim.LOWEST_MV:g} mV (mV)"),
    ("bandgap_loop_phase_margin", "", "bandgap loop (deg)"),
    ("buffer_phase_margin", "iload=0", "buffer, no sink (deg)"),
    ("buffer_phase_margin", "iload=1u", "buffer, 1 uA sink (deg)"),
    ("supply_rejection", "", "PSRR (dB)"),
    ("tempco", "", "TC (ppm/C)"),
]


def simulate(benches, corners, samples, folder):
    if RECORD_ONLY:
        values = folder / "spec" / "values.csv"
        if not values.is_file():
            NOT_RUN.append(f"``signoff sim {' '.join(benches)}`` at {', '.join(corners)}")
            return []
        return read_values(values)
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "--corner", ",".join(corners), "-j", JOBS,
               "--samples", str(samples), "--out", str(folder)]
    print(" ".join(command), flush=True)
    # A run that misses a limit still leaves its values, and the record keeps its failures. Only a
    # run that leaves no values stops the target.
    result = subprocess.run(command)
    if result.returncode != 0:
        FAILED.append(f"``signoff sim {' '.join(benches)}`` at {', '.join(corners)} exited with {result.returncode}")
    return read_values(folder / "spec" / "values.csv")


def read_values(path):
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"crossings: {error}")


def figure(values, row, corner, condition):
    for entry in values:
        where = entry["where"].split()
        if entry["row"] == row and where[0] == corner and (not condition or condition in where[1:]):
            return entry["value"]
    # A row that some run left unmeasured has no values at all, so the buffer's margin is read from
    # each run's printed figures.
    if row == "buffer_phase_margin":
        log = OUT / "benches" / "spec" / "buf_loop" / f"{corner}_{condition.replace('=', '_')}" / "command.log"
        if log.is_file():
            for line in log.read_text().splitlines():
                if line.startswith("pm_deg = "):
                    return line.split("=")[1].strip()
    return ""


def table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings] + rows:
        lines.append("   * - " + cells[0])
        lines.extend("     - " + cell for cell in cells[1:])
    return lines


def opening(commit, dirty):
    """The record's first paragraph, for the runs of `commit`."""
    if not commit or not commit.isalnum():
        raise ValueError(f"not a commit: {commit!r}")
    return (f"Made by ``make crossings`` on commit {commit}{' with uncommitted changes' if dirty else ''}, "
            "on the schematic netlists. Each crossing ran vref, startup, bgr_loop, buf_loop and psrr once on "
            "nominal devices, tc where the passives are crossed, and startup on 30 mismatch samples at the two "
            f"crossings with the lowest output after first reaching {trim.LOWEST_MV:g} mV, at the crossing's "
            "supply and, for the rows that name it, at 1.32 V. "
            f"The limits are the specification's: {trim.LOWEST_MV:g} to {trim.HIGHEST_MV:g} mV for vref, 100 us "
            "for the start-up, 50 degrees for either loop (55 kept for the bandgap loop), 40 dB of PSRR, "
            "60 ppm/C, and 400 mV for the lowest output after first reaching the trim range. "
            "An empty cell or 'not run' is a bench that gave no figure there.")


def main(argv=None):
    global RECORD_ONLY
    argv = sys.argv[1:] if argv is None else argv
    if argv and not (len(argv) == 2 and argv[0] == "--record-only"):
        raise SystemExit(USAGE)
    RECORD_ONLY = argv[1] if argv else ""
    commit = RECORD_ONLY or subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                           capture_output=True, text=True).stdout.strip()
    dirty = "" if RECORD_ONLY else subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                                  capture_output=True, text=True).stdout.strip()

    # benches at every crossing
    values = simulate(BENCHES, CROSSINGS, 0, OUT / "benches")
    values += simulate(["tc"], PASSIVES_CROSSED, 0, OUT / "tc")

    # samples at the lowest dips
    dips = sorted((float(figure(values, "startup_dip", corner, "") or "inf"), corner) for corner in CROSSINGS)
    lowest = [corner for _, corner in dips[:2]]
    samples = simulate(["startup"], lowest, 30, OUT / "mismatch")

    # record tables
    rows = [[corner] + [figure(values, row, corner, condition) or "not run" for row, condition, _ in COLUMNS]
            for corner in CROSSINGS]
    sample_rows = []
    for corner in lowest:
        for row in ("startup_time", "startup_dip", "startup_final_output"):
            # one figure per judged run
            found = list({entry["where"]: float(entry["value"]) for entry in samples
                          if entry["row"].startswith(row) and entry["where"].split()[0] == corner
                          and "sample" in entry["where"]}.values())
            sample_rows.append([corner, row, str(len(found)), f"{min(found):g}" if found else "none",
                                f"{max(found):g}" if found else "none"])

    # record text
    try:
        text = ["Crossings", "=========", "", opening(commit, dirty), ""]
    except ValueError as error:
        raise SystemExit(f"crossings: {error}")
    if NOT_RUN:
        text += ["Not run in this record, so their figures are missing:", ""]
        text += [f"- {line}" for line in NOT_RUN] + [""]
    if FAILED:
        text += ["Runs that ended in a failure, whose figures are in the tables as far as they came:", ""]
        text += [f"- {line}" for line in FAILED] + [""]
    text += table(["Crossing"] + [heading for _, _, heading in COLUMNS], rows)
    text += ["", "Start-up on 30 mismatch samples", "-------------------------------", ""]
    text += table(["Crossing", "Row", "Runs", "Least", "Greatest"], sample_rows)
    pathlib.Path("doc/crossings.rst").write_text("\n".join(text) + "\n")
    print("crossings: wrote doc/crossings.rst")
    return 1 if FAILED else 0


if __name__ == "__main__":
    sys.exit(main())
