
import pytest

from decoder import flow
from sim.ngspice import ROOT

CASES = ROOT / "tests" / "cases"


REPORT = (CASES / "decoder_slack.log").read_text()


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"ports inputs 10 outputs 58\ntimed inputs 10 outputs 58\n"
            f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


def test_slack_known_answer():
    slack = flow.parse_slack(REPORT)
    assert slack["setup"] == pytest.approx(1.6601758215844904)
    assert slack["hold"] == pytest.approx(2.1807751777217312)


@pytest.mark.parametrize("values, setup, hold", [
    ((0.5, 1.5, 2.0, -0.25), 0.5, -0.25),
    ((1.5, 0.5, -0.25, 2.0), 0.5, -0.25),
])
def test_worst_of_both_corners(values, setup, hold):
    assert flow.parse_slack(slack_report(*values)) == {"setup": setup, "hold": hold}


@pytest.mark.parametrize("line, garbled", [
    ("slack fast hold 2.1807751777217312", "slack fast hold two"),
    ("slack fast hold 2.1807751777217312", "slack typical hold 2.18"),
    ("slack fast hold 2.1807751777217312", "slack fast hold"),
    ("slack fast hold 2.1807751777217312", "slack slow hold 2.18"),
    ("timed inputs 10 outputs 58", "timed inputs 10"),
])
def test_garbled_slack_report_fails(line, garbled):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.parse_slack(REPORT.replace(line, garbled))


def test_missing_corner_fails():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("slack fast setup"))
    with pytest.raises(flow.FlowError, match="no fast setup"):
        flow.parse_slack(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="no port counts"):
        flow.parse_slack("")


def test_untimed_output_fails():
    text = REPORT.replace("timed inputs 10 outputs 58", "untimed sel[37]\ntimed inputs 10 outputs 57")
    with pytest.raises(flow.FlowError, match=r"untimed: sel\[37\]"):
        flow.parse_slack(text)


@pytest.mark.parametrize("ports", ["ports inputs 5 outputs 32", "ports inputs 10 outputs 42",
                                   "ports inputs 10 outputs 59"])
def test_wrong_port_count_fails(ports):
    timed = ports.replace("ports", "timed")
    text = REPORT.replace("ports inputs 10 outputs 58", ports).replace("timed inputs 10 outputs 58", timed)
    with pytest.raises(flow.FlowError, match="not 10 and 58"):
        flow.parse_slack(text)


def test_nothing_timed_fails():
    text = slack_report(*["1.0000000433293989e+39"] * 4).replace("timed inputs 10 outputs 58",
                                                                 "timed inputs 0 outputs 0")
    with pytest.raises(flow.FlowError, match="0 and 0 are timed"):
        flow.parse_slack(text)


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="not that of a timed path"):
        flow.parse_slack(slack_report(1.0, 1.0e30, 1.0, 1.0))


def test_drc_report_known_answer():
    assert flow.count_drc_report((CASES / "decoder_route_drc.rpt").read_text()) == 2


def test_violations_add_up():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 3}
    assert flow.count_violations(metrics, (CASES / "decoder_route_drc.rpt").read_text()) == 5


def test_clean_route():
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert flow.count_violations(metrics, "") == 0


def test_report_and_metrics_disagree():
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    with pytest.raises(flow.FlowError, match="lists 2 violations"):
        flow.count_violations(metrics, (CASES / "decoder_route_drc.rpt").read_text())


@pytest.mark.parametrize("antenna", [None, "0", -1, 1.5])
def test_missing_metric_fails(antenna):
    metrics = {"detailedroute__route__drc_errors": 0}
    if antenna is not None:
        metrics["detailedroute__antenna__violating__nets"] = antenna
    with pytest.raises(flow.FlowError, match="no count"):
        flow.count_violations(metrics, "")


def test_garbled_metrics_file_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_json(path)


def test_command_fails_without_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path / "flow")]) == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME is not set" in captured.err
    assert "slack" not in captured.out


def fake_flow(folder, recipe):
    (folder / "platforms" / "ihp-sg13g2" / "lib").mkdir(parents=True)
    (folder / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    return folder


@pytest.mark.parametrize("recipe, says", [("exit 3", "make failed"), ("true", "openroad failed")])
def test_command_fails_when_flow_fails(tmp_path, monkeypatch, capsys, recipe, says):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path / "orfs", recipe)))
    assert flow.main(["--work", str(tmp_path / "flow")]) == 1
    captured = capsys.readouterr()
    assert says in captured.err
    assert "slack" not in captured.out
