"""Trim yield of 1000 parts drawn from the Verilog-A model, for make trim-yield."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divot import trim  # noqa: E402
from divot.model_bench import VERILOG_A, compile_model  # noqa: E402
from divot.settled import SPICEINIT, BenchError, run_ngspice, write_deck  # noqa: E402

PARTS = 1000
SEED = 1
TEMPERATURES = [-40 + 12.5 * k for k in range(11)]
STRETCH_PPM = 25.0
LIMIT_PPM = 60.0

# The pair's offset is taken as PTAT, as a current-factor mismatch gives in weak inversion: a
# constant offset is trimmed out with the output and leaves almost no slope. The mirror's ratio error follows its threshold mismatch through gm/Id, which falls from about
# 29 to 18 per volt between -40 and 85 C in M_A and M_O; at 27 C it is about 23 per volt
GM_ID_27C = 23.1
GM_ID_SLOPE = -0.088

# groups of doc/tc_split.rst, each with the model term that carries it and a first trial sigma
GROUPS = {
    "npn13G2 units": ("bipolar area, relative error of the density ratio", 0.02),
    "core mirror": ("mirror threshold mismatch, V", 0.5e-3),
    "error amplifier": ("amplifier offset at 27 C, PTAT, V", 0.5e-3),
    "resistors": ("relative error of R2 against R1", 0.003),
}


class YieldError(RuntimeError):
    pass


# Inputs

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


def transistor_samples(path):
    """Output at code 16 and trimmed box TC of each sample of doc/tc_mismatch.rst."""
    raw, tc = [], []
    for line in Path(path).read_text().splitlines():
        cells = line.split()
        if len(cells) == 5 and cells[0].isdigit() and cells[1].isdigit():
            raw.append(float(cells[2]))
            tc.append(float(cells[4]))
    if len(tc) < 2:
        raise YieldError(f"{path}: no sample table")
    return numpy.array(raw), numpy.array(tc)


# Parts

def draw(nominal, scales, rng, parts=PARTS):
    """Parameter sets of `parts` parts, with each group's term scaled by `scales`."""
    draws = {group: rng.standard_normal(parts) for group in GROUPS}
    sets = []
    r2 = "r2" if "r2" in nominal else "r2_rhigh"
    for k in range(parts):
        values = dict(nominal)
        values["density_ratio"] *= 1 + scales["npn13G2 units"] * draws["npn13G2 units"][k]
        offset = scales["error amplifier"] * draws["error amplifier"][k]
        values["amplifier_offset"] += offset
        values["amplifier_offset_tc1"] += offset / values["nominal_temperature"]
        values[r2] *= 1 + scales["resistors"] * draws["resistors"][k]
        threshold = scales["core mirror"] * draws["core mirror"][k]
        ratio = 1 + threshold * GM_ID_27C
        values["mirror_ratio"] *= ratio
        values["mirror_ratio_tc1"] += threshold * GM_ID_SLOPE / ratio
        sets.append(values)
    return sets


def box_tc(millivolts):
    return (millivolts.max() - millivolts.min()) / (millivolts.mean() * (TEMPERATURES[-1] - TEMPERATURES[0])) * 1e6


# Simulation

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


