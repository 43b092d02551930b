import subprocess
import sys

from sim.ngspice import ROOT

SCRIPT = ROOT / "layout" / "core_netlist.py"

EXTRACTED = """\
* divot_core extracted
X1 stage1_a va tail vss sg13_lv_nmos w=4u l=2u
X2 vss vss vss vss sg13_lv_nmos w=4u l=2u
X3 vdd vdd vdd vdd sg13_lv_pmos w=0.5u l=8u
X4 tail vss tail vss sg13_lv_nmos w=4u l=2u
X5 vdd stage1_a stage1_a vdd sg13_lv_pmos w=0.5u l=8u
X6 vss vss vss vss npn13g2 nx=1
X7 va va vss vss npn13g2 nx=1
X8 vss vss vss rhigh w=0.5u l=15.83u
"""


def run(tmp_path, text):
    source = tmp_path / "extracted.spice"
    target = tmp_path / "core.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def test_dummies_on_one_net_dropped(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    names = [line.split()[0] for line in target.read_text().splitlines()[1:]]
    assert names == ["X1", "X4", "X5", "X7"]
    assert "4 dummies dropped" in result.stdout


def test_device_with_one_terminal_off_the_rail_kept(tmp_path):
    result, target = run(tmp_path, EXTRACTED.replace("X3 vdd vdd vdd vdd", "X3 vdd vdd stage1 vdd"))
    assert result.returncode == 0, result.stderr
    assert "X3 vdd vdd stage1 vdd" in target.read_text()


def test_drain_dummy_takes_the_model_junctions(tmp_path):
    dummy = "X4 stage1 vss stage1 vss sg13_lv_nmos ad=2.4p pd=9.2u as=37.7094p ps=0.31478m w=4u l=2u"
    result, target = run(tmp_path, EXTRACTED.replace("X4 tail vss tail vss sg13_lv_nmos w=4u l=2u", dummy))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "X4 stage1 vss stage1 vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4u l=2u" in text
    assert "1 drain dummies" in result.stdout


def test_matched_finger_keeps_its_junctions(tmp_path):
    finger = "X1 stage1_a va tail vss sg13_lv_nmos ad=1.2p pd=4.6u as=1.2p ps=4.6u w=4u l=2u"
    result, target = run(tmp_path, EXTRACTED.replace("X1 stage1_a va tail vss sg13_lv_nmos w=4u l=2u", finger))
    assert result.returncode == 0, result.stderr
    assert finger in target.read_text()


def test_not_an_extracted_netlist(tmp_path):
    result, _ = run(tmp_path, "X1 a b c d sg13_lv_nmos\n")
    assert result.returncode != 0
