"""Planted fault fault.fringe_dropped: tests/faults/fringe_dropped.patch drops the fringe term of the
area_perimeter method's evaluation. Applied to a copy of the code, the method is fitted on Magic's rows of
the CI sample (the fit spacings only, as the flow does) and evaluated for an isolated minimum-width line
(no neighbour on either side) against every fitted layer pair. The fault is caught because that narrow-line
C falls more than 2x below Magic's isolated-line C (2 x outer line - victim, per reference: the neighbour's
shielding removed), at every layer pair; the unpatched copy, run the same way, stays within 2x of it."""
from __future__ import annotations

import json

import pytest

import faultcopy
from ribboncap.extraction import structure_caps
from ribboncap.inputs import config, paths
from ribboncap.layouts import structures as st

PATCH = paths.ROOT / "tests" / "faults" / "fringe_dropped.patch"

SNIPPET = """
import json
from ribboncap.methods import area_perimeter, capcompare
rows = json.loads({rows!r})
models = capcompare.fit_models(rows)
co = models.area_perimeter
out = {{}}
for (layer, ref), p in co.pairs.items():
    w = co.widths_um[layer][0]
    out[layer + "|" + ref] = area_perimeter.c_ref(p.ca, p.cf, p.h, w, None, None)
print(json.dumps(out))
"""


@pytest.fixture(scope="module")
def rows():
    ext = structure_caps.extract_all(st.sample("ci"))
    fit_k = set(config.study()["capacitance"]["fit_spacing_multiples"])
    out = []
    for fam in st.families():
        out += [r for r in structure_caps.rows(fam, ext) if r["spacing_multiple"] in fit_k]
    return out


def magic_isolated(rows: list[dict]) -> dict[str, float]:
    """Magic's C of an isolated line to each reference, per unit length: 2 x A - V (A has one open edge,
    V none), averaged over the rows and both outer lines; the substrate counts only where no plane lies below."""
    acc: dict[str, list[float]] = {}
    for r in rows:
        planes = r["planes"]
        refs = ([("substrate", "substrate")] if "below" not in planes else []) + [(role, planes[role]) for role in planes]
        for role, ref in refs:
            for outer in ("A", "B"):
                acc.setdefault(f"{r['layer']}|{ref}", []).append(2 * r["cg"][outer][role] - r["cg"]["V"][role])
    return {k: sum(v) / len(v) for k, v in acc.items()}


def test_patch_header_states_deliberate_bug():
    """The header's first line names the fault, and its words name this file as the test that applies it."""
    text = PATCH.read_text()
    assert text.splitlines()[0].startswith("deliberate test bug: fault.fringe_dropped")
    header = text[:text.index("\n--- a/")]
    assert "tests/test_fault_fringe.py applies it" in header
    assert "tests/test_faults.py" not in header


@pytest.mark.builds("fault.fringe_dropped")
def test_fringe_dropped_caught_by_narrow_line_c(rows):
    magic = magic_isolated(rows)
    snippet = SNIPPET.format(rows=json.dumps(rows))
    clean = faultcopy.run_patched(None, snippet)
    faulty = faultcopy.run_patched(PATCH, snippet)
    assert set(clean) == set(faulty) == set(magic)
    assert len(magic) >= 15
    for pair, m in magic.items():
        assert m > 0
        assert 0.5 <= clean[pair] / m <= 2.0, (pair, clean[pair], m)       # the unpatched copy: within 2x
        assert faulty[pair] / m < 0.5, (pair, faulty[pair], m)             # the fault: more than 2x below


def test_garbled_patch_or_rows_fail(rows, tmp_path):
    """A patch that no longer applies, and rows with a value removed, each fail rather than pass."""
    bad = tmp_path / "bad.patch"
    bad.write_text(PATCH.read_text().replace("-    return ca * w + cf", "-    return ca * w - cf"))
    with pytest.raises(faultcopy.FaultCopyError, match="does not apply"):
        faultcopy.run_patched(bad, "print('{}')")
    broken = json.loads(json.dumps(rows))
    broken[0]["cg"]["V"][next(iter(broken[0]["cg"]["V"]))] = None
    with pytest.raises(faultcopy.FaultCopyError, match="snippet failed"):
        faultcopy.run_patched(PATCH, SNIPPET.format(rows=json.dumps(broken)))
