from pathlib import Path

SEARCH = Path(__file__).parent.parent / "benches" / "trim_search.inc"


def analyses():
    """Each analysis of the trim search with the temperature that it runs at.

    ngspice's reset brings back the corner's temperature from the netlist,
    and option temp sets another until the next reset.
    """
    temperature = "corner"
    found = []
    section = None
    for line in SEARCH.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if line.startswith("* SEARCH AT 27 C"):
            section = "search"
        elif line.startswith("* BACK TO THE CORNER"):
            section = "corner"
        if words[0].startswith("*"):
            continue
        if words[0] == "reset":
            temperature = "corner"
        elif words[0] == "option" and words[1].startswith("temp="):
            temperature = words[1].split("=", 1)[1]
        elif words[0] in ("op", "ac", "tran", "dc", "noise"):
            found.append((section, words[0], temperature))
    return found, temperature


def test_every_analysis_of_the_search_is_at_27_c():
    found, _ = analyses()
    searched = [item for item in found if item[0] == "search"]
    assert [name for _, name, _ in searched] == ["op", "ac"]
    assert all(temperature == "27" for _, _, temperature in searched), searched


def test_the_search_hands_back_the_corner_temperature():
    _, temperature = analyses()
    assert temperature == "corner"
