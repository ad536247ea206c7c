import re
from pathlib import Path

import pytest

from gauvra.errors import MeasureError
from gauvra.netcaps import OTA_PAIRS, capacitance, main, pair_table, spread

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "netcaps" / "pairs.spice"
PAIRS = (("inp", "inn"), ("outp", "outn"))


def test_capacitors_count_on_both_nets():
    total = capacitance(CASE.read_text())
    assert total["inp"] == pytest.approx(12.0e-15)
    assert total["inn"] == pytest.approx(11.9e-15)
    assert total["outn"] == pytest.approx(23.0e-15)
    assert total["vdd"] == pytest.approx(3.0e-15)


def test_spread_is_over_the_smaller_net():
    assert spread(103.0, 100.0) == pytest.approx(3.0)
    assert spread(100.0, 103.0) == pytest.approx(-3.0)
    rows = pair_table(capacitance(CASE.read_text()), PAIRS)
    assert [round(row[4], 3) for row in rows] == [0.84, -6.977]


def test_exit_status_follows_the_limit(tmp_path, capsys):
    assert main([str(CASE)]) == 1  # the OTA's pairs are not in this cell
    assert "no wiring on" in capsys.readouterr().err


def test_a_garbled_value_fails():
    text = CASE.read_text().replace("C4 outn vss 0.0215p", "C4 outn vss 21.5ff")
    with pytest.raises(MeasureError, match=":9:"):
        capacitance(text)


def test_a_short_card_and_a_missing_net_fail():
    with pytest.raises(MeasureError):
        capacitance(CASE.read_text().replace("C2 inp inn 2.0f", "C2 inp inn"))
    with pytest.raises(MeasureError, match="outn"):
        pair_table(capacitance(CASE.read_text().replace("outn", "outx")), PAIRS)
    with pytest.raises(MeasureError):
        capacitance("* no capacitors\n")


def test_pairs_are_the_layout_scripts():
    text = (ROOT / "layout" / "gauvra_ota.py").read_text()
    drawn = re.search(r"^PAIRS = \((.*?)\)\n", text, re.M | re.S)[1]
    pairs = tuple(re.findall(r'\("(\w+)", "(\w+)"\)', drawn))
    # the CMFB's own nets carry its instance name in the flat extraction
    named = tuple(tuple(f"xcmfb_{net}" if re.fullmatch(r"s[ab]\d", net) else net for net in pair) for pair in pairs)
    assert named == OTA_PAIRS
