import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(name, folder, text=None):
    """Runs the ngspice case tests/cases/NAME in folder, or text in its place, and returns folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / name
    if text is None:
        shutil.copy(CASES / name, deck)
    else:
        deck.write_text(text)
    subprocess.run(["ngspice", "-b", name], cwd=folder, check=True, capture_output=True)
    return folder


@pytest.fixture(scope="session")
def ngspice_case():
    return run_case
