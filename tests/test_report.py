"""The report: written from a run of the flow, with every section, each figure naming its command,
and what was run and what was not."""
import re

import pytest

from ribboncap import flow
from ribboncap.reporting import report


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    res = flow.run_all()
    out = tmp_path_factory.mktemp("report")
    path = report.write(res, wall_s=1.0, runs="test", command="pytest tests/test_report.py", out_dir=out)
    return res, path.read_text(), out


SECTIONS = ["## Capacitance", "## Crosstalk bench and model", "## OpenSTA against coupled ngspice", "## Liberty",
            "## Methods and corners run and not run", "## Unmet list at the time of this run"]


def test_report_has_every_section(written):
    _, text, _ = written
    for s in SECTIONS:
        assert s in text, s


def test_every_section_names_its_command(written):
    _, text, _ = written
    parts = text.split("\n## ")[1:]
    for part in parts:
        title = part.splitlines()[0]
        if title.startswith(("Methods and corners", "Unmet list")):
            continue
        assert re.search(r"[Mm]ade by `[^`]+`", part), f"section '{title}' names no command"


def test_report_says_what_was_not_run(written):
    _, text, _ = written
    assert "not run" in text
    assert "grounds coupling capacitance at 1x" in text
    for method in ("magic", "single_wire", "two_wire", "area_perimeter", "three_conductor"):
        assert f"- {method}:" in text


def test_histogram_written(written):
    _, _, out = written
    png = out / "spine_cap_errors.png"
    assert png.is_file() and png.read_bytes()[:4] == b"\x89PNG"


def test_flow_gates_pass(written):
    res, _, _ = written
    missed = [v.text() for v in res["gates"] if not v.passed]
    assert res["gates_passed"] and not missed, missed


def test_report_figures_are_the_runs(written):
    """The numbers in the report are those of the run it was made from."""
    res, text, _ = written
    assert res["xtalk"]["xt_unseen"].text() in text
    assert res["sta"]["verdict"].text() in text
    for v in res["liberty"]["gates"]:
        assert v.text() in text
