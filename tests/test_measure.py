import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gauvra.errors import MeasureError
from gauvra.loop import middlebrook, phase_margin
from gauvra.post import spice_number
from gauvra.settle import settle_time
from gauvra.spectrum import gain_db, harmonic_dbc, mean_over, tone
from gauvra.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# HELPERS
def wrdata_text(columns):
    """Text in the layout ngspice 45 wrdata uses with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    return "\n".join(lines) + "\n"


def write_wrdata(path, columns):
    path.write_text(wrdata_text(columns))
    return path


def jittered(stop, step, seed=1):
    """Uneven time points from 0 to stop, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(stop / step) + 10) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.3 * step], stop)


def cosine(t, freq, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * t + phase)


def two_pole(freq, pm_deg, pole1=1e3, pole2=10e6):
    """Return ratio A0 / ((1 + s/p1)(1 + s/p2)) whose phase margin is exactly pm_deg."""
    target = np.radians(180.0 - pm_deg)
    low, high = pole1, 1e4 * pole2
    for _ in range(200):
        middle = math.sqrt(low * high)
        if math.atan(middle / pole1) + math.atan(middle / pole2) < target:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    gain = abs((1 + 1j * unity / pole1) * (1 + 1j * unity / pole2))
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / pole1) * (1 + s / pole2)), unity


def split_double_injection(T, source, load):
    """Tv and Ti seen at a break between a driver of impedance source and a load.

    The driver is -A times the load voltage behind source, so the loop gain is
    T = A load / (source + load).
    """
    amplifier = T * (source + load) / load
    return amplifier + source / load, (amplifier + 1) * load / source


def post_env(**extra):
    env = {name: value for name, value in os.environ.items()
           if name not in ("SIGNOFF_DIR", "SIGNOFF_RAMP")}
    env["PYTHONPATH"] = str(ROOT)
    env.update(extra)
    return env


