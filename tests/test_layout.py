"""Layout of the test structures: redraw equals the committed GDS, the structure set and planes against the
specification, geometry, grid and labels of every structure, kit layer pairs and how Magic reads them."""
import re

import pytest

from ribboncap.inputs import config, kit, paths
from ribboncap.layouts import kit_layers, layout
from ribboncap.layouts import structures as st

ALL = st.structures()


def test_redraw_matches_committed_bytes(tmp_path):
    """All 135 redrawn equal the committed GDS. The structure items are claimed by the test that also
    extracts them (tests/test_extract.py)."""
    committed = layout.committed_all()
    redrawn = layout.redraw(tmp_path)
    assert sorted(committed) == sorted(redrawn)
    assert len(committed) == 135
    for k, p in committed.items():
        assert redrawn[k].read_bytes() == p.read_bytes(), f"{k}: redrawn GDS differs from {p.name}"
    # nothing else lies in tests/cases/ with a structure's name pattern
    names = {p.name for p in paths.CASES.glob("metal*_*_s*x_l*.gds")}
    assert names == {s.gds_name for s in ALL}


def test_structure_set_matches_spec():
    spec = config.limits()["structures"]
    assert config.study()["structures"] == spec
    got = {(s.layer, s.surrounding, s.spacing_multiple, s.length_um) for s in ALL}
    assert got == {(layer, sur, k, float(length)) for layer in spec["layers"] for sur in spec["surroundings"]
                   for k in spec["spacing_multiples"] for length in spec["lengths_um"]}
    assert len(st.families()) == 15


@pytest.mark.parametrize("layer, surrounding, planes", [
    ("Metal1", "substrate", ()),
    ("Metal1", "one_plane", (("above", "Metal2"),)),
    ("Metal1", "two_planes", (("below", "GatPoly"), ("above", "Metal2"))),
    ("Metal2", "one_plane", (("below", "Metal1"),)),
    ("Metal2", "two_planes", (("below", "Metal1"), ("above", "Metal3"))),
    ("Metal3", "two_planes", (("below", "Metal2"), ("above", "Metal4"))),
    ("Metal4", "one_plane", (("below", "Metal3"),)),
    ("Metal5", "one_plane", (("below", "Metal4"),)),
    ("Metal5", "two_planes", (("below", "Metal4"), ("above", "TopMetal1"))),
])
def test_planes_follow_the_specification(layer, surrounding, planes):
    """Specification section 4: one plane is the adjacent metal below (Metal1: Metal2 above); two planes are
    below and above (Metal1: GatPoly below, Metal2 above; Metal5: Metal4 below, TopMetal1 above)."""
    assert st.plane_layers(layer, surrounding) == planes


def test_unknown_surrounding_fails():
    with pytest.raises(st.StructureError):
        st.plane_layers("Metal2", "three_planes")
    with pytest.raises(st.StructureError):
        st.plane_layers("nokit_metal", "one_plane")


def test_plane_margin_beyond_the_extract_tech_halo():
    """A plane edge within Magic's side halo would add its own fringe to the lines: the margin must exceed it."""
    full = (kit.root() / config.study()["layout"]["magic_extract_tech"]).read_text()
    m = re.search(r"^\s*sidehalo\s+(\d+(?:\.\d+)?)\s*$", full, re.MULTILINE)
    assert m, "sidehalo not found in the kit extract tech"
    assert config.study()["layout"]["plane_margin_um"] > float(m.group(1))


