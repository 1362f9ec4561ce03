# ==============================================================
# conftest.py  Listed misses of the project's own tests
# ==============================================================

import re
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
ROW = re.compile(r"test:(\S+)\s+(\S.*)")


def listed_misses(text):
    """Rows 'test:NODEID  reason' of the pending list, by node id.

    A test: row without a reason, or a node id given twice, stops the
    run."""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("test:"):
            continue
        match = ROW.fullmatch(line.rstrip())
        if not match:
            raise ValueError(f"pending line {number}: no reason in '{line}'")
        node, reason = match.groups()
        if "::" not in node:
            raise ValueError(f"pending line {number}: '{node}' is no test node id")
        if node in misses:
            raise ValueError(f"pending line {number}: {node} is listed twice")
        misses[node] = reason
    return misses


# A listed miss still runs. It must fail, and once it passes its row
# must go, so the mark is strict.
def pytest_collection_modifyitems(config, items):
    if not PENDING.is_file():
        raise pytest.UsageError(f"{PENDING} is missing")
    misses = listed_misses(PENDING.read_text())
    # Only a whole run can tell a stale row from one of a file not run.
    whole = (config.args_source == pytest.Config.ArgsSource.TESTPATHS
             and not config.getoption("keyword") and not config.getoption("markexpr"))
    collected = {item.nodeid for item in items}
    stale = sorted(set(misses) - collected)
    if whole and stale:
        raise pytest.UsageError(f"pending lists tests that do not exist: {', '.join(stale)}")
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True))
