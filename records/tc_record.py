#!/usr/bin/env python3
"""Records of the trimmed temperature coefficient under mismatch, from the tc_trimmed run folders."""

import argparse
import json
import math
import subprocess
import sys
import textwrap
import time
from pathlib import Path


from sim import ngspice
from sim.mismatch import GROUPS
from sim.ngspice import ROOT

BENCH = "tc_trimmed"
SECOND_MODE = "tc_two_temperature"
# tc_trimmed notes, both benches
PREFIX = "tc_trimmed:"
NEEDED = ("code", "vout_raw_mv", "vout_trim_mv", "tc_ppm")
SECOND_NEEDED = NEEDED + ("slope_code", "vout_hot_mv", "total_error_pct")
STRETCH_PPM = 25.0
LIMIT_PPM = 60.0
RECORDS = ("doc/tc_mismatch.rst", "doc/tc_split.rst")

GROUP_TEXT = {
    "npn": ("npn13G2 units", "every npn13G2 of divot_core (the Q1 and Q2 units)"),
    "mirror": ("core mirror", "M_A, M_B and M_O of divot_mirror, with their source resistors"),
    "amplifier": ("error amplifier", "every MOS of divot_core"),
    "resistors": ("resistors", "every rhigh and rppd of divot_core and of divot_ladder"),
}


def group_words(group):
    """Label and device list of a group, or its name where it has no words yet."""
    return GROUP_TEXT.get(group, (group, group))


class RecordError(RuntimeError):
    pass


# Run folders

def read_figures(path):
    """The `name = number` lines of a command log; a name printed twice is refused."""
    try:
        return ngspice.read_figures(path)
    except ngspice.BenchError as error:
        raise RecordError(str(error)) from None


def read_sample(folder, needed=NEEDED):
    """Figures of one run, or the reason it gave none."""
    log = Path(folder) / "command.log"
    if not log.exists():
        return None, "no command.log"
    figures = read_figures(log)
    missing = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if missing:
        reasons = [line.strip() for line in log.read_text().splitlines() if line.startswith(PREFIX)]
        return None, reasons[-1] if reasons else f"no {', '.join(missing)}"
    return figures, None


def read_run(folder, samples, bench_name=BENCH, needed=NEEDED):
    """Every sample's figures, or the reason it gave none, of one signoff sim run."""
    bench = Path(folder) / "spec" / bench_name
    if not bench.is_dir():
        raise RecordError(f"{bench}: no run of {bench_name}")
    found = sorted(p.name for p in bench.glob("tt_sample_*"))
    expected = [f"tt_sample_{k}" for k in range(1, samples + 1)]
    if found != sorted(expected):
        raise RecordError(f"{bench}: expected samples 1 to {samples}, found {len(found)} folders")
    return [read_sample(bench / name, needed) for name in expected]


# Sample statistics

def mean(values):
    if not values:
        raise RecordError("no values")
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise RecordError("a sigma needs two values or more")
    centre = mean(values)
    return math.sqrt(sum((v - centre) ** 2 for v in values) / (len(values) - 1))


def farthest(values, centre):
    return max(values, key=lambda v: abs(v - centre))


def summary(values, centre=None):
    """Mean, sigma and worst (largest, or farthest from `centre`)."""
    worst = max(values) if centre is None else farthest(values, centre)
    return mean(values), sigma(values), worst


def count_above(values, limit):
    return sum(1 for v in values if v > limit)


# Run stamps

def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, text=True, capture_output=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def write_stamp(path, jobs):
    # The records are left out, since the split runs while the mismatch record is still new.
    changes = git("status", "--porcelain", "--", ".", *[f":!{record}" for record in RECORDS])
    stamp = {"commit": git("rev-parse", "--short", "HEAD").strip(), "clean": not changes.strip(),
             "start": time.time(), "jobs": jobs}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(stamp) + "\n")


