import json
import math
import os
import pathlib
import random
import subprocess
import sys

import pytest

from sim.ngspice import ROOT

SCRIPT = ROOT / "layout" / "check_rules.py"
DRAW = ROOT / "tests" / "draw_gds.py"

# klayout is only sure to be in the EDA interpreter, so both scripts run under it
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV = [1, 0]
CONT = [6, 0]
NSD_BLOCK = [7, 21]
METAL1 = [8, 0]
METAL2 = [10, 0]
PSD = [14, 0]
IND = [27, 0]
METAL3 = [30, 0]
NWELL = [31, 0]
PWELL_BLOCK = [46, 21]
METAL4 = [50, 0]
METAL5 = [67, 0]
TOPMETAL2 = [134, 0]


# Layouts and runs

def draw(folder, cells, places=(), name="layout"):
    spec = folder / f"{name}.json"
    gds = folder / f"{name}.gds"
    spec.write_text(json.dumps({"cells": cells, "places": list(places)}))
    subprocess.run([PYTHON, str(DRAW), str(spec), str(gds)], check=True)
    return gds


def check(gds, *options):
    return subprocess.run([PYTHON, str(SCRIPT), str(gds), *options], capture_output=True, text=True)


def parse(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def figures(folder, boxes, **cells):
    result = check(draw(folder, {"core": boxes, **cells}))
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def tie(x1, y1, x2, y2, contacted=True):
    boxes = [box(ACTIV, x1, y1, x2, y2), box(PSD, x1, y1, x2, y2)]
    if contacted:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        boxes.append(box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return boxes


def nplus(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2)]


# LU.b

# A tie from 0 to 2 has its cut from 0.92 to 1.08, and distances run to the cut.
CUT_EDGE = 1.08


def cut(x, y):
    return [box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)]


@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach_along_axis(tmp_path, reach, violations):
    # only the far end is out of reach, which the kit's own not_interacting check would pass
    found = figures(tmp_path, tie(0, 0, 2, 2) + nplus(5, 0.92, CUT_EDGE + reach, 1.08))
    assert found["lu_b_violations"] == violations
    assert found["lu_b_worst_um"] == pytest.approx(reach, abs=0.005)


@pytest.mark.parametrize("offset, violations", [(14.07, 0), (14.21, 1)])
def test_lu_b_reach_on_diagonal(tmp_path, offset, violations):
    corner = CUT_EDGE + offset
    found = figures(tmp_path, tie(0, 0, 2, 2) + nplus(corner - 1, corner - 1, corner, corner))
    assert found["lu_b_violations"] == violations
    assert found["lu_b_worst_um"] == pytest.approx(offset * math.sqrt(2), abs=0.005)


@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_butted_tie(tmp_path, reach, violations):
    # N+ is the part of the Activ that pSD leaves open
    boxes = [box(ACTIV, 0, 0, CUT_EDGE + reach, 2), box(PSD, 0, 0, 2, 2)] + cut(1, 1)
    found = figures(tmp_path, boxes)
    assert found["lu_b_violations"] == violations
    assert found["lu_b_worst_um"] == pytest.approx(math.hypot(reach, 0.92), abs=0.005)


@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_guard_ring(tmp_path, reach, violations):
    # each side is contacted at its middle, so the centre of the ring is the farthest point
    middle = CUT_EDGE + reach
    outer = 2 * middle
    ring = tie(0, 0, outer, 2) + tie(0, outer - 2, outer, outer)
    ring += tie(0, 0, 2, outer) + tie(outer - 2, 0, outer, outer)
    found = figures(tmp_path, ring + nplus(middle - 1, middle - 1, middle + 1, middle + 1))
    assert found["lu_b_violations"] == violations
    assert found["lu_b_worst_um"] == pytest.approx(reach, abs=0.005)


def test_lu_b_strip_contacted_at_its_ends(tmp_path):
    # the N+ lies 2 um from the strip but 29 um from either contact
    strip = tie(0, 0, 60, 2, contacted=False) + cut(1, 1) + cut(59, 1)
    found = figures(tmp_path, strip + nplus(29, 4, 31, 6))
    assert found["lu_b_violations"] == 1
    assert found["lu_b_worst_um"] == pytest.approx(math.hypot(30 - CUT_EDGE, 6 - CUT_EDGE), abs=0.005)


@pytest.mark.parametrize("middle", [26, 34], ids=["left", "right"])
def test_lu_b_strip_contacted_near_the_middle(tmp_path, middle):
    strip = tie(0, 0, 60, 2, contacted=False) + cut(1, 1) + cut(middle, 1) + cut(59, 1)
    found = figures(tmp_path, strip + nplus(29, 4, 31, 6))
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == pytest.approx(math.hypot(4.92, 6 - CUT_EDGE), abs=0.005)


