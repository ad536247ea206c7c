import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from gauvra.errors import MeasureError
from gauvra.results import CORNERS, table
from gauvra.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gauvra.toml"
WORK = ROOT / "build" / "datasheet"
WHOLE_RUN = ROOT / "build" / "signoff" / "gauvra"
WHOLE_RUN_STAMP = ROOT / "build" / "whole_run.txt"
DOC = ROOT / "doc"
CODES = [f"{code:03b}" for code in range(8)]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
MIN_ROWS = 16
TEMPERATURES = {"tt": 27, "ss_cold": -40, "ff_hot": 85}
RECORDS = ROOT / "build" / "model" / "records"


# SIMULATIONS
def run(corners=CORNERS):
    """One response bench a corner, each run folder kept under build/datasheet."""
    for corner in corners:
        folder = ROOT / "build" / "signoff" / "gauvra.sim.response" / "spec" / "response" / corner
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "response", "--corner", corner]
        done = subprocess.run(command, cwd=ROOT)
        if done.returncode != 0:
            raise MeasureError(f"{' '.join(command)} exited with {done.returncode}")
        if not (folder / "run.log").exists():
            raise MeasureError(f"{folder}: no run.log after the response bench")
        target = WORK / "response" / corner
        shutil.rmtree(target, ignore_errors=True)
        shutil.copytree(folder, target)


# READING
def figures(log_text):
    """name = number lines of a run log; a name printed twice or a garbled number fails."""
    found = {}
    for name, text in FIGURE.findall(log_text):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{name} = '{text}' is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name} is printed twice with different values")
        found[name] = value
    return found


def trim_codes(log_text):
    """Band edge in MHz at each code (27 C, 1.8 V) and the code that the search chose."""
    values = figures(log_text)
    missing = [code for code in CODES if f"f3db_mhz_code_{code}" not in values]
    if missing:
        raise MeasureError(f"no band edge for code {', '.join(missing)}")
    if "trim_code" not in values:
        raise MeasureError("the trim search printed no code")
    chosen = values["trim_code"]
    if chosen != int(chosen) or not 0 <= chosen < len(CODES):
        raise MeasureError(f"trim code {chosen:g} is not a 3-bit code")
    edges = [values[f"f3db_mhz_code_{code}"] for code in CODES]
    if any(edge <= 0 for edge in edges):
        raise MeasureError("a band edge is not positive")
    return edges, int(chosen)


def corner_data(corner):
    folder = WORK / "response" / corner
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{folder}: no run.log ({error.strerror}), run make datasheet") from None
    edges, chosen = trim_codes(log)
    responses = [read_wrdata(folder / f"response_{code}", ("frequency", "gain_db"), MIN_ROWS) for code in CODES]
    noise = read_wrdata(folder / "response_noise", ("frequency", "inoise_spectrum"), MIN_ROWS)
    return {"edges": edges, "chosen": chosen, "responses": responses, "noise": noise}


def run_identity(folder=WHOLE_RUN, stamp=WHOLE_RUN_STAMP):
    """Verdict, time and commit of the whole run whose figures the table holds.

    make signoff writes the time and commit ahead of the run, so a report
    older than that line belongs to another run and is refused.
    """
    try:
        report = json.loads((folder / "report.json").read_text())
        started = stamp.read_text().strip()
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{error}, run make signoff first") from None
    if (folder / "report.json").stat().st_mtime < stamp.stat().st_mtime:
        raise MeasureError(f"{folder}/report.json is older than {stamp}, so it is not that run's")
    if report.get("not_run"):
        raise MeasureError(f"{folder}: checks were left out ({', '.join(report['not_run'])}), not a whole run")
    if not started:
        raise MeasureError(f"{stamp} is empty")
    return f"signoff run signoff/gauvra.toml started {started}, verdict {report.get('verdict', 'unknown')}"


