from pathlib import Path

import pytest

from gauvra.sizer import SizerError
from gauvra.sizer.wiring import load_rc, rc_estimate, write_rc

CASE = Path(__file__).resolve().parent / "cases" / "netcaps" / "rc_nodes.spice"


def test_only_capacitance_to_ac_ground_loads_the_nodes():
    values = rc_estimate(CASE.read_text())
    assert values["vg1"] == pytest.approx(105e-15)
    assert values["out1"] == pytest.approx(400e-15)
    assert values["vg2"] == pytest.approx(50e-15)
    assert values["out2"] == pytest.approx(500e-15)


def test_a_node_with_no_wiring_fails():
    with pytest.raises(SizerError, match="outn"):
        rc_estimate(CASE.read_text().replace("C8 outn vss 500f\n", ""))


def test_written_values_read_back(tmp_path):
    path = tmp_path / "rc_wiring.toml"
    write_rc(rc_estimate(CASE.read_text()), path, "the case")
    assert load_rc(path)["out1"] == pytest.approx(400e-15)
    path.write_text(path.read_text().replace("out2 = ", "out3 = "))
    with pytest.raises(SizerError, match="out2"):
        load_rc(path)
