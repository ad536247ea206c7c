import pytest

from gauvra.sizer.devices import GROUPS, START, start_bins
from gauvra.sizer.settle import grids, snap

KIT = {"resistor": {"ohm_at_zero_length": 200.0, "ohm_per_um": 160.0}, "mim": {"farad_per_um2": 2e-15, "side_offset": 0.15}}
BINS = start_bins()


def point(**sizes):
    x = dict(START)
    x.update({"nt": 82, "n9": 12, "n3": 66, "n13": 50, "nb": 2, "nr": 2, "pr": 2, "pb": 2, "pc": 2, "ncm": 12})
    x.update(sizes)
    return x


def test_sizes_go_to_the_nearest_step_and_flag_a_boundary():
    snapped, near = snap(point(w7=10.8049, w1=23.84, wa=16.9171), KIT, BINS)
    assert snapped["w7"] == pytest.approx(10.80) and snapped["w1"] == pytest.approx(23.84)
    assert snapped["wa"] == pytest.approx(16.92)
    assert "w7" in near and "w1" not in near and "wa" not in near


def test_a_size_kept_low_takes_the_step_below():
    snapped, _ = snap(point(w7=10.8051), KIT, BINS)
    assert snapped["w7"] == pytest.approx(10.81)
    snapped, _ = snap(point(w7=10.8051), KIT, BINS, ("w7",))
    assert snapped["w7"] == pytest.approx(10.80)


def test_a_length_on_its_bin_edge_is_rounded_into_the_bin():
    low = BINS[GROUPS["xmp5"].length][0] * 1.05  # 0.2625 um, a quarter step above 0.26
    snapped, near = snap(point(l5=low), KIT, BINS)
    assert snapped["l5"] == pytest.approx(0.27) and "l5" not in near


def test_cc_and_rz_snap_their_drawn_sides():
    side = 59.534
    cc = 2e-15 * (side + 0.15) ** 2
    rz = 200.0 + 160.0 * 3.146
    snapped, _ = snap(point(cc=cc, rz=rz), KIT, BINS)
    drawn = grids(snapped, KIT)
    assert drawn["cc"][0] == pytest.approx(59.53) and drawn["rz"][0] == pytest.approx(3.15)
