import numpy as np
import pytest

from gauvra import post
from gauvra.biquad_fit import band_edge, second_order_fit
from gauvra.errors import MeasureError

# SAME GRID AS THE BANDWIDTH BENCH
FREQ = np.logspace(5, 7, 401)


def low_pass(freq, f0, q, gain=1.0):
    x = np.asarray(freq) / f0
    return np.abs(gain / (1 - x ** 2 + 1j * x / q))


def write_response(folder, freq, response):
    lines = [" frequency       response       "]
    lines += [f"{f: .8e}  {r: .8e} " for f, r in zip(freq, response)]
    path = folder / "bandwidth.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN RESPONSES
@pytest.mark.parametrize("q, f0", [(0.6, 2.0e6), (0.9, 1.7e6)])
def test_fit_recovers_q_and_f0(q, f0):
    fit = second_order_fit(FREQ, low_pass(FREQ, f0, q, 0.97))
    assert fit["q"] == pytest.approx(q, rel=0.005)
    assert fit["f0"] == pytest.approx(f0, rel=0.005)
    assert fit["gain"] == pytest.approx(0.97, rel=0.005)


def test_fit_with_a_far_pole():
    # the OTAs add poles far above the band, which the fit must not mistake for Q
    response = low_pass(FREQ, 2e6, 0.707) / np.abs(1 + 1j * FREQ / 200e6)
    fit = second_order_fit(FREQ, response)
    assert fit["q"] == pytest.approx(0.707, rel=0.005)
    assert fit["f0"] == pytest.approx(2e6, rel=0.005)


def test_band_edge_of_butterworth_is_f0():
    assert band_edge(FREQ, low_pass(FREQ, 2e6, 1 / np.sqrt(2))) == pytest.approx(2e6, rel=0.002)


def test_band_edge_moves_with_q():
    # for Q = 0.9 the edge sits 1.204 times above f0, for Q = 0.6 at 0.827 times
    assert band_edge(FREQ, low_pass(FREQ, 2e6, 0.9)) == pytest.approx(2.408e6, rel=0.002)
    assert band_edge(FREQ, low_pass(FREQ, 2e6, 0.6)) == pytest.approx(1.654e6, rel=0.002)


# REJECTS
def test_no_band_edge_raises():
    shallow = low_pass(FREQ, 50e6, 0.707)
    with pytest.raises(MeasureError, match="no -3 dB point"):
        second_order_fit(FREQ, shallow)


def test_rising_response_raises():
    with pytest.raises(MeasureError, match="no -3 dB point"):
        band_edge(FREQ, 1 + FREQ / 1e6)


@pytest.mark.parametrize("freq, magnitude", [
    (FREQ[::-1], low_pass(FREQ, 2e6, 0.707)),
    (FREQ, -low_pass(FREQ, 2e6, 0.707)),
    (FREQ, np.full_like(FREQ, np.nan)),
    (FREQ[:10], low_pass(FREQ, 2e6, 0.707)),
])
def test_bad_arrays_raise(freq, magnitude):
    with pytest.raises(MeasureError):
        second_order_fit(freq, magnitude)


# BENCH FILE
def test_post_bandwidth_prints_q_and_f0(tmp_path, capsys):
    write_response(tmp_path, FREQ, low_pass(FREQ, 1.95e6, 0.72))
    assert post.main(["bandwidth", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q"]) == pytest.approx(0.72, rel=0.005)
    assert float(printed["f0_mhz"]) == pytest.approx(1.95, rel=0.005)


def test_post_bandwidth_missing_file(tmp_path, capsys):
    assert post.main(["bandwidth", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_bandwidth_garbled_file(tmp_path, capsys):
    path = write_response(tmp_path, FREQ, low_pass(FREQ, 2e6, 0.707))
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert post.main(["bandwidth", "--dir", str(tmp_path)]) == 1
    assert "not a finite number" in capsys.readouterr().err


def test_post_bandwidth_truncated_file(tmp_path, capsys):
    path = write_response(tmp_path, FREQ, low_pass(FREQ, 2e6, 0.707))
    path.write_text(path.read_text()[:-40])
    assert post.main(["bandwidth", "--dir", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err
