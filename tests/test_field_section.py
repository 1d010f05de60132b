"""The field solver's cross-sections: the ITF stack on every layer (and the process specification's
stack below Metal2 beside it), the corner geometry, the planes as drawn."""
import pytest

from ribboncap.extraction.field2d import cross_section
from ribboncap.extraction.field2d.cross_section import Case
from ribboncap.inputs import config, geometry, itf
from ribboncap.layouts import structures as st

FAMILIES = [(f.layer, f.surrounding) for f in st.families()]


def _by_name(sec):
    out = {}
    for c in sec.conductors:
        out.setdefault(c.name, []).append(c)
    return {k: v[0] for k, v in out.items()}


def _gap_below(sec, case):
    """Height of the dielectric between the line's bottom and its reference below (plane top or z = 0)."""
    c = _by_name(sec)
    ref_top = c["BELOW"].y1 if "BELOW" in c else 0.0
    return c["V"].y0 - ref_top


@pytest.mark.parametrize("layer,sur", FAMILIES)
def test_nominal_section_is_the_itf_stack(layer, sur):
    sec = cross_section.build(Case(layer, sur, 1))
    c = _by_name(sec)
    bottoms = itf.conductor_bottoms()
    assert c["V"].y0 == pytest.approx(bottoms[layer], abs=1e-12)
    assert c["V"].y1 - c["V"].y0 == pytest.approx(itf.conductor(layer).thickness_um, abs=1e-12)
    for role, pl in st.plane_layers(layer, sur):
        p = c[st.PLANE_NET[role]]
        assert p.y0 == pytest.approx(bottoms[pl], abs=1e-12)
        assert p.y1 - p.y0 == pytest.approx(itf.conductor(pl).thickness_um, abs=1e-12)
    spans = itf.dielectric_spans()
    assert len(sec.slabs) == len(spans)
    for s, (d, lo, hi) in zip(sec.slabs[:-1], spans[:-1]):
        assert (s.y0, s.y1, s.er) == (pytest.approx(lo, abs=1e-12), pytest.approx(hi, abs=1e-12), d.er)
    assert sec.slabs[-1].er == 1.0 and sec.slabs[-1].y1 == config.study()["field"]["domain_top_um"]
    assert c["substrate"].y1 == 0.0 and c["substrate"].x0 == sec.x_min and c["substrate"].x1 == sec.x_max


def test_itf_and_process_specification_below_metal2():
    """The comment in cross_section.py: the field solver uses the ITF on every layer; below Metal2 the ITF
    and SG13G2 Process Specification Rev. 1.2 (section 2.16, Fig. 1.1.2) differ, from Metal2 up they agree.
    These exact values are what the comment states; a change of either side fails here."""
    ps = config.study()["field"]["process_spec_nm"]
    names = {d.name: (lo, hi) for d, lo, hi in itf.dielectric_spans()}
    b = itf.conductor_bottoms()
    m1_top = b["Metal1"] + itf.conductor("Metal1").thickness_um
    ild1_itf = b["Metal2"] - m1_top
    ild2_itf = b["Metal3"] - (b["Metal2"] + itf.conductor("Metal2").thickness_um)
    nit = names["nitride"][1] - names["nitride"][0]
    ox0 = names["dummyOx"][1] - names["dummyOx"][0]
    fox = names["fox"][1] - names["fox"][0]
    # differ below Metal2
    assert ild1_itf == pytest.approx(0.50, abs=1e-9) and ps["ild1"] == 540.0
    assert nit == pytest.approx(0.04, abs=1e-9) and ps["ild0_nitride"] == 50.0
    assert ox0 == pytest.approx(0.64, abs=1e-9) and ps["ild0"] - ps["ild0_nitride"] == 590.0
    assert (ox0 + nit) * 1e3 == pytest.approx(680.0) != ps["ild0"]
    # agree from Metal2 up, and on the trench / field oxide
    assert ild2_itf * 1e3 == pytest.approx(ps["ild2"], abs=1e-6)
    assert fox * 1e3 == pytest.approx(ps["sti"], abs=1e-6)
    # the field solver's Metal2 over a Metal1 plane sits on the ITF's 0.50 um, not the specification's 0.54 um
    sec = cross_section.build(Case("Metal2", "one_plane", 1))
    assert _gap_below(sec, None) == pytest.approx(ild1_itf, abs=1e-12)


@pytest.mark.parametrize("layer,sur", FAMILIES)
@pytest.mark.parametrize("corner", [pytest.param(c, marks=pytest.mark.builds(f"corner.{c}")) for c in ("delay", "race")])
def test_corner_geometry_drawn(layer, sur, corner):
    """Width, spacing (pitch kept), metal thickness and the dielectric factor on every reference's gap."""
    k = 2
    nom = cross_section.build(Case(layer, sur, k))
    sec = cross_section.build(Case(layer, sur, k, corner))
    g = geometry.corner(layer, corner, k)
    c, cn = _by_name(sec), _by_name(nom)
    assert c["V"].x1 - c["V"].x0 == pytest.approx(g.width_um, abs=1e-12)
    assert c["B"].x0 - c["V"].x1 == pytest.approx(g.space_um, abs=1e-12)
    assert c["V"].x0 - c["A"].x1 == pytest.approx(g.space_um, abs=1e-12)
    assert (c["B"].x0 + c["B"].x1) / 2 == pytest.approx((cn["B"].x0 + cn["B"].x1) / 2, abs=1e-12)   # pitch kept
    assert c["V"].y1 - c["V"].y0 == pytest.approx(g.thickness_um, abs=1e-12)
    assert _gap_below(sec, None) == pytest.approx(g.dielectric_factor * _gap_below(nom, None), rel=1e-12)
    if "ABOVE" in c:
        gap = c["ABOVE"].y0 - c["V"].y1
        gap_n = cn["ABOVE"].y0 - cn["V"].y1
        assert gap == pytest.approx(g.dielectric_factor * gap_n, rel=1e-12)
    lay = config.limits()["layer"][layer]
    if corner == "delay":
        assert g.width_um == pytest.approx(lay["min_width_um"] + max(lay["dw_nm"]) * 1e-3, abs=1e-12)
        assert g.thickness_um * 1e3 == pytest.approx(lay["t_min_nm"], abs=0.05)
        assert g.dielectric_factor == 1.0
    else:
        assert g.width_um == pytest.approx(lay["min_width_um"] + min(lay["dw_nm"]) * 1e-3, abs=1e-12)
        assert g.thickness_um * 1e3 == pytest.approx(lay["thickness_nm"], abs=1e-9)
        assert g.dielectric_factor == pytest.approx(lay["dielectric_max_factor"], abs=0.5e-4)


def test_planes_as_drawn():
    sec = cross_section.build(Case("Metal3", "two_planes", 4))
    c = _by_name(sec)
    m = config.study()["layout"]["plane_margin_um"]
    for p in ("BELOW", "ABOVE"):
        assert c[p].x0 == pytest.approx(c["A"].x0 - m) and c[p].x1 == pytest.approx(c["B"].x1 + m)
    assert cross_section.grounds(Case("Metal3", "two_planes", 4)) == ("substrate", "BELOW", "ABOVE")
    assert cross_section.grounds(Case("Metal3", "substrate", 4)) == ("substrate",)


def test_domain_top_inside_the_stack_fails(monkeypatch):
    study = dict(config.study())
    study["field"] = dict(study["field"], domain_top_um=10.0)
    monkeypatch.setattr(config, "study", lambda: study)
    with pytest.raises(cross_section.SectionError, match="domain top"):
        cross_section.build(Case("Metal2", "substrate", 1))
