
import numpy
import pytest

from records import trim_yield


VA = """module m(a);
    parameter real density_ratio = 8.0 from (1:inf);
    parameter real mirror_ratio = 1.0;
endmodule
"""

SPLIT = """==================  ==================  =======  ====  =====  =====  ========  ========
Mismatch on         Commit              Samples  Mean  Sigma  Worst  Above 25  Above 60
==================  ==================  =======  ====  =====  =====  ========  ========
All groups          c24be19             29       20.2  15.0   67.1   9         1
npn13G2 units       9909720             30       21.1  13.0   49.2   11        0
core mirror         9909720             30       4.7   2.1    11.0   0         0
error amplifier     9909720             29       6.0   3.7    19.6   0         0
resistors           9909720             13       12.6  6.4    24.5   0         0
==================  ==================  =======  ====  =====  =====  ========  ========
"""

RAW = """Title: parts
No. Variables: 3
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemperature
\t1\tv(out0)\tvoltage
\t2\tv(out1)\tvoltage
Values:
 0\t-40
\t0.5
\t0.4
 1\t85
\t0.501
\t0.41
"""


def test_parameter_names_of_the_model(tmp_path):
    path = tmp_path / "m.va"
    path.write_text(VA)
    assert trim_yield.model_parameters(path) == ["density_ratio", "mirror_ratio"]


def test_fitted_parameters_read_and_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_bench: 30 s\nerror_mv = 0.03\ndensity_ratio = 8\nmirror_ratio = 0.99999\n")
    assert trim_yield.fitted_parameters(log, ["density_ratio", "mirror_ratio"]) == {
        "density_ratio": 8.0, "mirror_ratio": 0.99999}
    log.write_text("density_ratio = 8\n")
    with pytest.raises(trim_yield.YieldError):
        trim_yield.fitted_parameters(log, ["density_ratio", "mirror_ratio"])
    log.write_text("density_ratio = 8\ndensity_ratio = 9\nmirror_ratio = 1\n")
    with pytest.raises(trim_yield.YieldError):
        trim_yield.fitted_parameters(log, ["density_ratio", "mirror_ratio"])
    log.write_text("density_ratio = eight\nmirror_ratio = 1\n")
    with pytest.raises(trim_yield.YieldError):
        trim_yield.fitted_parameters(log, ["density_ratio", "mirror_ratio"])


def test_split_sigmas(tmp_path):
    path = tmp_path / "split.rst"
    path.write_text(SPLIT)
    sigmas = trim_yield.split_sigmas(path)
    assert sigmas["npn13G2 units"] == 13.0 and sigmas["resistors"] == 6.4 and sigmas["All groups"] == 15.0
    path.write_text(SPLIT.replace("core mirror ", "mirror      "))
    with pytest.raises(trim_yield.YieldError):
        trim_yield.split_sigmas(path)


def test_split_sigmas_by_the_header(tmp_path):
    path = tmp_path / "split.rst"
    path.write_text("Mismatch on      Devices           Mean  Sigma  Worst  Above 60\n"
                    "All groups       every kit device  19.7  15.1   67.1   1\n"
                    "npn13G2 units    216               21.1  13.0   49.2   0\n"
                    "core mirror      24                4.7   2.1    11.0   0\n"
                    "error amplifier  18                6.0   3.6    19.6   0\n"
                    "resistors        363               13.4  7.6    33.3   0\n")
    sigmas = trim_yield.split_sigmas(path)
    assert sigmas == {"All groups": 15.1, "npn13G2 units": 13.0, "core mirror": 2.1,
                      "error amplifier": 3.6, "resistors": 7.6}


SAMPLES = """Samples
-------

======  ======  ===============  ==========  ==========  ====  ==============  ==========  =========
Sample  Code    At code 16 (mV)  TC (ppm/C)  Slope code  Code  V85 - V27 (mV)  TC (ppm/C)  Error (%)
======  ======  ===============  ==========  ==========  ====  ==============  ==========  =========
1       13      506.97           4.7         9           14    -0.412          3.1         0.123
2       failed                               7           17    0.851           6.0         -0.201
3       16      500.02           14.2        failed
4       12      510.52           12.1        6           11    1.030           2.2         0.098
======  ======  ===============  ==========  ==========  ====  ==============  ==========  =========
"""

FIRST_CIRCUIT = """======  ====  ===============  ============  ==========
Sample  Code  At code 16 (mV)  Trimmed (mV)  TC (ppm/C)
======  ====  ===============  ============  ==========
1       13    506.97           499.330       4.7
2       failed
3       16    500.02           500.017       14.2
======  ====  ===============  ============  ==========
"""


def test_transistor_samples_of_both_modes(tmp_path):
    path = tmp_path / "tc.rst"
    path.write_text(SAMPLES)
    samples = trim_yield.transistor_samples(path)
    assert list(samples["raw"]) == [506.97, 500.02, 510.52] and list(samples["tc"]) == [4.7, 14.2, 12.1]
    # the second mode's TC, not the first's of the same name
    assert list(samples["two_temperature_tc"]) == [3.1, 6.0, 2.2]
    # the record's error carries its sign; the comparison with the model's parts takes its size
    assert list(samples["two_temperature_error"]) == [0.123, 0.201, 0.098]


def test_transistor_samples_of_the_first_mode_alone(tmp_path):
    path = tmp_path / "tc.rst"
    path.write_text(FIRST_CIRCUIT)
    samples = trim_yield.transistor_samples(path)
    assert list(samples["raw"]) == [506.97, 500.02] and list(samples["tc"]) == [4.7, 14.2]
    assert "two_temperature_tc" not in samples


