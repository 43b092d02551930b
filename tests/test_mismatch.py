import pytest

from sim import mismatch

NETLIST = """* cells
.subckt divot_core vdd vss va vb vg nbias
XQ1_1 va va vss vss npn13G2 Nx=1 selft=0
XQ1_2 va va vss vss npn13G2 Nx=1 selft=0
XQ2_1 e2 e2 vss vss npn13G2 Nx=1 selft=0
XR1H_1 vb r1 vss rhigh w=0.5e-6 l=16.66e-6 m=1 b=0
XR1P_1 r1 e2 vss rppd w=0.5e-6 l=14.12e-6 m=1 b=0
XMN_INA s1 va tail vss sg13_lv_nmos w=8u l=2u ng=1 m=1
XMP_LOADA s1 s1 vdd vdd sg13_lv_pmos
+ w=1u l=8u ng=1 m=1
XCC miller vg cap_cmim w=80e-6 l=80e-6 m=1
.ends
.subckt divot_mirror vdd vss vg va vb top nbias ibuf
XRADEG[0] vdd source_a vss rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XM_A va vg source_a vdd sg13_lv_pmos w=9u l=9u ng=3 m=1
XRBDEG[0] vdd source_b vss rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XM_B vb vg source_b vdd sg13_lv_pmos w=9u l=9u ng=3 m=1
XM_O top vg vdd vdd sg13_lv_pmos w=9u l=9u ng=3 m=1 mm_ok=1
XRAMP[0] vdd source_amp vss rhigh w=0.5e-6 l=126.64e-6 m=1 b=0
XM_AMP nbias vg source_amp vdd sg13_lv_pmos w=2.25u l=9u ng=1 m=1
XM_BUF ibuf vg vdd vdd sg13_lv_pmos w=3u l=9u ng=1 m=1
.ends
.subckt divot_ladder vdd vss top tap sel0
XR1 ladder1 vss vss rhigh w=1e-6 l=5.525e-6 m=1 b=0
XR2 top ladder1 vss rhigh w=1e-6 l=5.525e-6 m=1 b=0
XMN0 ladder1 sel0 tap vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
.subckt divot_startup vdd vss vg
XQ_S_1 sense sense vss vss npn13G2 Nx=1 selft=0
XMP_COPY sense vg vdd vdd sg13_lv_pmos w=3u l=9u ng=1 m=1
.ends
Xwire vg 0 cparasitic c=25f
"""

INSTANCES = ["XQ1_1", "XQ1_2", "XQ2_1", "XR1H_1", "XR1P_1", "XMN_INA", "XMP_LOADA", "XCC",
             "XM_A", "XM_B", "XM_O", "XM_AMP", "XM_BUF", "XRADEG[0]", "XRBDEG[0]", "XRAMP[0]", "XR1", "XR2", "XMN0", "XQ_S_1", "XMP_COPY"]

ON = {
    "npn": {"XQ1_1", "XQ1_2", "XQ2_1"},
    "mirror": {"XM_A", "XM_B", "XM_O", "XRADEG[0]", "XRBDEG[0]"},
    "amplifier": {"XMN_INA", "XMP_LOADA"},
    "resistors": {"XR1H_1", "XR1P_1", "XR1", "XR2"},
}


def statement_of(text, name):
    """The instance's lines joined, continuation included."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:1] == [name])
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return " ".join(lines[start:end])


def turned_off(text):
    return {name for name in INSTANCES if "mm_ok=0" in statement_of(text, name)}


@pytest.mark.parametrize("group", sorted(ON))
def test_each_group_keeps_exactly_its_devices(tmp_path, group):
    text, on, off = mismatch.restrict(group, NETLIST, tmp_path)
    assert turned_off(text) == set(INSTANCES) - ON[group]
    assert on == len(ON[group])
    assert off == len(INSTANCES) - len(ON[group])
    assert "Xwire vg 0 cparasitic c=25f\n" in text


def test_continuation_gets_the_parameter_on_its_last_line(tmp_path):
    text, _, _ = mismatch.restrict("npn", NETLIST, tmp_path)
    assert "+ w=1u l=8u ng=1 m=1 mm_ok=0\n" in text


def test_existing_mm_ok_is_replaced(tmp_path):
    text, _, _ = mismatch.restrict("npn", NETLIST, tmp_path)
    assert statement_of(text, "XM_O").count("mm_ok") == 1
    assert "mm_ok=0" in statement_of(text, "XM_O")


def test_more_units_and_new_names_follow(tmp_path):
    units = "".join(f"XQ1_{k} va va vss vss npn13G2 Nx=1 selft=0\n" for k in range(3, 25))
    mirror_units = "XM_A_2 va vg vdd vdd sg13_lv_pmos w=9u l=9u ng=3 m=1\n"
    netlist = (NETLIST.replace("XQ2_1 ", units + "XQ2_1 ")
               .replace("XM_B ", mirror_units + "XM_B "))
    _, on, _ = mismatch.restrict("npn", netlist, tmp_path)
    assert on == 3 + 22
    text, on, _ = mismatch.restrict("mirror", netlist, tmp_path)
    assert on == 4 + 2
    assert "mm_ok=0" in statement_of(text, "XM_AMP")


def test_included_file_is_copied_when_it_changes(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt wire a b\nR1 a b 1\n.ends\n")
    out = tmp_path / "out"
    out.mkdir()
    deck = f'title\n.include "{cells}"\n.include {plain}\n.end\n'
    text, on, _ = mismatch.restrict("npn", deck, out)
    include_lines = [line for line in text.splitlines() if line.startswith(".include")]
    assert include_lines[1] == f".include {plain}"
    copy = include_lines[0].split()[1]
    assert copy.startswith(str(out))
    assert turned_off(open(copy).read()) == set(INSTANCES) - ON["npn"]
    assert on == 3
    assert cells.read_text() == NETLIST


def test_unknown_group_fails(tmp_path):
    with pytest.raises(mismatch.GroupError, match="unknown"):
        mismatch.restrict("bipolars", NETLIST, tmp_path)
    with pytest.raises(mismatch.GroupError, match="unknown"):
        mismatch.restrict("", NETLIST, tmp_path)


def test_group_with_no_instance_fails(tmp_path):
    netlist = NETLIST.replace(".subckt divot_ladder", ".subckt other_ladder")
    with pytest.raises(mismatch.GroupError, match="divot_ladder"):
        mismatch.restrict("resistors", netlist, tmp_path)
    with pytest.raises(mismatch.GroupError, match="no instance"):
        mismatch.restrict("npn", "title\n.end\n", tmp_path)


@pytest.mark.parametrize("netlist", [
    NETLIST + ".ends\n",
    NETLIST.replace(".ends\n.subckt divot_startup", ".subckt divot_startup"),
    "+ w=1u\n" + NETLIST,
    NETLIST.replace("XM_BUF ibuf vg vdd vdd sg13_lv_pmos w=3u l=9u ng=1 m=1", "XM_BUF w=3u"),
    NETLIST + ".include absent_file.spice\n",
])
def test_garbled_netlist_fails(tmp_path, netlist):
    with pytest.raises(mismatch.GroupError):
        mismatch.restrict("npn", netlist, tmp_path)