@pytest.mark.parametrize("s", ALL, ids=[s.name for s in ALL])
def test_geometry_grid_and_labels(s):
    gds = layout.committed_path(s)
    shapes = layout.read_shapes(gds)
    dbu = shapes["dbu"]
    grid = round(config.study()["layout"]["grid_nm"] * 1e-3 / dbu)
    lay = config.layer(s.layer)
    line_pair = kit_layers.drawing_pair(s.layer)
    expected_pairs = {line_pair} | {kit_layers.drawing_pair(p) for _, p in s.planes}
    assert set(shapes["boxes"]) == expected_pairs
    lines = sorted(shapes["boxes"][line_pair], key=lambda b: b[1])
    assert len(lines) == 3
    for b in lines:
        assert all(v % grid == 0 for v in b), f"{b} off the grid"
        assert (b[3] - b[1]) * dbu == pytest.approx(lay["min_width_um"], abs=1e-9)
        assert (b[2] - b[0]) * dbu == pytest.approx(s.length_um, abs=1e-9)
    for lo, hi in zip(lines, lines[1:]):
        assert (hi[1] - lo[3]) * dbu == pytest.approx(s.spacing_multiple * lay["min_space_um"], abs=1e-9)
    margin = config.study()["layout"]["plane_margin_um"]
    for _, plane in s.planes:
        boxes = shapes["boxes"][kit_layers.drawing_pair(plane)]
        assert len(boxes) == 1
        p = boxes[0]
        assert all(v % grid == 0 for v in p)
        # overhangs the bundle by the margin on every side
        assert (lines[0][0] - p[0]) * dbu == pytest.approx(margin) and (p[2] - lines[0][2]) * dbu == pytest.approx(margin)
        assert (lines[0][1] - p[1]) * dbu == pytest.approx(margin) and (p[3] - lines[-1][3]) * dbu == pytest.approx(margin)
    texts = shapes["texts"]
    assert sorted(t[2] for t in texts) == sorted(s.nets)
    plane_of = {st.PLANE_NET[r]: layer for r, layer in s.planes}
    for (ly, dt, name, _, _, x, y) in texts:
        assert x % grid == 0 and y % grid == 0
        on_lines = [i for i, b in enumerate(lines) if b[0] < x < b[2] and b[1] < y < b[3]]
        if name in st.LINES:
            assert (ly, dt) == kit_layers.label_pair(s.layer)
            assert len(on_lines) == 1 and st.LINES[on_lines[0]] == name, f"label {name} not on its line"
        else:
            assert (ly, dt) == kit_layers.label_pair(plane_of[name])
            p = shapes["boxes"][kit_layers.drawing_pair(plane_of[name])][0]
            assert p[0] < x < p[2] and p[1] < y < p[3], f"label {name} not on its plane"
            assert not on_lines, f"plane label {name} lies over a line"


def test_kit_layer_pairs():
    """The layer properties give the same pairs as the kit's stream map for the metals; GatPoly, absent
    from the map, is read from the properties; each label pair is read by Magic as a label of the layer
    its drawing forms (Magic drops a label on any other pair silently)."""
    lmap = (kit.root() / config.study()["layout"]["klayout_layer_map"]).read_text()
    rows = [ln.split() for ln in lmap.splitlines() if ln.strip() and not ln.startswith("#")]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        dl, dd = kit_layers.drawing_pair(layer)
        tl, td = kit_layers.label_pair(layer)
        assert [layer, "NET,SPNET,PIN,LEFPIN,VIA", str(dl), str(dd)] in rows
        assert ["NAME", f"{layer}/PIN", str(tl), str(td)] in rows
    assert not [r for r in rows if r and r[0] == "GatPoly"]
    assert kit_layers.drawing_pair("GatPoly") == (5, 0)
    assert kit_layers.label_pair("GatPoly") == kit_layers.drawing_pair("GatPoly")
    for layer in ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert kit_layers.magic_layer_of_drawing(layer) in kit_layers.magic_layer_of_label(kit_layers.label_pair(layer))
    assert kit_layers.magic_layer_of_drawing("Metal2") == "m2"
    assert kit_layers.magic_layer_of_drawing("GatPoly") == "poly"
    # GatPoly's label purpose of the layer properties (5/1) is not read by Magic: it must not be chosen
    assert kit_layers.pair("GatPoly", "label") not in {kit_layers.label_pair("GatPoly")}
    assert not kit_layers.magic_layer_of_label(kit_layers.pair("GatPoly", "label"))


def test_unknown_layer_purpose_fails():
    with pytest.raises(kit_layers.KitLayerError):
        kit_layers.pair("nokit_layer", "drawing")


def test_committed_file_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "CASES", tmp_path)
    with pytest.raises(layout.LayoutError, match="committed GDS missing"):
        layout.committed_all()


def test_off_grid_value_fails():
    with pytest.raises(layout.LayoutError, match="off the 5 nm grid"):
        layout._to_dbu(0.224, 0.001)
    with pytest.raises(layout.LayoutError, match="database units"):
        layout._to_dbu(0.0004, 0.001)
    assert layout._to_dbu(0.205, 0.001) == 205


def test_off_grid_structure_not_drawn(tmp_path):
    s = st.Structure("Metal2", "substrate", 1, 200.0, 0.224, 0.186)   # delay-corner width: off the grid
    with pytest.raises(layout.LayoutError):
        layout.draw(s, tmp_path / "x.gds")


def test_ci_sample_covers_every_family_and_spacing():
    smp = st.sample("ci")
    fams = {(s.layer, s.surrounding) for s in smp}
    assert fams == {(f.layer, f.surrounding) for f in st.families()}
    lengths = config.study()["capacitance"]["per_length_lengths_um"]
    for f in st.families():
        for k in config.study()["structures"]["spacing_multiples"]:
            for length in lengths:
                assert st.make(f, k, length) in smp
    assert any(s.length_um == config.study()["capacitance"]["line_end_length_um"] for s in smp)
    assert st.sample("all") == ALL
    # the nine of every family (3 spacings x 3 lengths): the test that claims a family's item extracts them
    assert sorted(smp, key=lambda s: s.name) == sorted(ALL, key=lambda s: s.name)
