import math
import subprocess

import pytest

from model import fit as model_fit
from sim.ngspice import ROOT

R1 = 374e3
R2 = 3.5e6
SHORT = 20e3
SWITCH = 1e3
UNIT = 8.3e3
# ideal pair at 27 C: equal currents of Vt ln 8 / R1, and Q1's VBE referred to that current
EQUAL = float(model_fit.thermal_voltage(27.0)) * math.log(8) / R1
BASE = {"vbe_gap": 1.0, "vbe_nominal": 0.53, "vbe_eta": 1.8, "vbe_current": EQUAL, "vbe_slope": 1.0,
        "emission": 1.0, "density_ratio": 8, "r1_rhigh": 360e3, "r1_rppd": 14e3,
        "r2_main": R2 - 8 * SHORT - SWITCH, "r2_short": SHORT, "r2_switch": SWITCH,
        "ladder_unit": UNIT, "mirror_ratio": 1.0, "buffer_sink": 20e3}


def core_current(offset=0.0, startup=0.0, r2=R2):
    """I_Q1 + VBE1/R2 from R1 I_Q2 = Vt ln(8 I_Q1/I_Q2) - offset, with I_Q1 = I_Q2 + startup - offset/R2."""
    vt = float(model_fit.thermal_voltage(27.0))
    extra = startup - offset / r2
    q2 = model_fit.find_root(lambda q: vt * math.log(8 * (q + extra) / q) - offset - q * R1,
                             EQUAL, 1e-9, 1e-18, rising=False)
    q1 = q2 + extra
    return q1 + (0.53 + vt * math.log(q1 / EQUAL)) / r2


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "divot.va"), "-o", str(folder / "divot.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "divot.osdi"


def output(osdi, folder, parameters, code=16, celsius=27.0, sink=0.0, vdd=1.2, window=0, slope=8):
    pins = "\n".join([f"Vtrim{k} trim{k} 0 dc {vdd if code >> k & 1 else 0}" for k in range(5)]
                     + [f"Vslope{k} trim_slope{k} 0 dc {vdd if slope >> k & 1 else 0}" for k in range(4)]
                     + [f"Vsink trim_sink 0 dc {vdd * window}"])
    card = " ".join(f"{name}={value}" for name, value in {**BASE, **parameters}.items())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "known.sp").write_text(f"""model known answer
Vdd vdd 0 dc {vdd}
{pins}
Isink 0 vref dc {sink}
Ndut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref known
.model known divot_model {card}
.temp {celsius}
.control
set numdgt=12
op
print v(vref)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True, text=True)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("v(vref) =")]
    assert len(values) == 1, result.stdout + result.stderr
    return float(values[0])


@pytest.mark.parametrize("code", [0, 16, 31])
def test_ladder_codes(osdi, tmp_path, code):
    expected = (EQUAL + 0.53 / R2) * UNIT * (184 + code)
    assert output(osdi, tmp_path, {}, code=code) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("code", [0, 16, 31])
def test_sink_window_is_ten_units_down(osdi, tmp_path, code):
    expected = (EQUAL + 0.53 / R2) * UNIT * (174 + code)
    assert output(osdi, tmp_path, {}, code=code, window=1) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slope", [0, 1, 8, 14, 15])
def test_slope_codes_add_short_units(osdi, tmp_path, slope):
    r2 = R2 + (slope - 8) * SHORT
    expected = core_current(offset=1e-3, r2=r2) * UNIT * 200
    assert output(osdi, tmp_path, {"amplifier_offset": 1e-3}, slope=slope) == pytest.approx(expected, rel=1e-7)


@pytest.mark.parametrize("slope", [0, 8, 14])
def test_open_switches_draw_from_the_string(osdi, tmp_path, slope):
    # With no offset and no start-up draw both branches carry Vt ln 8/R1 and VBE is 0.53 V, so
    # only R2's current moves with the leakage
    laws = {"switch_leakage": 2e-9, "switch_dibl": 1.5}

    def leakage(volts):
        return float(model_fit.switch_leakage_law(27.0, volts, 2e-9, (0.0, 0.0, 0.0), (1.5, 0.0, 0.0)))

    string = model_fit.string_current(0.53, BASE["r2_main"], SHORT, SWITCH, slope, 16, leakage)
    assert string > 0.53 / (BASE["r2_main"] + slope * SHORT + SWITCH)
    expected = (EQUAL + string) * UNIT * 200
    assert output(osdi, tmp_path, laws, slope=slope) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name, value, current", [
    ("amplifier_offset", 1e-3, core_current(offset=1e-3)),
    ("amplifier_offset", -1e-3, core_current(offset=-1e-3)),
    ("startup_leakage", 1e-9, core_current(startup=1e-9)),
])
def test_core_terms(osdi, tmp_path, name, value, current):
    assert output(osdi, tmp_path, {name: value}) == pytest.approx(current * UNIT * 200, rel=1e-7)


def test_offset_lowers_the_output(osdi, tmp_path):
    # va above vb leaves less of dVBE across R1 and less VBE across R2, by more than (1/R1 + 1/R2)
    # times the offset, since Q1 then carries less than Q2
    change = output(osdi, tmp_path, {"amplifier_offset": 1e-3}) - output(osdi, tmp_path, {})
    assert change < -1e-3 * (1 / R1 + 1 / R2) * UNIT * 200


@pytest.mark.parametrize("name, value, change", [
    ("ladder_leakage", 1e-9, 1e-9 * UNIT * 200),
    ("buffer_offset", -1.1e-3, -1.1e-3),
])
def test_additive_terms(osdi, tmp_path, name, value, change):
    plain = output(osdi, tmp_path, {})
    assert output(osdi, tmp_path, {name: value}) - plain == pytest.approx(change, rel=1e-6)


def test_mirror_ratio_scales(osdi, tmp_path):
    plain = output(osdi, tmp_path, {})
    assert output(osdi, tmp_path, {"mirror_ratio": 1.1}) == pytest.approx(1.1 * plain, rel=1e-9)


def test_sink_raises_the_output(osdi, tmp_path):
    plain = output(osdi, tmp_path, {})
    assert output(osdi, tmp_path, {}, sink=1e-6) - plain == pytest.approx(20e-3, rel=1e-6)


def test_laws_match_the_fit(osdi, tmp_path):
    laws = {"vbe_gap": 1.17, "vbe_eta": 3.2, "vbe_tc2": -2e-8, "emission_tc1": 1.6e-4, "emission_tc2": 1.8e-7,
            "r1_rhigh_tc1": -2300e-6, "r1_rhigh_tc2": 2.1e-6, "r1_rppd_tc1": 170e-6, "r1_rppd_tc2": 0.4e-6,
            "r2_main_tc1": -2300e-6, "r2_main_tc2": 2.1e-6, "r2_short_tc1": -2300e-6, "r2_short_tc2": 2.1e-6,
            "r2_switch_tc1": -2300e-6, "r2_switch_tc2": 2.1e-6, "ladder_unit_tc1": -2300e-6, "ladder_unit_tc2": 2.1e-6}
    celsius = 85.0
    r1 = (model_fit.resistor_law(celsius, 360e3, -2300e-6, 2.1e-6)
          + model_fit.resistor_law(celsius, 14e3, 170e-6, 0.4e-6))
    r2 = model_fit.resistor_law(celsius, R2, -2300e-6, 2.1e-6)
    vt = model_fit.thermal_voltage(celsius)
    dvbe = model_fit.polynomial_law(celsius, (1.0, 1.6e-4, 1.8e-7)) * vt * math.log(8)
    vbe = model_fit.vbe_law(celsius, 1.17, 0.53, 3.2, -2e-8) + vt * math.log(dvbe / r1 / EQUAL)
    expected = (dvbe / r1 + vbe / r2) * model_fit.resistor_law(celsius, UNIT, -2300e-6, 2.1e-6) * 200
    assert output(osdi, tmp_path, laws, celsius=celsius) == pytest.approx(float(expected), rel=1e-9)
