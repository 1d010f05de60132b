"""Where the project, its configuration, the shared specification and the build folder lie."""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
CONFIG = ROOT / "config" / "study.toml"
SPEC_DIR = ROOT.parent / "shared" / "spec"
REFERENCES_DIR = ROOT.parent / "shared" / "references"
SHARED_CASES = ROOT.parent / "shared" / "cases"     # the checker's cases with their references (read, never written)
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
REPORTS = ROOT / "reports"


def build_dir() -> Path:
    """Bulk results (decks, waveforms, logs, SPEF): never committed. RIBBONCAP_BUILD moves it."""
    d = Path(os.environ.get("RIBBONCAP_BUILD", ROOT / "build"))
    d.mkdir(parents=True, exist_ok=True)
    return d


def shown(path: Path) -> str:
    """A path as reports and printed lists give it: relative to the checkout where it lies inside it, else
    relative to the build folder as "$RIBBONCAP_BUILD/..." (no path of the machine in a written report)."""
    path = Path(path).resolve()
    for base, prefix in ((ROOT.resolve(), ""), (build_dir().resolve(), "$RIBBONCAP_BUILD/")):
        try:
            return prefix + str(path.relative_to(base))
        except ValueError:
            continue
    return path.name
