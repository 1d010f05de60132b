"""The unmet list: every items.toml ID is either on it or claimed by tests that exist."""
import ast
from pathlib import Path

from ribboncap.acceptance import figures
from ribboncap.inputs import config, paths
from ribboncap.reporting import unmet

TESTS = paths.ROOT / "tests"


def _defined_tests() -> set[str]:
    names = set()
    for f in TESTS.glob("test_*.py"):
        tree = ast.parse(f.read_text())
        for node in tree.body:
            if isinstance(node, ast.FunctionDef) and node.name.startswith("test_"):
                names.add(f"tests/{f.name}::{node.name}")
    return names


def test_every_id_listed_or_claimed():
    ids = [i["id"] for i in config.items()]
    listed = "\n".join(unmet.rows())
    for iid in ids:
        assert iid in unmet.BUILT or f"not built  {iid}:" in listed, iid


def test_claims_name_real_tests_and_real_ids():
    defined = _defined_tests()
    ids = {i["id"] for i in config.items()}
    for iid, tests in unmet.BUILT.items():
        assert iid in ids, f"BUILT names an ID not in items.toml: {iid}"
        assert tests, f"{iid}: claimed by no test"
        for t in tests:
            assert t in defined, f"{iid}: claimed by {t}, which is not defined"


def test_unmet_figure_is_listed_and_met_figure_is_not(tmp_path, monkeypatch):
    from ribboncap.acceptance.gates import median_gate
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    figures.record("cap.demo.missed", median_gate("d", {"a": (120.0, 100.0)}, 0.10), "demo", gate=False)
    figures.record("cap.demo.met", median_gate("d", {"a": (101.0, 100.0)}, 0.10), "demo", gate=False)
    figures.record("gate.demo.missed", median_gate("d", {"a": (120.0, 100.0)}, 0.10), "demo", gate=True)
    text = "\n".join(unmet.rows())
    assert "cap.demo.missed" in text and "0.2" in text
    assert "cap.demo.met" not in text
    assert "gate.demo.missed" not in text   # gates fail CI instead


def test_expected_figure_missing_is_listed(tmp_path, monkeypatch):
    monkeypatch.setenv("RIBBONCAP_BUILD", str(tmp_path))
    monkeypatch.setattr(unmet, "EXPECTED_FIGURES", ["cap.demo.expected"])
    assert any("not measured  cap.demo.expected" in r for r in unmet.rows())


def test_missing_items_file_fails(tmp_path, monkeypatch):
    import pytest
    monkeypatch.setattr(paths, "SPEC_DIR", tmp_path)
    config.items.cache_clear()
    try:
        with pytest.raises(FileNotFoundError):
            unmet.rows()
    finally:
        config.items.cache_clear()
