import pytest

from gauvra.errors import MeasureError
from gauvra.noise_check import error_pct, predicted, simulated


def test_error_sign_and_scale():
    assert error_pct(12e-6, 10e-6) == pytest.approx(20.0)
    assert error_pct(10e-6, 12e-6) == pytest.approx(-16.6667, rel=1e-4)
    assert error_pct(22.8e-6, 11.4e-6) == pytest.approx(100.0)


def test_simulated_reads_one_total():
    log = "Doing analysis at TEMP = 85\ninoise_total = 1.163200e-05\nngspice-45 done\n"
    assert simulated(log) == pytest.approx(11.632e-6)


@pytest.mark.parametrize("log", ["", "inoise_total = 1e-5\ninoise_total = 2e-5\n",
                                 "inoise_total = garbage\n", "inoise_total = -1e-5\n"])
def test_simulated_rejects(log):
    with pytest.raises(MeasureError):
        simulated(log)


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
