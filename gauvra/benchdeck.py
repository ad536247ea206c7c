import re
from pathlib import Path

from gauvra.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ("bias.spice", "rc.spice")  # blocks around the OTA that are never drawn


def deck(template, header, netlist):
    """A bench deck with the corner's models and an OTA netlist (the signed-off OTA or a model
    card) in front of it, the undrawn blocks beside it, and its own includes made absolute."""
    lines = template.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{template.name}: does not end with .end")
    body = []
    for line in lines[1:-1]:
        include = re.fullmatch(r"\.include\s+(\S+)", line.strip(), re.I)
        body.append(f".include {ROOT / include[1]}" if include else line)
    blocks = [f".include {ROOT / 'circuits' / name}" for name in SCHEMATIC]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *blocks, *body, ".end"]) + "\n"


