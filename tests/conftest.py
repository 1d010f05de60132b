"""Shared test settings. The specification is read from ../shared/spec; a test that can't find it fails."""
import os
import time

import pytest

_T0 = time.perf_counter()

from ribboncap.inputs import paths


@pytest.fixture(scope="session", autouse=True)
def _spec_present():
    for name in ("ribboncap-spec.md", "limits.toml", "items.toml"):
        if not (paths.SPEC_DIR / name).is_file():
            pytest.fail(f"specification file missing: {paths.SPEC_DIR / name}")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit can't be found")


def pytest_terminal_summary(terminalreporter):
    from ribboncap import runlog
    terminalreporter.write_line(f"ribboncap tool runs in this test session: {runlog.summary()}; "
                                f"wall time {time.perf_counter() - _T0:.0f} s")