def _csv(path, numbers):
    import csv
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}, run make dr and make twotone") from None
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    for row in rows:
        for name in numbers:
            if row.get(name, "") == "" and name != "sndr_db":
                raise MeasureError(f"{path}: a row has no {name}")
            if row.get(name, "") != "":
                row[name] = float(row[name])
    return rows


def records(folder=RECORDS):
    """The long records on the model: the run line of each and its rows."""
    found = {}
    for record in ("dr", "twotone"):
        try:
            found[f"{record}_run"] = (folder / f"{record}.run").read_text().strip()
        except OSError as error:
            raise MeasureError(f"{folder}/{record}.run: {error.strerror}, run make {record}") from None
    found["sweep"] = _csv(folder / "dr_sweep.csv", ("level_dbfs", "hd3_dbc", "sndr_db"))
    found["dr"] = _csv(folder / "dr_summary.csv", ("dr_db", "dr_level_dbfs", "noise_uvrms"))
    found["twotone"] = _csv(folder / "twotone_summary.csv", ("tone_dbfs", "im3_dbc"))
    found["spectrum"] = _csv(folder / "twotone_spectrum_tt.csv", ("frequency_hz", "level_dbc"))
    return found


EDGE = re.compile(r"^band edge at (-?\d+) C and ([\d.]+) V: ([\d.]+) MHz\s*$", re.M)
TARGET_MHZ = 2.002  # the trim search's target at 27 C
BETWEEN = (("ss_cold", "tt"), ("tt", "ff_hot"))


def band_edges(corner, folder=WHOLE_RUN):
    """Band edge in MHz at each temperature and supply of the whole run's bandwidth bench."""
    path = folder / "spec" / "bandwidth" / corner / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}, run make signoff first") from None
    edges = {(int(temp), float(vdd)): float(mhz) for temp, vdd, mhz in EDGE.findall(text)}
    if len(edges) != 4 or not all(edge > 0 for edge in edges.values()):
        raise MeasureError(f"{path}: expected four positive band edges at -40 and 85 C, found {edges}")
    return edges


def between(data, edges):
    """Band edge range for a process between two neighbouring corners.

    The search keeps the code nearest to the target, so with a step ratio r
    between codes the edge at 27 C can be off by (r - 1) / (r + 1); the larger
    drift to -40 and 85 C of the two corners then adds to it.
    """
    rows = []
    for first, second in BETWEEN:
        codes = sorted((data[first]["chosen"], data[second]["chosen"]))
        steps = [data[corner]["edges"][k + 1] / data[corner]["edges"][k]
                 for corner in (first, second) for k in range(codes[0], codes[1])]
        if not steps:
            raise MeasureError(f"{first} and {second} chose the same code, no step between them")
        ratio = max(steps)
        error = (ratio - 1) / (ratio + 1)
        high = max(max(edges[c].values()) / data[c]["edges"][data[c]["chosen"]] for c in (first, second))
        low = min(min(edges[c].values()) / data[c]["edges"][data[c]["chosen"]] for c in (first, second))
        rows.append({"between": f"{first} and {second}", "codes": f"{codes[0]} to {codes[1]}",
                     "step_pct": 100 * (ratio - 1), "code_error_pct": 100 * error,
                     "low_mhz": TARGET_MHZ * (1 - error) * low, "high_mhz": TARGET_MHZ * (1 + error) * high})
    return rows


