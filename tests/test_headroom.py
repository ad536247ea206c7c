import pytest

from gauvra.errors import MeasureError
from gauvra.headroom import deck, devices, margins

LISTING = """Here are the vectors currently active:

    m.xdut.xcore.xota1.xm1.msky130_fd_pr__nfet_01v8#body: voltage, real, 1 long
    m.xdut.xcore.xota1.xm1.msky130_fd_pr__nfet_01v8#dbody: voltage, real, 1 long
    m.xdut.xcore.xota1.x17.msky130_fd_pr__pfet_01v8#body: voltage, real, 1 long
    m.xdut.xcore.xota2.xcmfb_xma1.msky130_fd_pr__nfet_01v8#body: voltage, real, 1 long
    m.xdut.xcore.xrc.xhold_c1p_1.msky130_fd_pr__nfet_01v8#body: voltage, real, 1 long
    xdut.xcore.xota1.firstn : voltage, real, 1 long
"""
M1 = "m.xdut.xcore.xota1.xm1.msky130_fd_pr__nfet_01v8"
P17 = "m.xdut.xcore.xota1.x17.msky130_fd_pr__pfet_01v8"
A1 = "m.xdut.xcore.xota2.xcmfb_xma1.msky130_fd_pr__nfet_01v8"


def values(table):
    return {f"@{stem}[{name}]": value for stem, row in table.items()
            for name, value in zip(("vds", "vgs", "vdsat"), row)}


def test_devices_of_both_otas_only():
    assert devices(LISTING) == sorted([(M1, "n"), (P17, "p"), (A1, "n")])


def test_devices_missing_ota_fails():
    listing = "\n".join(line for line in LISTING.splitlines() if "xota2" not in line)
    with pytest.raises(MeasureError, match="xota2"):
        devices(listing)
    with pytest.raises(MeasureError):
        devices("")


@pytest.mark.parametrize("order", [(M1, P17), (P17, M1)])
def test_margins_signs_and_worst(order):
    found = [(stem, "n") for stem in order]
    result = margins(values({M1: (0.30, 0.70, 0.12), P17: (-0.25, -0.9, -0.20)}), found)
    assert result[M1] == pytest.approx(180.0)
    assert result[P17] == pytest.approx(50.0)
    assert min(result.values()) == pytest.approx(50.0)


def test_margins_negative_in_triode():
    result = margins(values({M1: (0.05, 0.7, 0.12)}), [(M1, "n")])
    assert result[M1] == pytest.approx(-70.0)


def test_margins_leave_out_dummies():
    table = {M1: (0.0, 0.0, 0.3), P17: (-0.25, -0.9, -0.20)}
    result = margins(values(table), [(M1, "n"), (P17, "p")])
    assert set(result) == {P17}
    with pytest.raises(MeasureError):
        margins(values({M1: (0.0, 0.0, 0.3)}), [(M1, "n")])


def test_margins_missing_value_fails():
    table = values({M1: (0.3, 0.7, 0.12)})
    del table[f"@{M1}[vdsat]"]
    with pytest.raises(MeasureError, match="vdsat"):
        margins(table, [(M1, "n")])


def test_deck_needs_end(tmp_path):
    template = tmp_path / "bench.spice"
    template.write_text("title\n.include circuits/biquad.spice\nR1 a 0 1k\n.end\n")
    text = deck(template, "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1] == ".include /h.spice" and lines[2] == ".include /n.spice"
    assert any(line.endswith("circuits/biquad.spice") and line.startswith(".include /") for line in lines)
    template.write_text("title\nR1 a 0 1k\n")
    with pytest.raises(MeasureError):
        deck(template, "/h.spice", "/n.spice")
