from pathlib import Path

import pytest

from gauvra.errors import MeasureError
from gauvra.noise_check import error_pct, predicted, simulated


def test_error_sign_and_scale():
    assert error_pct(12e-6, 10e-6) == pytest.approx(20.0)
    assert error_pct(10e-6, 12e-6) == pytest.approx(-16.6667, rel=1e-4)
    assert error_pct(22.8e-6, 11.4e-6) == pytest.approx(100.0)


LOG = (Path(__file__).parent / "cases" / "noise_logs" / "ota_noise.log").read_text()


def test_simulated_reads_one_total():
    assert simulated(LOG) == pytest.approx(11.639151472e-6)


def test_a_truncated_log_fails():
    with pytest.raises(MeasureError):
        simulated(LOG[:LOG.index("No. of Data Rows : 1\n")])
    with pytest.raises(MeasureError):
        simulated(LOG[:LOG.index("Doing analysis")])


def test_an_error_line_fails_though_a_total_was_printed():
    for line in ("Error: no such vector inoise_spectrum", "Warning: singular matrix:  check node x1.tail",
                 "Transient op started", "doAnalyses: iteration limit reached"):
        with pytest.raises(MeasureError):
            simulated(LOG.replace("Using SPARSE", line + "\nUsing SPARSE"))


@pytest.mark.parametrize("total", ["inoise_total = 1e-5\ninoise_total = 2e-5", "inoise_total = garbage",
                                   "inoise_total = -1e-5", "inoise_total 1e-5", ""])
def test_simulated_rejects(total):
    with pytest.raises(MeasureError):
        simulated(LOG.replace("inoise_total = 1.1639151472e-05", total))
    with pytest.raises(MeasureError):
        simulated("")


def test_predicted(tmp_path):
    path = tmp_path / "result.toml"
    path.write_text("[prediction]\nnoise_vrms = 1.141e-05\n")
    assert predicted(path) == pytest.approx(11.41e-6)
    path.write_text("[prediction]\n")
    with pytest.raises(MeasureError):
        predicted(path)
    path.write_text("[prediction]\nnoise_vrms = 0.0\n")
    with pytest.raises(MeasureError):
        predicted(path)
    with pytest.raises(MeasureError):
        predicted(tmp_path / "none.toml")
