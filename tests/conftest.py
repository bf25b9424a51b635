import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def records(tmp_path_factory):
    """Raw files written by ngspice from the decks in tests/cases."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("records")
    for deck in ("resistor_match.sp", "sine_tran.sp"):
        shutil.copy(CASES / deck, folder)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}: {done.stdout[-500:]}{done.stderr[-500:]}")
    return folder
