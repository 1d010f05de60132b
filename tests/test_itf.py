"""The kit ITF as read by ribboncap.inputs.itf: heights against sums of the listed thicknesses written out in the test, the interpretation against the kit's 2.5D view."""
import re

import pytest

from ribboncap.inputs import config, itf, kit

ITF_SNIPPET = """\
$ comment
DIELECTRIC top {THICKNESS=1.0 ER=2.0 }
CONDUCTOR M2 {THICKNESS=0.5 WMIN=0.2 }
DIELECTRIC mid {THICKNESS=0.8 ER=4.0 }
CONDUCTOR M1 {THICKNESS=0.3 }
DIELECTRIC low {THICKNESS=0.6 ER=3.0 }
DIELECTRIC base {THICKNESS=0.2 ER=8.0 }
"""


def test_metal2_height_by_hand_sum():
    # dielectrics listed below Metal2, top-down: ox1 0.920, dummyOx 0.64, nitride 0.04, fox 0.4, Trench 0.400
    # Trench is the lowest: its top is z = 0, so Metal2 sits at 0.920 + 0.64 + 0.04 + 0.4 = 2.000 um
    b = itf.conductor_bottoms()
    assert b["Metal2"] == pytest.approx(0.920 + 0.64 + 0.04 + 0.4, abs=1e-12)
    assert b["Metal1"] == pytest.approx(0.64 + 0.04 + 0.4, abs=1e-12)
    assert b["GatPoly"] == pytest.approx(0.4, abs=1e-12)
    assert b["Activ"] == 0.0
    sub = itf.below_plane("Metal2")
    assert sub["e_um"] == pytest.approx(2.000, abs=1e-12)
    # series ER over fox, nitride, dummyOx, ox1
    assert sub["er"] == pytest.approx(2.0 / (0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 + 0.920 / 4.1), rel=1e-12)
    m1 = itf.below_plane("Metal2", "Metal1")
    # Metal1 top = 1.08 + 0.420 = 1.50; e = 2.00 - 1.50 = 0.50 inside ox1 (ER 4.1)
    assert m1["e_um"] == pytest.approx(0.50, abs=1e-12)
    assert m1["er"] == pytest.approx(4.1, rel=1e-12)
    assert itf.er_beside("Metal2") == 4.1          # ox2, listed directly above Metal2


def test_thickness_sums():
    layers = itf.stack()
    diel = [l for l in layers if l.kind == "DIELECTRIC"]
    spans = itf.dielectric_spans()
    assert spans[0][1] == pytest.approx(-diel[-1].thickness_um)
    assert spans[-1][2] == pytest.approx(sum(d.thickness_um for d in diel) - diel[-1].thickness_um)
    for (a, _, hi), (b, lo, _) in zip(spans, spans[1:]):
        assert hi == pytest.approx(lo)           # contiguous
    # every conductor lies inside the stack: bottom at a dielectric boundary, top below the stack top
    tops = {round(hi, 9) for _, _, hi in spans} | {0.0}
    for name, z in itf.conductor_bottoms().items():
        assert round(z, 9) in tops, name
        assert z + itf.conductor(name).thickness_um < spans[-1][2]


def test_interpretation_against_kit_d25_view():
    """The kit's KLayout 2.5D view gives the same conductor bottoms for GatPoly and Metal2..TopMetal2;
    for Metal1 it gives 1.04 um, 0.04 um below this reading (stated in ribboncap.inputs.itf)."""
    d25 = (kit.root() / config.study()["layout"]["klayout_d25"]).read_text()
    z = {m.group(1): float(m.group(2)) for m in re.finditer(r'name:"([^"]+)",\s*zstart:\s*([\d.]+)', d25)}
    b = itf.conductor_bottoms()
    for name in ("GatPoly", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert b[name] == pytest.approx(z[name], abs=1e-9), name
    assert b["Metal1"] - z["Metal1"] == pytest.approx(0.04, abs=1e-9)


def test_itf_thickness_equals_configured():
    for n in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert itf.conductor(n).thickness_um * 1e3 == pytest.approx(config.layer(n)["thickness_nm"], abs=1e-9)


def test_synthetic_stack():
    layers = itf.parse_text(ITF_SNIPPET)
    b = itf.conductor_bottoms(layers)
    assert b == {"M2": pytest.approx(0.8 + 0.6), "M1": pytest.approx(0.6)}
    under = itf.below_plane("M2", "substrate", layers)
    assert under["er"] == pytest.approx(1.4 / (0.8 / 4.0 + 0.6 / 3.0))
    assert itf.below_plane("M2", "M1", layers)["e_um"] == pytest.approx(1.4 - 0.9)
    assert itf.er_beside("M2", layers) == 2.0
    assert itf.er_beside("M1", layers) == 4.0


@pytest.mark.parametrize("text, msg", [
    ("", "no CONDUCTOR"),
    (ITF_SNIPPET.replace("THICKNESS=0.8 ER=4.0", "ER=4.0"), "no THICKNESS"),
    (ITF_SNIPPET.replace("THICKNESS=0.8 ER=4.0", "THICKNESS=0.8"), "no ER"),
    (ITF_SNIPPET.replace("CONDUCTOR M1 {THICKNESS=0.3 }", "CONDUCTOR M1 THICKNESS=0.3"), "unparsed ITF line"),
    ("\n".join(ITF_SNIPPET.splitlines()[:5]), "lowest ITF layer is not a dielectric"),
])
def test_garbled_itf_fails(text, msg):
    with pytest.raises(itf.ItfError, match=msg):
        itf.parse_text(text)


def test_unknown_conductor_fails():
    with pytest.raises(itf.ItfError):
        itf.below_plane("Metal9")
    with pytest.raises(itf.ItfError):
        itf.below_plane("Metal2", "Metal9")


def test_above_plane_heights_and_errors():
    """Dielectric over a line up to the plane above: plane bottom - line top, from the listed thicknesses
    (Metal1 top 1.08 + 0.42 = 1.50, Metal2 bottom 2.00; Metal5 top 5.09 + 0.49 = 5.58, TopMetal1 bottom 6.43)."""
    m1 = itf.above_plane("Metal1", "Metal2")
    assert m1["e_um"] == pytest.approx(0.50) and m1["top_um"] == pytest.approx(1.50)
    m5 = itf.above_plane("Metal5", "TopMetal1")
    assert m5["e_um"] == pytest.approx(0.85)
    assert 3.9 < m5["er"] < 7.5
    with pytest.raises(itf.ItfError, match="does not lie above"):
        itf.above_plane("Metal2", "Metal1")
    with pytest.raises(itf.ItfError):
        itf.above_plane("Metal2", "nokit_metal")
