import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gauvra.sizer import SizerError, corners, program, stability, wiring
from gauvra.sizer.devices import BIN_MARGIN, GROUPS, L_EDGES, START, bin_of, geometry, start_bins
from gauvra.sizer.fit import EXTRINSIC, INTRINSIC, damp, fit_device
from gauvra.sizer.kit import fit_flicker
from gauvra.sizer.netlist import cards, parametrize, size_of
from gauvra.sizer.ngspice import parse_print
from gauvra.sizer.program import Devices, Program, condense
from gauvra.sizer.sequence import (at_corner, fit_all, fit_ratios, helper_terms, loop_figures, loop_slopes,
                                   read_case, round_fingers, small_signal)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RESULT = ROOT / "sizing" / "ota_result.toml"


# HELPERS
def square_law(kp=280e-6, width=20.0, length=2.0, overdrive=0.2, lam=0.05):
    """Operating point of an ideal square-law device: alpha = 1, rho = 0."""
    current = kp / 2 * width / length * overdrive ** 2
    op = {"id": current, "gm": 2 * current / overdrive, "gds": lam * current, "gmbs": 0.0,
          "vth": 0.5, "vdsat": overdrive, "vgs": 0.5 + overdrive, "vds": 0.9}
    op.update({key: 1e-15 for key in INTRINSIC + EXTRINSIC})
    op["cgg"] = 2e-14
    return op


@pytest.fixture(scope="module")
def point():
    """The committed final point of a sizing run, with fits and loop figures rebuilt from it."""
    case = read_case(CASES / "sizer_point.json")
    x, op, kit, cases = case["x"], case["op"], case["kit"], case["cases"]
    fits = fit_all(op, x, kit)
    ratios = fit_ratios(op, x)
    helper = helper_terms(op, case["helper_size"], kit)
    return {"x": x, "op": op, "kit": kit, "cases": cases, "fits": fits, "ratios": ratios, "helper": helper,
            "points": case["points"], "wiring": case["wiring"]}


def figures_at(point):
    signal = small_signal(point["op"], point["x"], point["helper"])
    return loop_figures(signal, point["cases"], point["points"], point["kit"], point["wiring"])


def solve_at(point, free):
    figures = figures_at(point)
    loops = loop_slopes(figures, point["fits"], point["ratios"], point["x"], point["helper"], point["cases"], free,
                        point["points"], point["kit"], point["wiring"])
    gp = Program(point["fits"], point["ratios"], point["x"], free, point["kit"], point["cases"], loops,
                 start_bins(), point["helper"])
    solution, status = gp.solve()
    return figures, gp, solution, status


# FIT
def test_square_law_returns_its_kp():
    fit = fit_device("XSQ", "n", 20.0, 2.0, square_law(kp=280e-6))
    assert fit.rho == 0.0
    assert fit.alpha == 1.0
    assert abs(fit.kp / 280e-6 - 1) < 1e-9


def test_square_law_kp_at_another_size():
    fit = fit_device("XSQ", "n", 333.0, 0.6, square_law(kp=95e-6, width=333.0, length=0.6, overdrive=0.35))
    assert abs(fit.kp / 95e-6 - 1) < 1e-9


def test_models_return_the_simulated_gm_at_the_fitted_point(point):
    """Eqs. 5 and 8 are inverse at the fitted point, with rho > 0 as well (XMNC)."""
    dev = Devices(point["fits"], point["ratios"], point["x"])
    assert point["fits"]["xmnc"].rho > 0.1
    for name, group in GROUPS.items():
        simulated = point["op"][group.instances[0]]["gm"]
        assert dev.gm(name) == pytest.approx(simulated, rel=1e-5), name


@pytest.mark.parametrize("swap", ["both", "gm only", "gds only"])
def test_swapped_gm_and_gds_are_refused(swap):
    op = square_law()
    gm, gds = op["gm"], op["gds"]
    fit_device("XSQ", "n", 20.0, 2.0, op)
    if swap in ("both", "gm only"):
        op["gm"] = gds
    if swap in ("both", "gds only"):
        op["gds"] = gm
    with pytest.raises(SizerError, match=r"gm/id|gds/id"):
        fit_device("XSQ", "n", 20.0, 2.0, op)


def test_missing_and_negative_values_are_refused():
    op = square_law()
    del op["cgd"]
    with pytest.raises(SizerError, match="lacks cgd"):
        fit_device("XSQ", "n", 20.0, 2.0, op)
    op = square_law()
    op["id"] = -op["id"]
    with pytest.raises(SizerError, match="id"):
        fit_device("XSQ", "n", 20.0, 2.0, op)


