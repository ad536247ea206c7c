import os

import pytest

from gauvra.datasheet import CODES, figures, list_table, run_identity, trim_codes
from gauvra.errors import MeasureError


def log(edges, chosen=4):
    lines = ["trim search: output common mode 1.1 V at 27 C and 1.8 V", f"trim_code = {chosen}"]
    lines += [f"f3db_mhz_code_{code} = {edge}" for code, edge in zip(CODES, edges)]
    return "\n".join(lines) + "\n"


EDGES = [1.53, 1.62, 1.73, 1.85, 1.99, 2.15, 2.33, 2.56]


def test_codes_in_order():
    edges, chosen = trim_codes(log(EDGES, 4))
    assert edges == EDGES
    assert chosen == 4


def test_codes_keep_their_own_edge_whatever_the_print_order():
    text = "\n".join(reversed(log(EDGES, 7).splitlines())) + "\n"
    edges, chosen = trim_codes(text)
    assert edges == EDGES
    assert chosen == 7


@pytest.mark.parametrize("text", [
    log(EDGES[:7]),                                   # a code missing
    log(EDGES).replace("trim_code = 4\n", ""),        # no chosen code
    log(EDGES, 9),                                    # not a 3-bit code
    log(EDGES).replace("= 2.15", "= 2.1.5"),          # garbled number
    log(EDGES).replace("= 1.53", "= -1.53"),          # negative edge
    log(EDGES) + "f3db_mhz_code_000 = 1.60\n",        # printed twice, two values
])
def test_broken_logs_fail(text):
    with pytest.raises(MeasureError):
        trim_codes(text)


def test_figures_read_names_and_numbers():
    assert figures("a = 1.5\nnoise\nb = 2e-3\n") == {"a": 1.5, "b": 2e-3}


def test_list_table_rows():
    lines = list_table(["A", "B"], [["1", "2"]], [10, 10])
    assert lines[-4:] == ["   * - A", "     - B", "   * - 1", "     - 2"]


def test_run_identity_needs_the_run_after_its_stamp(tmp_path):
    folder = tmp_path / "gauvra"
    folder.mkdir()
    stamp = tmp_path / "whole_run.txt"
    with pytest.raises(MeasureError):
        run_identity(folder, stamp)

    stamp.write_text("2026-12-25 10:00 UTC, commit abc1234\n")
    report = folder / "report.json"
    report.write_text('{"verdict": "OPEN", "not_run": []}')
    os.utime(stamp, (2000, 2000))
    os.utime(report, (1000, 1000))
    with pytest.raises(MeasureError, match="older"):
        run_identity(folder, stamp)

    os.utime(report, (3000, 3000))
    assert "commit abc1234" in run_identity(folder, stamp)
    assert "verdict OPEN" in run_identity(folder, stamp)

    report.write_text('{"verdict": "PARTIAL", "not_run": ["spec"]}')
    os.utime(report, (3000, 3000))
    with pytest.raises(MeasureError, match="not a whole run"):
        run_identity(folder, stamp)


def _records(folder, dr_line="make dr: started 2026-12-25 13:00 UTC, ended 2026-12-25 13:10 UTC\n"):
    from gauvra.datasheet import records
    (folder / "dr.run").write_text(dr_line)
    (folder / "twotone.run").write_text("make twotone: started x, ended y\n")
    (folder / "dr_sweep.csv").write_text(
        "corner,source,level_dbfs,input_vpp_diff,hd3_dbc,sndr_db\n"
        "tt,model,0.0,0.8,-100.8,80.1\ntt,transistors,0.0,0.8,-100.2,\n")
    (folder / "dr_summary.csv").write_text("corner,dr_db,dr_level_dbfs,noise_uvrms\ntt,81.3,7.5,57.7\n")
    (folder / "twotone_summary.csv").write_text("corner,tone_dbfs,im3_dbc\ntt,0.0,-95.0\n")
    (folder / "twotone_spectrum_tt.csv").write_text("frequency_hz,level_dbc\n450000,0.0\n")
    return records(folder)


def test_records_read_and_fail(tmp_path):
    found = _records(tmp_path)
    assert found["sweep"][1]["sndr_db"] == ""
    assert found["dr"][0]["dr_db"] == pytest.approx(81.3)
    (tmp_path / "dr_summary.csv").write_text("corner,dr_db,dr_level_dbfs,noise_uvrms\ntt,,7.5,57.7\n")
    from gauvra.datasheet import records
    with pytest.raises(MeasureError, match="dr_db"):
        records(tmp_path)
    (tmp_path / "twotone.run").unlink()
    with pytest.raises(MeasureError, match="make twotone"):
        records(tmp_path)


def test_band_edges_and_between(tmp_path):
    from gauvra.datasheet import band_edges, between
    folder = tmp_path / "spec" / "bandwidth"
    lines = {"tt": (2.04, 2.035, 1.916, 1.914), "ss_cold": (2.07, 2.066, 1.944, 1.94),
             "ff_hot": (2.07, 2.068, 1.947, 1.945)}
    for corner, values in lines.items():
        (folder / corner).mkdir(parents=True)
        text = "".join(f"band edge at {t} C and {v} V: {m} MHz\n"
                       for (t, v), m in zip([(-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98)], values))
        (folder / corner / "run.log").write_text(text)
    edges = {corner: band_edges(corner, tmp_path) for corner in lines}
    assert edges["tt"][(85, 1.98)] == 1.914
    data = {"tt": {"edges": EDGES, "chosen": 4}, "ss_cold": {"edges": [e * 0.79 for e in EDGES], "chosen": 7},
            "ff_hot": {"edges": [e * 1.31 for e in EDGES], "chosen": 0}}
    rows = between(data, edges)
    # ss and tt: codes 4 to 7, largest step 2.56 / 2.33
    ratio = 2.56 / 2.33
    assert rows[0]["code_error_pct"] == pytest.approx(100 * (ratio - 1) / (ratio + 1))
    assert rows[0]["high_mhz"] > 2.002 > rows[0]["low_mhz"]
    (folder / "tt" / "run.log").write_text("band edge at -40 C and 1.62 V: 2.04 MHz\n")
    with pytest.raises(MeasureError, match="four"):
        band_edges("tt", tmp_path)