def run_post(*arguments, **extra):
    return subprocess.run([sys.executable, "-m", "gauvra.post", *arguments], cwd=ROOT,
                          env=post_env(**extra), capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        values[match[1]] = float(match[2])
        assert math.isfinite(values[match[1]])
    return values


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


# WRDATA
def test_ngspice_wrdata_layout(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "wrdata_probe.cir", tmp_path)
    run = subprocess.run([ngspice, "-b", "wrdata_probe.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "wrdata_probe.dat").read_text()

    lines = text.split("\n")
    assert lines[0] == " time            v(a)            i(v1)          "
    assert lines[-1] == ""
    assert all(re.fullmatch(r"([ -]\d\.\d{8}e[+-]\d\d ){3}", line) for line in lines[1:-1])

    data = read_wrdata(tmp_path / "wrdata_probe.dat", ("time", "v(a)", "i(v1)"), 20)
    assert list(data) == ["time", "v(a)", "i(v1)"]
    assert wrdata_text(data) == text
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(2e-6)
    assert np.interp(1e-6, data["time"], data["v(a)"]) == pytest.approx(1.0)
    assert np.interp(1.5e-6, data["time"], data["v(a)"]) == pytest.approx(0.0, abs=1e-9)
    assert data["v(a)"][-1] == pytest.approx(-1.0)
    assert np.allclose(data["i(v1)"], -data["v(a)"] / 1e3, rtol=0, atol=1e-12)


@pytest.mark.parametrize("order", [("time", "a", "b"), ("time", "b", "a")])
def test_wrdata_columns_by_name(tmp_path, order):
    time = np.linspace(0, 1e-6, 5)
    columns = {"time": time, "a": 1 + time * 1e6, "b": -2 - time * 1e6}
    path = write_wrdata(tmp_path / "x.dat", {name: columns[name] for name in order})
    data = read_wrdata(path, ("time", "a", "b"), 5)
    assert np.allclose(data["a"], columns["a"])
    assert np.allclose(data["b"], columns["b"])


GOOD = wrdata_text({"time": np.arange(4) * 1e-9, "vout": np.array([0.1, -0.2, 0.3, 1e-3])})
HEADER, FIRST, SECOND, THIRD, FOURTH = GOOD.splitlines()


@pytest.mark.parametrize("text", [
    "",
    "\n \n",
    " time            vin            \n" + "\n".join([FIRST, SECOND, THIRD, FOURTH]) + "\n",
    " vout            time           \n" + "\n".join([FIRST, SECOND, THIRD, FOURTH]) + "\n",
    "\n".join([FIRST, SECOND, THIRD, FOURTH]) + "\n",
    " time            vout            vout           \n" + FIRST + " 1.0 \n",
    GOOD.replace("1.00000000e-03", "abc"),
    GOOD.replace(" 1.00000000e-03", " nan"),
    GOOD.replace(" 1.00000000e-03", "-nan"),
    GOOD.replace(" 1.00000000e-03", " inf"),
    GOOD.replace(" 1.00000000e-03", " 1_000"),
    GOOD.replace(" 1.00000000e-03", " 1.0e999"),
    GOOD.replace(" 1.00000000e-03 ", ""),
    GOOD.replace(" 1.00000000e-03 ", " 1.00000000e-03  2.0 "),
    "\n".join([HEADER, FIRST, SECOND, "", THIRD, FOURTH]) + "\n",
    GOOD[:-9],
    "\n".join([HEADER, FIRST, SECOND, THIRD]) + "\n",
], ids=["empty", "blank", "missing", "scale", "no_header", "complex", "word", "nan",
        "minus_nan", "inf", "underscore", "overflow", "ragged_short", "ragged_long",
        "blank_line", "cut_line", "too_few_rows"])
def test_wrdata_rejects(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ("time", "vout"), 4)


def test_wrdata_reads_good_and_rejects_missing(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    assert read_wrdata(path, ("time", "vout"), 4)["vout"][1] == -0.2
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat", ("time", "vout"), 4)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path, ("time", "vout"), 4)


# SPECTRUM
def test_tone_amplitude_and_phase():
    freq = 200e3
    t = jittered(20e-6, 5e-9)
    v = 0.05 + cosine(t, freq, 0.3, 0.7) + cosine(t, 2 * freq, 0.02)
    value = tone(t, v, freq, 2)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_tone_uses_only_the_last_periods():
    freq = 1e6
    t = jittered(10e-6, 2e-9)
    amplitude = np.where(t < 7e-6, 1.0, 0.5)
    v = amplitude * np.sin(2 * np.pi * freq * t)
    assert abs(tone(t, v, freq, 2)) == pytest.approx(0.5, rel=1e-4)
    assert abs(tone(t, v, freq, 6)) == pytest.approx(0.5 + 0.5 * 3 / 6, rel=2e-3)


def test_gain_db_sign():
    freq = 200e3
    t = jittered(20e-6, 5e-9)
    vin = cosine(t, freq, 0.2)
    vout = cosine(t, freq, 0.1, -1.0)
    assert gain_db(t, vin, vout, freq, 2) == pytest.approx(-6.0206, abs=1e-3)
    assert gain_db(t, vout, vin, freq, 2) == pytest.approx(6.0206, abs=1e-3)


def test_gain_two_tones():
    t = jittered(20e-6, 2e-9)
    vin = cosine(t, 200e3, 0.1) + cosine(t, 8e6, 0.1, 0.4)
    vout = cosine(t, 200e3, 0.098, -0.2) + cosine(t, 8e6, 0.001, 2.0)
    assert gain_db(t, vin, vout, 200e3, 2) == pytest.approx(20 * np.log10(0.98), abs=0.01)
    assert gain_db(t, vin, vout, 8e6, 80) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("hd2, hd3", [(-80.0, -70.0), (-70.0, -80.0)])
def test_harmonic_dbc(hd2, hd3):
    f0 = 500e3
    t = jittered(12e-6, 2e-9)
    amplitude = 0.4
    v = (0.9 + cosine(t, f0, amplitude, 0.3)
         + cosine(t, 2 * f0, amplitude * 10 ** (hd2 / 20), -0.4)
         + cosine(t, 3 * f0, amplitude * 10 ** (hd3 / 20), 1.1))
    assert harmonic_dbc(t, v, f0, 3, 4) == pytest.approx(hd3, abs=0.1)
    assert harmonic_dbc(t, v, f0, 2, 4) == pytest.approx(hd2, abs=0.1)


def test_mean_over_window():
    freq = 500e3
    t = jittered(12e-6, 5e-9)
    v = np.where(t < 3e-6, 0.0, 0.9) + cosine(t, freq, 0.1, 0.5)
    assert mean_over(t, v, 4, freq) == pytest.approx(0.9, abs=1e-5)


def test_spectrum_rejects():
    freq = 500e3
    t = jittered(12e-6, 5e-9)
    v = cosine(t, freq, 0.4)
    with pytest.raises(MeasureError, match="shorter"):
        tone(t, v, freq, 7)
    with pytest.raises(MeasureError):
        tone(t, v, freq, 2.5)
    bad = v.copy()
    bad[-10] = np.nan
    with pytest.raises(MeasureError):
        tone(t, bad, freq, 4)
    with pytest.raises(MeasureError):
        tone(t[::-1], v, freq, 4)
    with pytest.raises(MeasureError):
        gain_db(t, 0 * v, v, freq, 4)

    # 64 points a period pass for the fundamental and fail for harmonic 9
    sparse = np.linspace(0, 12e-6, 12 * 32 + 1)
    tone(sparse, cosine(sparse, freq, 0.4), freq, 4)
    harmonic_dbc(sparse, cosine(sparse, freq, 0.4), freq, 3, 4)
    with pytest.raises(MeasureError, match="time step"):
        harmonic_dbc(sparse, cosine(sparse, freq, 0.4), freq, 9, 4)


# LOOP
FREQ = np.logspace(0, 10, 201)


@pytest.mark.parametrize("pm", [45.0, 60.0, 75.0])
def test_phase_margin_two_pole(pm):
    T, unity = two_pole(FREQ, pm)
    margin, found = phase_margin(FREQ, T)
    assert margin == pytest.approx(pm, abs=0.5)
    assert found == pytest.approx(unity, rel=0.01)


@pytest.mark.parametrize("phases, unity_expected", [((-100.0, -150.0), math.sqrt(1e5 * 1e6)),
                                                    ((-150.0, -100.0), math.sqrt(1e3 * 1e4))])
def test_phase_margin_takes_worst_crossing(phases, unity_expected):
    first, second = phases
    freq = np.array([10.0, 1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([100.0, 10.0, 0.1, 10.0, 0.1, 0.1])
    phase = np.array([0.0, first + 20, first - 20, second + 20, second - 20, second - 30])
    T = magnitude * np.exp(1j * np.radians(phase))
    margin, unity = phase_margin(freq, T)
    assert margin == pytest.approx(30.0)
    assert unity == pytest.approx(unity_expected)


def test_phase_margin_with_inner_positive_loop():
    # an all-pass factor turns the low-frequency phase to 180 deg and leaves the crossing alone
    T, unity = two_pole(FREQ, 60.0)
    bend = -(1 - 1j * FREQ / 1e3) / (1 + 1j * FREQ / 1e3)
    inner = T * bend
    assert abs(np.degrees(np.angle(inner[0]))) > 170
    margin, found = phase_margin(FREQ, inner)
    assert margin == pytest.approx(60.0, abs=0.5)
    assert found == pytest.approx(unity, rel=0.01)


def test_middlebrook_recovers_known_loop():
    T, unity = two_pole(FREQ, 60.0)
    source = 2e3
    load = 1 / (1 / 10e3 + 2j * np.pi * FREQ * 1e-12)
    tv, ti = split_double_injection(T, source, load)
    assert np.allclose(middlebrook(tv, ti), T, rtol=1e-9, atol=0)
    margin, found = phase_margin(FREQ, middlebrook(tv, ti))
    assert margin == pytest.approx(60.0, abs=0.5)
    assert found == pytest.approx(unity, rel=0.01)

    # the voltage injection alone sees the loading and reads a different margin
    single, _ = phase_margin(FREQ, tv)
    assert abs(single - margin) > 1.0


def test_middlebrook_ideal_break():
    # with a stiff driver the current ratio is huge, so T equals Tv
    T, _ = two_pole(FREQ, 60.0)
    tv, ti = split_double_injection(T, 1e-6, 1e9)
    assert np.allclose(middlebrook(tv, ti), tv, rtol=1e-6)


def test_loop_rejects():
    T, _ = two_pole(FREQ, 60.0)
    with pytest.raises(MeasureError, match="above 1"):
        phase_margin(FREQ[:50], T[:50])
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(FREQ, T / 1e9)
    flipped, _ = phase_margin(FREQ, -T)
    assert flipped == pytest.approx(60.0 - 180.0, abs=0.5)
    bad = T.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQ, bad)
    with pytest.raises(MeasureError):
        phase_margin(FREQ[::-1], T)
    with pytest.raises(MeasureError):
        middlebrook(bad, T)
    with pytest.raises(MeasureError):
        middlebrook(np.array([-1.0 + 0j]), np.array([-1.0 + 0j]))


# SETTLE
def test_settle_first_order_rise():
    tau, start = 1e-6, 5e-6
    t = jittered(60e-6, 2e-9)
    v = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    assert settle_time(t, v, start, final_window=5e-6) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settle_first_order_fall_negative():
    tau, start = 2e-6, 1e-6
    t = jittered(80e-6, 2e-9)
    v = -1e-5 * (1 + np.exp(-np.maximum(t - start, 0) / tau))
    expected = tau * np.log(1 / 0.02)
    assert settle_time(t, v, start, final_window=5e-6) == pytest.approx(expected, rel=1e-3)
    assert settle_time(t, v, start, 0.05, final_window=5e-6) == pytest.approx(
        tau * np.log(20), rel=1e-3)


@pytest.mark.parametrize("heights", [(0.5, 0.05), (0.05, 0.5)])
def test_settle_takes_last_excursion(heights):
    t = np.linspace(0, 20e-6, 20001)
    v = np.ones_like(t)
    v += heights[0] * (np.abs(t - 3e-6) < 0.2e-6)
    v += heights[1] * (np.abs(t - 6e-6) < 0.2e-6)
    v += 0.01 * (np.abs(t - 9e-6) < 0.2e-6)
    assert settle_time(t, v, 1e-6, final_window=2e-6) == pytest.approx(5.2e-6, abs=2e-9)
    assert settle_time(t, v, 7e-6, final_window=2e-6) == 0.0


def test_settle_from_outside_at_start():
    t = np.linspace(0, 10e-6, 10001)
    v = np.where(t < 4e-6, 2.0, 1.0)
    assert settle_time(t, v, 1e-6, final_window=2e-6) == pytest.approx(3e-6, abs=2e-9)


def test_settle_rejects():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError, match="final window"):
        settle_time(t, np.ones_like(t), 9e-6, final_window=2e-6)
    with pytest.raises(MeasureError, match="final value is 0"):
        settle_time(t, np.zeros_like(t), 1e-6, final_window=2e-6)
    with pytest.raises(MeasureError, match="end of the record"):
        settle_time(t, 1 + 0.5 * np.cos(2 * np.pi * 1.3e6 * t), 1e-6, final_window=2e-6)
    bad = np.ones_like(t)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, bad, 1e-6, final_window=2e-6)


# POST
@pytest.mark.parametrize("text, value", [
    ("1u", 1e-6), ("30u", 30e-6), ("1m", 1e-3), ("1M", 1e-3), ("1meg", 1e6), ("1MEG", 1e6),
    ("2.5k", 2.5e3), ("1e-6", 1e-6), (".5n", 0.5e-9), ("3f", 3e-15), ("7p", 7e-12),
    ("1g", 1e9), ("10", 10.0)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", [None, "", "u", "1us", "1x", "1 u", "1e", "--1", "1mil", "1t"])
def test_spice_number_rejects(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def function_columns(gain=0.98, reject=0.01):
    t = jittered(20e-6, 2e-9, seed=2)
    vin = cosine(t, 200e3, 0.1) + cosine(t, 8e6, 0.1, 0.4)
    vout = cosine(t, 200e3, 0.1 * gain, -0.2) + cosine(t, 8e6, 0.1 * reject, 2.0)
    return {"time": t, "vin": vin, "vout": vout}


def test_post_function(tmp_path):
    write_wrdata(tmp_path / "function.dat", function_columns())
    values = figures(run_post("function", "--dir", str(tmp_path)))
    assert set(values) == {"gain_db", "reject_8mhz_db"}
    assert values["gain_db"] == pytest.approx(20 * np.log10(0.98), abs=0.01)
    assert values["reject_8mhz_db"] == pytest.approx(-40.0, abs=0.01)


def test_post_dir_from_environment(tmp_path):
    write_wrdata(tmp_path / "function.dat", function_columns(gain=0.5))
    values = figures(run_post("function", SIGNOFF_DIR=str(tmp_path)))
    assert values["gain_db"] == pytest.approx(-6.0206, abs=0.01)


def test_post_hd3(tmp_path):
    f0 = 500e3
    t = jittered(12e-6, 2e-9, seed=3)
    vout = (cosine(t, f0, 0.4, 0.3) + cosine(t, 2 * f0, 0.4 * 10 ** (-75 / 20))
            + cosine(t, 3 * f0, 0.4 * 10 ** (-65 / 20), 1.0))
    vcmout = 0.9 + cosine(t, 2 * f0, 0.01)
    write_wrdata(tmp_path / "hd3.dat", {"time": t, "vout": vout, "vcmout": vcmout})
    values = figures(run_post("hd3", "--dir", str(tmp_path)))
    assert set(values) == {"hd3_dbc", "hd2_dbc", "vout_vpp", "vcm_out_v"}
    assert values["hd3_dbc"] == pytest.approx(-65.0, abs=0.1)
    assert values["hd2_dbc"] == pytest.approx(-75.0, abs=0.1)
    assert values["vout_vpp"] == pytest.approx(0.8, rel=1e-4)
    assert values["vcm_out_v"] == pytest.approx(0.9, abs=1e-5)


def stability_columns():
    load = 1 / (1 / 10e3 + 2j * np.pi * FREQ * 1e-12)
    columns = {"frequency": FREQ}
    loops = {}
    for ota, pm, source in (("1", 60.0, 2e3), ("2", 70.0, 5e3)):
        T, _ = two_pole(FREQ, pm)
        loops["tv" + ota], loops["ti" + ota] = split_double_injection(T, source, load)
    loops["tc1"], _ = two_pole(FREQ, 50.0, pole2=3e6)
    loops["tc2"], _ = two_pole(FREQ, 75.0, pole2=30e6)
    for name in ("tv1", "ti1", "tv2", "ti2", "tc1", "tc2"):
        columns[name + "_re"] = loops[name].real
        columns[name + "_im"] = loops[name].imag
    return columns, loops


def write_stability(folder, columns):
    for name in ("tv1", "ti1", "tv2", "ti2", "tc1", "tc2"):
        part = {"frequency": columns["frequency"],
                name + "_re": columns[name + "_re"], name + "_im": columns[name + "_im"]}
        (folder / f"stability_{name}.dat").write_text(wrdata_text(part).replace(" nan", "-nan"))


def test_post_stability(tmp_path):
    columns, loops = stability_columns()
    write_stability(tmp_path, columns)
    values = figures(run_post("stability", "--dir", str(tmp_path)))
    assert set(values) == {
        "pm_ota1_deg", "fu_ota1_mhz", "cm_pm_ota1_deg", "cm_fu_ota1_mhz", "pm_ota1_single_deg",
        "pm_ota2_deg", "fu_ota2_mhz", "cm_pm_ota2_deg", "cm_fu_ota2_mhz", "pm_ota2_single_deg"}
    assert values["pm_ota1_deg"] == pytest.approx(60.0, abs=0.5)
    assert values["pm_ota2_deg"] == pytest.approx(70.0, abs=0.5)
    assert values["cm_pm_ota1_deg"] == pytest.approx(50.0, abs=0.5)
    assert values["cm_pm_ota2_deg"] == pytest.approx(75.0, abs=0.5)
    for ota, pm, pole2 in (("1", 60.0, 10e6), ("2", 70.0, 10e6)):
        _, unity = two_pole(FREQ, pm, pole2=pole2)
        assert values[f"fu_ota{ota}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
        single, _ = phase_margin(FREQ, loops["tv" + ota])
        assert values[f"pm_ota{ota}_single_deg"] == pytest.approx(single, abs=1e-4)
        assert abs(single - pm) > 1.0
    assert values["cm_fu_ota1_mhz"] == pytest.approx(two_pole(FREQ, 50.0, pole2=3e6)[1] / 1e6, rel=0.01)
    assert values["cm_fu_ota2_mhz"] == pytest.approx(two_pole(FREQ, 75.0, pole2=30e6)[1] / 1e6, rel=0.01)


@pytest.mark.parametrize("ramp, seconds", [("1u", 1e-6), ("30u", 30e-6), ("1m", 1e-3)])
def test_post_startup(tmp_path, ramp, seconds):
    tau = 1e-6
    settled = 1e-6 + seconds
    t = np.concatenate((jittered(settled, 50e-9), settled + jittered(20e-6, 5e-9)[1:]))
    during = np.clip(t / settled, 0, 1) * 1.5e-5
    after = 1e-5 * (1 + 0.5 * np.exp(-np.maximum(t - settled, 0) / tau))
    ibias = np.where(t < settled, during, after)
    write_wrdata(tmp_path / "startup.dat", {"time": t, "ibias": ibias})
    values = figures(run_post("startup", "--dir", str(tmp_path), SIGNOFF_RAMP=ramp))
    assert values == pytest.approx({"settle_us": np.log(25)}, rel=1e-3)


def bias_columns(taus, ramp_end=31e-6):
    """Four output currents that rise to 10 uA during the ramp, jump 50% over it at its
    end and decay with their own time constants."""
    t = np.concatenate((jittered(ramp_end, 50e-9), ramp_end + jittered(25e-6, 5e-9)[1:]))
    columns = {"time": t}
    for name, tau in taus.items():
        after = 1e-5 * (1 + 0.5 * np.exp(-np.maximum(t - ramp_end, 0) / tau))
        columns[name] = np.where(t < ramp_end, np.clip(t / ramp_end, 0, 1) * 1.5e-5, after)
    return columns


BIAS_TAUS = {"ibias_n1": 1e-6, "ibias_n2": 0.5e-6, "ibias_p1": 0.2e-6, "ibias_p2": 2e-6}


def test_post_bias_takes_the_slowest_output(tmp_path):
    write_wrdata(tmp_path / "bias.dat", bias_columns(BIAS_TAUS))
    values = figures(run_post("bias", "--dir", str(tmp_path), SIGNOFF_RAMP="30u"))
    assert values["settle_us"] == pytest.approx(2 * np.log(25), rel=1e-3)
    for name in BIAS_TAUS:
        assert values[f"{name}_ua"] == pytest.approx(10.0, rel=1e-3)


def test_post_bias_failures(tmp_path):
    columns = bias_columns(BIAS_TAUS)
    write_wrdata(tmp_path / "bias.dat", columns)
    assert_failed(run_post("bias", "--dir", str(tmp_path)))
    write_wrdata(tmp_path / "bias.dat", {name: column for name, column in columns.items() if name != "ibias_p2"})
    assert_failed(run_post("bias", "--dir", str(tmp_path), SIGNOFF_RAMP="30u"))
    # an output still ringing by 10% at the end of the record
    ringing = dict(columns, ibias_n2=1e-5 * (1 + 0.1 * np.cos(2 * np.pi * columns["time"] / 1e-6)))
    write_wrdata(tmp_path / "bias.dat", ringing)
    assert_failed(run_post("bias", "--dir", str(tmp_path), SIGNOFF_RAMP="30u"))


def test_post_failures(tmp_path):
    folder = tmp_path / "bench"
    folder.mkdir()
    assert_failed(run_post("function", "--dir", str(folder)))
    assert_failed(run_post("function"))
    assert_failed(run_post("noise", "--dir", str(folder)))

    path = folder / "function.dat"
    text = wrdata_text(function_columns())
    path.write_text("")
    assert_failed(run_post("function", "--dir", str(folder)))
    path.write_text(text[:-5])
    assert_failed(run_post("function", "--dir", str(folder)))
    lines = text.splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 3]))
    assert_failed(run_post("function", "--dir", str(folder)))
    path.write_text("".join(lines[:10]))
    assert_failed(run_post("function", "--dir", str(folder)))
    path.write_text(text.replace(lines[100].split()[1], "garbage", 1))
    assert_failed(run_post("function", "--dir", str(folder)))
    path.write_text(text)
    assert figures(run_post("function", "--dir", str(folder)))

    startup = wrdata_text({"time": np.linspace(0, 100e-6, 1001), "ibias": np.full(1001, 1e-5)})
    (folder / "startup.dat").write_text(startup)
    assert figures(run_post("startup", "--dir", str(folder), SIGNOFF_RAMP="30u")) == {"settle_us": 0.0}
    assert_failed(run_post("startup", "--dir", str(folder)))
    for ramp in ("", "30us", "thirty", "-30u", "0"):
        assert_failed(run_post("startup", "--dir", str(folder), SIGNOFF_RAMP=ramp))

    columns, _ = stability_columns()
    columns["tv2_im"] = columns["tv2_im"].copy()
    columns["tv2_im"][40] = np.nan
    write_stability(folder, columns)
    assert_failed(run_post("stability", "--dir", str(folder)))
    columns, _ = stability_columns()
    columns["tc2_re"] = -columns["tc2_re"]
    columns["tc2_im"] = -columns["tc2_im"]
    write_stability(folder, columns)
    flipped = figures(run_post("stability", "--dir", str(folder)))
    assert flipped["cm_pm_ota2_deg"] == pytest.approx(75.0 - 180.0, abs=0.5)
    columns, _ = stability_columns()
    write_stability(folder, columns)
    (folder / "stability_ti2.dat").unlink()
    assert_failed(run_post("stability", "--dir", str(folder)))
    shifted = dict(columns, frequency=columns["frequency"] * 1.01)
    write_stability(folder, columns)
    (folder / "stability_tc1.dat").write_text(wrdata_text(
        {"frequency": shifted["frequency"], "tc1_re": columns["tc1_re"], "tc1_im": columns["tc1_im"]}))
    assert_failed(run_post("stability", "--dir", str(folder)))


@pytest.mark.parametrize("pm", [58.0, 72.0])
def test_post_ota(tmp_path, pm):
    load = 1 / (1 / 10e3 + 2j * np.pi * FREQ * 2e-12)
    T, unity = two_pole(FREQ, pm)
    tv, ti = split_double_injection(T, 3e3, load)
    for name, ratio in (("tv", tv), ("ti", ti)):
        write_wrdata(tmp_path / f"ota_{name}.dat",
                     {"frequency": FREQ, f"{name}_re": ratio.real, f"{name}_im": ratio.imag})
    values = figures(run_post("ota", "--dir", str(tmp_path)))
    assert values["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert values["fu_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    single, _ = phase_margin(FREQ, tv)
    assert abs(single - pm) > 1.0

    (tmp_path / "ota_ti.dat").unlink()
    assert_failed(run_post("ota", "--dir", str(tmp_path)))
    write_wrdata(tmp_path / "ota_ti.dat", {"frequency": FREQ * 1.01, "ti_re": ti.real, "ti_im": ti.imag})
    assert_failed(run_post("ota", "--dir", str(tmp_path)))
