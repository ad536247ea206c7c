import os
import sys
from pathlib import Path


class SizerError(Exception):
    """A sizing step whose input or result cannot be trusted."""


# FLOATING-POINT PATHS
# The end game stops on a fixed point of snapped sizes, and more than one such
# point lies within a few grid steps, so the last digits of numpy's and
# OpenBLAS's arithmetic, whose loops each picks by the host's CPU, can choose
# between them (design failures note, section The size check hung on the
# host's vector units). Both are held to their AVX2 and FMA paths. The pins
# take effect only when set before numpy loads, which importing this package
# first does for python3 -m gauvra.sizer and its modules.
ARITHMETIC = {"NPY_DISABLE_CPU_FEATURES": "X86_V4 AVX512_ICL AVX512_SPR", "OPENBLAS_CORETYPE": "Haswell"}
ARITHMETIC_FLAGS = ("avx2", "fma")  # what the pinned paths need of the CPU
ARITHMETIC_PINNED = "numpy" not in sys.modules
if ARITHMETIC_PINNED:
    os.environ.update(ARITHMETIC)


def check_arithmetic(cpuinfo=Path("/proc/cpuinfo")):
    """Fail unless the pins took effect in this process and the CPU has the paths that they name."""
    if not ARITHMETIC_PINNED:
        raise SizerError("numpy was loaded before gauvra.sizer, so its CPU paths are not pinned; "
                         "run the sizer as python3 -m gauvra.sizer")
    try:
        flags = next(line for line in cpuinfo.read_text().splitlines() if line.startswith("flags")).split(":", 1)[1]
    except (OSError, StopIteration, IndexError):
        raise SizerError(f"cannot read the CPU's flags from {cpuinfo}") from None
    missing = [flag for flag in ARITHMETIC_FLAGS if flag not in flags.split()]
    if missing:
        raise SizerError(f"the CPU lacks {', '.join(missing)}, which the sizer's pinned arithmetic needs")
