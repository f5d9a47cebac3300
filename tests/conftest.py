import os
import tempfile
from pathlib import Path

import pytest

# Generated output of the test run goes to a temporary run root, never into the tree.
os.environ.setdefault("HUSHWIRE_RUNS", tempfile.mkdtemp(prefix="hushwire-test-runs-"))

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture
def cases():
    return CASES
