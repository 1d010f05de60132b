"""No committed report and not the README holds a path of the machine: every path they give is relative to the
checkout (or names $PDK_ROOT / $RIBBONCAP_BUILD). The scan itself is checked on planted lines first."""
import re

import pytest

from ribboncap.inputs import paths

ABSOLUTE = re.compile(r"(?:^|[\s`(\[\"'=<])(/(?:[A-Za-z0-9_.+-]+/)+[A-Za-z0-9_.+-]*)", re.MULTILINE)


def absolute_paths(text: str) -> list[str]:
    return ABSOLUTE.findall(text)


@pytest.mark.parametrize("line", ["found (/data/clone5/build/built.json); run", "`/scratch/bench-a/x`",
                                  "at /srv/kits/nokit/", "/var/cache/x", 'path="/users/u/a.lib"'])
def test_scan_finds_a_planted_machine_path(line):
    assert absolute_paths("text before\n" + line + "\ntext after")


@pytest.mark.parametrize("line", ["aF/um and 1/s", "typ / slow / fast", "$PDK_ROOT/ihp-sg13g2/libs.ref", "tests/cases/x.lib",
                                  "ribboncap_spine_{typ,slow,fast}.lib", "build/liberty/samples/"])
def test_scan_passes_a_relative_path(line):
    assert absolute_paths(line) == []


def _committed_texts():
    files = [paths.ROOT / "README.md"] + sorted(p for p in paths.REPORTS.rglob("*") if p.suffix in (".md", ".txt", ".csv"))
    assert paths.ROOT / "README.md" in files and any(p.parent == paths.REPORTS for p in files), "README or reports/ missing"
    return files


def test_reports_and_readme_hold_no_machine_path():
    bad = {str(p.relative_to(paths.ROOT)): absolute_paths(p.read_text()) for p in _committed_texts()}
    bad = {k: v for k, v in bad.items() if v}
    assert not bad, f"paths of the machine in committed files: {bad}"


def test_unmet_list_names_the_session_record_relative(tmp_path, monkeypatch):
    from ribboncap.reporting import unmet
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    rows = [r for r in unmet.rows() if "no test-session record" in r]
    assert rows and "$RIBBONCAP_BUILD/built.json" in rows[0] and not absolute_paths(rows[0])
    monkeypatch.setenv("RIBBONCAP_BUILD", str(paths.ROOT / "build" / "shown-test"))
    rows = [r for r in unmet.rows() if "no test-session record" in r]
    assert rows and "(build/shown-test/built.json)" in rows[0]
