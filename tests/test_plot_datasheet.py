
import numpy
import pytest

from records import plot_datasheet as plot
from sim.ngspice import ROOT



CORNERS = ("tt", "ss_cold", "ff_hot")


def write_columns(path, scale, *values):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as out:
        for k, x in enumerate(scale):
            out.write(" ".join(f"{x:.9e} {v[k]:.9e}" for v in values) + "\n")


def single_pole(frequency, dc=1000.0, pole=10.0):
    return dc / (1 + 1j * frequency / pole)


def write_loop(path, frequency, gain):
    # with equal voltage and current ratios x, the Tian formula gives T = (x - 1) / 2
    x = 2 * gain + 1
    load = numpy.ones_like(x)
    driver = -x * load
    probe = -x / (1 + x)
    write_columns(path, frequency, driver.real, driver.imag, load.real, load.imag, probe.real, probe.imag)


def write_figures(root, corners=CORNERS):
    """A command.log for every figure of the table, worth its corner's index plus its row's."""
    for row, (bench, load, name, _, _) in enumerate(plot.FIGURES):
        for n, corner in enumerate(corners):
            folder = root / "spec" / bench / (corner if load is None else f"{corner}_iload_{load}")
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / "command.log", "a") as log:
                log.write(f"{name} = {n + 10 * row}\n")


def steps_of(units):
    """The codes deck's steps of ladder units: the first window from 184, then the sink window from 174."""
    return numpy.where(units >= 184, units - 184, 32 + units - 174)


def make_runs(root, corners=CORNERS):
    write_figures(root, corners)
    spec_folder = root / "spec"
    temperature = numpy.arange(-40, 86, 12.5)
    time = numpy.linspace(0, 160e-6, 321)
    frequency = numpy.logspace(0, 8, 161)
    for n, corner in enumerate(corners):
        bow = 0.5 + 1e-7 * (temperature - 22.5) ** 2 + n * 1e-3
        write_columns(spec_folder / "tc" / corner / "tc.txt", temperature, bow)
        rise = numpy.where(time < 10e-6, 0, 0.5 * (1 - numpy.exp(-(time - 10e-6) / 5e-6)))
        write_columns(spec_folder / "startup" / corner / "startup.txt", time, rise)
        write_loop(spec_folder / "bgr_loop" / corner / "loop.txt", frequency, single_pole(frequency))
        for load in ("0", "1u"):
            write_loop(spec_folder / "buf_loop" / f"{corner}_iload_{load}" / "loop.txt", frequency,
                       single_pole(frequency, pole=100.0))
        units = numpy.concatenate([numpy.arange(184, 216), numpy.arange(174, 184)])
        write_columns(spec_folder / "codes" / corner / "codes.txt", steps_of(units), 0.5 * units / 200)
        audio = numpy.logspace(2, 7, 101)
        write_columns(spec_folder / "psrr_ac" / corner / "psrr_ac.txt", audio, 50 - 10 * numpy.log10(audio / 100))
        for name, band in (("noise_low.txt", numpy.logspace(-1, 1, 41)), ("noise_high.txt", numpy.logspace(1, 5, 81))):
            write_columns(spec_folder / "noise" / corner / name, band, 300e-9 * (1 + 1e3 / band) ** 0.5)


RECORD = """\
Trimmed temperature coefficient under mismatch
==============================================

Samples
-------

======  ======  ===============  ==========  ==========  ====  ==============  ==========  =========
Sample  Code    At code 16 (mV)  TC (ppm/C)  Slope code  Code  V85 - V27 (mV)  TC (ppm/C)  Error (%)
======  ======  ===============  ==========  ==========  ====  ==============  ==========  =========
1       failed                               7           17    0.851           6.0         0.201
2       16      500.02           14.2        8           16    0.102           3.1         0.098
3       13      508.44           67.1        3           11    1.530           7.2         -0.150
4       12      510.52           3.6         failed
======  ======  ===============  ==========  ==========  ====  ==============  ==========  =========
"""


def test_tc_curve_read_as_written(tmp_path):
    make_runs(tmp_path)
    temperature, vref = plot.read_tc(tmp_path, "ss_cold")
    assert temperature[0] == -40 and temperature[-1] == 85
    assert vref[0] == pytest.approx(0.501 + 1e-7 * 62.5 ** 2)