def test_lu_b_tie_needs_contact(tmp_path):
    found = figures(tmp_path, tie(0, 0, 2, 2, contacted=False) + nplus(5, 0, 10, 2))
    assert found["lu_b_violations"] == 1
    assert found["lu_b_worst_um"] == math.inf


def test_lu_b_contact_on_nplus_is_no_tie(tmp_path):
    boxes = tie(0, 0, 2, 2, contacted=False) + nplus(5, 0, 10, 2) + cut(7.5, 1)
    found = figures(tmp_path, boxes)
    assert found["lu_b_violations"] == 1
    assert found["lu_b_worst_um"] == math.inf


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    boxes = tie(0, 0, 2, 2) + [box(NWELL, -1, -1, 3, 3)] + nplus(5, 0, 10, 2)
    found = figures(tmp_path, boxes)
    assert found["lu_b_violations"] == 1


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK, PSD], ids=["nwell", "pwell_block", "nsd_block", "psd"])
def test_lu_b_skips_other_active(tmp_path, cover):
    far = nplus(40, 0, 45, 2) + [box(cover, 39, -1, 46, 3)]
    found = figures(tmp_path, tie(0, 0, 2, 2) + nplus(5, 0.92, 12, 1.08) + far)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == pytest.approx(12 - CUT_EDGE, abs=0.005)


def test_lu_b_counts_every_far_area(tmp_path):
    boxes = tie(0, 0, 2, 2) + nplus(30, 0.92, 31, 1.08) + nplus(-41, 0.92, -40, 1.08)
    found = figures(tmp_path, boxes)
    assert found["lu_b_violations"] == 2
    assert found["lu_b_worst_um"] == pytest.approx(41.92, abs=0.005)


def test_lu_b_tie_in_subcell(tmp_path):
    cells = {"core": nplus(25, 0.92, 6 + CUT_EDGE + 19.9, 1.08), "tap": tie(0, 0, 2, 2)}
    result = check(draw(tmp_path, cells, places=[["core", "tap", 6, 0]]))
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == pytest.approx(19.9, abs=0.005)


def test_lu_b_without_nplus(tmp_path):
    found = figures(tmp_path, [box(METAL1, 0, 0, 5, 1)])
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == 0


# Points measured tile by tile against each tile's own candidate edges, against all edges at once
TILED = """
import sys
import numpy
sys.path.insert(0, sys.argv[1])
import check_rules
generator = numpy.random.default_rng(7)
starts = generator.integers(0, 20000, (300, 2))
edges = numpy.hstack([starts, starts + generator.integers(-3000, 3000, (300, 2))]).astype(float)
points = generator.integers(0, 20000, (5000, 2)).astype(float)
tiled = check_rules.tiled_point_to_edges(points, edges, 2000)
print(numpy.array_equal(tiled, check_rules.point_to_edges(points, edges)))
"""


def test_lu_b_tiles_change_no_distance():
    result = subprocess.run([PYTHON, "-c", TILED, str(ROOT / "layout")], capture_output=True, text=True)
    assert result.stdout.strip() == "True", result.stderr


# Wide-metal spacing

RULES = {
    "m1": dict(layers=[METAL1], space=0.22, width=0.3, run=1.0, wide=0.5, narrow=0.16, length=5, long=2),
    "m2_m5": dict(layers=[METAL2, METAL3, METAL4, METAL5], space=0.24, width=0.39, run=1.0,
                  wide=0.5, narrow=0.2, length=5, long=2),
    "10um": dict(layers=[METAL1, METAL2, METAL3, METAL4, METAL5], space=0.6, width=10, run=10,
                 wide=12, narrow=1, length=30, long=20),
    "tm2": dict(layers=[TOPMETAL2], space=5, width=5, run=50, wide=6, narrow=2, length=80, long=60),
}
CASES = [(group, layer) for group, rule in RULES.items() for layer in rule["layers"]]
CASE_IDS = [f"{group}-{layer[0]}" for group, layer in CASES]


def pair(layer, wide, space, run, narrow, length):
    start = (length - run) / 2
    return [box(layer, 0, 0, length, wide), box(layer, start, wide + space, start + run, wide + space + narrow)]


def assert_only(found, group, count, smallest=None):
    assert found[f"wide_metal_{group}_violations"] == count
    assert found["wide_metal_violations"] == count
    if count:
        assert found[f"wide_metal_{group}_min_space_um"] == pytest.approx(smallest, abs=1e-4)
    else:
        assert f"wide_metal_{group}_min_space_um" not in found


@pytest.mark.parametrize("group, layer", CASES, ids=CASE_IDS)
@pytest.mark.parametrize("delta, count", [(-0.01, 1), (0.01, 0)], ids=["inside", "outside"])
def test_wide_spacing_bound(tmp_path, group, layer, delta, count):
    rule = RULES[group]
    space = rule["space"] + delta
    found = figures(tmp_path, pair(layer, rule["wide"], space, rule["long"], rule["narrow"], rule["length"]))
    assert_only(found, group, count, space)


