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
