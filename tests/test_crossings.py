import tomllib
from pathlib import Path

from gauvra import crossings, mismatch

CASES = Path(__file__).parent / "cases"


def test_summary_line_gives_every_figure():
    text = ("bandwidth ff_rc_high: f3=1.1791e+06..2.1519e+06, trim_code=6, f3db_mhz=1.8606\n"
            "row bandwidth, missed on the schematic: 1.86057 MHz (at least 1.9, at most 2.1) at ff_rc_high\n")
    found = crossings.figures(text, "bandwidth")
    assert found["trim_code"] == "6"
    assert found["f3db_mhz"] == "1.8606"
    assert crossings.figures(text, "startup") == {}


def test_crossings_are_corners_of_their_own_configuration():
    config = tomllib.loads(crossings.config_text())
    assert config["include"] == "signoff/gauvra.toml"
    names = [corner["name"] for corner in config["corner"]]
    assert len(names) == len(set(names)) == len(crossings.CROSSINGS)
    assert not {"tt", "ss_cold", "ff_hot"} & set(names)
    for corner in config["corner"]:
        assert corner.get("res") == corner.get("cap")


def test_mismatch_rows_are_stretch_and_sampled():
    config = tomllib.loads(mismatch.config_text())
    for row in config["spec"]:
        assert row["stretch"] is True
        assert row["samples"] == mismatch.SAMPLES
        assert row["corners"] == ["ss_cold"]


def test_per_sample_reads_signed_offset_and_fallback():
    samples = mismatch.per_sample(CASES / "mismatch_runs")
    assert samples["ss_cold_sample_3"]["vos_signed_mv"] == -1.25
    assert samples["ss_cold_sample_3"]["transient_ops"] == 1
    assert samples["ss_cold"]["cm_error_ota1_mv"] == 12.5
    assert "vos_signed_mv" not in samples["ss_cold"]


def test_nominal_run_is_not_a_sample():
    entry = {"samples": mismatch.per_sample(CASES / "mismatch_runs")}
    assert list(mismatch.drawn(entry)) == ["ss_cold_sample_3"]


def test_per_sample_reads_a_command_bench_and_its_ngspice_log():
    samples = mismatch.per_sample(CASES / "mismatch_runs_command")
    assert samples["ss_cold_sample_7"]["min_headroom_mv"] == 41.5
    assert samples["ss_cold_sample_7"]["transient_ops"] == 1
