import pytest

from divot import settled

RAW = """Title: two points
Date: Fri Dec 25 13:22:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vref)\tvoltage
\t2\tv(xdut.vg)\tvoltage
\t3\tv(n.xdut.xq1.qnpn#ci)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t1.49e-04
\t4.990000000000000e-01
\t8.000000000000000e-01
\t5.000000000000000e-01
\t-3.500000000000000e-06

 1\t1.50e-04
\t5.001656630040741e-01
\t8.006674645277057e-01
\t5.100000000000000e-01
\t-3.540000000000000e-06
"""


def test_last_point_of_raw(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    values = settled.read_last_point(path)
    assert values["v(vref)"] == pytest.approx(0.5001656630040741)
    assert values["i(vdd)"] == pytest.approx(-3.54e-6)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(settled.BenchError):
        settled.read_last_point(path)


def test_raw_with_nan_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW.replace("5.001656630040741e-01", "nan"))
    with pytest.raises(settled.BenchError):
        settled.read_last_point(path)


def test_nodesets_keep_nets_only():
    text = settled.nodesets({"v(vref)": 0.5, "v(xdut.vg)": 0.8, "v(n.xdut.xq1.qnpn#ci)": 0.51,
                             "i(vdd)": -3.5e-6, "time": 1.5e-4})
    assert text.splitlines() == [".nodeset v(vref)=0.5", ".nodeset v(xdut.vg)=0.8"]


def test_no_nets_fails():
    with pytest.raises(settled.BenchError):
        settled.nodesets({"time": 1.5e-4})


def test_split_deck():
    deck = "title\n.include spice/divot.spice\nXdut a b divot\n.control\nop\n.endc\n.end\n"
    circuit, control = settled.split_deck(deck)
    assert circuit == [".include spice/divot.spice", "Xdut a b divot"]
    assert control == ["op"]
    assert settled.absolute_includes(circuit)[0] == f".include {settled.ROOT / 'spice/divot.spice'}"


def test_deck_without_control_fails():
    with pytest.raises(settled.BenchError):
        settled.split_deck("title\nR1 a 0 1k\n.end\n")


def test_signoff_parameters_follow_the_harness():
    assert settled.parameters({"SIGNOFF_ILOAD": "1u", "SIGNOFF_VDD": "1.2"}) == [".param iload=1u"]


def test_retry_names_the_other_method_before_control():
    deck = "title\nR1 a 0 1k\n.option method=gear\n.control\ntran 1n 1u\n.endc\n.end\n"
    lines = settled.other_method(deck).splitlines()
    assert settled.METHODS == ("gear", "trap")
    assert lines.index(".option method=trap") == lines.index(".control") - 1
    assert lines.index(".option method=trap") > lines.index(".option method=gear")


def test_retry_without_control_goes_before_end():
    lines = settled.other_method("title\nR1 a 0 1k\n.end\n").splitlines()
    assert lines[-2:] == [".option method=trap", ".end"]


def test_retry_of_a_deck_with_no_end_fails():
    with pytest.raises(settled.BenchError):
        settled.other_method("title\nR1 a 0 1k\n")


def test_environment_read_and_missing(tmp_path):
    header, netlist, folder = settled.environment(
        {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path)})
    assert (header, netlist, folder) == ("h.spice", "n.spice", tmp_path)
    with pytest.raises(settled.BenchError):
        settled.environment({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_DIR": str(tmp_path)})


def test_deck_written_with_its_spiceinit(tmp_path):
    deck = settled.write_deck(tmp_path, "bench.sp", "title\n.end\n")
    assert deck.read_text() == "title\n.end\n"
    assert "r3_cmc.osdi" in (tmp_path / ".spiceinit").read_text()


def test_harness_names_the_first_method():
    harness = (settled.ROOT / "benches" / "harness.inc").read_text().lower().split()
    assert f"method={settled.METHODS[0]}" in harness
