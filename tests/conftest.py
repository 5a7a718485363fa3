# -----------------------------------------------------------------------------
# conftest.py : ngspice output of the stored case decks
# -----------------------------------------------------------------------------
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"
DECKS = [("rc", "rc.cir"), ("sparam", "sparam.cir"), ("vce", "run.sp")]


# The decks' output is written afresh in each session and never committed.
def pytest_sessionstart(session):
    for folder, deck in DECKS:
        done = subprocess.run(["ngspice", "-b", deck], cwd=CASES / folder, capture_output=True, text=True)
        if done.returncode != 0 or "error" in done.stdout.lower():
            raise RuntimeError(f"ngspice failed on tests/cases/{folder}/{deck}:\n{done.stdout[-2000:]}")