def test_damped_update_moves_part_way():
    old = fit_device("XSQ", "n", 20.0, 2.0, square_law(kp=200e-6))
    new = fit_device("XSQ", "n", 20.0, 2.0, square_law(kp=300e-6))
    assert math.isclose(damp(old, new, 0.5).kp, 250e-6, rel_tol=1e-9)
    assert damp(old, new, 1.0).kp == new.kp
    with pytest.raises(SizerError):
        damp(old, new, 0.0)


# NGSPICE OUTPUT
def test_print_file_reads_back():
    text = (CASES / "sizer_op_print.txt").read_text()
    names = [line.split(" = ")[0] for line in text.splitlines()]
    values = parse_print(text, names)
    assert values[names[0]] == pytest.approx(9.9999985072e-06)
    assert len(values) == 24


def test_print_file_cut_mid_line_fails():
    text = (CASES / "sizer_op_print.txt").read_text()
    names = [line.split(" = ")[0] for line in text.splitlines()]
    with pytest.raises(SizerError, match="truncated"):
        parse_print(text[: len(text) // 2], names)


def test_print_file_cut_at_a_line_fails():
    text = (CASES / "sizer_op_print.txt").read_text()
    names = [line.split(" = ")[0] for line in text.splitlines()]
    lines = text.splitlines(keepends=True)
    with pytest.raises(SizerError, match="12 of 24 values missing"):
        parse_print("".join(lines[:12]), names)


def test_empty_print_file_fails():
    with pytest.raises(SizerError, match="empty"):
        parse_print("", ["@m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]"])
    with pytest.raises(SizerError, match="empty"):
        parse_print("\n\n", ["@m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]"])


def test_garbled_print_file_fails():
    name = "@m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]"
    with pytest.raises(SizerError, match="not a number"):
        parse_print(f"{name} = 1.2e-0x3\n", [name])
    with pytest.raises(SizerError, match="not a 'name = value' line"):
        parse_print(f"{name} 1.2e-3\n", [name])
    with pytest.raises(SizerError, match="printed twice"):
        parse_print(f"{name} = 1e-3\n{name} = 2e-3\n", [name])


# NOISE FIT
def test_flicker_fit_recovers_a_known_spectrum():
    frequency = np.logspace(3, 8, 101)
    power = 2.3e-17 + 4.1e-13 / frequency ** 0.87
    floor, flicker, exponent, error = fit_flicker(frequency, np.sqrt(power))
    assert floor == pytest.approx(2.3e-17, rel=1e-2)
    assert exponent == pytest.approx(0.87, abs=0.005)
    assert error < 1e-3


# LOOP
def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 4000)
    gain = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 50e6))
    unity = 1e4 * 1e3  # gain-bandwidth of the dominant pole, below the second pole
    pm, ugf = stability.margin(frequency, gain)
    exact = 180 - math.degrees(math.atan(ugf / 1e3) + math.atan(ugf / 50e6))
    assert pm == pytest.approx(exact, abs=0.05)
    assert ugf == pytest.approx(unity, rel=0.05)


def test_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(SizerError, match="stays above"):
        stability.margin(frequency, 1e4 / (1 + 1j * frequency / 1e3))


def test_mid_band_loop_gain_follows_the_miller_capacitor(point):
    """Between the dominant and the output pole |T| is near gm1/(w Cc), times the feedback
    share and the second stage's A/(1 + A). Wiring and the output pole take about 20 % off."""
    signal = at_corner(small_signal(point["op"], point["x"], point["helper"]), point["points"], "tt", point["kit"])
    network = point["cases"][("ota2", "tt")]
    frequency = 20e6
    gain = stability.loop_gain(signal, network, point["wiring"], np.array([frequency]))[0]
    feedback = sum(unit["farad"] for unit in network["units"] if unit["on"]) + network["cf"]
    gate = signal["m1"]["cgg"] + signal["m1"]["cgso"] + signal["m1"]["cgdo"] + network["cvg"]
    second = signal["m11"]["gm"] / (signal["m11"]["gds"] + signal["m13"]["gds"] + network["gl"])
    expected = (signal["m1"]["gm"] / (2 * np.pi * frequency * signal["cc"]) * feedback / (feedback + gate)
                * second / (1 + second))
    assert abs(gain) == pytest.approx(expected, rel=0.25)
    assert -100 < np.degrees(np.angle(gain)) < -80