def test_startup_curve_read_as_written(tmp_path):
    make_runs(tmp_path)
    time, vref = plot.read_startup(tmp_path, "tt")
    assert len(time) == 321
    assert vref[-1] == pytest.approx(0.5, rel=1e-6)


def test_loop_gain_of_a_known_single_pole(tmp_path):
    make_runs(tmp_path)
    frequency, gain = plot.read_loop(tmp_path, "bgr_loop", "tt")
    assert numpy.allclose(gain, single_pole(frequency), rtol=1e-6)
    margin, unity = plot.loop_margin(frequency, gain)
    # 1000 times a 10 Hz pole crosses one near 10 kHz with 90 degrees left
    assert unity == pytest.approx(10e3, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.1)


def test_buffer_loop_by_load(tmp_path):
    make_runs(tmp_path)
    frequency, gain = plot.read_loop(tmp_path, "buf_loop", "ff_hot", "1u")
    _, unity = plot.loop_margin(frequency, gain)
    assert unity == pytest.approx(100e3, rel=0.01)


def test_spectrum_read_as_written(tmp_path):
    make_runs(tmp_path, corners=("tt",))
    frequency, rejection = plot.read_spectrum(tmp_path, "psrr_ac", "tt", "psrr_ac.txt")
    assert frequency[0] == pytest.approx(100) and rejection[0] == pytest.approx(50)
    assert rejection[-1] == pytest.approx(0)


@pytest.mark.parametrize("frequency", [numpy.array([100.0, 50.0, 200.0]), numpy.array([0.0, 10.0, 100.0])])
def test_spectrum_refuses_bad_frequencies(tmp_path, frequency):
    write_columns(tmp_path / "spec" / "noise" / "tt" / "noise_low.txt", frequency, numpy.ones(3))
    with pytest.raises(plot.DatasheetError):
        plot.read_spectrum(tmp_path, "noise", "tt", "noise_low.txt")


def test_codes_sorted_whatever_the_file_order(tmp_path):
    units = numpy.arange(215, 173, -1)
    write_columns(tmp_path / "spec" / "codes" / "tt" / "codes.txt", steps_of(units), 0.5 * units / 200)
    read, vref = plot.read_codes(tmp_path, "tt")
    assert list(read) == list(range(174, 216))
    assert vref[0] == pytest.approx(0.435) and vref[41] == pytest.approx(0.5375)


@pytest.mark.parametrize("steps", [numpy.arange(0, 41), numpy.arange(0, 32), numpy.arange(1, 43)])
def test_codes_refuse_a_missing_tap(tmp_path, steps):
    write_columns(tmp_path / "spec" / "codes" / "tt" / "codes.txt", steps, 0.5 + 0.0025 * steps)
    with pytest.raises(plot.DatasheetError):
        plot.read_codes(tmp_path, "tt")


def test_missing_run_fails(tmp_path):
    make_runs(tmp_path, corners=("tt",))
    with pytest.raises(plot.DatasheetError, match="no run of tc at ss_cold"):
        plot.read_tc(tmp_path, "ss_cold")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "spec" / "startup" / "tt" / "startup.txt"
    path.parent.mkdir(parents=True)
    path.write_text("0 0\n1e-6 nan\n2e-6 oops\n")
    with pytest.raises(plot.DatasheetError):
        plot.read_startup(tmp_path, "tt")


def test_loop_with_missing_columns_fails(tmp_path):
    frequency = numpy.logspace(0, 3, 10)
    write_columns(tmp_path / "spec" / "bgr_loop" / "tt" / "loop.txt", frequency, frequency, frequency)
    with pytest.raises(plot.DatasheetError):
        plot.read_loop(tmp_path, "bgr_loop", "tt")


def test_figure_table_by_corner(tmp_path):
    write_figures(tmp_path)
    rows = plot.figure_table(tmp_path)
    assert len(rows) == len(plot.FIGURES)
    words, unit, values = rows[1]
    assert (words, unit) == ("Output at code 16, 1 uA sink", "mV")
    assert values == [10, 11, 12]


