import math
from pathlib import Path

import numpy
import pytest

from model import bench, blocks, netlist
from model import fit as model_fit
from sim import conditions
from sim.ngspice import BenchError

CASES = Path(__file__).resolve().parent / "cases"
TINY = CASES / "tiny_core.spice"


def test_tiny_core_geometry():
    core = netlist.core_geometry(TINY)
    assert (core.q1_units, core.q2_units) == (2, 4)
    assert core.unit == "nx=1 selft=0"
    assert [d.model for d in core.r1] == ["rhigh", "rhigh", "rppd"]
    assert [d.name for d in core.r2a] == ["Xr2a0", "Xr2a1", "Xr2a2"]
    assert [d.name for d in core.r2b] == ["Xr2b0", "Xr2b1", "Xr2b2"]
    assert core.r1[2].parameters == "l=13.5u w=0.5u"


def test_tiny_slope_strings_and_switch():
    core = netlist.core_geometry(TINY)
    # the string is followed down from tap 0, whatever the order of its lines
    assert [d.name for d in core.short_a] == ["Xsa0", "Xsa1", "Xsa2"]
    assert core.taps_a == ["slope_a[0]", "slope_a[1]", "slope_a[2]", "slope_a[3]"]
    assert core.taps_b[-1] == "slope_b[3]" and core.taps == 4
    assert (core.switch.name, core.switch.model) == ("XMSA[0]", "sg13_lv_nmos")
    assert blocks.switch_line("on", core.switch, "switch", "vdd") == \
        "Xon switch vdd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"


def test_switch_missing_on_a_tap_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TINY.read_text().replace("XMSB[2] slope_b[2] sel[2] vss", "XMSB[2] slope_b[1] sel[2] vss"))
    with pytest.raises(BenchError, match="switches from slope_b"):
        netlist.core_geometry(path)


def test_unequal_switches_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TINY.read_text().replace("XMSA[3] slope_a[3] sel[3] vss vss sg13_lv_nmos w=2u",
                                             "XMSA[3] slope_a[3] sel[3] vss vss sg13_lv_nmos w=4u"))
    with pytest.raises(BenchError, match="differ"):
        netlist.core_geometry(path)


def test_branched_string_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TINY.read_text().replace("Xsb2 slope_b[2] slope_b[3] vss rhigh l=5.94u w=0.5u",
                                             "Xsb2 slope_b[2] slope_b[3] vss rhigh l=5.94u w=0.5u\n"
                                             "Xsb3 slope_b[1] slope_b[3] vss rhigh l=5.94u w=0.5u"))
    with pytest.raises(BenchError, match="branches"):
        netlist.core_geometry(path)


def test_switches_out_of_order_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TINY.read_text().replace("XMSB[2] slope_b[2] sel[2]", "XMSB[2] slope_b[2] sel[1]"))
    with pytest.raises(BenchError, match="gate"):
        netlist.core_geometry(path)


def test_resistor_parts_split_r1_by_type():
    parts = blocks.resistor_parts(netlist.core_geometry(TINY))
    assert {name: len(chain) for name, chain in parts.items()} == {"r1_rhigh": 2, "r1_rppd": 1, "r2a": 3, "r2b": 3,
                                                                   "short_a": 3, "short_b": 3}


def test_amplifier_keeps_the_mos_devices():
    lines = netlist.amplifier_subcircuit(TINY, netlist.core_geometry(TINY))
    assert lines[0] == ".subckt divot_amplifier vdd vss va vb vg nbias stage1_a"
    assert [line.split()[0] for line in lines[1:-1]] == ["Xina", "Xinb"]


def test_missing_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TINY.read_text().replace("divot_core", "divot_other"))
    with pytest.raises(BenchError, match="no complete subcircuit"):
        netlist.core_geometry(path)


def test_unequal_units_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TINY.read_text().replace("Xq2d emitter2 emitter2 vss vss npn13g2 nx=1",
                                             "Xq2d emitter2 emitter2 vss vss npn13g2 nx=2"))
    with pytest.raises(BenchError, match="differ"):
        netlist.core_geometry(path)


def test_core_without_r2b_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TINY.read_text().replace("Xr2b2 r2b1 slope_b[0] vss", "Xr2b2 r2b1 va vss"))
    with pytest.raises(BenchError, match="R2"):
        netlist.core_geometry(path)


