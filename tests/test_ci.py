"""`.ci/run`: runs the README's test command, prints the unmet list, and fails past the
specification's time limit ([ci] max_minutes of limits.toml)."""
import re

from ribboncap.inputs import config, paths

CI = paths.ROOT / ".ci" / "run"
README = paths.ROOT / "README.md"


def test_ci_runs_the_readme_test_command():
    ci, readme = CI.read_text(), README.read_text()
    cmd = ".venv/bin/python -m pytest -q -p no:cacheprovider tests"
    assert f"bash scripts/install && {cmd}" in readme
    assert "bash scripts/install" in ci and cmd in ci
    assert "ribboncap unmet" in ci


def test_ci_time_limit_is_the_specifications():
    m = re.search(r"-gt \$\(\((\d+) \* 60\)\)", CI.read_text())
    assert m, "no wall-time check in .ci/run"
    assert int(m.group(1)) == int(config.limits()["ci"]["max_minutes"])