@pytest.mark.parametrize("group, layer", CASES, ids=CASE_IDS)
@pytest.mark.parametrize("delta, count", [(-0.01, 0), (0.01, 1)], ids=["narrower", "wider"])
def test_wide_width_bound(tmp_path, group, layer, delta, count):
    rule = RULES[group]
    space = rule["space"] - 0.01
    found = figures(tmp_path, pair(layer, rule["width"] + delta, space, rule["long"], rule["narrow"], rule["length"]))
    assert_only(found, group, count, space)


@pytest.mark.parametrize("group, layer", CASES, ids=CASE_IDS)
@pytest.mark.parametrize("delta, count", [(-0.1, 0), (0.1, 1)], ids=["shorter", "longer"])
def test_wide_run_bound(tmp_path, group, layer, delta, count):
    rule = RULES[group]
    space = rule["space"] - 0.01
    found = figures(tmp_path, pair(layer, rule["wide"], space, rule["run"] + delta, rule["narrow"], rule["length"]))
    assert_only(found, group, count, space)


@pytest.mark.parametrize("layer, group", [(METAL1, "m1"), (METAL2, "m2_m5")], ids=["m1", "m2"])
@pytest.mark.parametrize("above, below, count", [(0.20, 0.25, 1), (0.25, 0.20, 1), (0.20, 0.21, 2), (0.21, 0.20, 2)])
def test_wide_spacing_both_sides(tmp_path, layer, group, above, below, count):
    boxes = [box(layer, 0, 0, 5, 0.5), box(layer, 1, 0.5 + above, 4, 0.7 + above), box(layer, 1, -below - 0.2, 4, -below)]
    found = figures(tmp_path, boxes)
    assert_only(found, group, count, 0.20)


def test_wide_lines_alone_are_clean(tmp_path):
    boxes = [box(layer, 0, 20 * index, 80, 20 * index + 12) for index, layer in
             enumerate([METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2])]
    found = figures(tmp_path, boxes)
    assert found["wide_metal_violations"] == 0
    assert not [name for name in found if name.endswith("min_space_um")]


def test_wide_counts_add_over_layers(tmp_path):
    boxes = pair(METAL2, 0.5, 0.2, 2, 0.2, 5) + pair(METAL3, 0.5, 0.23, 2, 0.2, 5)
    found = figures(tmp_path, boxes)
    assert_only(found, "m2_m5", 2, 0.2)


def test_inductor_topmetal2_is_no_wide_line(tmp_path):
    boxes = pair(TOPMETAL2, 6, 4.9, 60, 2, 80) + [box(IND, -1, -1, 81, 6)]
    found = figures(tmp_path, boxes)
    assert_only(found, "tm2", 0)


# Layouts that cannot be judged

def assert_refused(result):
    assert result.returncode != 0
    assert "check_rules:" in result.stderr
    assert " = " not in result.stdout


def test_missing_file(tmp_path):
    assert_refused(check(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    assert_refused(check(gds))


def test_text_file(tmp_path):
    gds = tmp_path / "notes.gds"
    gds.write_text("divot_core\n")
    assert_refused(check(gds))


def test_truncated_file(tmp_path):
    gds = draw(tmp_path, {"core": tie(0, 0, 2, 2) + nplus(5, 0, 10, 2)})
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    assert_refused(check(gds))


def test_missing_top_cell(tmp_path):
    gds = draw(tmp_path, {"core": nplus(0, 0, 1, 1)})
    assert_refused(check(gds, "--top", "divot_core"))


def test_empty_top_cell(tmp_path):
    gds = draw(tmp_path, {"core": []})
    assert_refused(check(gds))


def test_two_top_cells_need_a_choice(tmp_path):
    gds = draw(tmp_path, {"core": tie(0, 0, 2, 2) + nplus(5, 0, 10, 2), "other": nplus(0, 0, 1, 1)})
    assert_refused(check(gds))

    result = check(gds, "--top", "core")
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == pytest.approx(math.hypot(10 - CUT_EDGE, 0.92), abs=0.005)

    result = check(gds, "--top", "other")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["lu_b_worst_um"] == math.inf


def test_netlist_must_define_the_cell(tmp_path):
    gds = draw(tmp_path, {"core": tie(0, 0, 2, 2) + nplus(5, 0, 7, 2)})
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt CORE vdd vss\n.ends\n")
    result = check(gds, "--top", "core", "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["lu_b_violations"] == 0

    netlist.write_text("* extracted\n.subckt divot_mirror vdd vss\n.ends\n")
    assert check(gds, "--top", "core", "--netlist", str(netlist)).returncode != 0
    assert check(gds, "--top", "core", "--netlist", str(tmp_path / "missing.spice")).returncode != 0
