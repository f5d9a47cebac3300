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


# ---- landing-check summary -------------------------------------------------------------
# Tests record their error figures with pytest's built-in `record_property(name, value)`
# (value: a number, or a short "measured vs bound" string). The summary prints them all, so a
# CI log shows what ran and the measured figures, not just pass/fail.
def pytest_terminal_summary(terminalreporter, exitstatus, config):
    rows = []
    for key in ("passed", "failed", "xfailed", "xpassed", "error"):
        for rep in terminalreporter.stats.get(key, []):
            if getattr(rep, "when", "call") != "call" and key != "error":
                continue
            for name, value in getattr(rep, "user_properties", []):
                rows.append((rep.nodeid.split("::", 1)[-1], key, name, value))
    if not rows:
        return
    terminalreporter.section("hushwire figures (measured error vs bound)")
    for test, outcome, name, value in sorted(rows):
        v = f"{value:.4g}" if isinstance(value, float) else str(value)
        terminalreporter.write_line(f"{outcome:8s} {test[:60]:60s} {name}: {v}")
