"""Kit Magic extract tech: coefficients read for a layer pair, checked against the file by independent regexes;
a missing or garbled block or statement raises a named error."""
import re

import pytest

from ribboncap.extraction.magic import tech as magic_tech

TEXT = magic_tech.tech_path().read_text()


def _typical(text=TEXT):
    """The typical-variant block cut out with a regex, independently of the module."""
    m = re.search(r"^variants \(\)\s*$(.*?)^\s*variants\b", text, re.MULTILINE | re.DOTALL)
    assert m, "typical-variant block not found"
    return m.group(1)


def _numbers(statement, block=None):
    """Numbers after a statement given as its keyword and names separated by single spaces."""
    pattern = r"^\s*" + r"\s+".join(re.escape(t) for t in statement.split()) + r"((?:\s+-?\d+\.\d+)+)\s*$"
    hits = re.findall(pattern, block if block is not None else _typical(), re.MULTILINE)
    assert len(hits) == 1, (statement, hits)
    return tuple(float(x) for x in hits[0].split())


def _replace_line(statement, new, text=TEXT):
    """The text with the typical block's one statement line beginning `statement` replaced by new."""
    block = _typical(text)
    head = r"\s*" + r"\s+".join(map(re.escape, statement.split())) + r"\s"
    lines = [ln for ln in block.splitlines() if re.match(head, ln)]
    assert len(lines) == 1, (statement, lines)
    new_block = block.replace(lines[0] + "\n", new, 1)
    return text.replace(block, new_block, 1)


def test_metal2_values_against_the_file():
    assert magic_tech.areacap("Metal2") == _numbers("defaultareacap allm2 metal2")[0] == 18.180
    assert magic_tech.perimeter("Metal2") == _numbers("defaultperimeter allm2 metal2")[0] == 34.798
    assert magic_tech.sidewall("Metal2") == _numbers("defaultsidewall allm2 metal2") == (40.981, -0.033)
    assert magic_tech.overlap("Metal2", "Metal1") == _numbers("defaultoverlap allm2 metal2 allm1 metal1")[0] == 67.225
    assert magic_tech.sideoverlap("Metal2", "Metal1") == _numbers(
        "defaultsideoverlap allm2 metal2 allm1 metal1")[0] == 49.543


@pytest.mark.parametrize("layer, ref, area_stmt, fringe_stmt, direction", [
    ("Metal2", "substrate", "defaultareacap allm2 metal2", "defaultperimeter allm2 metal2", "substrate"),
    ("Metal2", "Metal1", "defaultoverlap allm2 metal2 allm1 metal1", "defaultsideoverlap allm2 metal2 allm1 metal1",
     "below"),
    # the plane above: area of (Metal2 over Metal1), fringe from Metal1's edge up to Metal2
    ("Metal1", "Metal2", "defaultoverlap allm2 metal2 allm1 metal1", "defaultsideoverlap allm1 metal1 allm2 metal2",
     "above"),
    ("Metal1", "GatPoly", "defaultoverlap allm1 metal1 allpoly active",
     "defaultsideoverlap allm1 metal1 allpoly active", "below"),
    ("Metal5", "Metal4", "defaultoverlap allm5 metal5 allm4 metal4", "defaultsideoverlap allm5 metal5 allm4 metal4",
     "below"),
    ("Metal5", "TopMetal1", "defaultoverlap allm6 metal6 allm5 metal5", "defaultsideoverlap allm5 metal5 allm6 metal6",
     "above"),
    ("Metal4", "Metal5", "defaultoverlap allm5 metal5 allm4 metal4", "defaultsideoverlap allm4 metal4 allm5 metal5",
     "above"),
])
def test_layer_terms_against_the_file(layer, ref, area_stmt, fringe_stmt, direction):
    t = magic_tech.layer_terms(layer, ref)
    assert t.direction == direction
    assert t.area == _numbers(area_stmt)[0]
    assert t.fringe == _numbers(fringe_stmt)[0]


def test_up_and_down_fringe_differ():
    """Edge down (Metal2 -> Metal1) and edge up (Metal1 -> Metal2) are different statements with different values:
    a swap of the two would be seen."""
    down = magic_tech.layer_terms("Metal2", "Metal1").fringe
    up = magic_tech.layer_terms("Metal1", "Metal2").fringe
    assert down == _numbers("defaultsideoverlap allm2 metal2 allm1 metal1")[0]
    assert up == _numbers("defaultsideoverlap allm1 metal1 allm2 metal2")[0]
    assert down != up


@pytest.mark.parametrize("layer, allname, plane", [("Metal1", "allm1", "metal1"), ("Metal3", "allm3", "metal3"),
                                                   ("Metal4", "allm4", "metal4"), ("Metal5", "allm5", "metal5"),
                                                   ("TopMetal1", "allm6", "metal6"), ("GatPoly", "allpoly", "active")])
