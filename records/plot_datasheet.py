"""Datasheet curves from the signoff sim runs of make datasheet-plots."""

import argparse
import math
import sys
from pathlib import Path

import numpy

from benches import codes, loop, measure, startup, tc
from records.trim_yield import YieldError, transistor_samples
from sim import ngspice

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fbf", "ss_cold": "#2a9d4b", "ff_hot": "#c8322d"}
LOADS = {"0": "no sink", "1u": "1 uA sink"}

# figure size and resolution
SIZE = (5.0, 3.2)
DPI = 100

# bench, load, figure, words, unit
FIGURES = [
    ("vref", "0", "vref_mv", "Output at code 16, no sink", "mV"),
    ("vref", "1u", "vref_mv", "Output at code 16, 1 uA sink", "mV"),
    ("vref", "0", "load_reg_mv", "Load regulation, 0 to 1 uA sink", "mV"),
    ("tc", None, "tc_ppm", "Temperature coefficient, box, -40 to 85 C", "ppm/C"),
    ("tc", "1u", "tc_ppm", "Temperature coefficient, box, -40 to 85 C, 1 uA sink", "ppm/C"),
    ("tc", None, "vref_min_mv", "Lowest output, -40 to 85 C", "mV"),
    ("tc", None, "vref_max_mv", "Highest output, -40 to 85 C", "mV"),
    ("psrr", None, "psrr_db", "DC supply rejection", "dB"),
    ("psrr_ac", None, "psrr_1khz_db", "Supply rejection at 1 kHz", "dB"),
    ("psrr_ac", None, "psrr_10khz_db", "Supply rejection at 10 kHz", "dB"),
    ("psrr_ac", None, "psrr_worst_db", "Supply rejection, least from 100 Hz to 10 MHz", "dB"),
    ("noise", None, "noise_01_10_uvrms", "Output noise, 0.1 to 10 Hz", "uVrms"),
    ("noise", None, "noise_10_100k_uvrms", "Output noise, 10 Hz to 100 kHz", "uVrms"),
    ("noise", None, "noise_1k_nv_rthz", "Output noise density at 1 kHz", "nV/rtHz"),
    ("supply", None, "idd_ua", "Supply current, load excluded", "uA"),
    ("startup", None, "settle_us", "Start-up to within 1%", "us"),
    ("startup", None, "overshoot_mv", "Start-up overshoot", "mV"),
    ("bgr_loop", None, "pm_deg", "Bandgap loop phase margin", "deg"),
    ("bgr_loop", None, "ugf_khz", "Bandgap loop unity gain", "kHz"),
    ("bgr_loop", None, "dc_gain_db", "Bandgap loop gain at 1 Hz", "dB"),
    ("buf_loop", "0", "pm_deg", "Buffer phase margin, no sink", "deg"),
    ("buf_loop", "1u", "pm_deg", "Buffer phase margin, 1 uA sink", "deg"),
    ("buf_loop", "0", "ugf_khz", "Buffer unity gain, no sink", "kHz"),
    ("codes", None, "max_error_mv", "Largest code error against the ratio form", "mV"),
    ("codes", None, "span_mv", "Trim span, code 0 to 31", "mV"),
]

TC_LIMIT_PPM = 60.0
TC_STRETCH_PPM = 25.0


class DatasheetError(ValueError):
    pass


# Run folders

def run_folder(root, bench, corner, load=None):
    name = corner if load is None else f"{corner}_iload_{load}"
    folder = Path(root) / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run of {bench} at {name}")
    return folder


