
import pytest

from decoder import write_spice as writer
from sim.ngspice import ROOT

CASES = ROOT / "tests" / "cases"



@pytest.fixture(scope="module")
def cells():
    return writer.read_cell_ports(writer.default_cells_path())


def test_kit_port_order(cells):
    assert cells["sg13g2_nor2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert cells["sg13g2_tielo"] == ["L_LO", "VDD", "VSS"]


def test_tiny_netlist_known_answer(cells):
    text = writer.write_subckt((CASES / "tiny_mapped.v").read_text(), cells, source="tiny_mapped.v")
    assert text == (CASES / "tiny_expected.spice").read_text()


def test_unknown_cell_fails(cells):
    with pytest.raises(writer.NetlistError, match="sg13g2_and2_7"):
        writer.write_subckt((CASES / "unknown_cell.v").read_text(), cells)


def test_garbled_netlist_fails(cells):
    with pytest.raises(writer.NetlistError, match="end of file"):
        writer.write_subckt((CASES / "garbled.v").read_text(), cells)


def test_command_fails_without_output(tmp_path, capsys):
    output = tmp_path / "decoder.spice"
    assert writer.main([str(CASES / "unknown_cell.v"), str(output)]) == 1
    assert "sg13g2_and2_7" in capsys.readouterr().err
    assert not output.exists()


def top_connections(name):
    """Nets of one instance in spice/divot.spice, continuation lines joined."""
    text = (ROOT / "spice" / "divot.spice").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0][1:]


def test_decoder_ports_match_the_top(cells):
    # the top wires the decoder by position, so its subcircuit must list every port in this order
    text = writer.write_subckt((ROOT / "build" / "decoder" / "divot_decoder.v").read_text(), cells)
    header = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
    expected = ([f"trim{k}" for k in range(5)] + ["trim_sink"] + [f"trim_slope{k}" for k in range(4)]
                + [f"sel{k}" for k in range(42)] + [f"slope_sel{k}" for k in range(16)] + ["vdd", "vss"])
    assert header[2:] == expected
    assert top_connections("Xdecoder") == expected + ["divot_decoder"]
    assert top_connections("Xladder") == ["vdd", "vss", "top", "tap"] + expected[10:52] + ["divot_ladder"]
