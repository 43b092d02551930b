import re

import pytest

from records import crossings
from sim.ngspice import ROOT


def test_opening_names_the_trim_range():
    text = crossings.opening("eeb6661", "")
    assert "on commit eeb6661, on the schematic" in text
    assert "465.2 to 543.4 mV for vref" in text
    assert "after first reaching 465.2 mV," in text
    assert "with uncommitted changes" in crossings.opening("eeb6661", " M doc/crossings.rst")


@pytest.mark.parametrize("commit", ["", None, "eeb 6661", "eeb6661\n"])
def test_opening_refuses_a_missing_or_garbled_commit(commit):
    with pytest.raises(ValueError):
        crossings.opening(commit, "")


def test_record_opens_as_the_script_writes():
    lines = (ROOT / "doc" / "crossings.rst").read_text().splitlines()
    match = re.match(r"Made by ``make crossings`` on commit (\w+)( with uncommitted changes)?,", lines[3])
    assert match
    assert lines[3] == crossings.opening(match.group(1), match.group(2))


def test_usage_refused():
    with pytest.raises(SystemExit):
        crossings.main(["--record-only"])
    with pytest.raises(SystemExit):
        crossings.main(["eeb6661"])
