"""The report: written from a run of the flow, with every section, each figure naming its command,
and what was run and what was not."""
import re

import pytest

from ribboncap import flow
from ribboncap.methods import fieldcompare
from ribboncap.reporting import cap_section, field_section, report


@pytest.fixture(scope="module")
def run_results():
    return flow.run_all("ci", "pytest tests/test_report.py")


@pytest.fixture(scope="module")
def written(run_results, tmp_path_factory):
    """The report written once from the run (with its histograms) for the tests that read it; a test that
    changes what it reads writes its own."""
    out = tmp_path_factory.mktemp("report")
    path = report.write(run_results, wall_s=1.0, runs="test", command="pytest tests/test_report.py", out_dir=out)
    return run_results, path.read_text(), out


SECTIONS = ["## Capacitance study", "## Independent check: the 2-D field solution", "## Crosstalk bench and model", "## OpenSTA against coupled ngspice", "## Liberty",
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
    assert "Structures extracted by Magic in this run: 135 of 135 (sample 'ci')" in text   # config [capacitance.samples.ci]
    assert "Not extracted in this run: none." in text
    assert "Methods compared with Magic in this run: area_perimeter, single_wire, three_conductor, two_wire; not run: none." in text
    assert "not run: delay, race" in text
    assert "Field solves in this run: 75 of 135 (sample 'ci'); geometry corners solved: delay, nominal, race." in text
    assert "Magic at the delay and race geometry: not run" in text
    assert "2-D means infinite length" in text
    assert text.count(field_section.INFINITE) == 3          # beside each of the three comparisons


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
    assert any("135 of 135" in x for x in before) and any("108 of 135" in x for x in after)
    assert any("Metal3 one_plane" in x and "Not extracted" in x for x in after)
    assert any(x.endswith("not run: three_conductor.") for x in after)
    assert any("corners compared with Magic in this run: nominal, race; not run: delay" in x for x in after)


@pytest.mark.builds("report.histograms")
def test_histograms_written(written):
    res, text, out = written
    for m in res["capstudy"]["methods"]:
        png = out / f"cap_errors_{m}.png"
        assert png.is_file() and png.read_bytes()[:4] == b"\x89PNG"
        assert png.stat().st_size < 200_000
        assert f"![{m}](cap_errors_{m}.png)" in text
        field_png = out / f"cap_errors_{m}_vs_field.png"     # the second histogram, against the field solution
        assert field_png.is_file() and field_png.read_bytes()[:4] == b"\x89PNG"
        assert f"![{m} against the field](cap_errors_{m}_vs_field.png)" in text


def test_flow_gates_pass(written):
    res, _, _ = written
    missed = [v.text() for v in res["gates"] if not v.passed]
    assert res["gates_passed"] and not missed, missed


def test_report_figures_are_the_runs(written):
    """The numbers in the report are those of the run it was made from."""
    res, text, _ = written
    assert res["xtalk"]["xt_unseen"].text() in text
    assert res["sta"]["verdict"].text() in text
    field_rows = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| field.magic.")}
    assert len(field_rows) == len(res["field"]["verdicts"]) == 45
    for v in res["field"]["verdicts"].values():
        row = field_rows[v.name]                       # the figure's own row of the table
        if isinstance(v, fieldcompare.NotReported):
            assert v.kind in row and "not reported by Magic" in row
        else:
            assert f"worst {100 * v.value:.1f} % at {v.worst_item}: " in row
        listed = f"unmet figure  {v.name}: " in text   # the unmet list at the end of the report
        if v.passed:
            assert row.endswith("worst %.1f %% at %s: within |" % (100 * v.value, v.worst_item)) and not listed
        else:
            assert ("beyond the tolerance" in row or "not reported by Magic" in row) and \
                "named miss, on the unmet list" in row and listed
    assert res["field"]["misses_check"].text() in text
    for v in res["liberty"]["gates"]:
        assert v.text() in text


@pytest.mark.builds("report.slack_deltas")
def test_slack_deltas_per_method_and_corner(written):
    """The STA table gives, per method and analysis pair, the slack with the kit's Liberty followed by its
    difference from Magic's at the same analysis, from the run's own values; a corner a method can't
    give is written as not run with its reason."""
    res, text, _ = written
    from ribboncap.reporting import sta_section
    from ribboncap.methods import capcompare
    rows = res["sta"]["table"]
    kit = [r for r in rows if r["liberty"] == "kit" and r["status"] == "run"]
    ref = {r["analysis"]: r["slack"] for r in kit if r["method"] == "magic"}
    assert set(ref) == {"setup", "hold"}
    seen = set()
    for r in kit:
        if r["method"] == "magic" or r["pair"] != "analysis":
            continue
        cell = f"{r['slack']:.4f} ({r['slack'] - ref[r['analysis']]:+.4f})"
        assert cell in text, (r["method"], r["analysis"], cell)
        seen.add((r["method"], r["analysis"]))
    methods = [m for m in capcompare.SPEF_METHODS if m != "magic"]
    for m in methods:
        assert (m, "hold") in seen
    assert ("three_conductor", "setup") not in seen
    assert "not run: " in "\n".join(sta_section.table_lines(res["sta"]))
    assert "outside the table span" in text


def test_report_names_the_commit_it_was_made_from(tmp_path):
    """The header's commit: this checkout's HEAD (40 hex digits) and whether tracked files differ from it; a
    folder that is not a git checkout is said to be one, with no commit named."""
    import subprocess
    from ribboncap.inputs import paths
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=paths.ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    text = report.commit_text()
    assert re.fullmatch(r"commit [0-9a-f]{40} \((clean|with uncommitted changes to tracked files)\)", text), text
    assert head in text
    assert report.commit_text(tmp_path) == "not a git checkout (no commit to name)"