@pytest.mark.parametrize("text", [
    "no table\n",
    SAMPLES.replace("4.7         9", "4.x         9"),
    SAMPLES.replace("0.123", "     "),
    SAMPLES.replace("  Error (%)", "  Errors   "),
])
def test_garbled_transistor_samples_fail(tmp_path, text):
    path = tmp_path / "tc.rst"
    path.write_text(text)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.transistor_samples(path)


def test_raw_file_points(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(RAW)
    table = trim_yield.read_raw(path)
    assert list(table["v(out1)"]) == [0.4, 0.41]
    path.write_text(RAW.replace("\t0.41\n", ""))
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_raw(path)


def test_box_tc_known_answer():
    curve = numpy.array([499.0] + [500.0] * 9 + [501.0])
    assert trim_yield.box_tempco(trim_yield.TEMPERATURES, curve) == pytest.approx(2.0 / (500.0 * 125.0) * 1e6)


def test_draw_moves_each_term_with_its_group():
    nominal = {"density_ratio": 8.0, "amplifier_offset": 0.0, "amplifier_offset_tc1": 0.0, "r2_main": 3.3e6,
               "r2_short": 19.5e3,
               "mirror_ratio": 1.0, "mirror_ratio_tc1": 0.0, "nominal_temperature": 300.15}
    off = dict.fromkeys(trim_yield.GROUPS, 0.0)
    same = trim_yield.draw(nominal, off, numpy.random.default_rng(1), parts=3)
    assert all(part == nominal for part in same)
    mirror = dict(off, **{"core mirror": 1e-3})
    parts = trim_yield.draw(nominal, mirror, numpy.random.default_rng(1), parts=200)
    ratios = numpy.array([part["mirror_ratio"] - 1 for part in parts])
    slopes = numpy.array([part["mirror_ratio_tc1"] for part in parts])
    assert ratios.std() == pytest.approx(1e-3 * trim_yield.GM_ID_27C, rel=0.15)
    # a larger copy at 27 C comes with a falling ratio over temperature, as gm/Id falls
    assert numpy.corrcoef(ratios, slopes)[0, 1] < -0.99
    assert all(part["density_ratio"] == 8.0 and part["r2_main"] == 3.3e6 for part in parts)
    resistors = dict(off, resistors=1e-2)
    for part in trim_yield.draw(nominal, resistors, numpy.random.default_rng(3), parts=5):
        assert part["r2_short"] / 19.5e3 == pytest.approx(part["r2_main"] / 3.3e6, rel=1e-12) != 1


def test_amplifier_offset_is_ptat():
    nominal = {"density_ratio": 8.0, "amplifier_offset": 0.0, "amplifier_offset_tc1": 0.0, "r2_main": 3.3e6,
               "r2_short": 19.5e3,
               "mirror_ratio": 1.0, "mirror_ratio_tc1": 0.0, "nominal_temperature": 300.15}
    scales = dict(dict.fromkeys(trim_yield.GROUPS, 0.0), **{"error amplifier": 1e-3})
    for part in trim_yield.draw(nominal, scales, numpy.random.default_rng(2), parts=5):
        assert part["amplifier_offset_tc1"] == pytest.approx(part["amplifier_offset"] / 300.15)


def test_total_error_either_side():
    curves = numpy.array([[499.0, 500.0, 502.0], [497.0, 500.0, 501.0]])
    assert list(trim_yield.total_error(curves)) == pytest.approx([0.4, 0.6])


def test_trim_settings_of_both_modes():
    readings, hot = [500.0, 520.0, 470.0, 600.0], [500.046, 520.0, 470.0, 600.0]
    first = trim_yield.trim_settings("first", readings, hot)
    assert first[:3] == [(16, 8), (trim_yield.trim.trim_code(520.0), 8), (trim_yield.trim.trim_code(470.0), 8)]
    assert first[3] == "outside the trim range at code 16"
    second = trim_yield.trim_settings("second", readings, hot)
    assert second[0] == (16, 8)
    assert second[3] == "outside the trim range at code 16"
    # a part whose output rises by 20 mV from 27 C to 85 C is beyond the slope trim
    assert trim_yield.trim_settings("second", [500.0], [520.0]) == ["slope code outside 0 to 15"]


def test_refusals_counted_by_reason():
    results = {"first": {"settings": [(16, 8), "outside the trim range at code 16"]},
               "second": {"settings": ["slope code outside 0 to 15", (3, 9), "slope code outside 0 to 15"]}}
    assert trim_yield.refusals(results) == [
        ("one reading at 27 C", "outside the trim range at code 16", 1),
        ("readings at 27 C and 85 C", "slope code outside 0 to 15", 2)]


def test_reading_noise_from_the_noise_testbench(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("settled_vref_mv = 499.6\nnoise_01_10_uvrms = 24.5\nnoise_1k_nv_rthz = 310\n")
    assert trim_yield.reading_noise_mv(log) == pytest.approx(0.0245)


@pytest.mark.parametrize("text", ["noise_1k_nv_rthz = 310\n", "noise_01_10_uvrms = 0\n",
                                  "noise_01_10_uvrms = nan\n", "noise_01_10_uvrms = 3\nnoise_01_10_uvrms = 4\n"])
def test_reading_noise_refused(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.reading_noise_mv(log)


def test_reading_noise_of_a_missing_log(tmp_path):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.reading_noise_mv(tmp_path / "absent.log")
