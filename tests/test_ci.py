"""`.ci/run`: runs the README's test command, prints the unmet list, and fails past the
specification's time limit ([ci] max_minutes of limits.toml)."""
import pytest

from ribboncap import cli
from ribboncap.inputs import config, paths

CI = paths.ROOT / ".ci" / "run"
README = paths.ROOT / "README.md"


def test_ci_runs_the_readme_test_command():
    ci, readme = CI.read_text(), README.read_text()
    cmd = ".venv/bin/python -m pytest -q -p no:cacheprovider --durations=40 tests"
    assert f"bash scripts/install && {cmd}" in readme
    assert "bash scripts/install" in ci and cmd in ci
    assert "ribboncap unmet" in ci


def test_ci_time_limit_is_the_specifications():
    assert "ribboncap check-time --since" in CI.read_text(), "no wall-time check in .ci/run"
    assert config.study()["ci"]["max_minutes"] == config.limits()["ci"]["max_minutes"]


def test_check_time_just_inside_and_past_the_limit(capsys):
    limit_s = 60 * config.limits()["ci"]["max_minutes"]
    assert cli.check_time(1000.0, 1000.0 + limit_s - 1) == 0
    assert cli.check_time(1000.0, 1000.0 + limit_s + 1) == 1
    assert "over" in capsys.readouterr().out


@pytest.fixture
def build_here(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    return tmp_path


def _ci_rows():
    from ribboncap.reporting import unmet
    return [r for r in unmet.rows() if " ci.time:" in r]


def test_ci_time_is_counted_by_cis_own_record_just_inside_and_past(build_here, capsys):
    """`ribboncap check-time` writes the record the unmet list counts ci.time by: met just inside the limit, not
    met just past it (and the command fails), not met without a record."""
    import time
    limit_s = 60 * config.limits()["ci"]["max_minutes"]
    assert _ci_rows() and "no CI wall-time record" in _ci_rows()[0]
    assert cli.check_time_command(time.time() - (limit_s - 5)) == 0
    assert _ci_rows() == []
    assert cli.check_time_command(time.time() - (limit_s + 5)) == 1
    assert _ci_rows() and "over the specification" in _ci_rows()[0]


@pytest.mark.parametrize("garble", ["empty", "not_json", "no_wall", "nan", "wrong_limit", "contradicts"])
def test_ci_time_record_garbled_is_not_met(build_here, garble):
    import json
    from ribboncap.reporting import ci_record
    allowed_s = 60.0 * config.limits()["ci"]["max_minutes"]
    good = {"wall_s": 100.0, "allowed_s": allowed_s, "passed": True}
    text = {"empty": "", "not_json": "{wall_s: 1", "no_wall": json.dumps({"allowed_s": allowed_s, "passed": True}),
            "nan": json.dumps(dict(good, wall_s=float("nan"))),
            "wrong_limit": json.dumps(dict(good, allowed_s=allowed_s * 2)),
            "contradicts": json.dumps(dict(good, wall_s=allowed_s + 1))}[garble]
    ci_record.record_file().write_text(text)
    assert _ci_rows(), f"{garble}: a garbled record counted ci.time"
    ci_record.record_file().write_text(json.dumps(good))
    assert _ci_rows() == []


def test_a_test_session_deletes_cis_record(build_here):
    from ribboncap.reporting import anchors, ci_record
    ci_record.write(10.0, True)
    anchors.start_session()
    assert not ci_record.record_file().exists()


def test_a_claim_of_ci_time_is_false():
    from ribboncap.reporting import anchors
    r = anchors.Record("t::x", ("ci.time",), True, frozenset(), frozenset({"ci.time"}))
    j = anchors.judge([r], {"ci.time"})
    assert j.false_claims and not j.built
