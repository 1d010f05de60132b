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


@pytest.mark.builds("ci.time")
def test_check_time_just_inside_and_past_the_limit(capsys):
    limit_s = 60 * config.limits()["ci"]["max_minutes"]
    assert cli.check_time(1000.0, 1000.0 + limit_s - 1) == 0
    assert cli.check_time(1000.0, 1000.0 + limit_s + 1) == 1
    assert "over" in capsys.readouterr().out