def test_every_layer_sidewall(layer, allname, plane):
    assert magic_tech.sidewall(layer) == _numbers(f"defaultsidewall {allname} {plane}")


def test_typical_block_only():
    """The maximum-corner block holds the same statements with other values; only the typical one is read."""
    hrhc = re.search(r"^variants \(hrhc\),\(lrhc\)\s*$(.*?)^\s*variants\b", TEXT, re.MULTILINE | re.DOTALL).group(1)
    assert _numbers("defaultsidewall allm2 metal2", hrhc) != magic_tech.sidewall("Metal2")
    # with the typical statement gone, the one in the other block is not taken in its place
    text = _replace_line("defaultsidewall allm2 metal2", "", TEXT)
    with pytest.raises(magic_tech.TechLineError, match="defaultsidewall allm2 metal2"):
        magic_tech.sidewall("Metal2", text)


def test_direction_read_from_planeorder():
    """With the tech's planeorder numbers of metal1 and metal2 swapped, Metal1 is the plane above Metal2: the area
    term asked for becomes (Metal1 over Metal2), a statement the tech does not hold, and its absence is named."""
    text = re.sub(r"(planeorder metal1\s+)4\b", r"\g<1>TMP", TEXT)
    text = re.sub(r"(planeorder metal2\s+)5\b", r"\g<1>4", text)
    text = re.sub(r"(planeorder metal1\s+)TMP", r"\g<1>5", text)
    assert magic_tech.plane_order("metal1", text) == 5 and magic_tech.plane_order("metal2", text) == 4
    with pytest.raises(magic_tech.TechLineError, match="defaultoverlap allm1 metal1 allm2 metal2"):
        magic_tech.layer_terms("Metal2", "Metal1", text)
    assert magic_tech.layer_terms("Metal2", "Metal1").direction == "below"


def test_missing_block_raises():
    with pytest.raises(magic_tech.TechBlockError, match="variants"):
        magic_tech.typical_block(TEXT.replace("\nvariants ()\n", "\n"))
    with pytest.raises(magic_tech.TechBlockError):
        magic_tech.sidewall("Metal2", TEXT.replace("\nvariants ()\n", "\n"))


def test_repeated_block_raises():
    with pytest.raises(magic_tech.TechBlockError, match="2 lines"):
        magic_tech.typical_block(TEXT + "\nvariants ()\n defaultareacap allm2 metal2 1.0\nvariants *\n")


def test_unclosed_block_raises():
    start = TEXT.index("\nvariants ()\n")
    text = TEXT[:start] + "\nvariants ()\n defaultareacap allm2 metal2 18.180\n"
    with pytest.raises(magic_tech.TechBlockError, match="not closed"):
        magic_tech.areacap("Metal2", text)


@pytest.mark.parametrize("statement, new, call", [
    ("defaultsidewall allm2 metal2", " defaultsidewall allm2 metal2 40.98x -0.033\n",
     lambda t: magic_tech.sidewall("Metal2", t)),
    ("defaultareacap allm2 metal2", " defaultareacap allm2 metal2\n", lambda t: magic_tech.areacap("Metal2", t)),
    ("defaultperimeter allm2 metal2", " defaultperimeter allm2 metal2 34.798 1.0 2.0\n",
     lambda t: magic_tech.perimeter("Metal2", t)),
    ("defaultoverlap allm2 metal2 allm1 metal1", " defaultoverlap allm2 metal2 allm1 metal1 nan\n",
     lambda t: magic_tech.overlap("Metal2", "Metal1", t)),
    ("defaultsideoverlap allm2 metal2 allm1 metal1", "",
     lambda t: magic_tech.sideoverlap("Metal2", "Metal1", t)),
])
def test_garbled_or_missing_statement_raises(statement, new, call):
    with pytest.raises(magic_tech.TechLineError):
        call(_replace_line(statement, new))


def test_repeated_statement_raises():
    text = _replace_line("defaultareacap allm2 metal2", " defaultareacap allm2 metal2 18.180\n"
                                                         " defaultareacap allm2 metal2 19.0\n")
    with pytest.raises(magic_tech.TechLineError, match="2 statements"):
        magic_tech.areacap("Metal2", text)


def test_sidewall_without_offset_reads_zero():
    text = _replace_line("defaultsidewall allm2 metal2", " defaultsidewall allm2 metal2 40.981\n")
    assert magic_tech.sidewall("Metal2", text) == (40.981, 0.0)


def test_missing_planeorder_raises():
    text = re.sub(r"^\s*planeorder metal1\s+\d+\s*$", "", TEXT, flags=re.MULTILINE)
    with pytest.raises(magic_tech.TechLineError, match="planeorder metal1"):
        magic_tech.layer_terms("Metal2", "Metal1", text)


def test_unknown_layer_raises():
    with pytest.raises(magic_tech.MagicTechError, match="Metal9"):
        magic_tech.areacap("Metal9")
