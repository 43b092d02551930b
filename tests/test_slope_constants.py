
import numpy
import pytest

from divot import trim

from records import slope_constants as constants


CELSIUS = numpy.array([-40 + 12.5 * k for k in range(11)])


def synthetic(share, per_code, curve, difference, level=500.0):
    found = {}
    for code in constants.CODES:
        steps = code - trim.SLOPE_CENTRE
        found[(code, 27)] = level * (1 + share * (trim.conductance(code) - 1))
        found[(code, 85)] = found[(code, 27)] + difference + (per_code * steps + curve * steps ** 2) * level / 500
    return found


def test_known_share_and_laws_recovered():
    bow = 500 + 0.2 * ((CELSIUS - 22.5) / 62.5) ** 2
    values = constants.constants(synthetic(0.51, 0.35, 0.005, 0.3, level=504.0), CELSIUS, bow)
    assert values["CTAT_SHARE"] == pytest.approx(0.51, rel=1e-9)
    assert values["DIFFERENCE_PER_CODE_MV"] == pytest.approx(0.35, rel=1e-9)
    assert values["DIFFERENCE_CURVE_MV"] == pytest.approx(0.005, rel=1e-9)
    # a sign slip in the curvature would show at the outer codes
    assert constants.constants(synthetic(0.51, 0.35, -0.005, 0.3), CELSIUS, bow)["DIFFERENCE_CURVE_MV"] < 0


def test_best_difference_takes_back_the_tilt():
    # a pure tilt of 2 uV/C is best taken back whole, so the best difference is 58 x 2 uV below
    tilted = 500 + 0.002 * (CELSIUS - 27)
    values = constants.constants(synthetic(0.5, 0.35, 0.0, 0.116), CELSIUS, tilted)
    assert values["BEST_DIFFERENCE_MV"] == pytest.approx(0.0, abs=0.006)
    assert constants.best_tilt(CELSIUS, tilted) == pytest.approx(-0.002, abs=1e-4)
    assert constants.best_tilt(CELSIUS, 500 - 0.004 * (CELSIUS - 27)) == pytest.approx(0.004, abs=1e-4)


def write_values(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(rows))


def test_levels_read_only_the_no_sink_rows(tmp_path):
    rows = [f"output_in_trim_range,tt iload={load} slope={code}.0 temp={t}.0,{500 + code + (9 if load == '1u' else 0) + t / 100},mV,schematic\n"
            for load in ("0", "1u") for code in constants.CODES for t in constants.TEMPERATURES]
    write_values(tmp_path, rows + ["tempco,tt,3.2,ppm/C,schematic\n"])
    found = constants.levels(tmp_path)
    assert found[(0, 27)] == pytest.approx(500.27)
    assert found[(15, 85)] == pytest.approx(515.85)


def test_missing_reading_fails(tmp_path):
    write_values(tmp_path, ["output_in_trim_range,tt iload=0 slope=8.0 temp=27.0,500,mV,schematic\n"])
    with pytest.raises(constants.ConstantsError, match="no vref reading"):
        constants.levels(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        constants.levels(tmp_path / "absent")
    with pytest.raises(constants.ConstantsError):
        constants.curve(tmp_path)
