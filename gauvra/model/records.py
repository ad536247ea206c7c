import argparse
import csv
import json
import math
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from gauvra.errors import MeasureError
from gauvra.model import biquad, run
from gauvra.model.bench import FIT_FILE, HD3_LIMIT, OSDI, noise_uvrms
from gauvra.model.parameters import model_card
from gauvra.spectrum import tone
from gauvra.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/gauvra.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = ROOT / "build" / "model" / "records"
SIM = ROOT / "build" / "signoff" / "gauvra.sim.model" / "spec" / "model"
DR_LEVELS_DB = tuple(np.arange(-60, 4, 3.0))  # dB of full scale
TWO_TONE = (450e3, 550e3)  # Hz
IM3 = (350e3, 650e3)  # Hz
HARMONICS = range(2, 10)


def fit_corner(corner):
    """Run the model bench at one corner and keep its fit and header beside the records."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / corner).mkdir(parents=True, exist_ok=True)
    (OUT / corner / "fit.log").write_text(done.stdout + done.stderr)
    source = SIM / corner
    if not (source / FIT_FILE).is_file():
        raise MeasureError(f"{corner}: the model bench wrote no fit ({' '.join(command)})")
    for name in (FIT_FILE, "header.spice"):
        shutil.copy(source / name, OUT / corner / name)
    record = json.loads((OUT / corner / FIT_FILE).read_text())
    return record


def _card(corner, record):
    path = OUT / corner / "model.spice"
    path.write_text(model_card(record["model"]))
    return path


def dr(corner, record):
    """HD3 and SNDR over the level sweep, and the dynamic range, on the model."""
    where = OUT / corner / "dr"
    where.mkdir(parents=True, exist_ok=True)
    header, card = OUT / corner / "header.spice", _card(corner, record)
    peaks = [biquad.FULL_SCALE * 10 ** (level / 20) for level in DR_LEVELS_DB]
    logs = run.batch(where, [
        ("levels", biquad.model_deck(header, card, record["trim_code"], OSDI, where, levels=peaks)),
        ("noise", biquad.noise_deck(header, card, record["trim_code"], OSDI, where)),
    ])
    vn = noise_uvrms(logs["noise"]) * 1e-6
    rows = []
    for index, level in enumerate(DR_LEVELS_DB):
        data = read_wrdata(where / f"hd3_{index}.dat", ("time", "vout", "vcmout"), 64)
        fundamental = abs(tone(data["time"], data["vout"], biquad.TONE, 4))
        harmonics = [abs(tone(data["time"], data["vout"], k * biquad.TONE, 4 * k)) for k in HARMONICS]
        noise_out = vn * _gain(fundamental, peaks[index])
        rows.append({"corner": corner, "source": "model", "level_dbfs": level,
                     "input_vpp_diff": 4 * peaks[index],
                     "hd3_dbc": 20 * math.log10(harmonics[1] / fundamental),
                     "sndr_db": biquad.sndr_db(fundamental, harmonics, noise_out)})
    rows.append({"corner": corner, "source": "transistors", "level_dbfs": 0.0,
                 "input_vpp_diff": 4 * biquad.FULL_SCALE,
                 "hd3_dbc": record["result"]["hd3_transistor_dbc"], "sndr_db": ""})
    top = record["levels_db"], record["levels_hd3_dbc"]
    level = biquad.crossing_db(*top, HD3_LIMIT)
    signal = 2 * biquad.FULL_SCALE * 10 ** (level / 20) / math.sqrt(2)
    return rows, {"corner": corner, "dr_db": 20 * math.log10(signal / vn), "dr_level_dbfs": level,
                  "noise_uvrms": vn * 1e6}


def _gain(output_peak, input_peak):
    """Passband gain from the input to the output, which refers the input noise to the output."""
    return output_peak / (2 * input_peak)


def twotone(corner, record, tone_dbfs):
    """IM3 of two tones, each at tone_dbfs of full scale, on the model."""
    where = OUT / corner / f"twotone_{tone_dbfs:+.0f}"
    where.mkdir(parents=True, exist_ok=True)
    header, card = OUT / corner / "header.spice", _card(corner, record)
    peak = biquad.FULL_SCALE * 10 ** (tone_dbfs / 20)
    deck = biquad.model_deck(header, card, record["trim_code"], OSDI, where,
                             tones=[(frequency, peak) for frequency in TWO_TONE])
    run.batch(where, [("twotone", deck)])
    freq, amplitude = biquad.spectrum(where / "hd3.dat")
    level = {round(f): a for f, a in zip(freq, amplitude)}
    try:
        tones = [level[round(f)] for f in TWO_TONE]
        products = [level[round(f)] for f in IM3]
    except KeyError as missing:
        raise MeasureError(f"{corner}: no spectrum bin at {missing.args[0]} Hz") from None
    im3 = 20 * math.log10(max(products) / min(tones))
    return im3, freq, 20 * np.log10(np.maximum(amplitude, 1e-30) / max(tones))


def _write(path, rows, names):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def _stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, commit {commit or 'unknown'}"
            + (" with uncommitted changes" if dirty else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gauvra.model.records",
                                     description="Long records on the OTA model at every corner.")
    parser.add_argument("record", choices=("dr", "twotone"))
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    started = _stamp()
    failures, summary = [], []
    try:
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI} is missing, run make model first")
        rows, spectrum = [], None
        for corner in CORNERS:
            try:
                record = fit_corner(corner)
                if args.record == "dr":
                    found, figures = dr(corner, record)
                    rows += found
                    summary.append(figures)
                else:
                    for tone_dbfs in (-6.0, 0.0):
                        im3, freq, level = twotone(corner, record, tone_dbfs)
                        summary.append({"corner": corner, "tone_dbfs": tone_dbfs, "im3_dbc": im3})
                        if corner == "tt" and tone_dbfs == 0.0:
                            spectrum = [{"frequency_hz": f, "level_dbc": l} for f, l in zip(freq, level)]
            except MeasureError as error:
                failures.append(f"{corner}: {error}")
        if args.record == "dr":
            _write(OUT / "dr_sweep.csv", rows,
                   ["corner", "source", "level_dbfs", "input_vpp_diff", "hd3_dbc", "sndr_db"])
            _write(OUT / "dr_summary.csv", summary, ["corner", "dr_db", "dr_level_dbfs", "noise_uvrms"])
        else:
            _write(OUT / "twotone_summary.csv", summary, ["corner", "tone_dbfs", "im3_dbc"])
            if spectrum:
                _write(OUT / "twotone_spectrum_tt.csv", spectrum, ["frequency_hz", "level_dbc"])
    except (MeasureError, OSError) as error:
        failures.append(str(error))
    (OUT / f"{args.record}.run").write_text(
        f"{' '.join(['make', args.record])}: started {started}, ended {_stamp()}\n"
        + "".join(f"failed: {failure}\n" for failure in failures))
    for line in summary:
        print(", ".join(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}"
                        for key, value in line.items()))
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
