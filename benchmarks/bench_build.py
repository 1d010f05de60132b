"""The benchmarks' build folder: each call of a benchmark starts from an empty folder of its own, named by
RIBBONCAP_BUILD (an absolute path; it is emptied first)."""
import os
import shutil
import sys
from pathlib import Path


def fresh_build_folder() -> Path | None:
    """RIBBONCAP_BUILD emptied, or None (with a line on standard error) when it is unset or not absolute."""
    build = Path(os.environ.get("RIBBONCAP_BUILD", ""))
    if not build.is_absolute():
        print("set RIBBONCAP_BUILD to an absolute folder of the benchmark's own", file=sys.stderr)
        return None
    shutil.rmtree(build, ignore_errors=True)
    return build
