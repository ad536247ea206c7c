import os
import re
import sys
import tomllib
from pathlib import Path

from gauvra.errors import MeasureError
from gauvra.model import run

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "sizing" / "ota_result.toml"
TOTAL = re.compile(r"^inoise_total\s*=\s*(\S+)\s*$", re.M)
NOISE = re.compile(r"^\s*No\. of Data Rows : \d+", re.M)

# The loop is closed at DC through 1 GH inductors, so the OTA sits at its
# in-place bias and .noise sees it open-loop from 1 kHz up.
DECK = """* Gauvra OTA noise: the OTA alone, input-referred, 1 kHz to 2 MHz
.include {header}
.include {netlist}
.option sparse
Vdd vdd 0 {{vdd}}
Vcm vcm 0 1.1
Ibn vdd ibn 10u
Ibp ibp 0 10u
Lp outp fbp 1e9
Ln outn fbn 1e9
Rp fbp inn_x 4k
Rn fbn inp_x 4k
Rip vcm inn_x 4k
Rin vcm inp_x 4k
Cp inn_x 0 1
Cn inp_x 0 1
Vin inp_y inp_x DC 0 AC 1
Clp outp 0 2p
Cln outn 0 2p
X1 vdd 0 inp_y inn_x outp outn outp outn vcm ibn ibp gauvra_ota
.control
set num_threads=1
noise v(outp,outn) vin dec 50 1k 2meg
print inoise_total
.endc
.end
"""


def predicted(path=RESULT):
    """The sizer's predicted OTA noise in Vrms."""
    try:
        value = tomllib.loads(Path(path).read_text())["prediction"]["noise_vrms"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"{path}: no predicted noise ({error})") from None
    if not value > 0:
        raise MeasureError(f"{path}: predicted noise {value} is not positive")
    return float(value)


def simulated(log):
    """inoise_total from an ngspice log, in Vrms. An error line, a missing noise
    analysis or a value that does not parse fails."""
    run.check(log, "ota_noise")
    if not NOISE.search(log):
        raise MeasureError("the log holds no noise analysis")
    found = TOTAL.findall(log)
    if len(found) != 1:
        raise MeasureError(f"expected one inoise_total line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"inoise_total '{found[0]}' is not a number") from None
    if not value > 0:
        raise MeasureError(f"inoise_total {value} is not positive")
    return value


def error_pct(sim, pred):
    return (sim / pred - 1) * 100


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"noise_check: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        log = run.batch(folder, [("ota_noise", DECK.format(header=header, netlist=netlist))])["ota_noise"]
        sim, pred = simulated(log), predicted()
    except (MeasureError, OSError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    print(f"ota_noise_uvrms = {sim * 1e6:.6g}")
    print(f"sizer_noise_uvrms = {pred * 1e6:.6g}")
    print(f"error_pct = {error_pct(sim, pred):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
