import numpy as np
import pytest

from gauvra.errors import MeasureError
from gauvra.model import biquad, decks, fit, parameters

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# DC FITS
def test_cubic_ratio_returns_its_coefficients():
    x = np.linspace(-0.02, 0.02, 81)
    slope, cubic = fit.cubic_ratio(x, 2e-3 * (x - 43 * x**3), 0.015, "stage")
    assert slope == pytest.approx(2e-3, rel=1e-9)
    assert cubic == pytest.approx(-43, rel=1e-6)


def test_swapped_cubic_sign_is_caught():
    x = np.linspace(-0.02, 0.02, 81)
    _, cubic = fit.cubic_ratio(x, 2e-3 * (x + 43 * x**3), 0.015, "stage")
    assert cubic == pytest.approx(43, rel=1e-6)
    assert cubic > 0


def test_truncated_sweep_fails():
    x = np.linspace(-0.02, 0.006, 53)
    with pytest.raises(MeasureError, match="truncated"):
        fit.cubic_ratio(x, 2e-3 * x, 0.015, "stage")


def _side_grid(signs=(1, 1)):
    x, u = np.meshgrid(np.linspace(-0.05, 0.05, 41), np.linspace(-0.3, 0.3, 13))
    x, u = x.ravel(), u.ravel()
    y = 4.5e-3 * (x + signs[0] * 7 * x**2 + 18 * x**3 + signs[1] * 0.2 * x * u
                  + 0.9 * x**2 * u) + 7.4e-5 * u
    return x, u, y


def test_surface_returns_its_gate_and_drain_terms():
    c = fit.surface(*_side_grid(), 0.04, 0.3, "side")
    assert c[1, 0] == pytest.approx(4.5e-3, rel=1e-6)
    assert c[2, 0] / c[1, 0] == pytest.approx(7, rel=1e-6)
    assert c[3, 0] / c[1, 0] == pytest.approx(18, rel=1e-6)
    assert c[1, 1] / c[1, 0] == pytest.approx(0.2, rel=1e-6)
    assert c[2, 1] / c[1, 0] == pytest.approx(0.9, rel=1e-6)
    assert c[0, 1] == pytest.approx(7.4e-5, rel=1e-6)
    assert abs(c[1, 2]) < 1e-9 and abs(c[0, 2]) < 1e-9


def test_surface_catches_swapped_signs():
    c = fit.surface(*_side_grid(signs=(-1, -1)), 0.04, 0.3, "side")
    assert c[2, 0] / c[1, 0] == pytest.approx(-7, rel=1e-6)
    assert c[1, 1] / c[1, 0] == pytest.approx(-0.2, rel=1e-6)


def test_truncated_drain_sweep_fails():
    x, u, y = _side_grid()
    keep = u < 0.2
    with pytest.raises(MeasureError, match="truncated"):
        fit.surface(x[keep], u[keep], y[keep], 0.04, 0.3, "side")


def test_sense_reach_and_square():
    swing = np.linspace(-0.3, 0.3, 61)
    gain = 4e-4 / np.cosh(swing / 0.155) ** 2
    reach, rest = fit.sense_reach(swing, gain, 0.25)
    assert reach == pytest.approx(0.155, rel=1e-3)
    assert rest == pytest.approx(4e-4)
    with pytest.raises(MeasureError, match="oppose"):
        fit.sense_reach(swing, -gain, 0.25)
    with pytest.raises(MeasureError, match="truncated"):
        fit.sense_reach(swing[:40], gain[:40], 0.25)
    # the square term brings the sensed common mode back to vcm at the given rise
    square = fit.sense_square(0.013, 0.2, 0.155)
    high, low = fit.limited(0.213, 0.155), fit.limited(-0.187, 0.155)
    assert (high + low) / 2 + square * (high**2 + low**2) / 2 == pytest.approx(0, abs=1e-12)
    assert square < 0


def _transfer(gain=2.5e4, cubic=-0.2):
    # vout + cubic vout^3 = gain vid up to 1.2 V, then clipped, with outp at vcm + vout / 2
    vout = np.linspace(-1.2, 1.2, 481)
    vid = (vout - cubic * vout**3) / gain
    beyond = np.linspace(1e-4, 5e-3, 20)
    vid = np.concatenate([-beyond[::-1] - vid[-1], vid, vid[-1] + beyond])
    vout = np.concatenate([np.full(20, -1.2) - beyond[::-1] * 1e-3, vout,
                           np.full(20, 1.2) + beyond * 1e-3])
    return vid, vout, 1.1 + vout / 2


