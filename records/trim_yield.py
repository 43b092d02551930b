"""Trim yield of 1000 parts drawn from the Verilog-A model, for make trim-yield."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from benches.measure import MeasureError
from benches.tc import box_tempco
from divot import trim
from model.bench import VERILOG_A, compile_model
from sim.conditions import TEMPERATURES
from sim.ngspice import ROOT, SPICEINIT, BenchError, read_figures, run_ngspice, write_deck

PARTS = 1000
SEED = 1
# noise of a production reading
READING_NOISE = "noise_01_10_uvrms"
STRETCH_PPM = 25.0
LIMIT_PPM = 60.0

# gm/Id of M_A and M_O falls from about 29 to 18 per volt between -40 and 85 C.
GM_ID_27C = 23.1
GM_ID_SLOPE = -0.088

# split groups, terms, trial sigmas
GROUPS = {
    "npn13G2 units": ("bipolar area, relative error of the density ratio", 0.02),
    "core mirror": ("mirror threshold mismatch, V", 0.5e-3),
    "error amplifier": ("amplifier offset at 27 C, PTAT, V", 0.5e-3),
    "resistors": ("relative error of R2 against R1", 0.003),
}

TRIM_MODES = {
    "first": "one reading at 27 C",
    "second": "readings at 27 C and 85 C",
}


class YieldError(RuntimeError):
    pass


# Model inputs

def model_parameters(path=VERILOG_A):
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", path.read_text(), re.MULTILINE)
    if not names:
        raise YieldError(f"{path}: no parameters")
    return names


def fitted_parameters(log, names):
    """The model's parameters as the model bench printed them; every one must be there once."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise YieldError(f"{log}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise YieldError(f"{log}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise YieldError(f"{log}: no {', '.join(missing)}")
    return found


def split_sigmas(path):
    """Sigma of the trimmed box TC of each group, and of all groups, from doc/tc_split.rst."""
    sigmas, column = {}, None
    for line in Path(path).read_text().splitlines():
        cells = re.split(r"\s{2,}", line.strip())
        if cells[0] == "Mismatch on" and "Sigma" in cells:
            column = cells.index("Sigma")
        elif column is not None and len(cells) > column and (cells[0] in GROUPS or cells[0] == "All groups"):
            sigmas[cells[0]] = float(cells[column])
    missing = [group for group in list(GROUPS) + ["All groups"] if group not in sigmas]
    if missing:
        raise YieldError(f"{path}: no sigma for {', '.join(missing)}")
    return sigmas


def simple_table(lines, first):
    """Header and rows of the first reStructuredText simple table whose header begins with
    `first`, each row cut at the columns of its rules, so that blank cells stay in place."""
    rules = [k for k, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line.rstrip())]
    for top, middle, bottom in zip(rules, rules[1:], rules[2:]):
        if middle != top + 2:
            continue
        starts = [match.start() for match in re.finditer(r"=+", lines[top])]

        def cells(line):
            return [line[a:b].strip() for a, b in zip(starts, starts[1:] + [None])]

        header = cells(lines[top + 1])
        if header[0] == first:
            return header, [cells(line) for line in lines[middle + 1:bottom] if line.strip()]
    raise YieldError(f"no table headed {first!r}")


