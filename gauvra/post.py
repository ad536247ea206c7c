import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from gauvra.biquad_fit import second_order_fit
from gauvra.errors import MeasureError
from gauvra.loop import middlebrook, phase_margin
from gauvra.settle import settle_time
from gauvra.spectrum import gain_db, harmonic_dbc, mean_over, tone
from gauvra.wrdata import read_wrdata

MIN_TRAN_ROWS = 64
MIN_AC_ROWS = 16
RAMP_START = 1e-6  # s, supply ramp begins here in the startup bench

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?",
                          re.IGNORECASE)


def spice_number(text, name="value"):
    """A SPICE number such as 30u or 1meg, suffix letters only, no trailing units."""
    if text is None:
        raise MeasureError(f"{name} is not set")
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{name} = '{text}' is not a SPICE number")
    mantissa, suffix = match.groups()
    value = float(mantissa) * (SUFFIXES[suffix.lower()] if suffix else 1.0)
    if not np.isfinite(value):
        raise MeasureError(f"{name} = '{text}' is out of range")
    return value


# BENCHES
def function(folder):
    data = read_wrdata(folder / "function.dat", ("time", "vin", "vout"), MIN_TRAN_ROWS)
    time, vin, vout = data["time"], data["vin"], data["vout"]
    return {
        "gain_db": gain_db(time, vin, vout, 200e3, 2),
        "reject_8mhz_db": gain_db(time, vin, vout, 8e6, 80),
    }


def bandwidth(folder):
    data = read_wrdata(folder / "bandwidth.dat", ("frequency", "response"), MIN_AC_ROWS)
    fit = second_order_fit(data["frequency"], data["response"])
    return {"q": fit["q"], "f0_mhz": fit["f0"] / 1e6}


def hd3(folder):
    data = read_wrdata(folder / "hd3.dat", ("time", "vout", "vcmout"), MIN_TRAN_ROWS)
    time, vout = data["time"], data["vout"]
    return {
        "hd3_dbc": harmonic_dbc(time, vout, 500e3, 3, 4),
        "hd2_dbc": harmonic_dbc(time, vout, 500e3, 2, 4),
        "vout_vpp": 2 * abs(tone(time, vout, 500e3, 4)),
        "vcm_out_v": mean_over(time, data["vcmout"], 4, 500e3),
    }


def _margin(freq, T, loop):
    try:
        return phase_margin(freq, T)
    except MeasureError as error:
        raise MeasureError(f"{loop}: {error}") from None


def _return_ratios(folder, bench, names):
    # ngspice keeps each AC run in a plot of its own, so every return ratio has a file
    ratio, freq = {}, None
    for name in names:
        data = read_wrdata(folder / f"{bench}_{name}.dat",
                           ("frequency", f"{name}_re", f"{name}_im"), MIN_AC_ROWS)
        if freq is None:
            freq = data["frequency"]
        elif len(data["frequency"]) != len(freq) or not np.allclose(data["frequency"], freq):
            raise MeasureError(f"{bench}_{name}.dat has another frequency grid")
        ratio[name] = data[f"{name}_re"] + 1j * data[f"{name}_im"]
    return freq, ratio


def stability(folder):
    freq, ratio = _return_ratios(folder, "stability", ("tv1", "ti1", "tv2", "ti2", "tc1", "tc2"))

    figures = {}
    for ota in ("1", "2"):
        tv, ti, tc = ratio["tv" + ota], ratio["ti" + ota], ratio["tc" + ota]
        pm, unity = _margin(freq, middlebrook(tv, ti), f"ota{ota} differential loop")
        figures[f"pm_ota{ota}_deg"] = pm
        figures[f"fu_ota{ota}_mhz"] = unity / 1e6
        pm, unity = _margin(freq, tc, f"ota{ota} common-mode loop")
        figures[f"cm_pm_ota{ota}_deg"] = pm
        figures[f"cm_fu_ota{ota}_mhz"] = unity / 1e6
        # The voltage injection alone is kept for comparison only. Its return ratio
        # can stay above 1 to the top of the sweep, and then no figure is printed.
        try:
            figures[f"pm_ota{ota}_single_deg"], _ = phase_margin(freq, tv)
        except MeasureError as error:
            print(f"post: ota{ota} voltage injection alone: {error}", file=sys.stderr)
    return figures


def _ramp_end():
    ramp = spice_number(os.environ.get("SIGNOFF_RAMP"), "SIGNOFF_RAMP")
    if ramp <= 0:
        raise MeasureError(f"SIGNOFF_RAMP = {ramp:g} s must be positive")
    return RAMP_START + ramp


def startup(folder):
    end = _ramp_end()
    data = read_wrdata(folder / "startup.dat", ("time", "ibias"), MIN_TRAN_ROWS)
    settle = settle_time(data["time"], data["ibias"], end, 0.02, final_window=2e-6)
    return {"settle_us": settle * 1e6}


def bias(folder):
    end = _ramp_end()
    outputs = ("ibias_n1", "ibias_n2", "ibias_p1", "ibias_p2")
    data = read_wrdata(folder / "bias.dat", ("time",) + outputs, MIN_TRAN_ROWS)
    figures = {}
    settle = 0.0
    for name in outputs:
        current = data[name]
        settle = max(settle, settle_time(data["time"], current, end, 0.02, final_window=2e-6))
        figures[f"{name}_ua"] = float(np.mean(current[data["time"] > data["time"][-1] - 2e-6])) * 1e6
    return {"settle_us": settle * 1e6, **figures}


def ota(folder):
    freq, ratio = _return_ratios(folder, "ota", ("tv", "ti"))
    pm, unity = _margin(freq, middlebrook(ratio["tv"], ratio["ti"]), "differential loop")
    return {"pm_deg": pm, "fu_mhz": unity / 1e6}


KINDS = {"bandwidth": bandwidth, "bias": bias, "function": function, "hd3": hd3, "ota": ota,
         "stability": stability, "startup": startup}


# COMMAND LINE
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = _Parser(prog="python3 -m gauvra.post",
                     description="Print the figures of one Gauvra bench as 'name = number' lines.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="bench output folder (default $SIGNOFF_DIR)")
    try:
        args = parser.parse_args(argv)
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no bench folder, give --dir or set SIGNOFF_DIR")
        figures = KINDS[args.kind](Path(folder))
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        _fail(str(error))
        return 1
    # The sign-off tool wants one line, so an unexpected crash is reported like any other failure
    except Exception as error:
        _fail(f"{type(error).__name__}: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


def _fail(message):
    print("post: " + " ".join(message.split()), file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
