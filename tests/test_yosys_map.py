"""The written Liberty read by OpenSTA (no warning) and used by Yosys to map a small register design."""
import pytest

from ribboncap.liberty import characterise as ch
from ribboncap.decks import tools
from ribboncap.liberty import yosys_map as ym


@pytest.mark.parametrize("pvt", ch.corners())
@pytest.mark.builds("format.liberty_read")
def test_opensta_reads_the_liberty(pvt):
    out = ym.sta_read(pvt)
    assert "sg13g2_dfrbp_1" in out and "slack" in out
    # the corner's own Liberty was read
    tcl = ch.paths.build_dir() / "liberty" / f"sta_read_{pvt}" / "sta_read.tcl"
    assert f"read_liberty {ch.liberty_file(pvt).resolve()}" in tcl.read_text()


@pytest.mark.parametrize("pvt", ch.corners())
@pytest.mark.builds("format.liberty_read")
def test_yosys_maps_with_the_liberty(pvt):
    counts = ym.yosys_map(pvt)
    assert sum(n for t, n in counts.items() if t in ch.FFS) == 3
    assert all(not t.startswith("$") for t in counts)
    # the combinational logic went through abc onto the Liberty's cells
    assert sum(n for t, n in counts.items() if t not in ch.FFS) > 0


def test_check_mapped_rejects_leftovers():
    cells = frozenset({"sg13g2_dfrbp_1", "sg13g2_inv_1"})
    good = "module m(a);\n  sg13g2_dfrbp_1 _1_ (\n .CLK(a)\n );\n  sg13g2_inv_1 _2_ (\n .A(a)\n );\nendmodule\n"
    assert ym.check_mapped(good, cells, 1) == {"sg13g2_dfrbp_1": 1, "sg13g2_inv_1": 1}
    with pytest.raises(ym.MapError):
        ym.check_mapped(good.replace("sg13g2_inv_1 _2_", "\\$_DFF_PN0_ _2_"), cells, 1)
    with pytest.raises(ym.MapError):
        ym.check_mapped(good.replace("sg13g2_inv_1 _2_", "$_NOT_ _2_"), cells, 1)
    with pytest.raises(ym.MapError):
        ym.check_mapped(good.replace("sg13g2_inv_1 _2_", "sg13g2_inv_2 _2_"), cells, 1)
    with pytest.raises(ym.MapError):
        ym.check_mapped(good, cells, 2)
    # any of the characterised flip-flops counts
    q = good.replace("sg13g2_dfrbp_1 _1_", "sg13g2_dfrbpq_1 _1_")
    assert ym.check_mapped(q, cells | {"sg13g2_dfrbpq_1"}, 1) == {"sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 1}
    with pytest.raises(ym.MapError):
        ym.check_mapped("module m(a);\nendmodule\n", cells, 0)


@pytest.mark.builds("format.liberty_read")
def test_liberty_without_ff_group_fails_mapping(tmp_path):
    text = ch.liberty_file("typ").read_text()
    n = text.count('ff ("IQ", "IQN")')
    assert n >= 1
    for _ in range(n):                 # every flip-flop's ff group removed
        start = text.index('ff ("IQ", "IQN")')
        end = text.index("}", start)
        text = text[:start] + text[end + 1:]
    bad = tmp_path / "noff.lib"
    bad.write_text(text)
    with pytest.raises((ym.MapError, tools.ToolError)):
        ym.yosys_map("typ", bad, tmp_path / "run")


@pytest.mark.parametrize("pvt", ch.corners())
@pytest.mark.builds("format.liberty_read")
def test_truncated_liberty_fails_both_tools(tmp_path, pvt):
    text = ch.liberty_file(pvt).read_text()
    bad = tmp_path / "trunc.lib"
    bad.write_text(text[: len(text) * 2 // 3])
    with pytest.raises((ym.MapError, tools.ToolError)):
        ym.sta_read(pvt, bad, tmp_path / "sta")
    with pytest.raises((ym.MapError, tools.ToolError)):
        ym.yosys_map(pvt, bad, tmp_path / "ys")