def test_swapped_sign_is_refused(point):
    signal = at_corner(small_signal(point["op"], point["x"], point["helper"]), point["points"], "tt", point["kit"])
    gain = stability.loop_gain(signal, point["cases"][("ota1", "tt")], point["wiring"])
    pm, _ = stability.margin(stability.FREQUENCY, gain)
    assert 45 < pm < 110
    with pytest.raises(SizerError, match="phase"):
        stability.margin(stability.FREQUENCY, -gain)


def test_held_plates_lift_the_margin_over_grounded_ones(point):
    """An off unit hangs on the output through its hold device, so it loads less at the crossing."""
    signal = at_corner(small_signal(point["op"], point["x"], point["helper"]), point["points"], "ss", point["kit"])
    network = point["cases"][("ota2", "ss")]
    assert not any(unit["on"] for unit in network["units"])
    held, _ = stability.margin(stability.FREQUENCY, stability.loop_gain(signal, network, point["wiring"]))
    grounded = {**network, "units": [{**unit, "siemens": 1e3} for unit in network["units"]]}
    tied, _ = stability.margin(stability.FREQUENCY, stability.loop_gain(signal, grounded, point["wiring"]))
    assert held > tied + 3


def test_wiring_lowers_the_margin(point):
    signal = at_corner(small_signal(point["op"], point["x"], point["helper"]), point["points"], "tt", point["kit"])
    network = point["cases"][("ota2", "tt")]
    drawn, _ = stability.margin(stability.FREQUENCY, stability.loop_gain(signal, network, point["wiring"]))
    bare, _ = stability.margin(stability.FREQUENCY, stability.loop_gain(signal, network, []))
    assert bare > drawn


def test_faster_ff_input_pair_lowers_the_ff_margin(point, monkeypatch):
    before = figures_at(point)
    monkeypatch.setitem(point["points"]["ratios"]["ff"]["m1"], "gm", point["points"]["ratios"]["ff"]["m1"]["gm"] * 1.5)
    after = figures_at(point)
    for ota in ("ota1", "ota2"):
        assert after[(ota, "ff")]["ugf"] > 1.2 * before[(ota, "ff")]["ugf"]
        assert after[(ota, "ff")]["pm"] < before[(ota, "ff")]["pm"] - 1
        assert after[(ota, "tt")]["pm"] == before[(ota, "tt")]["pm"]


def test_faster_ff_input_pair_costs_current(point, monkeypatch):
    free = list(START)
    _, base, _, _ = solve_at(point, free)
    monkeypatch.setitem(point["points"]["ratios"]["ff"]["m1"], "gm", point["points"]["ratios"]["ff"]["m1"]["gm"] * 1.5)
    figures, harder, _, _ = solve_at(point, free)
    assert figures[("ota2", "ff")]["pm"] < program.PM_MIN["ff"]
    # the cheapest design that keeps the ff margin needs more current than before
    assert harder.supply.value > base.supply.value * (1 + 1e-4)


# CORNER RUNS AND WIRING
def test_corner_passives_from_known_values():
    (switch_width, _), _ = corners.switch_sizes()
    values = {"v(r0)": 10e-6 * (200 + 160 * 5), "v(r1)": 10e-6 * (200 + 160 * 20),
              "v(r2)": 10e-6 * (100 + 80 * 5), "v(r3)": 10e-6 * (100 + 80 * 20),
              "@c.xc0.c1[capacitance]": 2e-15 * 20.15 ** 2, "@c.xc1.c1[capacitance]": 2e-15 * 40.15 ** 2,
              "@m.xswon.msky130_fd_pr__pfet_01v8[gds]": 7.5e-3, "@m.xswon.msky130_fd_pr__pfet_01v8[cgg]": 7.7e-14,
              "@m.xhold.msky130_fd_pr__nfet_01v8[gds]": 1.5e-3}
    figures = corners.passives(values)
    assert figures["resistor"]["ohm_per_um"] == pytest.approx(160)
    assert figures["resistor"]["ohm_at_zero_length"] == pytest.approx(200)
    assert figures["filter_resistor"]["ohm_per_um"] == pytest.approx(80)
    assert figures["filter_resistor"]["width"] == 4.0
    assert figures["mim"]["farad_per_um2"] == pytest.approx(2e-15)
    assert figures["mim"]["side_offset"] == pytest.approx(0.15)
    assert figures["switch_on_siemens_per_um"] * switch_width == pytest.approx(7.5e-3)
    values["@m.xhold.msky130_fd_pr__nfet_01v8[gds]"] = 0.0
    with pytest.raises(SizerError, match="out of range"):
        corners.passives(values)


