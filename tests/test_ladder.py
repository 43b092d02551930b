import importlib.util
import re
from pathlib import Path

from sim.ngspice import ROOT

spec = importlib.util.spec_from_file_location("write_ladder", ROOT / "xschem" / "write_ladder.py")
ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder)

SHEET = ladder.build()


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "xschem" / "divot_ladder.sch").read_text() == SHEET


def test_ports():
    ports = re.findall(r"^C \{iopin\.sym\} .* lab=(\S+)\}$", SHEET, re.MULTILINE)
    assert ports == ["vdd", "vss", "top", "tap"] + [f"sel{k}" for k in range(42)]


def test_each_switch_on_its_unit():
    # the label just after each tap switch names the ladder node on its drain
    switches = re.findall(r"\{name=MN(\d+) .*\}\nC \{lab_pin\.sym\} .* lab=(\S+)\}", SHEET)
    assert [int(k) for k, _ in switches] == list(range(42))
    nodes = [node for _, node in switches]
    assert nodes == [f"ladder{unit}" for unit in range(174, 215)] + ["top"]
    assert sum(line.startswith("C {sg13g2_pr/rhigh.sym}") for line in SHEET.splitlines()) == 215
