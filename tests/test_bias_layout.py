import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

db = pytest.importorskip("klayout.db")

from gauvra_bias import build, finger_rows, mirror_row, pair_row, read_devices  # noqa: E402
from primitives import Device  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    devices = read_devices()
    canvas, junctions = build(devices)
    return devices, canvas, junctions


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.index[layer]))


def gate_rows(canvas):
    """Drawn gates of each MOS row, bottom to top, as (x centre, width, length) in um, left to right."""
    gates = (region(canvas, "poly") & region(canvas, "diff")).each()
    rows = {}
    for gate in gates:
        box = gate.bbox()
        rows.setdefault(box.bottom, []).append((box.center().x / 1000, box.height() / 1000, box.width() / 1000))
    return [sorted(rows[bottom]) for bottom in sorted(rows)]


def expected_gates(devices):
    """Device of every finger in each MOS row, dummies (None) at both ends of each group, and its size."""
    rows = []
    for kind, _, groups in finger_rows(devices):
        if kind == "r":
            continue
        fingers = []
        for group in groups:
            first, last = devices[group[0]], devices[group[-1]]
            fingers.append((None, first.finger, first.l))
            fingers += [(name, devices[name].finger, devices[name].l) for name in group]
            fingers.append((None, last.finger, last.l))
        rows.append(fingers)
    return rows


def centres(row, fingers):
    found = {}
    for (x, _, _), (name, _, _) in zip(row, fingers):
        if name:
            found.setdefault(name, []).append(x)
    return {name: sum(xs) / len(xs) for name, xs in found.items()}


# FINGER ORDER
def test_pair_order_is_mirrored_with_the_ratio():
    order = pair_row(read_devices())
    assert order == order[::-1]
    assert order.count("XN_WIDE") == 4 * order.count("XN_DIODE") == 8
    assert order.count("XN_OUT1") == order.count("XN_OUT2") == 2


def test_mirror_order_is_interdigitated():
    order = mirror_row(read_devices())
    assert order == order[::-1]
    assert order[:8] == ["XP_MIRROR", "XP_MIRROR", "XP_DIODE", "XP_DIODE", "XP_OUT1", "XP_OUT1", "XP_OUT2", "XP_OUT2"]


def test_a_pair_off_its_ratio_is_refused():
    devices = read_devices()
    devices["XN_WIDE"] = Device("XN_WIDE", "n", devices["XN_WIDE"].nets, 60.0, 2.0, 6)
    with pytest.raises(SystemExit):
        pair_row(devices)
    devices = read_devices()
    devices["XN_DIODE"] = Device("XN_DIODE", "n", devices["XN_DIODE"].nets, 20.0, 2.0, 1)
    with pytest.raises(SystemExit):
        pair_row(devices)


# DRAWING
def test_every_drawn_gate_has_its_netlist_size(drawn):
    devices, canvas, _ = drawn
    rows, expected = gate_rows(canvas), expected_gates(devices)
    assert len(rows) == len(expected)
    for row, fingers in zip(rows, expected):
        assert len(row) == len(fingers)
        for (_, width, length), (name, finger, gate_length) in zip(row, fingers):
            assert width == pytest.approx(finger, abs=1e-3), name
            assert length == pytest.approx(gate_length, abs=1e-3), name
    for name, device in devices.items():
        if device.kind == "r":
            continue
        count = sum(1 for fingers in expected for finger in fingers if finger[0] == name)
        assert count == device.nf, name
        assert count * device.finger == pytest.approx(device.w, rel=1e-3), name


def test_resistor_body_has_its_netlist_size(drawn):
    devices, canvas, _ = drawn
    bodies = list(region(canvas, "polyres").each())
    assert len(bodies) == 1
    box = bodies[0].bbox()
    resistor = devices["XR_DEGEN"]
    # the body lies along x
    assert box.width() / 1000 == pytest.approx(resistor.l, abs=1e-3)
    assert box.height() / 1000 == pytest.approx(resistor.w, abs=1e-3)


def test_pair_and_mirror_share_their_centroids(drawn):
    devices, canvas, _ = drawn
    found = {}
    for row, fingers in zip(gate_rows(canvas), expected_gates(devices)):
        found.update(centres(row, fingers))
    for name in ("XN_WIDE", "XN_OUT1", "XN_OUT2"):
        assert found[name] == pytest.approx(found["XN_DIODE"], abs=1e-3), name
    for name in ("XP_MIRROR", "XP_OUT1", "XP_OUT2"):
        assert found[name] == pytest.approx(found["XP_DIODE"], abs=1e-3), name


