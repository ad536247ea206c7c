import os
import re
import subprocess
from pathlib import Path

from gauvra.errors import MeasureError

TIMEOUT = 900  # s, one deck
# Lines that void a run. A guide on a net that a deck does not have is only a
# warning, and a failed operating point that ngspice finishes as a transient
# one leaves the bias block wherever it fell, so that counts as a failure.
FAILURE = re.compile(
    r"Timestep too small|simulation\(s\) aborted|singular matrix|iteration limit|"
    r"no such (device|vector|parameter)|is not available|^\s*Error|error:|Fatal|"
    r"Transient op started",
    re.IGNORECASE | re.MULTILINE)


def check(log, name):
    failure = FAILURE.search(log)
    if failure:
        raise MeasureError(f"{name}: ngspice says '{failure[0].strip()}'")


def start(folder, name, text, plain=False):
    """Write the deck and start ngspice on it in folder.

    signoff's own .spiceinit sets ngbehavior=hsa, under which every point of a
    DC sweep starts with gmin stepping and the OTA's sweeps take minutes
    instead of seconds. A plain run reads a .spiceinit of its own from the
    folder instead. The OTA's fitted figures agree to four digits either way.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = None
    if plain:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, HOME=str(folder))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True, env=environment)
    return process, log


def finish(folder, name, process, log):
    try:
        code = process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasureError(f"{name}: ngspice ran past {TIMEOUT} s") from None
    finally:
        log.close()
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise MeasureError(f"{name}: ngspice exited with {code}")
    check(text, name)
    return text


def batch(folder, decks, width=2, plain=False):
    """Run (name, text) decks, width at a time, and return their logs by name."""
    logs, pending = {}, list(decks)
    while pending:
        group, pending = pending[:width], pending[width:]
        started = [(name, *start(folder, name, text, plain)) for name, text in group]
        failures = []
        for name, process, log in started:
            try:
                logs[name] = finish(folder, name, process, log)
            except MeasureError as error:
                failures.append(str(error))
        if failures:
            raise MeasureError("; ".join(failures))
    return logs