def read_figures(folder, names):
    """The figures `names` of a run's command.log; one of them printed twice is refused.

    Other names may repeat: the codes bench's measurement prints one reading for each tap.
    """
    try:
        lines = (Path(folder) / "command.log").read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    figures = {}
    for line in lines:
        match = ngspice.FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in figures:
            raise DatasheetError(f"{folder}/command.log: {match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    return figures


def figure_table(root):
    """Rows of words, unit and the value at each corner, for FIGURES."""
    rows = []
    for bench, load, name, words, unit in FIGURES:
        values = []
        for corner in CORNERS:
            figures = read_figures(run_folder(root, bench, corner, load), (name,))
            value = figures.get(name)
            if value is None or not math.isfinite(value):
                raise DatasheetError(f"{bench} at {corner}: no figure {name}")
            values.append(value)
        rows.append((words, unit, values))
    return rows


def write_table(rows, path):
    lines = ["figure,unit," + ",".join(CORNERS) + ",least,greatest"]
    for words, unit, values in rows:
        lines.append(",".join([words, unit] + [f"{v:g}" for v in values + [min(values), max(values)]]))
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def overshoot_table(root, corners, samples):
    """Start-up overshoot by corner: the nominal part's and the largest of the mismatch samples.

    The runs are those of signoff sim startup --samples under `root`, one folder a corner and
    sample; a sample without a figure fails the table.
    """
    rows = []
    for corner in corners:
        nominal = read_figures(run_folder(root, "startup", corner), ("overshoot_mv",)).get("overshoot_mv")
        values = [read_figures(run_folder(root, "startup", f"{corner}_sample_{k}"), ("overshoot_mv",)).get("overshoot_mv")
                  for k in range(1, samples + 1)]
        if nominal is None or any(value is None for value in values):
            raise DatasheetError(f"startup at {corner}: an overshoot is missing")
        worst = max(range(samples), key=lambda k: values[k])
        rows.append((corner, nominal, values[worst], worst + 1))
    return rows


def write_overshoot(rows, samples, path):
    lines = [f"corner,nominal_mv,largest_of_{samples}_samples_mv,sample"]
    lines += [f"{corner},{nominal:g},{worst:g},{sample}" for corner, nominal, worst, sample in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def read_waveform(path):
    """Scale and value of a wrdata or echo file of one value column."""
    try:
        scale, (value,) = measure.read_columns(path, 1)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    return scale, value


def read_tc(root, corner):
    temperature, vref = read_waveform(run_folder(root, "tc", corner) / "tc.txt")
    if not numpy.all(numpy.diff(temperature) > 0):
        raise DatasheetError(f"tc at {corner}: temperatures not increasing")
    return temperature, vref


def read_startup(root, corner):
    time, vref = read_waveform(run_folder(root, "startup", corner) / "startup.txt")
    if not numpy.all(numpy.diff(time) > 0):
        raise DatasheetError(f"startup at {corner}: times not increasing")
    return time, vref


def read_codes(root, corner):
    """The codes bench's taps by ladder unit, in order, and their outputs."""
    try:
        units, vref = codes.read_taps(run_folder(root, "codes", corner) / "codes.txt")
    except measure.MeasureError as error:
        raise DatasheetError(f"codes at {corner}: {error}") from None
    return units.astype(int), vref


def read_loop(root, bench, corner, load=None):
    """Frequency and loop gain of a Tian probe run, formed as benches.loop forms it."""
    path = run_folder(root, bench, corner, load) / "loop.txt"
    try:
        frequency, (driver_re, driver_im, load_re, load_im, probe_re, probe_im) = measure.read_columns(path, 6)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    gain = loop.tian_loop_gain(driver_re + 1j * driver_im, load_re + 1j * load_im, probe_re + 1j * probe_im)
    return frequency, gain


def loop_margin(frequency, gain):
    try:
        return loop.phase_margin(frequency, gain)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


# Datasheet figures

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                            "lines.linewidth": 1.2})
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Made by records/plot_datasheet.py from {source}"})
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)
    print(f"wrote {path}")