def test_corners_come_from_the_locked_limits():
    found = corners.signoff_corners()
    assert found["ss"]["temp"] == -40 and found["ss"]["vdd"] == 1.62 and found["ss"]["res"] == "high"
    assert found["ff"]["cap"] == "low" and found["tt"]["res"] == "nom"


def test_extracted_capacitors_map_to_half_nodes():
    text = (CASES / "sizer_wiring.spice").read_text()
    capacitors, dummies = wiring.read_extraction(text, "case")
    assert capacitors[0][:2] == ("foldp", "foldn") and capacitors[0][2] == pytest.approx(10e-15)
    assert [dummy["name"] for dummy in dummies] == ["XD1"]
    assert wiring.half("foldn") == ("x", -1) and wiring.half("vdd") == (None, 0)
    with pytest.raises(SizerError, match="not a number"):
        wiring.read_extraction(text.replace("10f", "1O"), "case")
    with pytest.raises(SizerError, match="no capacitor"):
        wiring.read_extraction("XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", "case")


def test_committed_wiring_reads_and_a_broken_one_fails(tmp_path):
    table = wiring.load()
    assert any(first == "o" and second == "z" and farad > 1e-13 for first, second, _, farad in table)
    broken = tmp_path / "wiring.toml"
    broken.write_text('[[capacitance]]\na = "x"\nb = ""\nrelation = "ground"\n')
    with pytest.raises(SizerError, match="lacks"):
        wiring.load(broken)
    with pytest.raises(SizerError, match="cannot read"):
        wiring.load(tmp_path / "missing.toml")


# HEADROOM AND FINGERS
def row_value(gp, name, x):
    """Left side over right side of one row, with every free variable at x."""
    for variable in gp.variables.values():
        variable.value = x[variable.name()]
    row = next(row for row in gp.rows if row.name == name)
    small, large = row.constraint.args
    return float(small.value) / float(large.value)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_fold_cascode_row_is_held_at_the_low_supply(point, corner):
    _, gp, _, _ = solve_at(point, list(START))
    dev = Devices(point["fits"], point["ratios"], point["x"])
    factor = program.FOLD_OVERDRIVE[corner]
    threshold = lambda group: point["fits"][group].vt + program.SHIFT[corner][point["fits"][group].kind]
    drops = (threshold("xmpf") + threshold("xmnc") - threshold("xmnfc") + program.FOLD_CASCODE_MARGIN
             + factor * (dev.vov("xmpf") + dev.vov("xmnc")))
    expected = drops / (1.62 + program.BIAS_SLACK)
    assert row_value(gp, f"fold reference cascode vds {corner}", point["x"]) == pytest.approx(expected, rel=1e-9)


def test_total_width_of_a_fingered_device_stays_in_its_bin(point):
    _, gp, solution, _ = solve_at(point, list(START))
    x = {**point["x"], **solution}
    for name, group in GROUPS.items():
        high = start_bins()[(name, "w")][1]
        total = geometry(x)[name][0]
        assert total <= high * (1 - BIN_MARGIN) * (1 + 1e-6), name
    assert any(row.name == "total W under 1010 um" and "xm1" in row.groups for row in gp.rows)


@pytest.mark.parametrize("fingers", [(77.2, 12.3), (78.0, 13.0), (60.5, 2.1)])
def test_tail_sink_and_source_fingers_round_to_even_counts(point, fingers):
    tail, sink = fingers
    rounded = round_fingers({**point["x"], "nt": tail, "n9": sink}, point["ratios"])
    for name in ("nt", "n9", "n3"):
        assert rounded[name] % 2 == 0, name
    assert rounded["nt"] >= tail and rounded["n9"] >= sink
    assert abs(rounded["n9"] - sink) < 2


# GEOMETRIC PROGRAM HELPERS
def test_condensed_monomial_touches_and_stays_below():
    terms = [2.0, 0.5, 3.0]
    low = condense(terms, terms)
    assert low == pytest.approx(sum(terms))
    with pytest.raises(SizerError):
        condense([1.0, -1.0], [1.0, -1.0])