def test_transfer_gain_cubic_and_swing():
    vid, vout, outp = _transfer()
    result = fit.transfer(vid, vout, outp)
    assert result["gain"] == pytest.approx(2.5e4, rel=1e-3)
    assert result["transfer_cubic"] == pytest.approx(-0.2, rel=1e-3)
    assert result["swing_high"] == pytest.approx(0.6, abs=1e-4)
    assert result["swing_low"] == pytest.approx(-0.6, abs=1e-4)


def test_transfer_catches_a_swapped_cubic():
    result = fit.transfer(*_transfer(cubic=0.2))
    assert result["transfer_cubic"] == pytest.approx(0.2, rel=1e-3)


def test_transfer_that_never_clips_fails():
    vid, vout, outp = _transfer()
    keep = np.abs(vout) < 1.0
    with pytest.raises(MeasureError, match="clips"):
        fit.transfer(vid[keep], vout[keep], outp[keep])


# OPEN LOOP AND NOISE
def test_two_pole_response():
    freq = np.logspace(3, 9, 121)
    gain, gbw, pole2 = 2e4, 60e6, 250e6
    response = gain / ((1 + 1j * freq * gain / gbw) * (1 + 1j * freq / pole2))
    result = fit.open_loop(freq, response)
    assert result["gbw"] == pytest.approx(gbw, rel=1e-3)
    assert result["pole2"] == pytest.approx(pole2, rel=0.02)
    with pytest.raises(MeasureError):
        fit.open_loop(freq[:60], response[:60])


def test_noise_fit_white_and_flicker():
    freq = np.logspace(3, np.log10(2e6), 67)
    result = fit.noise(freq, np.sqrt(3.5e-17 + 4.6e-12 / freq))
    assert result["noise_white"] == pytest.approx(3.5e-17, rel=1e-6)
    assert result["noise_flicker"] == pytest.approx(4.6e-12, rel=1e-6)
    assert fit.integrated(**result) == pytest.approx(
        np.sqrt(3.5e-17 * (2e6 - 1e3) + 4.6e-12 * np.log(2000)), rel=1e-9)


# FILES AND DECKS
def test_truncated_block_file_fails():
    with pytest.raises(MeasureError):
        fit.sweep(CASES / "model_truncated", "transfer", ("x", "y", "outp", "outn"))


def test_rest_values():
    text = (CASES / "model_truncated" / "rest.txt").read_text()
    with pytest.raises(MeasureError, match="bias_p_res"):
        parameters.rest(text)
    good = text + "bias_p_res = 1.0883e+05\ncm_rest = 1.0999e+00\n"
    assert parameters.rest(good)["supply_current"] == pytest.approx(1.2825e-3)


def test_probe_brings_out_the_first_stage():
    netlist = (".subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p\n"
               "XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
               "XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    probe = decks.probe_subckt(netlist)
    assert probe.splitlines()[0].endswith("ibias_p firstn firstp")
    with pytest.raises(MeasureError):
        decks.probe_subckt(netlist.replace("firstp", "gate2"))
    with pytest.raises(MeasureError):
        decks.probe_subckt(netlist.replace("vss inp inn", "vss inn inp"))


def test_trim_code_and_fixed_code():
    assert biquad.trim_code("trim search: ...\ntrim_code = 5\n") == 5
    with pytest.raises(MeasureError):
        biquad.trim_code("trim search found no -3 dB point at any code\n")
    lines = biquad.fixed_code(6, "/x/gauvra_ota.osdi")
    assert "alter et2 gain=1" in lines and "alter et1 gain=1" in lines and "alter et0 gain=0" in lines
    with pytest.raises(MeasureError):
        biquad.fixed_code(8, "/x/gauvra_ota.osdi")


def test_dynamic_range_crossing():
    levels = [0, 1, 2, 3, 4]
    assert biquad.crossing_db(levels, [-90, -80, -70, -50, -30]) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        biquad.crossing_db(levels, [-90, -85, -80, -75, -70])
    with pytest.raises(MeasureError):
        biquad.crossing_db(levels, [-50, -45, -40, -35, -30])