def transistor_samples(path):
    """Each trim mode's figures for the samples of doc/tc_mismatch.rst: the first mode's output at
    code 16 and box TC, and the second mode's box TC and error over temperature where the table
    has them. A failed sample is left out of its mode."""
    try:
        header, rows = simple_table(Path(path).read_text().splitlines(), "Sample")
    except (OSError, YieldError) as error:
        raise YieldError(f"{path}: {error}") from None
    try:
        raw, tc = header.index("At code 16 (mV)"), header.index("TC (ppm/C)")
    except ValueError:
        raise YieldError(f"{path}: the sample table has no output at code 16 or no TC") from None
    columns = {"raw": raw, "tc": tc}
    if "Slope code" in header:
        second = header.index("Slope code")
        try:
            columns["two_temperature_tc"] = header.index("TC (ppm/C)", second)
            columns["two_temperature_error"] = header.index("Error (%)", second)
        except ValueError:
            raise YieldError(f"{path}: the second mode's columns are incomplete") from None
    # failed modes' blanks skipped
    modes = [("raw", "tc"), tuple(name for name in columns if name not in ("raw", "tc"))]
    samples = {name: [] for name in columns}
    for row in rows:
        for names in modes:
            texts = [row[columns[name]] for name in names]
            if all(text == "" for text in texts):
                continue
            try:
                values = [float(text) for text in texts]
            except ValueError:
                raise YieldError(f"{path}: garbled sample row {' '.join(row)!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise YieldError(f"{path}: sample row {' '.join(row)!r} is not finite")
            for name, value in zip(names, values):
                samples[name].append(value)
    if len(samples["tc"]) < 2:
        raise YieldError(f"{path}: fewer than two samples with a TC")
    found = {name: numpy.array(values) for name, values in samples.items()}
    # The record gives the largest error with its sign, and the model's parts give its size.
    if "two_temperature_error" in found:
        found["two_temperature_error"] = numpy.abs(found["two_temperature_error"])
    return found


# Drawn parts

def draw(nominal, scales, rng, parts=PARTS):
    """Parameter sets of `parts` parts, with each group's term scaled by `scales`."""
    draws = {group: rng.standard_normal(parts) for group in GROUPS}
    sets = []
    for k in range(parts):
        values = dict(nominal)
        values["density_ratio"] *= 1 + scales["npn13G2 units"] * draws["npn13G2 units"][k]
        # The pair's offset is PTAT, as a current-factor mismatch gives in weak inversion, since a
        # constant offset is trimmed out with the output and leaves almost no slope.
        offset = scales["error amplifier"] * draws["error amplifier"][k]
        values["amplifier_offset"] += offset
        values["amplifier_offset_tc1"] += offset / values["nominal_temperature"]
        # main and short units together
        for name in ("r2_main", "r2_short"):
            values[name] *= 1 + scales["resistors"] * draws["resistors"][k]
        # mirror ratio through gm/Id
        threshold = scales["core mirror"] * draws["core mirror"][k]
        ratio = 1 + threshold * GM_ID_27C
        values["mirror_ratio"] *= ratio
        values["mirror_ratio_tc1"] += threshold * GM_ID_SLOPE / ratio
        sets.append(values)
    return sets


# Model runs

def read_raw(path):
    """Every point of an ASCII raw file, as a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise YieldError(f"{path}: unreadable raw file: {error}") from None
    numbers = [float(word) for k, word in enumerate(values) if k % (count + 1)]
    if len(numbers) != count * points:
        raise YieldError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
    table = numpy.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def simulate(folder, osdi, sets, settings, supply):
    """Each part's output at 27 C and over temperature, in mV, at its (ladder code, slope code)."""
    folder.mkdir(parents=True, exist_ok=True)

    # one instance a part
    lines = ["divot model parts", f"Vdd vdd 0 {supply:g}", ".temp 27"]
    for k, (values, (code, slope)) in enumerate(zip(sets, settings)):
        pins = [code >> bit & 1 for bit in range(5)] + [0] + [slope >> bit & 1 for bit in range(4)]
        lines.append(f"N{k} vdd 0 {' '.join('vdd' if pin else '0' for pin in pins)} out{k} part{k}")
        lines.append(f".model part{k} divot_model " + " ".join(f"{name}={value:.10g}" for name, value in values.items()))
    lines += [".control", "set filetype=ascii", "op", "write op.raw", f"dc temp {TEMPERATURES[0]:g} "
              f"{TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}", "write sweep.raw", ".endc", ".end", ""]
    deck = write_deck(folder, "parts.sp", "\n".join(lines))
    run_ngspice(deck, folder, "parts.log", spiceinit=SPICEINIT + f"osdi {osdi}\n")

    # outputs in mV
    at_27 = read_raw(folder / "op.raw")
    sweep = read_raw(folder / "sweep.raw")
    outputs = [f"v(out{k})" for k in range(len(sets))]
    if any(name not in at_27 or name not in sweep for name in outputs):
        raise YieldError(f"{folder}: an output is missing from the raw files")
    reading = numpy.array([at_27[name][0] for name in outputs]) * 1e3
    curves = numpy.array([sweep[name] for name in outputs]) * 1e3
    if not (numpy.isfinite(reading).all() and numpy.isfinite(curves).all()):
        raise YieldError(f"{folder}: an output is not a finite number")
    return reading, curves


def refusal(error):
    """A refused part's reason, without its figures."""
    text = str(error)
    if text.startswith("after slope code"):
        return "outside the trim range after the slope code"
    if "needs a slope code" in text:
        return f"slope code outside 0 to {trim.SLOPE_CODES - 1}"
    if "outside the trim range" in text:
        return "outside the trim range at code 16"
    return text


def reading_noise_mv(log):
    """The rms noise of one production reading, from the noise testbench's run at tt."""
    try:
        figures = read_figures(log)
    except BenchError as error:
        raise YieldError(str(error)) from None
    value = figures.get(READING_NOISE)
    if value is None or not math.isfinite(value) or value <= 0:
        raise YieldError(f"{log}: no positive {READING_NOISE}")
    return value / 1e3


def trim_settings(mode, readings, hot_readings):
    """Each part's (ladder code, slope code) by one trim mode, or the reason it was refused."""
    settings = []
    for reading, hot in zip(readings, hot_readings):
        try:
            if mode == "first":
                settings.append((trim.trim_code(float(reading)), trim.SLOPE_CENTRE))
            else:
                slope, code = trim.two_temperature_trim(float(reading), float(hot))
                settings.append((code, slope))
        except trim.TrimError as error:
            settings.append(refusal(error))
    return settings


def trimmed_parts(folder, osdi, sets, supply, noise_mv, rng, modes=tuple(TRIM_MODES)):
    """Every part read at code 16 and slope code 8 at 27 C and 85 C, trimmed by each mode and read
    again at its codes. Each reading that the trim takes carries its own draw of `noise_mv` rms.
    Per mode: the settings (or refusals) and the figures of the parts kept."""
    # untrimmed readings with noise
    untrimmed = [(trim.MIDDLE_CODE, trim.SLOPE_CENTRE)] * len(sets)
    raw, raw_curves = simulate(folder / "raw", osdi, sets, untrimmed, supply)
    hot = raw_curves[:, list(TEMPERATURES).index(trim.HOT_C)]
    results = {"raw": raw, "difference": hot - raw}
    read = raw + rng.normal(0.0, noise_mv, len(raw))
    read_hot = hot + rng.normal(0.0, noise_mv, len(hot))

    # each trim mode
    for mode in modes:
        settings = trim_settings(mode, read, read_hot)
        kept = [k for k, setting in enumerate(settings) if isinstance(setting, tuple)]
        figures = {"settings": settings, "kept": kept}
        if kept:
            at_27, curves = simulate(folder / mode, osdi, [sets[k] for k in kept], [settings[k] for k in kept],
                                     supply)
            figures.update(error=at_27 - trim.TARGET_MV, tc=numpy.array([box_tempco(TEMPERATURES, curve) for curve in curves]),
                           total=total_error(curves))
        results[mode] = figures
    return results


def total_error(curves):
    """Largest |V - 500 mV| over temperature of each part, in % of 500 mV."""
    return numpy.abs(numpy.asarray(curves) - trim.TARGET_MV).max(axis=1) / trim.TARGET_MV * 100


def calibrate(folder, osdi, nominal, targets, supply):
    """Each group's sigma, scaled until the model's TC sigma from that group alone, trimmed by the
    first mode, meets the split's."""
    scales, reached = {}, {}
    for number, (group, (_, trial)) in enumerate(GROUPS.items()):
        scale = trial
        for attempt in range(3):
            alone = {name: (scale if name == group else 0.0) for name in GROUPS}
            sets = draw(nominal, alone, numpy.random.default_rng(SEED + 100 + number), parts=200)
            results = trimmed_parts(folder / f"calibrate_{number}_{attempt}", osdi, sets, supply, 0.0,
                                    numpy.random.default_rng(SEED), modes=("first",))
            if len(results["first"]["kept"]) < 2:
                raise YieldError(f"{group}: fewer than two parts inside the trim range")
            sigma = float(results["first"]["tc"].std(ddof=1))
            if sigma <= 0:
                raise YieldError(f"{group}: the model's TC does not move with its term")
            if abs(sigma - targets[group]) <= 0.02 * targets[group]:
                break
            scale *= targets[group] / sigma
            if scale > 20 * trial:
                raise YieldError(f"{group}: the model's term would need a sigma of {scale:.3g}, 20 times the trial")
        scales[group], reached[group] = scale, sigma
    return scales, reached


# The record

# median and three sigma
POINTS = (0.135, 50, 99.865)


def percentiles(values, points=POINTS):
    return [float(numpy.percentile(values, p)) for p in points]


def statistics_row(label, unit, values, digits=3):
    values = numpy.asarray(values, dtype=float)
    return ([label, unit, f"{values.mean():.{digits}f}", f"{values.std(ddof=1):.{digits}f}"]
            + [f"{value:.{digits}f}" for value in percentiles(values)])


def histogram(path, series, label, bins):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    for values, name in series:
        axes.hist(values, bins=bins, density=True, histtype="step", linewidth=1.2, label=name)
    axes.set_xlabel(label)
    axes.set_ylabel("density")
    axes.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def table(rows):
    widths = [max(len(str(row[k])) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule, ""])


def refusals(results):
    """(mode, reason, count) of every refused part."""
    rows = []
    for mode, label in TRIM_MODES.items():
        reasons = [setting for setting in results[mode]["settings"] if not isinstance(setting, tuple)]
        rows += [(label, reason, reasons.count(reason)) for reason in sorted(set(reasons))]
    return rows


def comparison(model, transistors):
    """Model against transistors on one figure: rows of mean, sigma and their sampling errors."""
    sampling_mean = transistors.std(ddof=1) / math.sqrt(len(transistors))
    sampling_sigma = transistors.std(ddof=1) / math.sqrt(2 * (len(transistors) - 1))
    rows = [["Mean", f"{model.mean():.2f}", f"{transistors.mean():.2f}", f"{sampling_mean:.2f}"],
            ["Sigma", f"{model.std(ddof=1):.2f}", f"{transistors.std(ddof=1):.2f}", f"{sampling_sigma:.2f}"]]
    verdicts = []
    for name, gap, sampling in (("mean", abs(model.mean() - transistors.mean()), sampling_mean),
                                ("sigma", abs(model.std(ddof=1) - transistors.std(ddof=1)), sampling_sigma)):
        verdicts.append(f"{name} {'within' if gap <= 2 * sampling else 'outside'} twice the sampling error")
    return rows, verdicts


def refused_text(count):
    if count == 0:
        return "No part was refused by either mode."
    return f"{count} part{' was' if count == 1 else 's were'} refused:"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.trim_yield")
    parser.add_argument("log", help="command.log of the model bench at tt")
    parser.add_argument("folder", help="folder for the runs")
    parser.add_argument("record", help="the record to write, e.g. doc/trim_yield.rst; its plots go beside it")
    parser.add_argument("--noise", required=True, help="command.log of the noise testbench at tt")
    parser.add_argument("--supply", type=float, default=1.2)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = Path(args.record)
    commit = git("rev-parse", "--short", "HEAD")
    clean = not git("status", "--porcelain", "--untracked-files=no")

    try:
        nominal = fitted_parameters(args.log, model_parameters())
        targets = split_sigmas(ROOT / "doc" / "tc_split.rst")
        transistors = transistor_samples(ROOT / "doc" / "tc_mismatch.rst")
        osdi = compile_model(folder)
        scales, reached = calibrate(folder, osdi, nominal, targets, args.supply)
        noise_mv = reading_noise_mv(args.noise)
        rng = numpy.random.default_rng(SEED)
        sets = draw(nominal, scales, rng)
        results = trimmed_parts(folder / "parts", osdi, sets, args.supply, noise_mv, rng)
        if any(len(results[mode]["kept"]) < 2 for mode in TRIM_MODES):
            raise YieldError("fewer than two parts trimmed by a mode")
    except (OSError, BenchError, MeasureError, YieldError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1
    first, second = results["first"], results["second"]
    second_transistors = "two_temperature_tc" in transistors

    # histogram plots
    series = [(first["tc"], f"model, {TRIM_MODES['first']}"), (second["tc"], f"model, {TRIM_MODES['second']}"),
              (transistors["tc"], f"transistors, {TRIM_MODES['first']}")]
    if second_transistors:
        series.append((transistors["two_temperature_tc"], f"transistors, {TRIM_MODES['second']}"))
    histogram(record.parent / "trim_yield_tc.png", series, "trimmed box TC, -40 to 85 C (ppm/C)",
              numpy.linspace(0, max(80.0, float(first["tc"].max()) + 5), 41))
    histogram(record.parent / "trim_yield_error.png",
              [(first["total"], f"model, {TRIM_MODES['first']}"), (second["total"], f"model, {TRIM_MODES['second']}")],
              "largest |V - 500 mV| over -40 to 85 C (%)", 40)

    # record tables
    groups = [["Group", "Model term", "Sigma of the term", "TC sigma, split (ppm/C)", "TC sigma, model alone"]]
    groups += [[group, term, f"{scales[group]:.4g}", f"{targets[group]:.1f}", f"{reached[group]:.1f}"]
               for group, (term, _) in GROUPS.items()]
    heading = ["Figure", "Unit", "Mean", "Sigma"] + [f"{point:g}%" for point in POINTS]
    untrimmed = [heading, statistics_row("Output at code 16, 27 C", "mV", results["raw"]),
                 statistics_row("V(85 C) - V(27 C) at code 16", "mV", results["difference"])]
    modes = [["Trim mode"] + heading]
    for mode, label in TRIM_MODES.items():
        figures = results[mode]
        settings = [figures["settings"][k] for k in figures["kept"]]
        rows = [statistics_row("Ladder code", "", [code for code, _ in settings], 2),
                statistics_row("Slope code", "", [slope for _, slope in settings], 2),
                statistics_row("Trimmed output - 500 mV, 27 C", "mV", figures["error"]),
                statistics_row("Box TC, -40 to 85 C", "ppm/C", figures["tc"]),
                statistics_row("Largest error, -40 to 85 C", "%", figures["total"])]
        modes += [[label] + row for row in rows if mode == "second" or row[0] != "Slope code"]
    refused = [["Trim mode", "Reason", "Parts"]] + [list(row) for row in refusals(results)]
    above = [["Trim mode", f"Above {STRETCH_PPM:g} ppm/C", f"Above {LIMIT_PPM:g} ppm/C", "Above 0.4% over temperature"]]
    above += [[TRIM_MODES[mode], f"{(results[mode]['tc'] > STRETCH_PPM).mean() * 100:.1f}%",
               f"{(results[mode]['tc'] > LIMIT_PPM).mean() * 100:.1f}%",
               f"{(results[mode]['total'] > 0.4).mean() * 100:.1f}%"] for mode in TRIM_MODES]

    # against the transistors
    compare = [["Figure", "Trim mode", "Model", "Transistors", "Sampling error"]]
    notes = []
    pairs = [("Box TC", "ppm/C", "first", first["tc"], transistors["tc"])]
    if second_transistors:
        pairs += [("Box TC", "ppm/C", "second", second["tc"], transistors["two_temperature_tc"]),
                  ("Largest error", "%", "second", second["total"], transistors["two_temperature_error"])]
    for figure, unit, mode, model, samples in pairs:
        rows, verdicts = comparison(model, samples)
        compare += [[f"{figure} ({unit}), {row[0].lower()}", TRIM_MODES[mode]] + row[1:] for row in rows]
        notes.append(f"{figure} by {TRIM_MODES[mode]}: {' and '.join(verdicts)}")
    counts = f"{len(transistors['tc'])} samples of the first mode"
    if second_transistors:
        counts += f" and {len(transistors['two_temperature_tc'])} of the second"

    # record text
    text = [
        "Trim yield from the model", "=========================", "",
        f"``make trim-yield`` on commit {commit}{'' if clean else ' with uncommitted changes'} drew {len(sets)} "
        f"parts from the Verilog-A model (model/divot.va) with the parameters that the model bench fitted at tt "
        f"(``signoff sim signoff/divot.toml model --corner tt``), at {args.supply:g} V. Each part is read at "
        "ladder code 16 and slope code 8, at 27 C and at 85 C, and trimmed by both modes of ``divot.trim``: the "
        "first takes the ladder code from the reading at 27 C and keeps slope code 8, and the second takes the "
        "slope code from V(85 C) - V(27 C) and then the ladder code. Each reading that the trim takes carries a "
        f"noise of {noise_mv * 1e3:.1f} uVrms, drawn afresh for each reading, which is the 0.1 to 10 Hz output "
        "noise that the noise testbench gives at tt (``signoff sim signoff/divot.toml noise --corner tt``), "
        "the band of the production reading (doc/datasheet.rst). Each trimmed part is read again at 27 C and "
        "at the tc bench's 11 temperatures from -40 to 85 C. The box TC is (max - min) / (mean x 125 C), and "
        "the largest error is the largest |V - 500 mV| over those temperatures, in % of 500 mV.",
        "",
        "Mismatch enters through one term a group, drawn from a normal distribution with a fixed seed. Each "
        "term's sigma is scaled until the model's TC sigma after the first mode with that group alone meets "
        "the group's sigma in doc/tc_split.rst, on 200 parts. The mirror's ratio error follows its threshold "
        f"mismatch through gm/Id, {GM_ID_27C:g} per volt at 27 C falling by {-GM_ID_SLOPE:g} per volt and "
        "kelvin, a desk figure for M_A and M_O between -40 and 85 C rather than a fitted one. The amplifier's "
        "offset is taken as PTAT, as a current-factor mismatch of its pair gives in weak inversion, since a "
        "constant offset is trimmed out with the output and leaves almost no slope. The main and short units "
        "of R2 move together.",
        "",
        table(groups),
        "Results", "-------", "",
        "The percentiles at 0.135% and 99.865% are three sigma either side of a normal distribution.",
        "",
        table(untrimmed),
        table(modes),
        table(above),
        refused_text(sum(row[2] for row in refused[1:])),
        "",
        table(refused) if len(refused) > 1 else "",
        "Against the transistors", "-----------------------", "",
        f"doc/tc_mismatch.rst gives {counts}, trimmed and read over temperature in the same way with every "
        "device of the kit's mismatch models on. The sampling error is that of the samples' mean and sigma.",
        "",
        table(compare),
        ". ".join(notes) + ".",
        "",
        f"Before trim the model's sigma at code 16 is {results['raw'].std(ddof=1):.2f} mV against "
        f"{transistors['raw'].std(ddof=1):.2f} mV of the transistors. The terms are sized on the TC alone, and "
        "the kit's mismatch in the ladder, the buffer and the other devices moves the output at 27 C without a "
        "term of its own here, which the trim removes.",
        "",
        ".. image:: trim_yield_tc.png", "", ".. image:: trim_yield_error.png", "",
    ]
    record.write_text("\n".join(text))
    print(f"trim_yield: wrote {record} for commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
