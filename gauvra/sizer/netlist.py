import os
import re
from pathlib import Path

from gauvra.sizer import SizerError

ROOT = Path(__file__).resolve().parents[2]
OTA = ROOT / "circuits" / "ota.spice"
CMFB = ROOT / "circuits" / "cmfb.spice"
RC = ROOT / "circuits" / "rc.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

MOS_KEYS = ("w", "l", "nf", "ad", "as", "pd", "ps")
PASSIVE_KEYS = ("w", "l")
ASSIGNMENT = re.compile(r"(\w+)=(\S+)")
DIFFUSION = 0.29  # um, source and drain length beside the gate, as in the hand netlists

# The OTA at its in-place bias: an inverting unity-gain stage with the filter's
# resistor and capacitor, the next stage's load and ideal 10 uA bias currents.
IN_PLACE = [
    "Vcm vcm 0 1.1",
    "Ibn vdd ibn 10u",
    "Ibp ibp 0 10u",
    "",
    "* INVERTING UNITY-GAIN STAGE",
    "Rip vcm inn_x 4k",
    "Rin vcm inp_x 4k",
    "Rfp inn_x outp 4k",
    "Rfn inp_x outn 4k",
    "Cfp inn_x outp 19.9p",
    "Cfn inp_x outn 19.9p",
    "Clp outp 0 2p",
    "Cln outn 0 2p",
    "X1 vdd 0 inp_x inn_x outp outn outp outn vcm ibn ibp gauvra_ota",
]

def cards(text):
    """Instance cards of a netlist, with continuation lines joined, keyed by upper-case name."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    for line in joined:
        body = line.split("$")[0].strip()
        if not body or body[0] in "*.":
            continue
        if body[0].upper() not in "XCRVIM":
            continue
        words = body.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {key.lower(): value for key, value in ASSIGNMENT.findall(body)}
        found[words[0].upper()] = {"nodes": positional[:-1], "model": positional[-1] if positional else "",
                                   "parameters": parameters}
    return found


def size_of(card, name):
    """W, L and nf of a card written with plain numbers."""
    parameters = card["parameters"]
    try:
        return (float(parameters["w"]), float(parameters["l"]), int(parameters.get("nf", "1")))
    except (KeyError, ValueError):
        raise SizerError(f"{name}: W, L or nf is not a plain number") from None


def diffusion(width, fingers=1):
    """ad (um2) and pd (um) of a device of total width W in nf fingers, averaged over drain and source.

    The layout shares every inner strip between two fingers, so nf fingers have
    nf + 1 strips of W/nf, half of them on each side.
    """
    strips = (fingers + 1) / 2
    return DIFFUSION * width / fingers * strips, 2 * (width / fingers + DIFFUSION) * strips


def parametrize(text, groups, source):
    """The netlist with the sizes of the given instances replaced by parameters.

    groups maps an instance name to the parameter group that sizes it. The sizes
    become w_GROUP, l_GROUP and nf_GROUP, and the junction areas follow W and nf
    as the layout draws them.
    """
    lines = text.split("\n")
    seen = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].upper() not in groups:
            continue
        name = words[0].upper()
        group = groups[name]
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        mos = "fet" in model
        replacement = {"w": f"{{w_{group}}}", "l": f"{{l_{group}}}"}
        if mos:
            area = f"{{{DIFFUSION}*w_{group}*(nf_{group}+1)/(2*nf_{group})}}"
            perimeter = f"{{(w_{group}/nf_{group}+{DIFFUSION})*(nf_{group}+1)}}"
            replacement.update({"nf": f"{{nf_{group}}}", "ad": area, "as": area, "pd": perimeter, "ps": perimeter})
        keys = [key.lower() for key, _ in ASSIGNMENT.findall(line)]
        missing = [key for key in (MOS_KEYS if mos else PASSIVE_KEYS) if key not in keys and key != "nf"]
        if missing:
            raise SizerError(f"{source}: {name} has no {', '.join(missing)}")
        line = ASSIGNMENT.sub(lambda match: f"{match[1]}={replacement.get(match[1].lower(), match[2])}", line)
        if mos and "nf" not in keys:
            line = line.replace(f" {model} ", f" {model} nf={{nf_{group}}} ", 1)
        lines[index] = line
        seen.add(name)
    absent = sorted(set(groups) - seen)
    if absent:
        raise SizerError(f"{source}: no instance {', '.join(absent)}")
    return "\n".join(lines)


def write_bench(folder, groups, parameters, nodeset):
    """The operating-point bench of one OTA in place, with every size a parameter."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, target in ((OTA, "ota_sized.spice"), (CMFB, "cmfb_sized.spice")):
        try:
            text = source.read_text()
        except OSError as error:
            raise SizerError(f"{source}: cannot read ({error.strerror})") from None
        own = {name: group for name, group in groups.items() if name in cards(text)}
        (folder / target).write_text(parametrize(text, own, source.name))

    missing = sorted(set(groups) - set(cards(OTA.read_text())) - set(cards(CMFB.read_text())))
    if missing:
        raise SizerError(f"no instance {', '.join(missing)} in {OTA.name} or {CMFB.name}")

    deck = [
        "* Gauvra OTA at its in-place bias, sizes as parameters",
        f".lib {MODELS} tt",
        f".include {folder / 'cmfb_sized.spice'}",
        f".include {folder / 'ota_sized.spice'}",
        *(f".param {name}={value:.9g}" for name, value in sorted(parameters.items())),
        ".temp 27",
        "",
        "* SUPPLY AND BIAS",
        "Vdd vdd 0 1.8",
        *IN_PLACE,
        "",
        ".nodeset " + " ".join(f"v({node})={value}" for node, value in nodeset.items()),
        ".end",
    ]
    path = folder / "bench.sp"
    path.write_text("\n".join(deck) + "\n")
    return path
