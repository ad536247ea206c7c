import json
import re
import statistics
import subprocess
import sys
from pathlib import Path

from gauvra.record import main, rewrite, table

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/mismatch")
CONFIG = OUT / "mismatch.toml"
RESULTS = OUT / "results.json"
DOC = Path("doc/mismatch.rst")
MARKER = ".. Everything below this line is written by python3 -m gauvra.mismatch record."
SAMPLES = 30
OFFSET_BUDGET_MV = 3.7
OFFSET_CORNERS = ("tt", "ss_cold", "ff_hot")

# EXTRA SAMPLED ROWS
# Stretch rows only give stability and ota_headroom their samples. The rows
# that gate stay in the locked file.
EXTRA_ROWS = [
    ("mismatch_cm_ota1", "stability.cm_pm_ota1_deg", "min = 45"),
    ("mismatch_cm_ota2", "stability.cm_pm_ota2_deg", "min = 45"),
    ("mismatch_cm_error_ota1", "stability.cm_error_ota1_mv", "min = -10\nmax = 10"),
    ("mismatch_cm_error_ota2", "stability.cm_error_ota2_mv", "min = -10\nmax = 10"),
    ("mismatch_ota_headroom", "ota_headroom.min_headroom_mv", "min = 0"),
]

# FIGURE, WORST DIRECTION
WORST = [
    ("stability", "cm_pm_ota1_deg", "min"),
    ("stability", "cm_pm_ota2_deg", "min"),
    ("stability", "cm_error_ota1_mv", "abs"),
    ("stability", "cm_error_ota2_mv", "abs"),
    ("ota_headroom", "min_headroom_mv", "min"),
]

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
MEASURE = re.compile(r"^vos\s*=\s*(\S+)", re.M)


def config_text():
    lines = ['include = "signoff/gauvra.toml"', 'name = "gauvra-mismatch"']
    for name, figure, limits in EXTRA_ROWS:
        lines += ["", "[[spec]]", f'name = "{name}"', f'figure = "{figure}"', limits,
                  "stretch = true", f"samples = {SAMPLES}", 'corners = ["ss_cold"]',
                  'reason = "mismatch record at the slow cold corner, where the margins are smallest"']
    return "\n".join(lines) + "\n"


def commands():
    sampled = [(bench, ["signoff", "sim", str(CONFIG), bench, "--corner", "ss_cold", "--samples", str(SAMPLES)])
               for bench in ("stability", "ota_headroom")]
    offset = [(f"offset_{corner}", ["signoff", "sim", "signoff/gauvra.toml", "offset", "--corner", corner])
              for corner in OFFSET_CORNERS]
    return sampled + offset


def per_sample(folder):
    """Figures of every run folder below folder, keyed by the folder's name."""
    samples = {}
    # A deck bench logs to run.log and post.log, a command bench to command.log
    # with ngspice's own log beside it
    runs = sorted({log.parent for name in ("run.log", "command.log") for log in Path(folder).rglob(name)})
    for run_folder in runs:
        text = "\n".join(log.read_text(errors="replace") for log in
                         (run_folder / name for name in ("run.log", "post.log", "command.log", "ngspice.log"))
                         if log.exists())
        values = {}
        for name, value in FIGURE.findall(text):
            try:
                values[name] = float(value)
            except ValueError:
                pass
        signed = MEASURE.findall(text)
        if signed:
            values["vos_signed_mv"] = float(signed[-1]) * 1e3
        values["transient_ops"] = text.count("Transient op started")
        samples[run_folder.name] = values
    return samples


def run():
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(config_text())
    results = {}
    for key, args in commands():
        folder = OUT / key
        done = subprocess.run(args + ["-j", "2", "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
        results[key] = {"command": " ".join(args), "exit": done.returncode, "samples": per_sample(ROOT / folder)}
        print(f"{key}: exit {done.returncode}, {len(results[key]['samples'])} runs", flush=True)
    (ROOT / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    return 0


def drawn(entry):
    """Mismatch samples of a bench, without its nominal run."""
    return {name: values for name, values in entry["samples"].items() if "_sample_" in name} if entry else {}


def sample_number(name):
    return name.rsplit("_", 1)[-1]


def worst_rows(results):
    rows = []
    for bench, figure, direction in WORST:
        entry = results.get(bench)
        found = [(values[figure], name) for name, values in drawn(entry).items() if figure in values]
        if not found:
            rows.append([figure, "not measured", "-", "-", "-"])
            continue
        pick = min if direction == "min" else lambda items: max(items, key=lambda item: abs(item[0]))
        value, sample = pick(found)
        rows.append([figure, f"{value:.4g}", sample_number(sample), len(found), f"``{entry['command']}``"])
    return rows


def offset_rows(results):
    rows = []
    for corner in OFFSET_CORNERS:
        entry = results.get(f"offset_{corner}")
        signed = [values["vos_signed_mv"] for values in drawn(entry).values() if "vos_signed_mv" in values]
        if len(signed) < 2:
            rows.append([corner, "not measured", "-", "-", "-", "-"])
            continue
        largest = max(abs(value) for value in signed)
        rows.append([corner, len(signed), f"{statistics.mean(signed):.3g}", f"{statistics.stdev(signed):.3g}",
                     f"{largest:.3g}", f"``{entry['command']}``"])
    return rows


def record():
    results = json.loads((ROOT / RESULTS).read_text())
    parts = ["Worst sample at ss_cold", "-----------------------", ""]
    parts += [table(["Figure", "Worst", "Sample", "Samples", "Command"], worst_rows(results)), ""]
    stopped = [sample_number(name) for name, values in drawn(results.get("stability")).items()
               if "cm_error_ota1_mv" in values and "cm_pm_ota1_deg" not in values]
    stopped.sort(key=int)
    parts += [f"Samples of stability stopped by its 10 mV common-mode guard: {len(stopped)} "
              f"({', '.join(stopped) or 'none'}).", ""]
    parts += ["Offset over the locked samples", "------------------------------", ""]
    parts += [f"Signed differential output offset in mV. The budget is a sigma of {OFFSET_BUDGET_MV} mV.", ""]
    parts += [table(["Corner", "Samples", "Mean", "Sigma", "Largest magnitude", "Command"], offset_rows(results)), ""]
    transient = sum(values.get("transient_ops", 0) for entry in results.values() for values in entry["samples"].values())
    parts += [f"Operating points from the transient fallback over every run above: {transient}.", ""]
    rewrite(ROOT / DOC, MARKER, parts)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], "gauvra.mismatch", run, record))
