import pytest

from sim import ngspice, settle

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
    values = settle.read_last_point(path)
    assert values["v(vref)"] == pytest.approx(0.5001656630040741)
    assert values["i(vdd)"] == pytest.approx(-3.54e-6)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(ngspice.BenchError):
        settle.read_last_point(path)


def test_raw_with_nan_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW.replace("5.001656630040741e-01", "nan"))
    with pytest.raises(ngspice.BenchError):
        settle.read_last_point(path)


def test_nodesets_keep_nets_only():
    text = settle.nodesets({"v(vref)": 0.5, "v(xdut.vg)": 0.8, "v(n.xdut.xq1.qnpn#ci)": 0.51,
                             "i(vdd)": -3.5e-6, "time": 1.5e-4})
    assert text.splitlines() == [".nodeset v(vref)=0.5", ".nodeset v(xdut.vg)=0.8"]


def test_no_nets_fails():
    with pytest.raises(ngspice.BenchError):
        settle.nodesets({"time": 1.5e-4})


def test_bipolars_off_once_each():
    voltages = {"v(q.xdut.xcore.x221.qnpn13g2#collci)": 0.43, "v(q.xdut.xcore.x221.qnpn13g2#substrate)": 0.0,
                "v(q.xdut.xstartup.xq_t[1].qnpn13g2#collci)": 0.01, "v(xdut.xcore.x221.s1)": 0.0,
                "v(n.xdut.xcore.x30.nr1#i1)": 0.5, "v(vref)": 0.5, "time": 3e-4}
    assert settle.bipolars_off(voltages) == ["alter q.xdut.xcore.x221.qnpn13g2 off=1",
                                             "alter q.xdut.xstartup.xq_t[1].qnpn13g2 off=1"]
    assert settle.bipolars_off({"v(vref)": 0.5}) == []


def test_bench_starts_bipolars_off_before_its_check(tmp_path, monkeypatch):
    (tmp_path / "bipolars_off.txt").write_text("alter q.xdut.xq1.qnpn13g2 off=1\n")

    def fake_ngspice(deck, folder, log_name):
        return "divot_settled_check 0.5004\n"

    monkeypatch.setattr(settle, "run_ngspice", fake_ngspice)
    settle.bench(tmp_path, "header.spice", "cells.spice", ["Xdut vdd 0 vref divot"], ["ac dec 20 1 1meg"], 500.0)
    control = (tmp_path / "bench.sp").read_text().split(".control\n")[1].splitlines()
    assert control[:4] == ["alter q.xdut.xq1.qnpn13g2 off=1", "op", 'echo "divot_settled_check $&v(vref)"',
                           "ac dec 20 1 1meg"]
    with pytest.raises(ngspice.BenchError):
        settle.bench(tmp_path, "header.spice", "cells.spice", [], [], 501.5)


def test_split_deck():
    deck = "title\n.include spice/divot.spice\nXdut a b divot\n.control\nop\n.endc\n.end\n"
    circuit, control = ngspice.split_deck(deck)
    assert circuit == [".include spice/divot.spice", "Xdut a b divot"]
    assert control == ["op"]
    assert ngspice.absolute_includes(circuit)[0] == f".include {ngspice.ROOT / 'spice/divot.spice'}"


def test_deck_without_control_fails():
    with pytest.raises(ngspice.BenchError):
        ngspice.split_deck("title\nR1 a 0 1k\n.end\n")


def test_signoff_parameters_follow_the_harness():
    assert ngspice.parameters({"SIGNOFF_ILOAD": "1u", "SIGNOFF_VDD": "1.2"}) == [".param iload=1u"]
    assert ngspice.parameters({"SIGNOFF_SLOPE": "3", "SIGNOFF_SINK_WINDOW": "1"}) == [".param slope=3",
                                                                                      ".param sink_window=1"]


def test_retry_options_go_before_control():
    deck = "title\nR1 a 0 1k\n.option method=gear\n.control\ntran 1n 1u\n.endc\n.end\n"
    lines = ngspice.with_options(deck, ("method=trap", "trtol=20")).splitlines()
    assert lines.index(".option method=trap") == lines.index(".control") - 2
    assert lines.index(".option trtol=20") == lines.index(".control") - 1
    assert lines.index(".option method=trap") > lines.index(".option method=gear")


def test_retry_without_control_goes_before_end():
    lines = ngspice.with_options("title\nR1 a 0 1k\n.end\n", ("method=trap",)).splitlines()
    assert lines[-2:] == [".option method=trap", ".end"]


