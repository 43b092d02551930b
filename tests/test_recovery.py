import math
import re

import numpy
import pytest

from benches import recovery
from benches.measure import MeasureError
from sim.ngspice import ROOT


def disturbed(release, tau, start=80e-6, until=200e-6, level=0.5):
    """0.5 V, pulled to 0 from `start` to `release`, then back as 1 - exp(-t/tau)."""
    time = numpy.arange(0, until + 1e-9, 0.1e-6)
    value = numpy.full_like(time, level)
    value[(time >= start) & (time < release)] = 0.0
    after = time >= release
    value[after] = level * (1 - numpy.exp(-(time[after] - release) / tau))
    return time, value


def test_recovery_of_an_exponential_return():
    # within 1% after tau ln(100)
    time, value = disturbed(85.2e-6, 5e-6)
    elapsed, level, peak = recovery.recovery_time(time, value, 80e-6, 85.2e-6, 190e-6)
    assert elapsed == pytest.approx(5e-6 * math.log(100), abs=0.15e-6)
    assert level == pytest.approx(0.5)
    assert peak == pytest.approx(0.5, abs=1e-3)


def test_slower_return_takes_longer():
    fast, _, _ = recovery.recovery_time(*disturbed(85.2e-6, 5e-6), 80e-6, 85.2e-6, 190e-6)
    slow, _, _ = recovery.recovery_time(*disturbed(85.2e-6, 10e-6), 80e-6, 85.2e-6, 190e-6)
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_overshoot_counts_from_above():
    time, value = disturbed(85.2e-6, 5e-6)
    value[(time >= 100e-6) & (time < 120e-6)] = 0.52
    elapsed, _, peak = recovery.recovery_time(time, value, 80e-6, 85.2e-6, 190e-6)
    assert elapsed == pytest.approx(120e-6 - 85.2e-6, abs=0.15e-6)
    assert peak == pytest.approx(0.52)


def test_output_that_never_returns_is_infinite():
    time, value = disturbed(85.2e-6, 5e-6)
    value[time >= 85.2e-6] = 0.05
    elapsed, _, _ = recovery.recovery_time(time, value, 80e-6, 85.2e-6, 190e-6)
    assert math.isinf(elapsed)


def test_record_short_of_the_window_fails():
    time, value = disturbed(85.2e-6, 5e-6, until=150e-6)
    with pytest.raises(MeasureError, match="does not cover"):
        recovery.recovery_time(time, value, 80e-6, 85.2e-6, 190e-6)


def test_dead_output_before_fails():
    time, value = disturbed(85.2e-6, 5e-6, level=0.0)
    with pytest.raises(MeasureError, match="not positive"):
        recovery.recovery_time(time, value, 80e-6, 85.2e-6, 190e-6)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "restart.txt"
    path.write_text("0 0.5\nnot numbers\n")
    with pytest.raises(MeasureError):
        recovery.print_recoveries(path, recovery.RESTART)


def test_printed_figures(tmp_path, capsys):
    time, value = disturbed(85.2e-6, 5e-6, until=300e-6)
    path = tmp_path / "restart.txt"
    numpy.savetxt(path, numpy.column_stack([time, value]))
    recovery.print_recoveries(path, recovery.RESTART)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["restart_us"]) == pytest.approx(23.03, abs=0.15)
    assert float(figures["kick_restart_us"]) == 0.0


def numbers(text):
    return {float(word[:-1]) * 1e-6 for word in re.findall(r"\b\d+(?:\.\d+)?u\b", text)}


def test_windows_follow_the_decks():
    restart = numbers((ROOT / "benches/restart.sp").read_text())
    for _, start, release, until in recovery.RESTART:
        assert any(abs(start - t) < 1e-12 for t in restart)
        assert any(abs(release - t) < 1e-12 for t in restart)
        assert any(abs(until - t) < 1e-12 for t in restart)
    dip = (ROOT / "benches/supply_dip.sp").read_text()
    assert "dip_at=70u" in dip and "dip2_at=230u" in dip and "tran 50n 390u" in dip
    harness = (ROOT / "benches/harness.inc").read_text()
    assert "dip_hold=50u dip_edge=1u" in harness
    for _, start, release, _ in recovery.DIP:
        assert release == pytest.approx(start + 52e-6)


def ramp_record(tmp_path, settle_at):
    """A 1 ms ramp whose output reaches 0.5 V at `settle_at` and stays."""
    time = numpy.arange(0, 1.13e-3 + 1e-9, 0.5e-6)
    value = numpy.where(time < settle_at, 0.5 * time / settle_at * 0.9, 0.5)
    path = tmp_path / "slow_ramp.txt"
    numpy.savetxt(path, numpy.column_stack([time, value]))
    return path


def test_slow_ramp_settled_before_its_end(tmp_path, capsys):
    recovery.print_slow_ramp(ramp_record(tmp_path, 0.7e-3))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ramp_settle_us"]) == 0.0
    assert float(figures["ramp_lead_us"]) == pytest.approx(300, abs=1)


def test_slow_ramp_settled_after_its_end(tmp_path, capsys):
    recovery.print_slow_ramp(ramp_record(tmp_path, 1.05e-3))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ramp_settle_us"]) == pytest.approx(50, abs=1)
    assert float(figures["ramp_lead_us"]) == 0.0
