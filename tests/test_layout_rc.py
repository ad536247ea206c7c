import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from gauvra.errors import MeasureError  # noqa: E402
from gauvra.netcaps import capacitance, named_pairs, pair_table  # noqa: E402

SIDES = ("c1p", "c1n", "c2p", "c2n")


@pytest.fixture(scope="module")
def rc():
    pytest.importorskip("klayout.db")
    import gauvra_rc

    return gauvra_rc


@pytest.fixture(scope="module")
def drawn(rc):
    devices = rc.read_devices()
    canvas, junctions = rc.build(devices)
    return devices, canvas, junctions


# BANKS
def test_every_bank_side_is_ten_fixed_units_and_binary_trims(rc):
    devices = rc.read_devices()
    size = rc.unit_size(devices)
    for name in SIDES:
        parts = rc.bank_parts(devices, name)
        assert [len(parts[key]) for key in ("fixed", 1, 2, 4)] == [10, 1, 2, 4]
        for names in parts.values():
            assert all((devices[unit].w, devices[unit].l) == size for unit in names)


def test_a_unit_of_another_size_is_refused(rc):
    for key in ("w", "l"):
        devices = rc.read_devices()
        setattr(devices["XC1P_2_1"], key, getattr(devices["XC1P_2_1"], key) + 0.01)
        with pytest.raises(SystemExit):
            rc.unit_size(devices)


def test_p_and_n_sides_of_a_bank_share_one_centroid(rc):
    devices = rc.read_devices()
    centres = []
    taken = set()
    for letter, name in zip("pn", ("c1p", "c1n")):
        slots = list(rc.placement(rc.bank_parts(devices, name), letter).values())
        assert len(slots) == len(set(slots)) == 17
        assert not taken & set(slots)
        taken |= set(slots)
        centres.append((sum(x for x, _ in slots) / 17, sum(y for _, y in slots) / 17))
    assert centres[0] == pytest.approx(centres[1], abs=1e-12)
    # the spares alone would move it by 1/17 of a column
    assert centres[0][0] == pytest.approx(58 / 17)


def test_resistor_pairs_alternate_between_dummies(rc):
    devices = rc.read_devices()
    order, dummies = rc.resistor_order(devices)
    assert order[:6] == ["DUMMY_R0", "XR1_P_1", "XR1_N_1", "XR1_N_2", "XR1_P_2", "DUMMY_R1"]
    assert len(order) == 26 and len(dummies) == 6
    assert all(dummies[name].nets == ("vss", "vss") for name in dummies)


def test_partner_nets(rc):
    nets = {"inp", "inn", "vg1p", "vg1n", "c1p_x1", "c1n_x1", "gate0", "lead_p", "lead_n"}
    assert rc.partner("inp", nets) == "inn"
    assert rc.partner("c1p_x1", nets) == "c1n_x1"
    assert rc.partner("lead_p", nets) == "lead_n"
    assert rc.partner("inn", nets) is None
    assert rc.partner("gate0", nets) is None


# DRAWING AGAINST THE NETLIST
def test_every_mim_is_drawn_at_its_netlist_size(drawn):
    devices, canvas, _ = drawn
    sizes = Counter()
    for shape in canvas.cell.shapes(canvas.index["capm"]).each():
        box = shape.box
        sizes[(round(box.width() / 1000, 3), round(box.height() / 1000, 3))] += 1
    unit = devices["XC1P_FIXED1"]
    lead = devices["XCLEAD_P"]
    # both banks as 8 by 5 active units in a ring of dummies, and the two lead capacitors
    assert sizes == {(unit.w, unit.l): 2 * 10 * 7, (lead.l, lead.w): 2}


def test_no_wide_met3_plate_holds_two_capacitors(drawn):
    # Magic's capm.11 check reads one rectangle of its wide-metal3 list for every
    # capacitor tile that it finds on a wide plate, though the list holds only the
    # plate's own rectangles (design failures note, Magic crashed in the DRC of
    # the blocks with the RC network)
    import klayout.db as db

    _, canvas, _ = drawn
    met3 = db.Region(canvas.cell.shapes(canvas.index["met3"])).merged()
    wide = met3.sized(-1502).sized(1502).merged()  # the parts 3.005 um across or more
    capm = db.Region(canvas.cell.shapes(canvas.index["capm"]))
    counts = Counter(len(capm.interacting(db.Region(piece))) for piece in wide.each())
    assert max(counts) == 1
    assert sum(count * pieces for count, pieces in counts.items()) == len(capm)


def test_every_resistor_segment_is_drawn_at_its_netlist_size(drawn):
    devices, canvas, _ = drawn
    bodies = Counter()
    widths = {device.w for device in devices.values() if device.kind == "r"}
    assert len(widths) == 1
    width = widths.pop()
    for shape in canvas.cell.shapes(canvas.index["polyres"]).each():
        box = shape.box
        assert box.width() == round(1000 * width)
        bodies[round(box.height() / 1000, 3)] += 1
    segments = Counter(device.l for device in devices.values() if device.kind == "r")
    for length, count in segments.items():
        assert bodies[length] >= count, f"{count} segments of {length} um, {bodies[length]} drawn"
    assert sum(bodies.values()) == sum(segments.values()) + 6


def test_netlist_junctions_are_the_drawn_ones(drawn):
    devices, _, junctions = drawn
    cards = {}
    for line in (ROOT / "circuits" / "rc.spice").read_text().split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            cards[words[0].upper()] = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
    assert set(junctions) == {name for name, device in devices.items() if device.kind in "np"}
    for name, entry in junctions.items():
        for key in ("ad", "as", "pd", "ps"):
            assert float(cards[name][key]) == pytest.approx(entry[key], rel=1e-3), f"{name} {key}"


def test_every_port_is_labelled_on_metal(drawn):
    _, canvas, _ = drawn
    labels = {shape.text.string for shape in canvas.cell.shapes(canvas.index["met3_label"]).each()}
    import gauvra_rc

    assert set(gauvra_rc.PORTS) <= labels


# WIRING CAPACITANCE
EXTRACTED = """* cell, extracted by Magic
.subckt cell inp inn vss
X0 inp inn vss sky130_fd_pr__res_high_po w=2 l=10
Cw0 inp inn 1f
Cw1 inp vss 3.0e-15
Cw2 inn vss 2f
C3 inn gate0 1e-15
.ends cell"""


def test_wiring_capacitance_counts_a_coupling_on_both_nets():
    total = capacitance(EXTRACTED)
    assert total["inp"] == pytest.approx(4e-15)
    assert total["inn"] == pytest.approx(4e-15)
    assert total["vss"] == pytest.approx(5e-15)
    rows = pair_table(total, named_pairs(total))
    assert [(row[0], row[1]) for row in rows] == [("inp", "inn")]
    assert rows[0][4] == pytest.approx(0.0)


def test_wiring_imbalance_has_its_sign():
    total = capacitance(EXTRACTED.replace("Cw1 inp vss 3.0e-15", "Cw1 inp vss 5f"))
    assert pair_table(total, named_pairs(total))[0][4] == pytest.approx(100 * (6 / 4 - 1))


def test_a_garbled_or_missing_capacitance_fails():
    with pytest.raises(MeasureError):
        capacitance(EXTRACTED.replace("3.0e-15", "three"))
    with pytest.raises(MeasureError):
        capacitance(EXTRACTED.replace("Cw2 inn vss 2f", "Cw2 inn"))
    with pytest.raises(MeasureError):
        capacitance("* nothing\n.subckt cell a b\n.ends cell")