# TABLES
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def record_tables(found):
    lines = ["", "Linearity on the OTA model", "~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
             "From the model fitted at each corner, with the trim code that the transistors' run "
             "chose. Dynamic range: the largest input whose HD3 stays at or below -60 dBc, over the "
             "input-referred noise from 1 kHz to 2 MHz. IM3: two tones at 450 and 550 kHz, each at "
             "the level given, the larger product at 350 or 650 kHz over a tone.", "",
             f"Runs: {' / '.join(found[key].splitlines()[0] for key in ('dr_run', 'twotone_run'))}.", ""]
    failed = [line for key in ("dr_run", "twotone_run") for line in found[key].splitlines()[1:]]
    if failed:
        lines += ["Failed in those runs:", ""] + [f"- {line}" for line in failed] + [""]
    rows = []
    for corner in CORNERS:
        dr = [row for row in found["dr"] if row["corner"] == corner]
        im3 = {row["tone_dbfs"]: row["im3_dbc"] for row in found["twotone"] if row["corner"] == corner}
        rows.append([corner,
                     f"{dr[0]['dr_db']:.1f}" if dr else "not run",
                     f"{dr[0]['dr_level_dbfs']:+.1f}" if dr else "not run",
                     f"{dr[0]['noise_uvrms']:.1f}" if dr else "not run",
                     f"{im3[-6.0]:.1f}" if -6.0 in im3 else "not run",
                     f"{im3[0.0]:.1f}" if 0.0 in im3 else "not run"])
    lines += list_table(["Corner", "Dynamic range (dB)", "HD3 = -60 dBc at (dBFS)",
                         "Input noise (uVrms)", "IM3, -6 dBFS tones (dBc)", "IM3, 0 dBFS tones (dBc)"],
                        rows, [12, 14, 14, 14, 14, 14])
    return lines


def between_table(rows, identity):
    lines = ["", "Bandwidth between the corners", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
             "For a process between two neighbouring corners: the largest step between the codes "
             "that the two corners chose (response bench), the code error that it allows at 27 C "
             "about the 2.002 MHz target, and the band edge from -40 to 85 C and 1.62 to 1.98 V with "
             f"the larger drift of the two corners (bandwidth bench of {identity}). Derived from "
             "those runs, not simulated at such a process point.", ""]
    lines += list_table(["Process between", "Codes", "Largest step (%)", "Code error (%)",
                         "Band edge (MHz)", "Against 2 MHz"],
                        [[row["between"], row["codes"], f"{row['step_pct']:.1f}", f"{row['code_error_pct']:.2f}",
                          f"{row['low_mhz']:.3f} to {row['high_mhz']:.3f}",
                          f"{100 * (row['low_mhz'] / 2 - 1):+.1f} % to {100 * (row['high_mhz'] / 2 - 1):+.1f} %"]
                         for row in rows], [16, 10, 12, 12, 18, 18])
    return lines


def tables(data, identity, found=None, spread=None):
    lines = [".. Generated by python3 -m gauvra.datasheet draw from the response benches and the last whole run.",
             ".. Do not edit; run make datasheet.", "", "Trim codes", "~~~~~~~~~~", "",
             "Band edge in MHz at 27 C and 1.8 V on each corner's process, from the response bench. "
             "The code that the trim search chose is marked.", ""]
    rows = []
    for index, code in enumerate(CODES):
        cells = []
        for corner in CORNERS:
            edge = f"{data[corner]['edges'][index]:.4f}"
            cells.append(f"**{edge}**" if data[corner]["chosen"] == index else edge)
        rows.append([f"{index} ({code})"] + cells)
    lines += list_table(["Code (trim2..0)"] + list(CORNERS), rows, [20, 15, 15, 15])
    lines += ["", "Signoff table", "~~~~~~~~~~~~~", "", f"Worst figure at each corner, from {identity}.", ""]
    entries = table(CONFIG, WHOLE_RUN / "spec" / "values.csv")
    lines += list_table(["Row", "Limit", "Unit"] + list(CORNERS) + ["From"],
                        [[entry["name"], entry["limit"], entry["unit"] or "-"] + entry["cells"] + [entry["from"]]
                         for entry in entries], [22, 16, 8, 10, 10, 10, 16])
    if spread is not None:
        lines += between_table(spread, identity)
    if found is not None:
        lines += record_tables(found)
    return "\n".join(lines) + "\n"