def test_ports_are_labelled_on_metal(drawn):
    _, canvas, _ = drawn
    labels = {text.text.string for text in canvas.cell.shapes(canvas.index["met3_label"]).each()}
    assert labels == {"vdd", "vss", "ibias_n1", "ibias_p1", "ibias_n2", "ibias_p2"}


# NETLIST AGAINST THE DRAWING
def test_netlist_junctions_are_the_drawn_ones(drawn):
    """Fails when the netlist is resized and ad, as, pd and ps are not copied from the drawing."""
    devices, _, junctions = drawn
    cards = {}
    for line in (ROOT / "circuits" / "bias.spice").read_text().split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            cards[words[0].upper()] = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
    mismatches = []
    for name, entry in junctions.items():
        for key in ("ad", "as", "pd", "ps"):
            if abs(float(cards[name][key]) - entry[key]) > 1e-3 * max(1.0, entry[key]):
                mismatches.append(f"{name} {key}: netlist {cards[name][key]}, drawn {entry[key]:.6g}")
    assert set(junctions) == {name for name, device in devices.items() if device.kind in "np"}
    assert not mismatches, "\n".join(mismatches)


# BENCH LOADS
def test_bench_loads_are_the_ota_devices():
    """Every transistor of the bias bench is a copy of the OTA's or CMFB's device of that name."""
    cards = {}
    for name in ("ota.spice", "cmfb.spice"):
        for line in (ROOT / "circuits" / name).read_text().split("\n"):
            words = line.split("$")[0].split()
            if words and words[0].upper().startswith("XM"):
                cards[words[0].upper()] = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
    checked = 0
    for line in (ROOT / "benches" / "bias.spice").read_text().split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("xm"):
            continue
        name = words[0].upper()
        base = name.rsplit("_", 1)[0] if "_" in name else name[:-1]
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        assert base in cards, name
        own = {key.lower(): value for key, value in cards[base].items()}
        assert {key.lower(): value for key, value in values.items()} == own, name
        checked += 1
    assert checked == 32


# MERGED EXTRACTION
def magic_netlist(devices, drop=None):
    """A flat netlist with one line a finger, turned and ordered as Magic may write it."""
    lines = ["* gauvra_bias, extracted by Magic", ".subckt gauvra_bias vdd vss ibias_n1 ibias_p1 ibias_n2 ibias_p2"]
    index = 0
    for name, device in sorted(devices.items(), reverse=True):
        if name == drop:
            continue
        if device.kind == "r":
            lines.append(f"X{index} {device.nets[1]} {device.nets[0]} vss sky130_fd_pr__res_high_po "
                         f"w={device.w:g} l={device.l:g}")
            index += 1
            continue
        drain, gate, source = device.nets
        model = "sky130_fd_pr__nfet_01v8" if device.kind == "n" else "sky130_fd_pr__pfet_01v8"
        bulk = "vss" if device.kind == "n" else "vdd"
        for finger in range(device.nf):
            ends = (drain, source) if finger % 2 else (source, drain)
            lines.append(f"X{index} {ends[0]} {gate} {ends[1]} {bulk} {model} ad=1 pd=4 as=2 ps=6 "
                         f"w={device.finger:g} l={device.l:g}")
            index += 1
    lines += ["X99 degen degen degen vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=2",
              "Cw0 ngate vss 2.1f", ".ends gauvra_bias"]
    return "\n".join(lines)


def test_merged_bias_devices_keep_their_schematic_names():
    from merge_fingers import merge, rename

    devices = read_devices()
    kept, merged, fingers = merge(magic_netlist(devices))
    assert fingers == sum(device.nf for device in devices.values() if device.kind != "r") + 1
    text = rename(kept, merged, "gauvra_bias")
    cards = {line.split()[0]: line for line in text.split("\n") if line.startswith("X")}
    for name, device in devices.items():
        assert name in cards, name
        if device.kind != "r":
            assert f" nf={device.nf} " in cards[name], name
    # turned fingers bring their areas to the net they sit on: 4 x 1 + 4 x 2 on each side
    assert "w=80 l=2 nf=8 ad=12 as=12 pd=40 ps=40" in cards["XN_WIDE"]
    assert any(name.startswith("XD") for name in cards)
    assert "Cw0 ngate vss 2.1f" in text
    assert "XCMFB" not in text and "gauvra_ota_cmfb" not in text


def test_a_bias_device_missing_from_the_extraction_fails():
    from merge_fingers import merge, rename

    devices = read_devices()
    kept, merged, _ = merge(magic_netlist(devices, drop="XN_START_INJECT"))
    with pytest.raises(SystemExit):
        rename(kept, merged, "gauvra_bias")
