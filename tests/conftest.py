# ------------------------------------------------------------------------------
# conftest.py  Shared fixtures for the measurement and model tests
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from string import Template

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bucina import ngspice  # noqa: E402


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------
@pytest.fixture
def simulate(tmp_path):
    """Run a deck from tests/cases in tmp_path and return the folder."""

    def run_case(name, **fields):
        text = Template((CASES / f"{name}.spice").read_text()).substitute(fields)
        ngspice.run(text, tmp_path, name)
        return tmp_path

    return run_case
