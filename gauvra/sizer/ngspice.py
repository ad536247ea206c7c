import ctypes
import math
import os
import re
import subprocess
from pathlib import Path

from gauvra.sizer import SizerError

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
PRINT_CHUNK = 12  # vectors a print command, since ngspice cuts long command lines silently

# Lines that make an operating point worthless. Dynamic gmin stepping may fail
# before true gmin stepping succeeds, so that warning alone is not among them.
FAILURE = re.compile(
    r"True gmin stepping failed|source stepping failed|Transient op|singular matrix|"
    r"iteration limit|Timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such (device|vector|parameter)|is not available|^\s*Error|error:|Fatal",
    re.IGNORECASE | re.MULTILINE)
LINE = re.compile(r"^(\S+) = (\S+)$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


def run_batch(path, output, names, what, timeout, log=None, env=None):
    """Run the deck at path with ngspice -b in its folder and return the values that it printed
    into output. A failed run, a line of FAILURE in its log or a missing output file fails,
    naming what. The log goes to log when given."""
    output.unlink(missing_ok=True)
    try:
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True,
                             text=True, timeout=timeout, env=env)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizerError(f"{what}: ngspice did not finish ({error})") from None
    text = run.stdout + run.stderr
    if log is not None:
        log.write_text(text)
    failure = FAILURE.search(text)
    if run.returncode != 0 or failure:
        line = text[failure.start():].split("\n")[0] if failure else f"exit status {run.returncode}"
        raise SizerError(f"{what}: ngspice failed: {line.strip()}")
    if not output.exists():
        raise SizerError(f"{what}: ngspice wrote no values")
    return parse_print(output.read_text(), names, output.name)


def parse_print(text, names, source="ngspice print file"):
    """Values of an ngspice 'print name ... > file' of scalars, one 'name = value' a line.

    Every name asked for must be there exactly once with a finite number, and
    nothing else may be in the file, so a cut or garbled file fails.
    """
    wanted = [name.lower() for name in names]
    if not wanted:
        raise SizerError(f"{source}: no vectors asked for")
    if not text.strip():
        raise SizerError(f"{source}: empty, ngspice wrote no values")
    if not text.endswith("\n"):
        raise SizerError(f"{source}: last line is unterminated, file truncated")

    values = {}
    for number, line in enumerate(text[:-1].split("\n"), start=1):
        match = LINE.match(line.strip())
        if not match:
            raise SizerError(f"{source}:{number}: '{line[:80]}' is not a 'name = value' line")
        name, field = match.groups()
        name = name.lower()
        if not NUMBER.fullmatch(field):
            raise SizerError(f"{source}:{number}: {name} = '{field}' is not a number")
        value = float(field)
        if not math.isfinite(value):
            raise SizerError(f"{source}:{number}: {name} overflows a double")
        if name in values:
            raise SizerError(f"{source}:{number}: {name} is printed twice")
        values[name] = value

    missing = [name for name in wanted if name not in values]
    if missing:
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
        raise SizerError(f"{source}: {len(missing)} of {len(wanted)} values missing ({shown}), "
                         "the file is truncated or the run stopped early")
    extra = sorted(set(values) - set(wanted))
    if extra:
        raise SizerError(f"{source}: unexpected vector {extra[0]}")
    return values


class Ngspice:
    """One ngspice shared-library session, kept open so the kit is read once."""

    _loaded = None

    def __init__(self, folder, library=LIBRARY):
        if Ngspice._loaded is not None:
            raise SizerError("libngspice holds one session a process, and it is taken")
        try:
            self._lib = ctypes.CDLL(library)
        except OSError as error:
            raise SizerError(f"cannot load {library}: {error}") from None
        self._lib.ngSpice_Init.restype = ctypes.c_int
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = []
        self._exited = None

        # KEEP CALLBACKS ALIVE
        self._callbacks = (_SendChar(self._print), _SendStat(lambda *_: 0), _Exit(self._exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, None, None)
        Ngspice._loaded = self
        for setting in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck",
                        "set numdgt=10"):
            self.command(setting)

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self._exited = status
        return 0

    def command(self, text):
        """Run one command and return what ngspice printed for it."""
        start = len(self.log)
        status = self._lib.ngSpice_Command(text.encode())
        output = "\n".join(self.log[start:])
        if status != 0 or self._exited is not None:
            raise SizerError(f"ngspice refused '{text[:60]}': {output[-300:]}")
        return output

    def run(self, text):
        """Run one command and fail on any sign that its result is worthless."""
        output = self.command(text)
        failure = FAILURE.search(output)
        if failure:
            line = output[failure.start():].split("\n")[0]
            raise SizerError(f"ngspice '{text[:40]}': {line.strip()}")
        return output

    def load(self, deck):
        self.run(f"source {deck}")

    def alter(self, parameters):
        for name, value in parameters.items():
            self.run(f"alterparam {name}={value:.9g}")
        self.run("reset")

    def op(self):
        output = self.run("op")
        if "No. of Data Rows : 1" not in output:
            raise SizerError(f"ngspice op gave no solution: {output[-300:]}")
        return output

    def values(self, names, stem="values"):
        """Scalars of the last analysis, printed to a file and read back."""
        path = self.folder / f"{stem}.txt"
        path.unlink(missing_ok=True)
        names = list(names)
        for start in range(0, len(names), PRINT_CHUNK):
            redirect = ">" if start == 0 else ">>"
            self.run(f"print {' '.join(names[start:start + PRINT_CHUNK])} {redirect} {path}")
        try:
            text = path.read_text(encoding="ascii")
        except OSError as error:
            raise SizerError(f"{path}: ngspice wrote no file ({error.strerror})") from None
        except UnicodeDecodeError:
            raise SizerError(f"{path}: not a text file") from None
        return parse_print(text, names, str(path))
