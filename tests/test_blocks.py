import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("deck", ["bias_block.spice", "rc_block.spice"])
def test_block_deck(deck, tmp_path):
    # each deck exits non-zero when one of its own checks misses
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "FAIL" not in result.stdout