def plot_tc(root, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        temperature, vref = read_tc(root, corner)
        tempco = tc.box_tempco(temperature, vref)
        axis.plot(temperature, vref * 1e3, "o-", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, {tempco:.1f} ppm/C")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("vref at code 16 (mV)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, path, "the tc bench")


def plot_startup(root, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        time, vref = read_startup(root, corner)
        _, _, settle = startup.settle_time(time, vref)
        axis.plot(time * 1e6, vref * 1e3, color=COLOURS[corner], label=f"{corner}, settled at {settle * 1e6:.1f} us")
    axis.axvspan(0, 10, color="0.9", label="supply ramp")
    axis.set_xlabel("Time from the start of the supply ramp (us)")
    axis.set_ylabel("vref (mV)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    save(figure, path, "the startup bench")


def read_spectrum(root, bench, corner, name):
    frequency, value = read_waveform(run_folder(root, bench, corner) / name)
    if not numpy.all(numpy.diff(frequency) > 0) or frequency[0] <= 0:
        raise DatasheetError(f"{bench} at {corner}: frequencies not positive and increasing")
    return frequency, value


def plot_psrr(root, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        frequency, rejection = read_spectrum(root, "psrr_ac", corner, "psrr_ac.txt")
        axis.semilogx(frequency, rejection, color=COLOURS[corner], label=f"{corner}, least {rejection.min():.1f} dB")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.grid(alpha=0.3, which="both", linewidth=0.4)
    axis.legend(loc="lower left")
    save(figure, path, "the psrr_ac bench")


def plot_noise(root, path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        low, low_density = read_spectrum(root, "noise", corner, "noise_low.txt")
        high, high_density = read_spectrum(root, "noise", corner, "noise_high.txt")
        frequency = numpy.concatenate([low, high[high > low[-1]]])
        density = numpy.concatenate([low_density, high_density[high > low[-1]]])
        axis.loglog(frequency, density * 1e9, color=COLOURS[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise density (nV/rtHz)")
    axis.grid(alpha=0.3, which="both", linewidth=0.4)
    axis.legend(loc="upper right")
    save(figure, path, "the noise bench (.noise from the settled state)")


def plot_loop(root, bench, path, loads=(None,)):
    figure, (magnitude, phase) = new_figure(rows=2)
    for corner in CORNERS:
        for load in loads:
            frequency, gain = read_loop(root, bench, corner, load)
            margin, _ = loop_margin(frequency, gain)
            label = f"{corner}, {margin:.1f} deg"
            if load is not None:
                label = f"{corner}, {LOADS[load]}, {margin:.1f} deg"
            style = "--" if load not in (None, "0") else "-"
            magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), style, color=COLOURS[corner], label=label)
            phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))), style, color=COLOURS[corner])
    magnitude.axhline(0, color="0.4", linewidth=0.6)
    phase.axhline(-180, color="0.4", linewidth=0.6)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both", linewidth=0.4)
    magnitude.legend(loc="lower left")
    save(figure, path, f"the {bench} bench")


def plot_codes(root, path):
    figure, (output, error) = new_figure(rows=2)
    for corner in CORNERS:
        units, vref = read_codes(root, corner)
        errors = codes.tap_errors(units, vref * 1e3)
        worst = max(abs(e) for e in errors.values())
        output.plot(units, vref * 1e3, "o-", markersize=2, color=COLOURS[corner], label=corner)
        error.plot(units, [errors[u] for u in units], "o-", markersize=2, color=COLOURS[corner],
                   label=f"{corner}, largest {worst:.2f} mV")
    output.set_ylabel("vref (mV)")
    error.set_ylabel("Error (mV)")
    error.set_xlabel(f"Ladder tap (units above vss), codes 0 to 31 at {codes.WINDOW_UNITS[0]} to {codes.WINDOW_UNITS[-1]}")
    error.set_xticks(codes.TAP_UNITS[::4])
    for axis in (output, error):
        axis.grid(alpha=0.3)
    error.legend(loc="upper right")
    save(figure, path, "the codes bench")


def plot_tc_histogram(record, path):
    """Trimmed box TC of the samples of doc/tc_mismatch.rst, by each trim mode."""
    try:
        samples = transistor_samples(record)
    except YieldError as error:
        raise DatasheetError(str(error)) from None
    if "two_temperature_tc" not in samples:
        raise DatasheetError(f"{record}: no second trim mode in the sample table")
    modes = (("one reading at 27 C", samples["tc"], "#1f5fbf"),
             ("readings at 27 C and 85 C", samples["two_temperature_tc"], "#2a9d5c"))
    figure, (axis,) = new_figure()
    top = max(max(max(values) for _, values, _ in modes), TC_LIMIT_PPM) + 5
    for label, values, colour in modes:
        axis.hist(values, bins=numpy.arange(0, top + 2.5, 2.5), color=colour, alpha=0.7, edgecolor="white",
                  label=f"{label}, {len(values)} samples")
    axis.axvline(TC_LIMIT_PPM, color="#c8322d", linewidth=1, label=f"limit, {TC_LIMIT_PPM:g} ppm/C")
    axis.axvline(TC_STRETCH_PPM, color="#c8322d", linewidth=1, linestyle="--",
                 label=f"stretch, {TC_STRETCH_PPM:g} ppm/C")
    axis.set_xlabel("Box TC after trim, -40 to 85 C (ppm/C)")
    axis.set_ylabel("Samples")
    axis.set_title("Mismatch samples at tt, by trim mode")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7)
    save(figure, path, "the Samples table of doc/tc_mismatch.rst")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m records.plot_datasheet")
    parser.add_argument("runs", help="--out folder of the signoff sim runs")
    parser.add_argument("--record", default="doc/tc_mismatch.rst")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--startup-samples", type=int, default=30,
                        help="mismatch samples of the start-up runs under RUNS/mismatch")
    parser.add_argument("--startup-corners", default="tt,ss_cold,ff_hot,ff_wcs_cold")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plots = [
        lambda: write_table(figure_table(args.runs), Path(args.runs) / "datasheet.csv"),
        lambda: write_overshoot(overshoot_table(Path(args.runs) / "mismatch", args.startup_corners.split(","),
                                                args.startup_samples),
                                args.startup_samples, Path(args.runs) / "startup_overshoot.csv"),
        lambda: plot_tc(args.runs, out / "datasheet_tc.png"),
        lambda: plot_startup(args.runs, out / "datasheet_startup.png"),
        lambda: plot_loop(args.runs, "bgr_loop", out / "datasheet_bgr_loop.png"),
        lambda: plot_loop(args.runs, "buf_loop", out / "datasheet_buf_loop.png", loads=("0", "1u")),
        lambda: plot_codes(args.runs, out / "datasheet_codes.png"),
        lambda: plot_psrr(args.runs, out / "datasheet_psrr.png"),
        lambda: plot_noise(args.runs, out / "datasheet_noise.png"),
        lambda: plot_tc_histogram(args.record, out / "datasheet_tc_histogram.png"),
    ]

    # every plot tried, failures counted
    failures = 0
    for plot in plots:
        try:
            plot()
        except (DatasheetError, measure.MeasureError) as error:
            print(f"plot_datasheet: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
