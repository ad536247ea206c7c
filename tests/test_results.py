import pytest

from gauvra.errors import MeasureError
from gauvra.results import markdown, read_values, worst


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_worst_against_an_upper_limit(values):
    assert worst(values, None, 5.0) == 3.0


@pytest.mark.parametrize("values", [[61.0, 57.0, 70.0], [70.0, 57.0, 61.0]])
def test_worst_against_a_lower_limit(values):
    assert worst(values, 55.0, None) == 57.0


@pytest.mark.parametrize("values", [[1.88, 2.09, 2.0], [2.09, 2.0, 1.88]])
def test_worst_in_a_band_is_furthest_from_its_middle(values):
    assert worst(values, 1.9, 2.1) == 1.88


def test_worst_rejects_missing_input():
    with pytest.raises(MeasureError):
        worst([], None, 1.0)
    with pytest.raises(MeasureError):
        worst([1.0], None, None)


def write(path, text):
    path.write_text(text)
    return path


def test_table_from_a_run(tmp_path):
    limits = write(tmp_path / "limits.toml", """
[[spec]]
name = "pm"
figure = "stability.pm_deg"
min = 55
unit = "deg"
[[spec]]
name = "power"
figure = "power.total_mw"
max = 6
unit = "mW"
corners = ["tt"]
""")
    config = write(tmp_path / "config.toml", f'include = "{limits}"\n')
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "pm,tt,70,deg,schematic\npm,ss_cold,58,deg,schematic\npm,ff_hot,62,deg,schematic\n"
                   "power,tt,4.5,mW,schematic\n")
    text = markdown(config, values)
    assert "| pm | at least 55 | deg | 70 | 58 | 62 | schematic |" in text
    assert "| power | at most 6 | mW | 4.5 | - | - | schematic |" in text


@pytest.mark.parametrize("text", ["", "row,where\npm,tt\n", "row,where,value,unit,netlist\npm,tt,fast,deg,schematic\n",
                                  "row,where,value,unit,netlist\npm,tt,nan,deg,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_values(write(tmp_path / "values.csv", text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(MeasureError):
        markdown(tmp_path / "none.toml", tmp_path / "none.csv")


def test_rows_on_the_extracted_ota_say_so(tmp_path):
    limits = write(tmp_path / "limits.toml", """
[[spec]]
name = "pm"
figure = "stability.pm_deg"
min = 55
[[spec]]
name = "dda"
figure = "cmfb_headroom.min_mv"
min = 0
[[spec]]
name = "bw"
figure = "bandwidth.f3db_mhz"
min = 1.9
max = 2.1
""")
    config = write(tmp_path / "config.toml", f'include = "{limits}"\n')
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "pm,tt,70,deg,schematic\npm,ss_cold,58,deg,schematic\npm,ff_hot,62,deg,schematic\n"
                   "dda,tt,200,mV,schematic\ndda,ss_cold,190,mV,schematic\ndda,ff_hot,210,mV,schematic\n"
                   "bw,tt,2.0,MHz,layout\nbw,ss_cold,2.05,MHz,layout\nbw,ff_hot,1.95,MHz,layout\n")
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = tmp_path / "stability" / corner
        folder.mkdir(parents=True)
        write(folder / "cells.spice", "* The cells\n* gauvra_ota, extracted by the project\n* gauvra_bias\n")
        folder = tmp_path / "bandwidth" / corner
        folder.mkdir(parents=True)
        write(folder / "cells.spice", "* The cells\n* gauvra_bias, extracted by the project\n"
                                      "* gauvra_rc, extracted by the project\n* gauvra_ota, extracted by the project\n")
        folder = tmp_path / "cmfb_headroom" / corner
        folder.mkdir(parents=True)
        write(folder / "cells.spice", "* The cells\n* gauvra_cmfb\n")
    text = markdown(config, values)
    assert "| pm | at least 55 |  | 70 | 58 | 62 | OTA extracted |" in text
    assert "| dda | at least 0 |  | 200 | 190 | 210 | schematic |" in text
    assert "| bw | 1.9 to 2.1 |  | 2 | 2.05 | 1.95 | OTA, bias, RC extracted |" in text

    sample = tmp_path / "stability" / "ff_hot_sample_1"
    sample.mkdir()
    write(sample / "cells.spice", "* gauvra_ota\n")
    with pytest.raises(MeasureError, match="different extracted cells"):
        markdown(config, values)