def test_devices_deck_holds_every_part():
    text = blocks.devices_deck("header.spice", "cells.spice", netlist.core_geometry(TINY))
    lines = text.splitlines()
    assert sum(line.startswith("Xq") for line in lines) == len(blocks.UNIT_CURRENTS)
    assert "Xr1_rppd_0 r1_rppd_0 0 0 rppd l=13.5u w=0.5u" in lines
    ladders = [line.split() for line in lines if line.startswith("Xladder")]
    assert [words[1] for words in ladders] == ["vdd", "vdd", "raised", "raised"]
    # code 16 of the first window is tap 26 of 42
    assert all(len(words) == 5 + 42 + 1 and words[5:47].count(words[1]) == 1 and words[5 + 26] == words[1]
               for words in ladders)
    assert "Xswitch_on switch vdd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1" in lines
    assert "Xswitch_off1 leak1 0 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1" in lines
    vectors = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert len(vectors) == len(blocks.UNIT_CURRENTS) + 6 + 3 + 8


def write_devices(path, columns):
    rows = []
    for celsius in conditions.TEMPERATURES:
        rows.append(" ".join(f"{celsius:g} {value:.9g}" for value in columns(celsius)))
    path.write_text("\n".join(rows) + "\n")


def devices_columns(celsius):
    vbes = [0.5 + 0.03 * k for k in range(len(blocks.UNIT_CURRENTS))]
    chains = [-blocks.CHAIN_VOLTAGE / r for r in (360e3, 14e3, 3.4e6, 3.4e6, 60e3, 60e3)]
    # a 1 kOhm switch, and leakage that follows exp(-V/Vt) with no DIBL
    vt = float(model_fit.thermal_voltage(celsius))
    switch = [blocks.SWITCH_CURRENT * 1e3] + [-1e-9 * (1 - math.exp(-v / vt)) for v in blocks.LEAKAGE_VOLTS]
    # 100 pA into the taps, and 3 pA more at the raised supply
    leakage = {"vdd": 1e-10, "raised": 1.03e-10}
    taps = [(current + leakage[supply]) * 200 * 8.3e3 for supply, current in blocks.LADDER_RUNS]
    tops = [current * 215 * 8.3e3 for _, current in blocks.LADDER_RUNS]
    return vbes + chains + switch + taps + tops


def test_devices_read_back(tmp_path):
    path = tmp_path / "devices.txt"
    write_devices(path, devices_columns)
    devices = blocks.read_devices(path, netlist.core_geometry(TINY))
    assert devices.r1(0) == pytest.approx(374e3)
    assert devices.r2_parts(0) == pytest.approx((3.4e6, 20e3, 1e3))
    assert devices.switch_leakage(0)(0.02) == pytest.approx(1e-9 * (1 - math.exp(-0.02 / 0.0200751)), rel=1e-3)
    # at slope code 2 of the tiny string the leakage of taps 0 and 1 and of the open tap 3 lowers R2
    leakage = devices.switch_leakage(0)
    assert devices.r2(0, 0.5, code=2) == pytest.approx(
        0.5 / model_fit.string_current(0.5, *devices.r2_parts(0), 2, 4, leakage), rel=1e-12)
    assert 3.44e6 * (1 - 1e-3) < devices.r2(0, 0.5, code=2) < 3.442e6
    resistance, offset = devices.ladder["tap"]
    assert resistance[0] == pytest.approx(200 * 8.3e3)
    assert offset[0] / resistance[0] == pytest.approx(1e-10)
    resistance, offset = devices.ladder["raised"]
    assert offset[0] / resistance[0] == pytest.approx(1.03e-10)


def test_devices_with_a_dead_chain_fail(tmp_path):
    path = tmp_path / "devices.txt"
    write_devices(path, lambda celsius: [abs(v) for v in devices_columns(celsius)])
    with pytest.raises(model_fit.FitError, match="no current"):
        blocks.read_devices(path, netlist.core_geometry(TINY))


def test_devices_cut_short_fail(tmp_path):
    path = tmp_path / "devices.txt"
    write_devices(path, devices_columns)
    path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(model_fit.FitError, match="rows"):
        blocks.read_devices(path, netlist.core_geometry(TINY))


def test_output_outside_its_range_fails(tmp_path):
    path = tmp_path / "model.txt"
    values = numpy.full(len(conditions.TEMPERATURES), 0.5)
    values[3] = 1.19
    path.write_text("".join(f"{c:g} {v:g}\n" for c, v in zip(conditions.TEMPERATURES, values)))
    with pytest.raises(BenchError, match="outside"):
        bench.read_output(path)
