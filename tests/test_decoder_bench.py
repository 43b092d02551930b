import os
import stat

import pytest

from decoder import bench
from sim.ngspice import ROOT

CASES = ROOT / "tests" / "cases"


GOOD_OUTPUT = """FAIL at 3 ns: code 1
checks = 4002
failures = 2
unknowns = 5
decoder_tb.sv:97: $finish called at 1986000 (1ps)
"""


def test_parse_known_answer():
    assert bench.parse_output(GOOD_OUTPUT) == {"checks": 4002, "failures": 2, "unknowns": 5}


@pytest.mark.parametrize("line, garbled", [
    ("failures = 2", "failures = 2.5"),
    ("failures = 2", "failures=2"),
    ("failures = 2", "failures = -1"),
    ("failures = 2", "failures = lots"),
    ("unknowns = 5", "unknowns = 0 0"),
    ("checks = 4002", "checks ="),
])
def test_garbled_line_fails(line, garbled):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.parse_output(GOOD_OUTPUT.replace(line, garbled))


@pytest.mark.parametrize("name", ["checks", "failures", "unknowns"])
def test_missing_line_fails(name):
    text = "\n".join(line for line in GOOD_OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(bench.BenchError, match=f"printed no {name}"):
        bench.parse_output(text)


def test_empty_output_fails():
    with pytest.raises(bench.BenchError, match="printed no"):
        bench.parse_output("")


def test_repeated_line_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_output(GOOD_OUTPUT + "failures = 0\n")


def test_no_checks_fails():
    with pytest.raises(bench.BenchError, match="no checks"):
        bench.parse_output(GOOD_OUTPUT.replace("checks = 4002", "checks = 0"))


def test_two_taps_swapped(tmp_path):
    # Taps 13 and 14 are codes 3 and 4 of the first window and 13 and 14 of the sink window. Each
    # of the four ladder codes is checked 252 times in the two sweeps of ladder steps, and codes 4
    # and 46 (window 1 code 14) 30 times more as the ladder codes held in the slope sweep.
    counts = bench.run_bench("swapped", [CASES / "decoder_two_taps_swapped.sv"], tmp_path)
    assert counts == {"checks": 33218, "failures": 4 * 252 + 2 * 30, "unknowns": 0}


def test_slope_pair_swapped(tmp_path):
    # slope codes 9 and 10, each checked 1038 times over the three sweeps
    counts = bench.run_bench("slope", [CASES / "decoder_slope_pair_swapped.sv"], tmp_path)
    assert counts == {"checks": 33218, "failures": 2076, "unknowns": 0}


def test_floating_tap(tmp_path):
    # 16609 states (power-up and two for each of 8304 steps), each with one z and one failed check
    counts = bench.run_bench("floating", [CASES / "decoder_undriven_tap.sv"], tmp_path)
    assert counts == {"checks": 33218, "failures": 16609, "unknowns": 16609}


def test_missing_source_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.run_bench("rtl", [tmp_path / "absent.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module divot_decoder (input logic [4:0] trim, output logic [41:0] sel);\n")
    with pytest.raises(bench.BenchError, match="iverilog failed"):
        bench.run_bench("broken", [source], tmp_path)


def fake_vvp(folder, text, code=0):
    script = folder / "vvp"
    script.write_text(f"#!/bin/sh\nprintf '%s' '{text}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("text, code", [("failures = 0\\nunknowns = 0\\n", 0),
                                        ("checks = 4002\\nfailures = none\\nunknowns = 0\\n", 0),
                                        ("checks = 4002\\nfailures = 0\\nunknowns = 0\\n", 1)])
def test_command_fails_on_bad_simulation(tmp_path, monkeypatch, capsys, text, code):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_vvp(tools, text, code)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert bench.main(["--rtl", str(CASES / "decoder_two_taps_swapped.sv"), "--folder", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_command_fails_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--folder", str(tmp_path)]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_command_fails_without_netlist(tmp_path, capsys):
    assert bench.main(["--netlist", str(tmp_path / "absent.v"), "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "absent.v does not exist" in captured.err


def test_command_fails_without_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert bench.main(["--folder", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
