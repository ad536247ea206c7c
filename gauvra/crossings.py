import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gauvra.record import main, rewrite, table

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/crossings")
CONFIG = OUT / "crossings.toml"
RESULTS = OUT / "results.json"
DOC = Path("doc/crossings.rst")
MARKER = ".. Everything below this line is written by python3 -m gauvra.crossings record."

# CROSSINGS
# Passives keep the process corner's own res and cap, except in the two rows
# that set them against the transistors.
CROSSINGS = [
    ("ss_m40_1v62", "ss", -40, 1.62, "high", "ss, -40 C, 1.62 V, res and cap high"),
    ("ff_85_1v62", "ff", 85, 1.62, "low", "ff, 85 C, 1.62 V, res and cap low"),
    ("tt_m40_1v62", "tt", -40, 1.62, None, "tt, -40 C, 1.62 V, res and cap typical"),
    ("ff_m40_1v62", "ff", -40, 1.62, "low", "ff, -40 C, 1.62 V, res and cap low"),
    ("ss_rc_low", "ss", -40, 1.62, "low", "ss, -40 C, 1.62 V, res and cap low"),
    ("ff_rc_high", "ff", 85, 1.98, "high", "ff, 85 C, 1.98 V, res and cap high"),
]

# BENCH OF EACH BLOCK
BLOCKS = [
    ("Bias", "startup", ["--at", "ramp=1m"], ["settle_us", "out_cm_v"]),
    ("OTA", "ota_headroom", [], ["min_headroom_mv"]),
    ("CMFB", "cmfb_headroom", [], ["min_headroom_mv", "cm_error_mv"]),
    ("RC network", "bandwidth", [], ["trim_code", "f3db_corner_mhz", "f3db_mhz"]),
]

ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*:\s*(.*)$", re.M)


def config_text():
    lines = ['include = "signoff/gauvra.toml"', 'name = "gauvra-crossings"']
    for name, process, temp, vdd, passives, _ in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def command(corner, bench, extra):
    return ["signoff", "sim", str(CONFIG), bench, "--corner", corner] + extra


def figures(text, bench):
    """name = value pairs of the summary line that signoff sim prints for a bench."""
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            pairs = line.split(": ", 1)[1].split(", ")
            return dict(pair.split("=", 1) for pair in pairs if "=" in pair)
    return {}


def transient_ops(folder):
    count = 0
    for log in Path(folder).rglob("*.log"):
        count += log.read_text(errors="replace").count("Transient op started")
    return count


def run_one(corner, bench, extra):
    args = command(corner, bench, extra) + ["-j", "1", "--out", str(OUT / corner / bench)]
    done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    return {
        "command": " ".join(command(corner, bench, extra)),
        "exit": done.returncode,
        "figures": figures(text, bench),
        "rows": [f"{name} {verdict}: {rest.strip()}" for name, verdict, rest in ROW.findall(text)],
        "transient_ops": transient_ops(ROOT / OUT / corner / bench),
    }


def run():
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(config_text())
    jobs = [(corner[0], bench, extra) for corner in CROSSINGS for _, bench, extra, _ in BLOCKS]

    # Two runs at once, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(lambda job: run_one(*job), jobs))
    results = {}
    for (corner, bench, _), outcome in zip(jobs, outcomes):
        results.setdefault(corner, {})[bench] = outcome
        print(f"{corner} {bench}: exit {outcome['exit']}, {outcome['figures']}", flush=True)
    (ROOT / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    return 0


def verdict(outcome):
    if outcome["exit"] not in (0, 1) or not outcome["figures"]:
        return "stopped"
    missed = [row.split()[0] for row in outcome["rows"] if " missed" in row or " not measured" in row]
    return "missed " + " ".join(missed) if missed else "met"


def record():
    results = json.loads((ROOT / RESULTS).read_text())
    parts = []
    for name, bench, extra, keys in BLOCKS:
        parts += [name, "-" * len(name), ""]
        line = " ".join(command("CROSSING", bench, extra))
        parts += [f"Each row comes from ``{line}``.", ""]
        rows = []
        for corner, *_ in CROSSINGS:
            outcome = results.get(corner, {}).get(bench)
            if outcome is None:
                rows.append([corner] + ["not run"] * (len(keys) + 2))
                continue
            values = [outcome["figures"].get(key, "-") for key in keys]
            rows.append([corner] + values + [verdict(outcome), outcome["transient_ops"]])
        parts += [table(["Crossing"] + keys + ["Rows", "Transient op"], rows), ""]
    rewrite(ROOT / DOC, MARKER, parts)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], "gauvra.crossings", run, record))
