"""The report: written from a run of the flow, with every section, each figure naming its command,
and what was run and what was not."""
import re

import pytest

from ribboncap import flow
from ribboncap.reporting import cap_section, report


@pytest.fixture(scope="module")
def run_results():
    return flow.run_all("ci", "pytest tests/test_report.py")


@pytest.fixture
def written(run_results, tmp_path):
    """The report written from the run, by each test that reads it (the writing is what it checks)."""
    path = report.write(run_results, wall_s=1.0, runs="test", command="pytest tests/test_report.py", out_dir=tmp_path)
    return run_results, path.read_text(), tmp_path


SECTIONS = ["## Capacitance study", "## Crosstalk bench and model", "## OpenSTA against coupled ngspice", "## Liberty",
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


@pytest.mark.builds("report.run_and_not_run")
def test_report_says_what_was_not_run(written):
    _, text, _ = written
    assert "not run" in text
    assert "grounds coupling capacitance at 1x" in text
    assert "Structures extracted by Magic in this run: 105 of 135 (sample 'ci')" in text
    assert "Not extracted in this run: 1x spacing at 10 um (every family)." in text
    assert "Methods compared with Magic in this run: area_perimeter, single_wire, three_conductor, two_wire; not run: none." in text
    assert "not run: delay, race" in text


def test_run_lines_follow_the_record(written):
    """Change what ran (fewer structures, one method fewer, another corner) and the lines change with it."""
    res, _, _ = written
    study = res["capstudy"]
    before = cap_section.run_lines(study)
    fewer = dict(study, structures=[s for s in study["structures"] if s.layer != "Metal3"],
                 frame=study["frame"][study["frame"]["method"] != "three_conductor"],
                 geometry_corners=["nominal", "race"])
    after = cap_section.run_lines(fewer)
    assert before != after
    assert any("105 of 135" in x for x in before) and any("84 of 135" in x for x in after)
    assert any("Metal3 one_plane" in x and "Not extracted" in x for x in after)
    assert any(x.endswith("not run: three_conductor.") for x in after)
    assert any("corners of the capacitance study in this run: nominal, race; not run: delay" in x for x in after)


@pytest.mark.builds("report.histograms")
def test_histograms_written(written):
    res, text, out = written
    for m in res["capstudy"]["methods"]:
        png = out / f"cap_errors_{m}.png"
        assert png.is_file() and png.read_bytes()[:4] == b"\x89PNG"
        assert png.stat().st_size < 200_000
        assert f"![{m}](cap_errors_{m}.png)" in text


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