def simulate(folder, osdi, sets, codes, supply):
    """Each part's output at 27 C and over temperature, in mV, at its code."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["divot model parts", f"Vdd vdd 0 {supply:g}", ".temp 27"]
    for k, (values, code) in enumerate(zip(sets, codes)):
        pins = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5))
        lines.append(f"N{k} vdd 0 {pins} out{k} part{k}")
        lines.append(f".model part{k} divot_model " + " ".join(f"{name}={value:.10g}" for name, value in values.items()))
    lines += [".control", "set filetype=ascii", "op", "write op.raw", f"dc temp {TEMPERATURES[0]:g} "
              f"{TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}", "write sweep.raw", ".endc", ".end", ""]
    deck = write_deck(folder, "parts.sp", "\n".join(lines))
    run_ngspice(deck, folder, "parts.log", spiceinit=SPICEINIT + f"osdi {osdi}\n")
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


def trimmed_parts(folder, osdi, sets, supply):
    """Production trim of each part: raw reading, code, trimmed output at 27 C and box TC."""
    raw, _ = simulate(folder / "raw", osdi, sets, [trim.MIDDLE_CODE] * len(sets), supply)
    codes, kept = [], []
    for k, reading in enumerate(raw):
        try:
            codes.append(trim.trim_code(float(reading)))
            kept.append(k)
        except trim.TrimError:
            pass
    trimmed, curves = simulate(folder / "trimmed", osdi, [sets[k] for k in kept], codes, supply)
    tc = numpy.array([box_tc(curve) for curve in curves])
    return raw, numpy.array(codes), trimmed, tc, len(sets) - len(kept)


def calibrate(folder, osdi, nominal, targets, supply):
    """Each group's sigma, scaled until the model's TC sigma from that group alone meets the split's."""
    scales, reached = {}, {}
    for number, (group, (_, trial)) in enumerate(GROUPS.items()):
        scale = trial
        for attempt in range(3):
            alone = {name: (scale if name == group else 0.0) for name in GROUPS}
            sets = draw(nominal, alone, numpy.random.default_rng(SEED + 100 + number), parts=200)
            *_, tc, rejected = trimmed_parts(folder / f"calibrate_{number}_{attempt}", osdi, sets, supply)
            sigma = float(tc.std(ddof=1))
            if sigma <= 0:
                raise YieldError(f"{group}: the model's TC does not move with its term")
            if abs(sigma - targets[group]) <= 0.02 * targets[group]:
                break
            scale *= targets[group] / sigma
            if scale > 20 * trial:
                raise YieldError(f"{group}: the model's term would need a sigma of {scale:.3g}, 20 times the trial")
        scales[group], reached[group] = scale, sigma
    return scales, reached


# Record

def percentiles(values, points=(0.5, 5, 50, 95, 99.5)):
    return [float(numpy.percentile(values, p)) for p in points]


