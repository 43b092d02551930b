import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "resistor_noise.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 27.0 + 273.15
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    # a missing simulator or kit fails here rather than skipping, since a silent resistor is the
    # finding that this check is for
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert os.environ.get("PDK_ROOT") and (kit / "models" / "cornerRES.lib").is_file(), \
        "the IHP SG13G2 kit is not under $PDK_ROOT"
    folder = tmp_path_factory.mktemp("resistor_noise")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {kit / 'models'} )\n"
        f"osdi {kit / 'osdi' / 'r3_cmc.osdi'}\n")
    shutil.copy(DECK, folder / DECK.name)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


@pytest.mark.parametrize("kind, low, high", [("rhigh", 40e3, 65e3), ("rppd", 5e3, 9e3)])
def test_thermal_noise_is_4ktr(run, kind, low, high):
    resistance = run[f"{kind}_ohm"]
    assert low < resistance < high
    expected = (4 * BOLTZMANN * KELVIN * resistance) ** 0.5
    assert run[f"{kind}_density"] == pytest.approx(expected, rel=0.03)


def test_garbled_output_gives_no_figures():
    assert figures("rhigh_ohm = \nrppd_density = nan-ish\nDoing analysis") == {}