# CURVES
def _figure():
    """A small figure of the datasheet's size, drawn without a display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    return plt, figure, axes


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_response(data, path):
    plt, figure, axes = _figure()
    tt = data["tt"]
    for index, response in enumerate(tt["responses"]):
        chosen = index == tt["chosen"]
        axes.semilogx(response["frequency"], response["gain_db"], lw=1.8 if chosen else 0.8,
                      color="k" if chosen else plt.cm.viridis(index / 7), label=f"code {index}")
    axes.axhline(-3, color="0.6", lw=0.6, ls="--")
    axes.axvspan(1.9e6, 2.1e6, color="0.9")
    axes.set(xlim=(1e4, 2e7), ylim=(-60, 5), xlabel="Frequency (Hz)", ylabel="Gain (dB)",
             title="Magnitude at each trim code, tt, 27 C, 1.8 V")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    _save(plt, figure, path)


def draw_noise(data, path):
    plt, figure, axes = _figure()
    for corner in CORNERS:
        noise = data[corner]["noise"]
        band = noise["frequency"] <= 2e6
        axes.loglog(noise["frequency"][band], noise["inoise_spectrum"][band] * 1e9,
                    label=f"{corner}, {TEMPERATURES[corner]} C")
    axes.set(xlabel="Frequency (Hz)", ylabel="Input noise (nV/rtHz)",
             title="Input-referred noise density at each corner")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    _save(plt, figure, path)


def draw_hd3(found, path):
    plt, figure, axes = _figure()
    for index, corner in enumerate(CORNERS):
        color = plt.cm.tab10(index)
        model = [row for row in found["sweep"] if row["corner"] == corner and row["source"] == "model"]
        points = [row for row in found["sweep"] if row["corner"] == corner and row["source"] == "transistors"]
        axes.plot([row["level_dbfs"] for row in model], [row["hd3_dbc"] for row in model],
                  color=color, lw=1, label=f"{corner}, model")
        axes.plot([row["level_dbfs"] for row in points], [row["hd3_dbc"] for row in points], "o",
                  color=color, ms=4, mfc="none", label=f"{corner}, transistors")
    axes.axhline(-60, color="0.6", lw=0.6, ls="--")
    axes.set(xlabel="Input level (dB of 0.8 Vpp differential)", ylabel="HD3 (dBc)",
             title="HD3 of a 500 kHz tone against its level")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6)
    _save(plt, figure, path)


def draw_twotone(found, path):
    plt, figure, axes = _figure()
    freq = np.array([row["frequency_hz"] for row in found["spectrum"]])
    level = np.array([row["level_dbc"] for row in found["spectrum"]])
    keep = (freq > 0) & (freq <= 2.5e6)
    axes.vlines(freq[keep] / 1e6, -200, level[keep], lw=0.8)
    axes.set(xlim=(0, 2.5), ylim=(-160, 5), xlabel="Frequency (MHz)", ylabel="Level (dBc of one tone)",
             title="Two 0 dBFS tones at 450 and 550 kHz, model, tt")
    axes.grid(True, lw=0.3)
    _save(plt, figure, path)


def draw():
    data = {corner: corner_data(corner) for corner in CORNERS}
    identity = run_identity()
    found = records()
    spread = between(data, {corner: band_edges(corner) for corner in CORNERS})
    (DOC / "datasheet_tables.rst").write_text(tables(data, identity, found, spread))
    draw_response(data, DOC / "datasheet_response.png")
    draw_noise(data, DOC / "datasheet_noise.png")
    draw_hd3(found, DOC / "datasheet_hd3.png")
    draw_twotone(found, DOC / "datasheet_twotone.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gauvra.datasheet",
                                     description="Simulations, tables and curves of the datasheet.")
    parser.add_argument("step", choices=("run", "draw"))
    args = parser.parse_args(argv)
    try:
        run() if args.step == "run" else draw()
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