def histogram(path, model, transistors, label, bins):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(model, bins=bins, density=True, alpha=0.6, label=f"model, {len(model)} parts")
    if transistors is not None:
        axes.hist(transistors, bins=bins, density=True, alpha=0.6, label=f"transistors, {len(transistors)} samples")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/trim_yield.py")
    parser.add_argument("log", help="command.log of the model bench at tt")
    parser.add_argument("folder", help="folder for the runs")
    parser.add_argument("record", help="the record to write, e.g. doc/trim_yield.rst")
    parser.add_argument("--supply", type=float, default=1.2)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", "HEAD")
    clean = not git("status", "--porcelain", "--untracked-files=no")

    try:
        nominal = fitted_parameters(args.log, model_parameters())
        targets = split_sigmas(ROOT / "doc" / "tc_split.rst")
        transistor_raw, transistors = transistor_samples(ROOT / "doc" / "tc_mismatch.rst")
        osdi = compile_model(folder)
        scales, reached = calibrate(folder, osdi, nominal, targets, args.supply)
        sets = draw(nominal, scales, numpy.random.default_rng(SEED))
        raw, codes, trimmed, tc, rejected = trimmed_parts(folder / "parts", osdi, sets, args.supply)
    except (OSError, BenchError, YieldError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1

    error = trimmed - trim.TARGET_MV
    histogram(ROOT / "doc" / "trim_yield_tc.png", tc, transistors, "trimmed box TC, -40 to 85 C (ppm/C)",
              numpy.linspace(0, max(80.0, float(tc.max()) + 5), 33))
    histogram(ROOT / "doc" / "trim_yield_error.png", error, None, "trimmed output at 27 C - 500 mV (mV)", 40)

    sampling_mean = transistors.std(ddof=1) / math.sqrt(len(transistors))
    sampling_sigma = transistors.std(ddof=1) / math.sqrt(2 * (len(transistors) - 1))
    mean_gap = abs(tc.mean() - transistors.mean())
    sigma_gap = abs(tc.std(ddof=1) - transistors.std(ddof=1))

    groups = [["Group", "Model term", "Sigma of the term", "TC sigma, split (ppm/C)", "TC sigma, model alone"]]
    groups += [[group, term, f"{scales[group]:.4g}", f"{targets[group]:.1f}", f"{reached[group]:.1f}"]
               for group, (term, _) in GROUPS.items()]
    spread = [["Figure", "Unit", "Mean", "Sigma", "0.5%", "5%", "50%", "95%", "99.5%"]]
    for label, values, unit in (("Output at code 16, 27 C", raw, "mV"), ("Trim code", codes, ""),
                                ("Trimmed output - 500 mV, 27 C", error, "mV"),
                                ("Box TC, -40 to 85 C", tc, "ppm/C")):
        spread.append([label, unit, f"{values.mean():.3f}", f"{values.std(ddof=1):.3f}"]
                      + [f"{value:.3f}" for value in percentiles(values)])
    compare = [["Figure", "Model, 1000 parts", "Transistors, 30 samples", "Sampling error of the samples"],
               ["Mean TC (ppm/C)", f"{tc.mean():.1f}", f"{transistors.mean():.1f}", f"{sampling_mean:.1f}"],
               ["TC sigma (ppm/C)", f"{tc.std(ddof=1):.1f}", f"{transistors.std(ddof=1):.1f}", f"{sampling_sigma:.1f}"],
               ["Above 25 ppm/C", f"{(tc > STRETCH_PPM).mean() * 100:.1f}%", f"{(transistors > STRETCH_PPM).mean() * 100:.1f}%", ""],
               ["Above 60 ppm/C", f"{(tc > LIMIT_PPM).mean() * 100:.1f}%", f"{(transistors > LIMIT_PPM).mean() * 100:.1f}%", ""]]
    agree = []
    for name, gap, sampling in (("mean", mean_gap, sampling_mean), ("sigma", sigma_gap, sampling_sigma)):
        verdict = "within" if gap <= 2 * sampling else "outside"
        agree.append(f"The model's {name} differs from the transistors' by {gap:.1f} ppm/C, {verdict} twice "
                     f"the sampling error of 30 samples ({2 * sampling:.1f} ppm/C).")

    text = [
        "Trim yield from the model", "=========================", "",
        f"``make trim-yield`` on commit {commit}{'' if clean else ' with uncommitted changes'} drew {len(sets)} "
        f"parts from the Verilog-A model (model/divot.va) with the parameters that the model bench fitted at tt "
        f"(``signoff sim signoff/divot.toml model --corner tt``), at {args.supply:g} V. Each part is read at code 16 "
        "and 27 C, trimmed with ``divot.trim``, and read again at its code at 27 C and at the tc bench's 11 "
        "temperatures from -40 to 85 C. The box TC is (max - min) / (mean x 125 C).",
        "",
        "Mismatch enters through one term a group, drawn from a normal distribution with a fixed seed. Each "
        "term's sigma is scaled until the model's trimmed TC sigma with that group alone meets the group's "
        "sigma in doc/tc_split.rst, on 200 parts. The mirror's ratio error follows its threshold mismatch "
        f"through gm/Id, {GM_ID_27C:g} per volt at 27 C falling by {-GM_ID_SLOPE:g} per volt and kelvin, a "
        "desk figure for M_A and M_O between -40 and 85 C rather than a fitted one. The amplifier's offset "
        "is taken as PTAT, as a current-factor mismatch of its pair gives in weak inversion, since a constant "
        "offset is trimmed out with the output and leaves almost no slope (0.2 ppm/C of sigma for 0.5 mV).",
        "",
        table(groups),
        "Results", "-------", "",
        f"{rejected} of {len(sets)} parts read outside the trim range at code 16 and were rejected.",
        "",
        table(spread),
        "Against the transistors", "-----------------------", "",
        "The 30 samples of doc/tc_mismatch.rst were trimmed and read over temperature in the same way, with "
        "every device of the kit's mismatch models on.",
        "",
        table(compare),
        " ".join(agree),
        "",
        f"Before trim the model's sigma at code 16 is {raw.std(ddof=1):.2f} mV against "
        f"{transistor_raw.std(ddof=1):.2f} mV of the transistors. The terms are sized on the TC alone, and the "
        "kit's mismatch in the ladder, the buffer and the other devices moves the output at 27 C without a "
        "term of its own here, which the trim removes.",
        "",
        ".. image:: trim_yield_tc.png", "", ".. image:: trim_yield_error.png", "",
    ]
    Path(args.record).write_text("\n".join(text))
    print(f"trim_yield: wrote {args.record} for commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
