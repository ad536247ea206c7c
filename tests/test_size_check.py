from pathlib import Path

import pytest

from gauvra.sizer import SizerError
from gauvra.sizer.check import differences, main, netlist_sizes, result_sizes

ROOT = Path(__file__).resolve().parents[1]
RESULT = ROOT / "sizing" / "ota_result.toml"
NETLISTS = (ROOT / "circuits" / "ota.spice", ROOT / "circuits" / "cmfb.spice")


@pytest.fixture(scope="module")
def committed():
    return result_sizes(RESULT.read_text(), RESULT.name)


def test_equal_sizes_pass(committed):
    assert differences(committed, dict(committed), "rerun") == []
    assert "XM1" in committed and "XCCP" in committed and "XRZN" in committed


def test_one_changed_width_fails(committed):
    changed = dict(committed)
    width, length, fingers = changed["XMP5"]
    changed["XMP5"] = (width + 0.01, length, fingers)
    lines = differences(committed, changed, "rerun")
    assert len(lines) == 1 and lines[0].startswith("XMP5:")


def test_changed_fingers_and_lead_resistor_fail(committed):
    changed = dict(committed)
    width, length, fingers = changed["XMT"]
    changed["XMT"] = (width, length, fingers + 2)
    width, length, fingers = changed["XRZP"]
    changed["XRZP"] = (width, length * 2, fingers)
    assert [line.split(":")[0] for line in differences(committed, changed, "rerun")] == ["XMT", "XRZP"]


def test_a_missing_device_fails(committed):
    shorter = {name: size for name, size in committed.items() if name != "XMN11"}
    assert differences(committed, shorter, "rerun") == ["XMN11: missing in rerun"]
    assert differences(shorter, committed, "rerun") == ["XMN11: in rerun only"]


def test_committed_netlists_carry_the_committed_sizes(committed):
    sized = netlist_sizes(committed, [path.read_text() for path in NETLISTS])
    assert differences(committed, sized, "netlists") == []


def test_garbled_and_truncated_results_fail():
    text = RESULT.read_text()
    with pytest.raises(SizerError):
        result_sizes("[[device]]\nname = \"XM1\"\nw = ", "cut")
    with pytest.raises(SizerError, match="no devices"):
        result_sizes(text.split("[[device]]")[0], "header only")
    with pytest.raises(SizerError, match="lacks"):
        result_sizes(text.replace('nf = ', 'fingers = ', 1), "renamed")


def test_command_fails_on_another_rerun(tmp_path, capsys):
    text = RESULT.read_text()
    other = tmp_path / "rerun.toml"
    other.write_text(text.replace('name = "XMP13"\ngroup = "xmp13"\nw = ', 'name = "XMP13"\ngroup = "xmp13"\nw = 1', 1))
    assert main(["--rerun", str(other)]) == 1
    assert "XMP13" in capsys.readouterr().err
    same = tmp_path / "same.toml"
    same.write_text(text)
    assert main(["--rerun", str(same)]) == 0
    assert main(["--rerun", str(tmp_path / "missing.toml")]) == 1
