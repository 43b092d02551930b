import math

import pytest

from benches import codes
from divot import trim
from sim import run
from sim.ngspice import BenchError


def test_given_parameter_lines():
    assert run.parameter_lines({"taps": 42, "window": 2e-05}) == [".param taps=42", ".param window=2e-05"]
    assert run.parameter_lines({}) == []


@pytest.mark.parametrize("values", [{"taps x": 42}, {"": 42}, {"taps": math.nan}, {"taps": None},
                                    {"taps": "42"}, {"taps": True}])
def test_garbled_parameters_refused(values):
    with pytest.raises(BenchError):
        run.parameter_lines(values)


def test_run_gives_the_deck_its_parameters(tmp_path, monkeypatch):
    written = {}

    def fake_ngspice(deck, folder, log_name):
        written["text"] = deck.read_text()
        return "max_error_mv = 0.1\n"

    monkeypatch.setattr(run, "run_ngspice", fake_ngspice)
    run.run("benches/codes.sp", "header.spice", "cells.spice", tmp_path, given={"taps": 42})
    lines = written["text"].splitlines()
    assert ".param taps=42" in lines
    assert any(line.startswith(".csparam taps={taps}") for line in lines)
    assert lines.index(".param taps=42") < lines.index(".control")


def test_codes_gives_the_tap_count_of_divot_trim(monkeypatch):
    calls = []
    monkeypatch.setattr(codes.run, "main", lambda *args, **kwargs: calls.append(kwargs) or 0)
    assert codes.main([]) == 0
    assert calls[0]["given"] == {"taps": trim.HIGHEST_TAP - trim.LOWEST_TAP + 1} == {"taps": 42}


def test_codes_deck_types_no_tap_count():
    text = (run.ROOT / "benches" / "codes.sp").read_text()
    assert "42" not in text and "940u" not in text
