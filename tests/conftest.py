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