def test_bins_keep_their_margin():
    assert bin_of(1.5, L_EDGES, "L") == (1.0, 2.0)
    with pytest.raises(SizerError, match="BSIM4 bin"):
        bin_of(1.0, L_EDGES, "L")
    with pytest.raises(SizerError, match="BSIM4 bin"):
        bin_of(1.96, L_EDGES, "L")
    start_bins()


# NETLIST
def test_every_sized_instance_is_in_the_netlists():
    ota = cards((ROOT / "circuits" / "ota.spice").read_text())
    cmfb = cards((ROOT / "circuits" / "cmfb.spice").read_text())
    for group in GROUPS.values():
        for instance in group.instances:
            assert instance in ota or instance in cmfb, instance


def test_parametrize_replaces_sizes_and_areas():
    text = "XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=816 L=3 nf=204 ad=236.64 as=236.64 pd=1632.58 ps=1632.58"
    out = parametrize(text, {"XMT": "xmt"}, "test")
    assert "W={w_xmt}" in out and "nf={nf_xmt}" in out and "ad={0.29*w_xmt*(nf_xmt+1)/(2*nf_xmt)}" in out
    single = parametrize("XM1 a b c d sky130_fd_pr__nfet_01v8 W=3 L=1 ad=1 as=1 pd=1 ps=1", {"XM1": "xm1"}, "test")
    assert "nf={nf_xm1}" in single
    with pytest.raises(SizerError, match="no instance XMQ"):
        parametrize(text, {"XMQ": "xmq"}, "test")


# RESULT AGAINST THE NETLISTS
def test_result_sizes_are_in_the_netlists():
    """Fails until the sizes of sizing/ota_result.toml are copied into the two netlists."""
    result = tomllib.loads(RESULT.read_text())
    netlist = {**cards((ROOT / "circuits" / "ota.spice").read_text()),
               **cards((ROOT / "circuits" / "cmfb.spice").read_text())}
    mismatches = []
    for device in result["device"]:
        if "w" not in device:
            continue
        width, length, fingers = size_of(netlist[device["name"]], device["name"])
        if (abs(width - device["w"]) > 1e-6 or abs(length - device["l"]) > 1e-6 or fingers != device["nf"]):
            mismatches.append(f"{device['name']}: netlist W={width:g} L={length:g} nf={fingers}, "
                              f"result W={device['w']:g} L={device['l']:g} nf={device['nf']}")
    compensation = result["compensation"]
    for name in compensation["cc_instances"]:
        width, length, _ = size_of(netlist[name], name)
        if abs(width - compensation["cc_w"]) > 1e-6 or abs(length - compensation["cc_w"]) > 1e-6:
            mismatches.append(f"{name}: netlist W={width:g} L={length:g}, result {compensation['cc_w']:g}")
    for name in compensation["rz_instances"]:
        width, length, _ = size_of(netlist[name], name)
        if abs(width - compensation["rz_w"]) > 1e-6 or abs(length - compensation["rz_l"]) > 1e-6:
            mismatches.append(f"{name}: netlist W={width:g} L={length:g}, result L={compensation['rz_l']:g}")
    assert not mismatches, "\n".join(mismatches)


# HISTORY
def test_history_has_a_line_an_iteration(tmp_path):
    from gauvra.sizer.result import HISTORY_COLUMNS, write_history

    entry = {"iteration": 1, "phase": 1, "objective": 1.3e-3, "status": "relaxed", "supply_simulated": 1.2e-3,
             "largest_gm_error": None, "largest_move": 0.26, "trust": 1.3,
             **{f"pm_{ota}_{corner}": 60.0 for ota in ("ota1", "ota2") for corner in ("tt", "ss", "ff")}}
    later = {**entry, "iteration": 2, "largest_gm_error": 0.0123}
    lines = write_history([entry, later], tmp_path / "history.csv").read_text().splitlines()
    assert lines[0].split(",") == list(HISTORY_COLUMNS)
    assert len(lines) == 3 and lines[1].split(",")[5] == "" and lines[2].split(",")[5] == "1.23"
    with pytest.raises(KeyError):
        write_history([{"iteration": 3}], tmp_path / "bad.csv")


def test_corner_guides_cover_both_stages_and_sides():
    found = corners.guides({"x1.foldp": 1.1, "outp": 1.1, "ibn": 0.67})
    assert found["x1.foldn"] == found["x2.foldp"] == found["x2.foldn"] == 1.1
    assert found["outn"] == found["outp_b"] == found["outn_b"] == 1.1
    assert found["ibn_b"] == 0.67 and "x2.ibn" not in found
