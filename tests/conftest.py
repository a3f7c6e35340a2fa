"""Shared test set-up.  A tool or kit file a test needs must be there: a
missing one fails the test with a message naming it (never a skip, so a
machine without it cannot go green with fewer tests)."""
import shutil
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def need():
    """need(*tools, files=()): fail unless every tool is on PATH and every file exists."""
    def check(*tools, files=()):
        missing = [t for t in tools if shutil.which(t) is None]
        if missing:
            pytest.fail(f"{', '.join(missing)} not on PATH: this test needs it "
                        f"(see ../shared/notes/toolchain.md)", pytrace=False)
        for f in files:
            if not Path(f).exists():
                pytest.fail(f"{f} missing: this test needs it (is $PDK_ROOT a folder with sky130A?)",
                            pytrace=False)
    return check


@pytest.fixture(scope="session")
def plant():
    """plant(fault): a context manager under which retarget_file, in this
    thread only, hands its compacted cell to `fault` (a deliberate test bug
    that edits the cell) before writing it.  The product has no switch for
    it: for the test session, `implants.close_edges` (the first step after
    compaction) is wrapped here to apply the fault first; threads without a
    fault (intact runs beside the faulted ones) pass straight through."""
    import contextlib
    import threading

    from fustr.retarget import implants

    local = threading.local()
    original = implants.close_edges

    def close_edges(cell, *a, **k):
        fault = getattr(local, "fault", None)
        if fault is not None:
            fault(cell)
        return original(cell, *a, **k)

    @contextlib.contextmanager
    def planted(fault):
        local.fault = fault
        try:
            yield
        finally:
            local.fault = None

    mp = pytest.MonkeyPatch()
    mp.setattr(implants, "close_edges", close_edges)
    yield planted
    mp.undo()