def test_figure_table_refuses_a_missing_figure(tmp_path):
    write_figures(tmp_path)
    log = tmp_path / "spec" / "supply" / "ff_hot" / "command.log"
    log.write_text("supply: the transient stopped\n")
    with pytest.raises(plot.DatasheetError, match="no figure idd_ua"):
        plot.figure_table(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "command.log").write_text("idd_ua = 3.5\nreading = 0.46\nidd_ua = 3.6\nreading = 0.47\n")
    with pytest.raises(plot.DatasheetError, match="twice"):
        plot.read_figures(folder, ("idd_ua",))
    # a name that the datasheet does not use may repeat, as the codes bench's readings do
    (folder / "command.log").write_text("reading = 0.46\nreading = 0.47\nmax_error_mv = 0.46\n")
    assert plot.read_figures(folder, ("max_error_mv",)) == {"max_error_mv": 0.46}


def test_histogram_refuses_a_record_of_the_first_mode_alone(tmp_path):
    path = tmp_path / "record.rst"
    path.write_text(RECORD.replace("  Slope code", "  Slope" + " " * 5))
    with pytest.raises(plot.DatasheetError, match="second trim mode"):
        plot.plot_tc_histogram(path, tmp_path / "histogram.png")
    with pytest.raises(plot.DatasheetError):
        plot.plot_tc_histogram(tmp_path / "absent.rst", tmp_path / "histogram.png")


def test_committed_record_reads_both_modes():
    samples = plot.transistor_samples(ROOT / "doc" / "tc_mismatch.rst")
    assert len(samples["tc"]) == len(samples["two_temperature_tc"]) == 30


def test_every_plot_written_small(tmp_path):
    make_runs(tmp_path / "runs")
    for corner in ("tt", "ss_cold"):
        write_overshoots(tmp_path / "runs" / "mismatch", corner, 0.0, [1.0, 2.0])
    record = tmp_path / "record.rst"
    record.write_text(RECORD)
    out = tmp_path / "doc"
    assert plot.main([str(tmp_path / "runs"), "--record", str(record), "--out", str(out),
                      "--startup-samples", "2", "--startup-corners", "tt,ss_cold"]) == 0
    assert (tmp_path / "runs" / "startup_overshoot.csv").read_text().count("\n") == 3
    pictures = sorted(p.name for p in out.glob("*.png"))
    assert len(pictures) == 8
    assert (tmp_path / "runs" / "datasheet.csv").read_text().count("\n") == len(plot.FIGURES) + 1
    for picture in out.glob("*.png"):
        assert picture.stat().st_size < 60_000, picture.name


def test_a_missing_bench_fails_the_run(tmp_path):
    make_runs(tmp_path / "runs", corners=("tt", "ss_cold"))
    record = tmp_path / "record.rst"
    record.write_text(RECORD)
    assert plot.main([str(tmp_path / "runs"), "--record", str(record), "--out", str(tmp_path / "doc")]) == 1


def write_overshoots(root, corner, nominal, samples):
    for name, value in [(corner, nominal)] + [(f"{corner}_sample_{k}", v) for k, v in enumerate(samples, 1)]:
        folder = root / "spec" / "startup" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "command.log").write_text(f"final_mv = 500\novershoot_mv = {value}\n")


def test_overshoot_takes_the_largest_sample(tmp_path):
    write_overshoots(tmp_path, "tt", 0.0, [3.0, 7.5, 1.0])
    write_overshoots(tmp_path, "ff_wcs_cold", 73.6, [105.0, 55.4, 164.0])
    rows = plot.overshoot_table(tmp_path, ["tt", "ff_wcs_cold"], 3)
    assert rows == [("tt", 0.0, 7.5, 2), ("ff_wcs_cold", 73.6, 164.0, 3)]


def test_overshoot_of_a_missing_sample_fails(tmp_path):
    write_overshoots(tmp_path, "tt", 0.0, [3.0, 7.5])
    with pytest.raises(plot.DatasheetError):
        plot.overshoot_table(tmp_path, ["tt"], 3)
    (tmp_path / "spec" / "startup" / "tt_sample_2" / "command.log").write_text("final_mv = 500\n")
    with pytest.raises(plot.DatasheetError):
        plot.overshoot_table(tmp_path, ["tt"], 2)
