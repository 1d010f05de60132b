"""The Liberty stage's committed-sample step (ribboncap.liberty.liberty_stage.write_committed_sample): the recipe of
config [characterisation.committed_sample] written from this process's characterisation, read back, and set beside
the committed copy byte for byte."""
from __future__ import annotations

from ribboncap.inputs import liberty_io, paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import liberty_stage


def test_committed_sample_recipe_is_the_committed_file():
    s = liberty_stage.committed_sample()
    assert (paths.ROOT / s["file"]).is_file()
    assert s["pvt"] in ch.corners()
    lib = liberty_io.parse_file(paths.ROOT / s["file"])
    assert sorted(str(g.args[0]).strip('"') for g in lib.get_groups("cell")) == sorted(s["cells"])


def test_write_committed_sample_from_this_characterisation(monkeypatch, tmp_path):
    """CI's typ characterisation written through the recipe: the cells asked and no other, read back; a committed
    copy that differs by one byte is said to differ, an equal one to be identical."""
    s = dict(liberty_stage.committed_sample())
    cells = [c for c in s["cells"] if c in [x.name for x in ch.library(s["pvt"]).cells]]
    assert cells, "CI's typ characterisation holds none of the sample's cells"
    fake = tmp_path / "committed.lib"          # an absolute path: paths.ROOT / it is itself
    monkeypatch.setattr(liberty_stage, "committed_sample", lambda: dict(s, cells=cells, file=str(fake)))
    fake.write_text("library (x) { }\n")
    r = liberty_stage.write_committed_sample()
    lib = liberty_io.parse_file(r["path"])
    assert sorted(str(g.args[0]).strip('"') for g in lib.get_groups("cell")) == sorted(cells)
    assert not r["identical"]
    fake.write_bytes(r["path"].read_bytes())
    assert liberty_stage.write_committed_sample()["identical"]