def read_stamp(path):
    try:
        stamp = json.loads(Path(path).read_text())
        return stamp["commit"], bool(stamp["clean"]), float(stamp["start"]), int(stamp["jobs"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: unreadable stamp: {error}") from None


def provenance(target, stamp_path):
    commit, clean, start, jobs = read_stamp(stamp_path)
    tree = "a clean working tree" if clean else "uncommitted changes"
    minutes = round((time.time() - start) / 60)
    return commit, (f"This record was written by ``make {target}`` on commit {commit} with {tree}. "
                    f"The runs took {minutes} minute{'' if minutes == 1 else 's'} with ``-j {jobs}``.")


# reStructuredText tables

def table(header, rows):
    cells = [header] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


def document(parts):
    """Join the parts of a record, wrapping each one-line paragraph at 100 columns."""
    out = []
    for part in parts:
        body = part.strip("\n")
        if body and "\n" not in body and len(body) > 100:
            wrapped = textwrap.fill(body, width=100, break_on_hyphens=False, break_long_words=False)
            part = part.replace(body, wrapped)
        out.append(part)
    return "\n".join(out)


def title(text):
    return f"{text}\n{'=' * len(text)}\n"


def failure_text(failures):
    if not failures:
        return ""
    listed = "; ".join(f"sample {k}: {reason}" for k, reason in failures)
    return (f"\n{len(failures)} samples gave no figure and are left out of the statistics, "
            f"which makes this run a failure ({listed}).\n")


def retry_text(folder, samples, bench_name=BENCH):
    """The start-ups that a sample's session ran again, as its bench printed them."""
    notes = []
    for k in range(1, samples + 1):
        log = Path(folder) / "spec" / bench_name / f"tt_sample_{k}" / "command.log"
        if log.exists():
            notes += [f"sample {k}, {line.split(':', 1)[1].strip()}" for line in log.read_text().splitlines()
                      if line.startswith(PREFIX) and "was run again" in line]
    if not notes:
        return ""
    return f"\nRun again after a stop, with their figures kept: {'; '.join(notes)}.\n"


def mode_row(label, results):
    """Mean, sigma, worst and counts above the stretch and the limit of one mode's box TC."""
    tc = [figures["tc_ppm"] for figures, _ in results if figures]
    failed = sum(1 for figures, _ in results if not figures)
    if len(tc) < 2:
        raise RecordError(f"{label}: only {len(tc)} samples gave figures")
    average, spread, worst = summary(tc)
    return [label, f"{average:.1f}", f"{spread:.1f}", f"{worst:.1f}", count_above(tc, STRETCH_PPM),
            count_above(tc, LIMIT_PPM), failed]


def mismatch_record(folder, samples, target="tc-mismatch"):
    # both modes, nominal part
    results = read_run(Path(folder) / "mismatch", samples)
    second = read_run(Path(folder) / "two_temperature", samples, SECOND_MODE, SECOND_NEEDED)
    nominal, nominal_failure = read_sample(Path(folder) / "nominal" / "spec" / BENCH / "tt")
    commit, origin = provenance(target, Path(folder) / "mismatch.stamp")
    good = [(k, figures) for k, (figures, _) in enumerate(results, 1) if figures]
    failures = [(k, reason) for k, (figures, reason) in enumerate(results, 1) if not figures]
    second_failures = [(k, reason) for k, (figures, reason) in enumerate(second, 1) if not figures]
    if len(good) < 2:
        raise RecordError(f"only {len(good)} of {samples} samples gave figures")
    column = {name: [figures[name] for _, figures in good] for name in NEEDED}
    nominal_text = (f"With nominal devices the first mode gives {nominal['tc_ppm']:.2f} ppm/C at code "
                    f"{nominal['code']:.0f}." if nominal else f"The nominal run failed ({nominal_failure}).")

    # first-mode figures
    rows = []
    for label, name, unit, centre, digits, worst_digits in (
            ("Trim code", "code", "", 16, 1, 0),
            ("Output at code 16, 27 C", "vout_raw_mv", "mV", 500.0, 2, 2),
            ("Trimmed output, 27 C", "vout_trim_mv", "mV", 500.0, 3, 3),
            ("Box TC, -40 to 85 C", "tc_ppm", "ppm/C", None, 1, 1)):
        average, spread, worst = summary(column[name], centre)
        rows.append([label, f"{average:.{digits}f}", f"{spread:.{digits}f}", f"{worst:.{worst_digits}f}", unit])
    modes = [mode_row("one reading at 27 C", results), mode_row("readings at 27 C and 85 C", second)]
    second_good = [f for f, _ in second if f]
    total = [abs(f["total_error_pct"]) for f in second_good]
    slopes = sorted(f["slope_code"] for f in second_good)

    # sample table
    per_sample = []
    for k in range(1, samples + 1):
        first, _ = results[k - 1]
        hot, _ = second[k - 1]
        row = [k] + ([f"{first['code']:.0f}", f"{first['vout_raw_mv']:.2f}", f"{first['tc_ppm']:.1f}"]
                     if first else ["failed", "", ""])
        row += ([f"{hot['slope_code']:.0f}", f"{hot['code']:.0f}", f"{hot['vout_hot_mv'] - hot['vout_raw_mv']:.3f}",
                 f"{hot['tc_ppm']:.1f}", f"{hot['total_error_pct']:.3f}"] if hot else ["failed", "", "", "", ""])
        per_sample.append(row)

    # record text
    text = [
        title("Trimmed temperature coefficient under mismatch"),
        "A part is trimmed as in production and then read over temperature, by each of the two "
        "trim modes. The tc_trimmed bench reads the output at code 16 and 27 C at the end of a "
        "start-up from a 10 us supply ramp, takes the code from ``divot.trim``, and reads the "
        "trimmed output at 11 temperatures from -40 to 85 C, each at the end of its own supply ramp, "
        "in the same ngspice session so that the mismatch sample stays the same. The "
        "tc_two_temperature bench reads the part at code 16 and slope code 8 at 27 C and at 85 C, "
        "takes the slope code and then the ladder code from the second mode of ``divot.trim``, and "
        "reads the trimmed output over the same temperatures. The figure is the box temperature "
        "coefficient, (max - min) / (mean x 125 C).",
        "",
        f"``make tc-mismatch`` runs both benches on the same {samples} fixed-seed mismatch samples "
        f"of the macro at tt, as signoff/divot.toml simulates it (divot_core extracted from its "
        f"layout where the configuration gives one, the other leaves as schematics), with the kit's "
        f"mismatch on for every device. {origin}",
        "",
        "Both modes",
        "----------",
        "",
        "The figures are the box TC from -40 to 85 C after trim, in ppm/C. Sigma is the sample "
        "standard deviation.",
        "",
        table(["Trim mode", "Mean", "Sigma", "Worst", f"Above {STRETCH_PPM:g}", f"Above {LIMIT_PPM:g}",
               "No figure"], modes),
        f"With the second mode the largest error over -40 to 85 C is {max(total):.3f}% of 500 mV "
        f"(mean {mean(total):.3f}%), and the slope codes run from {slopes[0]:.0f} to {slopes[-1]:.0f}. "
        f"{nominal_text}",
        failure_text(second_failures).replace("samples gave", "samples of the second mode gave"),
        "One reading at 27 C",
        "-------------------",
        "",
        "Worst is the largest TC, and for the code and the outputs the value farthest from 16 and "
        "from 500 mV.",
        "",
        table(["Figure", "Mean", "Sigma", "Worst", "Unit"], rows),
        failure_text(failures),
        retry_text(Path(folder) / "mismatch", samples),
        retry_text(Path(folder) / "two_temperature", samples, SECOND_MODE),
        "Samples",
        "-------",
        "",
        "The first three figures are the first mode's, the rest the second mode's: its slope code, "
        "its ladder code, V(85 C) - V(27 C) at code 16 and slope code 8, its box TC and its largest "
        "error over temperature.",
        "",
        table(["Sample", "Code", "At code 16 (mV)", "TC (ppm/C)", "Slope code", "Code", "V85 - V27 (mV)",
               "TC (ppm/C)", "Error (%)"], per_sample),
    ]
    return document(text), commit, bool(failures) or bool(second_failures) or not nominal


def group_statistics(results):
    tc = [figures["tc_ppm"] for figures, _ in results if figures]
    failures = [(k, reason) for k, (figures, reason) in enumerate(results, 1) if not figures]
    if len(tc) < 2:
        raise RecordError(f"only {len(tc)} samples gave figures")
    average, spread, worst = summary(tc)
    return {"mean": average, "sigma": spread, "worst": worst, "above": count_above(tc, LIMIT_PPM),
            "rms": math.sqrt(mean([v * v for v in tc])), "count": len(tc), "failures": failures}


def additivity(all_groups, groups):
    """Root sum of the group variances against the all-groups sigma, and the verdict."""
    root_sum = math.sqrt(sum(g["sigma"] ** 2 for g in groups))
    ratio = root_sum / all_groups["sigma"]
    return root_sum, ratio, 0.8 <= ratio <= 1.25


def split_record(folder, samples, target="tc-split"):
    folder = Path(folder)
    everything = read_run(folder / "mismatch", samples)
    all_commit, _, _, _ = read_stamp(folder / "mismatch.stamp")
    commit, origin = provenance(target, folder / "split.stamp")
    if all_commit != commit:
        raise RecordError(f"the all-groups run is of commit {all_commit} and the split of {commit}; "
                          "run make tc-mismatch again")

    # statistics by group
    all_groups = group_statistics(everything)
    groups = {}
    counts = {}
    for group in GROUPS:
        results = read_run(folder / f"split_{group}", samples)
        groups[group] = group_statistics(results)
        on = {figures.get("mismatch_on") for figures, _ in results if figures}
        if len(on) != 1 or None in on:
            raise RecordError(f"split_{group}: the runs do not all report the devices left with mismatch")
        counts[group] = int(on.pop())

    # group table and verdict
    rows = [["All groups", "every kit device", f"{all_groups['mean']:.1f}", f"{all_groups['sigma']:.1f}",
             f"{all_groups['worst']:.1f}", all_groups["above"]]]
    for group, stats in groups.items():
        rows.append([group_words(group)[0], counts[group], f"{stats['mean']:.1f}", f"{stats['sigma']:.1f}",
                     f"{stats['worst']:.1f}", stats["above"]])
    root_sum, ratio, adds = additivity(all_groups, list(groups.values()))
    largest = max(groups, key=lambda g: groups[g]["sigma"])
    verdict = ("so they roughly add" if adds else
               "so they do not add, and the groups interact or the figure is far from linear in them")
    failures = [(name, stats["failures"]) for name, stats in [("all groups", all_groups)] + list(groups.items())
                if stats["failures"]]
    failure_lines = "".join(
        f"\nIn the {name} run, {len(items)} samples gave no figure and are left out "
        f"({'; '.join(f'sample {k}: {reason}' for k, reason in items)}), which makes this run a failure.\n"
        for name, items in failures)
    group_rows = [[group_words(g)[0], f"``{g}``", group_words(g)[1]] for g in GROUPS]

    # record text
    text = [
        title("Temperature coefficient by mismatch group"),
        f"To see where the spread of the trimmed TC comes from, ``make tc-split`` runs the "
        f"{samples} samples of ``make tc-mismatch`` again for each group below, with the kit's "
        f"mismatch on for that group alone. The tc_trimmed bench reads the group from "
        f"DIVOT_MISMATCH_GROUP and gives every other kit device mm_ok=0 in a copy of its netlist "
        f"(``sim.mismatch``). {origin}",
        "",
        table(["Group", "Name", "Devices with mismatch"], group_rows),
        "The groups are picked by cell and device kind, and the mirror's copies by name, so they "
        "follow the schematics when units are added or renamed. Every device in no group keeps "
        "mm_ok=0 in every group run: the output buffer, the start-up, the decoder and the bench's "
        "trim pin drivers (kit standard cells, rewritten in a copy of the kit's file), M_AMP and "
        "M_BUF of the mirror with their resistors and the amplifier's bias floor, the ladder's "
        "switches and the Miller capacitor.",
        "",
        "Results",
        "-------",
        "",
        "Box TC from -40 to 85 C after trim at 27 C, in ppm/C. Sigma is the sample standard deviation.",
        "",
        table(["Mismatch on", "Devices", "Mean", "Sigma", "Worst", f"Above {LIMIT_PPM:g}"], rows),
        f"The largest share comes from the {group_words(largest)[0]}. If the groups act independently, "
        f"their variances should add up to that of the all-groups run. The root sum of the group "
        f"sigmas is {root_sum:.1f} ppm/C against {all_groups['sigma']:.1f} ppm/C with every group on "
        f"(ratio {ratio:.2f}), {verdict}. Because the box TC is a magnitude with a floor set by the "
        f"nominal curvature, we also compare mean squares: the group runs' add up to "
        f"{math.sqrt(sum(g['rms'] ** 2 for g in groups.values())):.1f} ppm/C rms against "
        f"{all_groups['rms']:.1f} ppm/C rms with every group on.",
        failure_lines,
        "Caveats",
        "-------",
        "",
        "A device with mm_ok=0 draws no random number, so the draws of a seed fall on other devices "
        "than in the all-groups run. Sample k of a group run is not the all-groups sample k with the "
        "other groups removed, and only the statistics compare.",
        "",
        "A resistor with mm_ok=0 sits at the mean of the kit's draw, which is one of its own sigmas "
        "off the typical sheet resistance, because the mismatch library draws gauss(1, 1). The "
        "all-groups run has the same offset on average.",
        "",
    ]
    return document(text), commit, bool(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.tc_record")
    commands = parser.add_subparsers(dest="command", required=True)
    stamp = commands.add_parser("stamp", help="note the commit and start time of a run")
    stamp.add_argument("stamp")
    stamp.add_argument("--jobs", type=int, required=True)
    for name in ("mismatch", "split"):
        record = commands.add_parser(name, help=f"write the {name} record")
        record.add_argument("folder", help="the folder that make gave the runs")
        record.add_argument("samples", type=int)
        record.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.command == "stamp":
            write_stamp(args.stamp, args.jobs)
            return 0
        writer = mismatch_record if args.command == "mismatch" else split_record
        text, commit, failed = writer(args.folder, args.samples)
    except RecordError as error:
        print(f"tc_record: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"tc_record: wrote {args.output} for commit {commit}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
