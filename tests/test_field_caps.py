"""The field solution of the kit's structures (CI sample): every case solved and converged, values beside
Magic's and the methods', the independent-check figures recorded, the corners of every layer."""
import math

import pytest

from ribboncap.acceptance import figures
from ribboncap.extraction import field_caps
from ribboncap.extraction.field2d import solver
from ribboncap.extraction.field2d.cross_section import Case
from ribboncap.layouts import structures as st
from ribboncap.methods import capcompare, fieldcompare
from ribboncap.reporting import unmet

COMMAND = "pytest tests/test_field_caps.py"


@pytest.fixture(scope="module")
def study():
    return capcompare.run_study("ci", record_figures=False)


@pytest.fixture(scope="module")
def field(study):
    return fieldcompare.run(study, "ci", record_figures=True, command=COMMAND)


def test_sample_covers_every_family_and_corner(field):
    cases = field["cases"]
    assert {(c.layer, c.surrounding) for c in cases} == {(f.layer, f.surrounding) for f in st.families()}
    assert {c.corner for c in cases} == {"nominal", "delay", "race"}
    for f in st.families():
        for corner in ("delay", "race"):
            assert any(c.family == f and c.corner == corner for c in cases)
    assert set(field["solved"]) == set(cases)


def test_every_reported_value_converged(field):
    """Each value moved by at most the stated fraction under one more refinement, and is reported."""
    for c, res in field["solved"].items():
        t = field_caps.terms(res)
        for k, ch in t["change"].items():
            assert ch <= solver.CONVERGENCE_REL, (c.name, k, ch)
        assert all(v is not None and v > 0 for v in list(t["cg"].values()) + list(t["cm"].values()))


def test_metal2_over_substrate_values(field):
    """The field values of Metal2, w 0.2, s 0.21 over the substrate set beside the values found on this
    machine when the issue was written (first-neighbour Cm about 123, second about 14 aF/um) and beside
    Magic's isolated line (2 x outer - victim at 4x: 73.5 aF/um): a factor of 2 or a swapped term fails."""
    t = field_caps.terms(field["solved"][Case("Metal2", "substrate", 1)])
    assert t["cm"]["A-V"] == pytest.approx(123.0, rel=0.03)
    assert t["cm"]["A-B"] == pytest.approx(14.0, rel=0.05)
    assert t["cm"]["A-V"] == pytest.approx(t["cm"]["V-B"], rel=1e-6)      # mirror symmetry
    assert t["cg"]["A"] == pytest.approx(t["cg"]["B"], rel=1e-6)
    assert t["cg"]["V"] < t["cg"]["A"]                                    # the victim is shielded on both sides
    t4 = field_caps.terms(field["solved"][Case("Metal2", "substrate", 4)])
    isolated = 2 * (t4["cg"]["A"] + t4["cm"]["A-V"] + t4["cm"]["A-B"]) - (t4["cg"]["V"] + 2 * t4["cm"]["A-V"])
    assert isolated == pytest.approx(73.5, rel=0.10)


def test_plane_below_lowers_the_field_coupling(field):
    """Over a Metal1 plane the field coupling drops (Magic's does not change: its tech couples facing
    edges only); under two planes it drops more."""
    sub, one, two = (field_caps.terms(field["solved"][Case("Metal2", s, 1)])["cm"]["A-V"]
                     for s in ("substrate", "one_plane", "two_planes"))
    assert two < one < sub
    assert 0.03 < 1 - one / sub < 0.15


def test_magic_figures_recorded_and_listed(field):
    """Every family quantity has a figure; each beyond the tolerance or not reported stands on the unmet
    list by name with its error, each within does not; none is a gate."""
    data = figures.load()
    rows = unmet.rows()
    for (layer, sur, q), v in field["verdicts"].items():
        fid = fieldcompare.fig_id(layer, sur, q)
        assert fid in data and data[fid]["gate"] is False
        assert data[fid]["passed"] is v.passed
        listed = [r for r in rows if f"unmet figure  {fid}:" in r]
        assert len(listed) == (0 if v.passed else 1)
    # Magic reports no second-neighbour coupling: every c13 stands as not reported, with the field's value
    for f in st.families():
        v = field["verdicts"][(f.layer, f.surrounding, "c13")]
        assert not v.passed and "not reported by Magic" in v.text()
    # the first-neighbour coupling of Metal2 over the substrate: Magic 227.7 against about 123
    v = field["verdicts"][("Metal2", "substrate", "c12")]
    assert not v.passed
    m, f, _ = v.detail["s1x"]
    assert m / f == pytest.approx(227.7 / 123.0, rel=0.05)


def test_methods_against_field_frame(field, study):
    f2 = field["methods_vs_field"]
    assert len(f2) == len(study["frame"])
    tw = f2[(f2["method"] == "two_wire") & (f2["layer"] == "Metal2") & (f2["surrounding"] == "substrate")
            & (f2["spacing_multiple"] == 1) & (f2["term"] == "c12")].iloc[0]
    t = field_caps.terms(field["solved"][Case("Metal2", "substrate", 1)])
    assert tw["field_af_um"] == pytest.approx(t["cm"]["A-V"])
    assert tw["rel_error_field"] == pytest.approx(tw["method_af_um"] / t["cm"]["A-V"] - 1)


def test_corners_of_every_layer_in_the_field(field):
    """On every layer the race corner (narrower line, thicker dielectric) lowers both the victim's C to
    ground and its coupling in the field solution; a swap of the corners would raise them."""
    c = field["corners"]
    f = c[c["method"] == "field"]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        race = f[(f["layer"] == layer) & (f["corner"] == "race")]
        delay = f[(f["layer"] == layer) & (f["corner"] == "delay")]
        assert len(race) and len(delay)
        assert (race["ground"] < race["ground_nominal"]).all() and (race["c12"] < race["c12_nominal"]).all()
        for r, d in zip(race.itertuples(), delay.itertuples()):
            assert r.ground + 2 * r.c12 < d.ground + 2 * d.c12


def test_corner_rows_say_why_a_method_gives_none(field):
    c = field["corners"]
    t = c[(c["method"] == "three_conductor") & (c["corner"] == "delay") & (c["spacing_multiple"] == 1)]
    assert len(t) == 15
    assert all(n.startswith("not given:") and "outside the table span" in n for n in t["note"])
    assert all(g is None or (isinstance(g, float) and math.isnan(g)) for g in t["ground"])


def test_line_caps_for_the_spef(field):
    lc = capcompare.line_caps("field", st.Family("Metal2", "substrate"), "race", 1)
    t = field_caps.terms(field["solved"][Case("Metal2", "substrate", 1, "race")])
    assert lc["cm_af_um"]["A-V"] == pytest.approx(t["cm"]["A-V"])
    assert lc["cg_af_um"]["V"] == pytest.approx(t["cg"]["V"])
    assert lc["geometry"].corner == "race"
