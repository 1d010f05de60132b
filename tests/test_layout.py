"""Layout of the spine structures: redraw equals the committed GDS, geometry, grid, labels, kit layer maps."""
import re

import pytest

from ribboncap.inputs import config, kit, paths
from ribboncap.layouts import layout


def test_redraw_matches_committed_bytes(tmp_path):
    committed = layout.committed_all()
    redrawn = layout.redraw(tmp_path)
    assert sorted(committed) == sorted(redrawn)
    assert len(committed) == 9
    for k, p in committed.items():
        assert redrawn[k].read_bytes() == p.read_bytes(), f"{k}: redrawn GDS differs from {p.name}"
    # the spine's files are among them, at the spine's length
    assert {p.name for p in layout.committed_gds().values()} == {
        p.name for (k, length), p in committed.items() if length == config.spine()["length_um"]}


def test_structure_set_matches_spec():
    spec = config.limits()["structures"]
    assert config.study()["layout"]["lengths_um"] == spec["lengths_um"]
    assert config.spine()["spacing_multiples"] == spec["spacing_multiples"]
    got = {(s.spacing_multiple, s.length_um) for s in layout.structures()}
    assert got == {(k, float(length)) for k in spec["spacing_multiples"] for length in spec["lengths_um"]}


def test_committed_file_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "CASES", tmp_path)
    with pytest.raises(layout.LayoutError, match="committed GDS missing"):
        layout.committed_gds()
    with pytest.raises(layout.LayoutError, match="committed GDS missing"):
        layout.committed_all()


@pytest.mark.parametrize("k, length", [(k, length) for k in (1, 2, 4) for length in (10.0, 50.0, 200.0)])
def test_geometry_grid_and_labels(k, length):
    sp = config.spine()
    lay = config.layer(sp["layer"])
    lc = config.study()["layout"]
    gds = layout.committed_all()[(k, length)]
    shapes = layout.read_shapes(gds)
    dbu = shapes["dbu"]
    grid = round(sp["grid_nm"] * 1e-3 / dbu)
    assert set(shapes["boxes"]) == {(lay["gds_layer"], lc["drawing_datatype"])}, "only the layer's drawing is drawn"
    boxes = sorted(shapes["boxes"][(lay["gds_layer"], lc["drawing_datatype"])], key=lambda b: b[1])
    assert len(boxes) == 3
    for b in boxes:
        assert all(v % grid == 0 for v in b), f"{b} off the {sp['grid_nm']} nm grid"
        assert (b[3] - b[1]) * dbu == pytest.approx(lay["min_width_um"], abs=1e-9)
        assert (b[2] - b[0]) * dbu == pytest.approx(length, abs=1e-9)
    for lo, hi in zip(boxes, boxes[1:]):
        assert (hi[1] - lo[3]) * dbu == pytest.approx(k * lay["min_space_um"], abs=1e-9)
    texts = shapes["texts"]
    assert sorted(t[2] for t in texts) == sorted(layout.NETS)
    for (ly, dt, name, _, _, x, y) in texts:
        assert (ly, dt) == (lay["gds_layer"], lc["label_datatype"])
        assert x % grid == 0 and y % grid == 0
        inside = [i for i, b in enumerate(boxes) if b[0] < x < b[2] and b[1] < y < b[3]]
        assert len(inside) == 1, f"label {name} origin not on exactly one line"
        assert layout.NETS[inside[0]] == name, f"label {name} on the wrong line"


def test_off_grid_value_fails():
    with pytest.raises(layout.LayoutError, match="off the 5 nm grid"):
        layout._to_dbu(0.224, 0.001)
    with pytest.raises(layout.LayoutError, match="database units"):
        layout._to_dbu(0.0004, 0.001)
    assert layout._to_dbu(0.205, 0.001) == 205


def test_off_grid_structure_not_drawn(tmp_path):
    s = layout.Structure("Metal2", "substrate", 1, 200.0, 0.224, 0.186)   # delay-corner width: off the grid
    with pytest.raises(layout.LayoutError):
        layout.draw(s, tmp_path / "x.gds")


def test_label_layer_is_the_kits():
    """The label pair drawn is Metal2 pin text in the kit's KLayout map and read by Magic as m2 text labels."""
    sp = config.spine()
    gl = config.layer(sp["layer"])["gds_layer"]
    dt = config.study()["layout"]["label_datatype"]
    lmap = (kit.root() / config.study()["layout"]["klayout_layer_map"]).read_text()
    rows = [ln.split() for ln in lmap.splitlines() if ln.strip() and not ln.startswith("#")]
    assert ["NAME", f"{sp['layer']}/PIN", str(gl), str(dt)] in rows
    assert [sp["layer"], "NET,SPNET,PIN,LEFPIN,VIA", str(gl), "0"] in rows
    cifin = (kit.root() / config.study()["layout"]["magic_cifin"]).read_text()
    calma = dict((m.group(1), (int(m.group(2)), int(m.group(3))))
                 for m in re.finditer(r"^\s*calma\s+(\w+)\s+(\d+)\s+(\d+)", cifin, re.MULTILINE))
    txt = [n for n, pair in calma.items() if pair == (gl, dt)]
    assert txt == ["MET2TXT"], txt
    block = re.search(r"^\s*layer m2 (\S+)\n((?:\s+\S.*\n)+)", cifin, re.MULTILINE)
    assert block and "MET2TXT" in block.group(1).split(",")
    assert re.search(r"labels MET2TXT text", block.group(2))
    assert calma["MET2"] == (gl, 0)
