import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge, number  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell d s g b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=3.37
X1 s g d b sky130_fd_pr__nfet_01v8 ad=1.5 pd=9 as=1.16 ps=8.29 w=8 l=3.37
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=4 l=3.37
X3 d s b sky130_fd_pr__res_high_po w=2 l=2.76
Cw0 d s 1.5f
.ends cell"""


# MERGED EXTRACTION
def test_fingers_turned_either_way_merge_with_their_junctions():
    kept, merged, fingers = merge(EXTRACTED)
    assert fingers == 3
    assert len(merged) == 2
    _, nets, model, values, length, width = merged[0]
    assert nets == ["d", "g", "s", "b"]
    assert "w=16 " in values and "nf=2 " in values
    # X1 is turned: its as joins X0's ad on d, its ad joins X0's as on s
    assert "ad=2.32 " in values and "as=3.82 " in values
    assert "pd=16.58 " in values and "ps=25.58" in values


def test_a_finger_of_another_width_stays_apart():
    _, merged, _ = merge(EXTRACTED)
    assert merged[1][5] == 4.0
    assert "nf=1 " in merged[1][3]


def test_other_lines_are_kept_in_place():
    kept, merged, _ = merge(EXTRACTED)
    lines = [line for line in kept if line is not None]
    assert lines[0].startswith("* cell")
    assert any(line.startswith("X3 d s b sky130_fd_pr__res_high_po") for line in lines)
    assert any(line.startswith("Cw0 d s 1.5f") for line in lines)
    assert kept.count(None) == len(merged)


def test_spice_suffixes_are_read():
    assert number("1.80474k") == pytest.approx(1804.74)
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("3meg") == pytest.approx(3e6)
    assert number("-0.5") == -0.5


def test_a_garbled_value_fails():
    with pytest.raises(SystemExit):
        number("1.2.3x")
    with pytest.raises(SystemExit):
        merge(EXTRACTED.replace("as=2.32 ", ""))


# FINGER ORDER
def test_pair_rows_have_a_common_centroid():
    pytest.importorskip("klayout.db")
    from primitives import centroid

    for reverse in (False, True):
        row = centroid("A", "B", 20, reverse)
        assert row.count("A") == row.count("B") == 20
        first = [index for index, name in enumerate(row) if name == "A"]
        second = [index for index, name in enumerate(row) if name == "B"]
        assert sum(first) / 20 == pytest.approx(sum(second) / 20)
    assert centroid("A", "B", 20)[:4] == ["A", "A", "B", "B"]
    assert centroid("A", "B", 20, True)[:4] == ["B", "B", "A", "A"]


def test_balanced_ends_keep_the_centroid():
    pytest.importorskip("klayout.db")
    from primitives import centroid

    for count in (8, 12, 16):
        row = centroid("A", "B", count, ends=True)
        first = [index for index, name in enumerate(row) if name == "A"]
        second = [index for index, name in enumerate(row) if name == "B"]
        assert len(first) == len(second) == count
        assert sum(first) == sum(second)
        assert (row[0], row[-1]) == ("A", "B")
    assert centroid("A", "B", 4, ends=True) == centroid("A", "B", 4)


def test_odd_counts_put_the_single_fingers_at_the_ends():
    pytest.importorskip("klayout.db")
    from primitives import centroid

    row = centroid("A", "B", 5)
    assert row.count("A") == row.count("B") == 5
    assert row[0] == "A" and row[-1] == "B"


# NETLISTS AGAINST THE DRAWING
def test_netlist_junctions_are_the_drawn_ones():
    """Fails when the netlists are resized and ad, as, pd and ps are not copied from the drawing."""
    pytest.importorskip("klayout.db")
    import re

    from gauvra_ota import build, read_devices

    devices = read_devices()
    _, junctions = build(devices)
    cards = {}
    for name in ("ota.spice", "cmfb.spice"):
        for line in (ROOT / "circuits" / name).read_text().split("\n"):
            words = line.split("$")[0].split()
            if words and words[0].upper().startswith("X"):
                cards[words[0].upper()] = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
    mismatches = []
    for name, drawn in junctions.items():
        card = cards[name]
        for key in ("ad", "as", "pd", "ps"):
            if abs(float(card[key]) - drawn[key]) > 1e-3 * max(1.0, drawn[key]):
                mismatches.append(f"{name} {key}: netlist {card[key]}, drawn {drawn[key]:.6g}")
    assert set(junctions) == {name for name, device in devices.items() if device.kind in "np"}
    assert not mismatches, "\n".join(mismatches)
