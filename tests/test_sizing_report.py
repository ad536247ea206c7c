import json

import pytest

from gauvra.sizer import SizerError
from gauvra.sizer.report import effect_rows, groups, moved, variant

RESULT = """
[run]
supply_current_a = 0.0013
[compensation]
cc_f = 8.3e-12
cc_w = 64.29
rz_ohm = 640.5
rz_l = 2.71
[[device]]
name = "XM1"
group = "xm1"
w = 958.0
l = 0.63
nf = 40
[[device]]
name = "XM2"
group = "xm1"
w = 958.0
l = 0.63
nf = 40
[[device]]
name = "XM1H"
group = "helper"
"""


def test_groups_take_the_first_device_and_skip_the_helpers(tmp_path):
    import tomllib
    assert groups(tomllib.loads(RESULT)) == {"xm1": (958.0, 0.63, 40)}
    with pytest.raises(SizerError):
        groups({"device": [{"name": "XM1H", "group": "helper"}]})


def test_moved_catches_a_one_percent_change_either_way():
    assert not moved((100.0, 1.0, 4), (100.5, 1.0, 4))
    assert moved((100.0, 1.0, 4), (101.0, 1.0, 4))
    assert moved((102.0, 1.0, 4), (100.0, 1.0, 4))
    assert moved((100.0, 1.0, 4), (100.0, 1.0, 5))


def test_rows_name_only_the_groups_that_moved():
    base = {"sizes": {"xm1": (958.0, 0.63, 40), "xmp5": (177.66, 0.26, 6)}, "cc": None}
    run = {"sizes": {"xm1": (958.0, 0.63, 40), "xmp5": (218.16, 0.26, 6)}, "cc": None}
    rows = effect_rows(base, run)
    assert [row[0] for row in rows] == ["XMP5"]
    assert rows[0][3] == "+22.8 %"


def test_a_variant_without_its_group_fails():
    with pytest.raises(SizerError):
        effect_rows({"sizes": {"xm1": (1.0, 1.0, 1)}, "cc": None}, {"sizes": {}, "cc": None})


def test_variant_reads_a_finished_run_or_a_stop_record(tmp_path):
    (tmp_path / "body").mkdir()
    (tmp_path / "body" / "ota_result.toml").write_text(RESULT)
    assert variant("body", tmp_path)["stopped"] is None

    (tmp_path / "bins").mkdir()
    (tmp_path / "bins" / "stopped.json").write_text(json.dumps(
        {"error": "XMP5 out of saturation", "iteration": 4, "size": {"xm1": [819.9, 0.8866, 40]}}))
    run = variant("bins", tmp_path)
    assert "iteration 4" in run["stopped"]
    assert run["sizes"]["xm1"] == (819.9, 0.8866, 40)

    with pytest.raises(SizerError):
        variant("mim", tmp_path)
    (tmp_path / "lead").mkdir()
    (tmp_path / "lead" / "stopped.json").write_text(json.dumps({"error": "x", "iteration": 0, "size": {}}))
    with pytest.raises(SizerError):
        variant("lead", tmp_path)


def test_tables_name_their_run_or_fail(tmp_path):
    from gauvra.sizer.report import tables
    result = tmp_path / "result.toml"
    result.write_text(RESULT)
    with pytest.raises(SizerError, match="run.txt"):
        tables(result, tmp_path)
    (tmp_path / "run.txt").write_text("2026-12-25 13:30 UTC, commit abc1234\n")
    for effect in ("bins", "body", "mim", "lead"):
        (tmp_path / effect).mkdir()
        (tmp_path / effect / "ota_result.toml").write_text(RESULT)
    assert "started 2026-12-25 13:30 UTC, commit abc1234" in tables(result, tmp_path)