def test_retry_of_a_deck_with_no_end_fails():
    with pytest.raises(ngspice.BenchError):
        ngspice.with_options("title\nR1 a 0 1k\n", ("method=trap",))


def test_stop_printed_on_a_model_note_line_is_an_error():
    lines = ["OSDI(debug) n.xr155.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
             "OSDI(debug) n.xr155.nr1: WdoAnalyses: TRAN:  Timestep too small; time = 4.0015e-06",
             "tran simulation(s) aborted"]
    errors = ngspice.error_lines(lines)
    assert errors == lines[1:]
    assert ngspice.stopped(errors)
    assert ngspice.error_lines(lines[:1]) == []


def test_stopped_run_is_told_from_other_errors():
    assert ngspice.stopped(["doAnalyses: TRAN:  Timestep too small; time = 4.3e-06"])
    assert not ngspice.stopped(["Error: unknown subckt: xdut"])


def test_environment_read_and_missing(tmp_path):
    header, netlist, folder = ngspice.environment(
        {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path)})
    assert (header, netlist, folder) == ("h.spice", "n.spice", tmp_path)
    with pytest.raises(ngspice.BenchError):
        ngspice.environment({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_DIR": str(tmp_path)})


def test_deck_written_with_its_spiceinit(tmp_path):
    deck = ngspice.write_deck(tmp_path, "bench.sp", "title\n.end\n")
    assert deck.read_text() == "title\n.end\n"
    assert "r3_cmc.osdi" in (tmp_path / ".spiceinit").read_text()


def test_restore_is_the_harness_setting():
    harness = (ngspice.ROOT / "benches" / "harness.inc").read_text().lower()
    assert f".option {ngspice.RESTORE[0]}" in harness


def test_spice_numbers():
    assert ngspice.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert ngspice.spice_number("50n") == pytest.approx(50e-9)
    assert ngspice.spice_number("1meg") == pytest.approx(1e6)
    assert ngspice.spice_number("2e-6") == pytest.approx(2e-6)
    with pytest.raises(ngspice.BenchError):
        ngspice.spice_number("abc")


def test_step_limited_only_where_larger():
    assert ngspice.limited_step("  tran 0.5u 150u 149u 0.5u", 0.1e-6) == "  tran 0.5u 150u 149u 1e-07"
    # startup.sp's own step is 50 ns already, so the limit leaves it
    assert ngspice.limited_step("tran 50n 160u", 0.1e-6) == "tran 50n 160u 0 5e-08"
    assert ngspice.limited_step("tran 1u 100u 0 1u uic", 0.1e-6) == "tran 1u 100u 0 1e-07 uic"
    assert ngspice.limited_step("echo tran", 0.1e-6) == "echo tran"
    with pytest.raises(ngspice.BenchError):
        ngspice.limited_step("tran 1u", 0.1e-6)


def test_step_limit_with_a_control_vector_as_stop():
    assert ngspice.limited_step("tran 0.5u $&stop_time 0 0.5u", 0.1e-6) == "tran 0.5u $&stop_time 0 1e-07"
    # without its own largest step the stop must be a number
    with pytest.raises(ngspice.BenchError):
        ngspice.limited_step("tran 0.5u $&stop_time", 0.1e-6)
    with pytest.raises(ngspice.BenchError):
        ngspice.limited_step("tran 0.5u $&stop_time 0 fast", 0.1e-6)


def test_retry_limits_steps_in_control_only():
    deck = "title\n* tran 1u 2u\n.control\ntran 0.5u 200u 199u 0.5u\n.endc\n.end\n"
    lines = ngspice.retry_text(deck, ("method=trap",), 0.1e-6).splitlines()
    assert lines[1] == "* tran 1u 2u"
    assert "tran 0.5u 200u 199u 1e-07" in lines
    assert lines.index(".option method=trap") < lines.index(".control")


def test_figures_of_an_output_file(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("settled: a note\nidd_ua = 3.5\npm_deg = 80.1\n")
    assert ngspice.read_figures(path) == {"idd_ua": 3.5, "pm_deg": 80.1}
    path.write_text("idd_ua = 3.5\nidd_ua = 3.6\n")
    with pytest.raises(ngspice.BenchError, match="twice"):
        ngspice.read_figures(path)
    with pytest.raises(ngspice.BenchError):
        ngspice.read_figures(tmp_path / "absent.log")
