"""Magic extraction: parsed numbers, Magic's own tech rule, and failures on bad input or environment."""
import math
import re

import pytest

from ribboncap.extraction import extract
from ribboncap.extraction.magic import parser as magic_parser
from ribboncap.extraction.magic import tech as magic_tech
from ribboncap.inputs import config, kit
from ribboncap.extraction import structure_caps
from ribboncap.layouts import layout
from ribboncap.layouts import structures as st

NETS = ("A", "V", "B")
NETLIST = """* SPICE3 file created from X.ext - technology: ihp-sg13g2

C0 B V 45.5344f
C1 A V 45.5344f
C2 A sub 8.03836f
C3 V sub 1416.4a
C4 B sub 8.03836f
"""


SPINE = st.Family("Metal2", "substrate")


@pytest.fixture(scope="module")
def ci_extraction():
    """Magic on the CI sample (every family; memoised in the process, shared with the capacitance study)."""
    return structure_caps.extract_all(st.sample("ci"))


def test_line_caps_shape_and_symmetry():
    caps = structure_caps.line_caps(SPINE, 200.0)
    assert sorted(caps) == [1, 2, 4]
    for k, c in caps.items():
        assert set(c["cg_af_um"]) == {"A", "V", "B"}
        assert set(c["cm_af_um"]) == {"A-V", "V-B", "A-B"}
        for v in list(c["cg_af_um"].values()) + [c["cm_af_um"]["A-V"], c["cm_af_um"]["V-B"]]:
            assert math.isfinite(v) and v > 0
        assert c["cg_af_um"]["A"] == pytest.approx(c["cg_af_um"]["B"], rel=1e-9)
        assert c["cm_af_um"]["A-V"] == pytest.approx(c["cm_af_um"]["V-B"], rel=1e-9)
        # Magic couples facing edges only: it reports no A-B line with V between them; that is recorded as
        # not reported (None), never as 0
        assert c["cm_af_um"]["A-B"] is None
        assert c["length_um"] == 200.0


@pytest.mark.builds("structure.Metal1.substrate", "structure.Metal1.one_plane", "structure.Metal1.two_planes",
                     "structure.Metal2.substrate", "structure.Metal2.one_plane", "structure.Metal2.two_planes",
                     "structure.Metal3.substrate", "structure.Metal3.one_plane", "structure.Metal3.two_planes",
                     "structure.Metal4.substrate", "structure.Metal4.one_plane", "structure.Metal4.two_planes",
                     "structure.Metal5.substrate", "structure.Metal5.one_plane", "structure.Metal5.two_planes")
def test_every_family_extracts_with_every_label(request, tmp_path):
    """The nine structures (3 spacings x 3 lengths) of every family this test claims are drawn by KLayout
    here (byte for byte the committed GDS, which Magic reads) and extracted by Magic through the CI
    sample (config [capacitance.samples.ci] holds all nine of each family; structure_caps keeps each
    structure's Magic run for the rest of the process, so a structure an earlier test extracted is
    answered from that run). Every label (lines and planes, the GatPoly plane's too) names its net in
    Magic's netlist, and every plane couples to the victim."""
    claimed = {tuple(i.split(".")[1:]) for m in request.node.iter_markers("builds") for i in m.args
               if i.startswith("structure.")}
    assert claimed == {(f.layer, f.surrounding) for f in st.families()}
    todo = [s for s in st.sample("ci") if (s.layer, s.surrounding) in claimed]
    drawn = layout.redraw(tmp_path / "gds", todo)
    committed = layout.committed_all(todo)
    ci_extraction = structure_caps.extract_all(todo)
    spec = config.study()["structures"]
    for layer, sur in sorted(claimed):
        nine = st.structures(st.Family(layer, sur))
        assert len(nine) == len(spec["spacing_multiples"]) * len(spec["lengths_um"]) == 9
        for s in nine:
            assert drawn[s.name].read_bytes() == committed[s.name].read_bytes(), s.name
            assert s in ci_extraction, f"{s.name}: not extracted"
            assert ci_extraction[s]["magic_s"] > 0 and ci_extraction[s]["sub"], s.name     # a Magic run of this process
    for s, parsed in ci_extraction.items():
        for role, _ in s.planes:
            net = st.PLANE_NET[role]
            assert parsed["coupling"][f"V-{net}"] is not None and parsed["coupling"][f"V-{net}"] > 0, (s.name, net)
        assert parsed["coupling"]["A-V"] > 0 and parsed["coupling"]["A-B"] is None


def test_per_unit_length_is_the_difference_of_two_lengths(ci_extraction):
    """rows() against (C(200) - C(50)) / 150 um taken here from the parsed netlists, for every family;
    the line-end term against C(10) - 10 um x that value."""
    for fam in st.families():
        rows = structure_caps.rows(fam, ci_extraction)
        assert [r["spacing_multiple"] for r in rows] == [1, 2, 4]
        for r in rows:
            k = r["spacing_multiple"]
            p50, p200 = ci_extraction[st.make(fam, k, 50.0)], ci_extraction[st.make(fam, k, 200.0)]
            want_v = (p200["ground"]["V"] - p50["ground"]["V"]) / 1e-18 / 150.0
            assert r["cg"]["V"]["substrate"] == pytest.approx(want_v, rel=1e-9, abs=1e-9)
            want_cm = (p200["coupling"]["A-V"] - p50["coupling"]["A-V"]) / 1e-18 / 150.0
            assert r["cm"]["A-V"] == pytest.approx(want_cm, rel=1e-12)
            for role, _ in st.plane_layers(fam.layer, fam.surrounding):
                net = st.PLANE_NET[role]
                want = (p200["coupling"][f"V-{net}"] - p50["coupling"][f"V-{net}"]) / 1e-18 / 150.0
                assert r["cg"]["V"][role] == pytest.approx(want, rel=1e-12)
            assert r["cm"]["A-B"] is None
        ends = structure_caps.line_ends(fam, ci_extraction, rows)
        assert [e["spacing_multiple"] for e in ends] == config.study()["capacitance"]["samples"]["ci"]["line_end_spacing_multiples"]
        for e in ends:
            r = [x for x in rows if x["spacing_multiple"] == e["spacing_multiple"]][0]
            p10 = ci_extraction[st.make(fam, e["spacing_multiple"], 10.0)]
            assert e["cm"]["A-V"] == pytest.approx(p10["coupling"]["A-V"] / 1e-18 - 10.0 * r["cm"]["A-V"], abs=1e-9)


def test_not_reported_stays_not_reported():
    """A value Magic did not write at either length gives None per unit length, and a line with no ground
    value at all cannot be judged (raises), rather than counting as 0."""
    s50, s200 = st.make(SPINE, 1, 50.0), st.make(SPINE, 1, 200.0)
    base = {"ground": {"A": 2e-15, "V": 3e-16, "B": 2e-15}, "coupling": {"A-V": 1e-14, "A-B": None, "V-B": 1e-14}}
    longer = {"ground": {"A": 8e-15, "V": None, "B": 8e-15}, "coupling": {"A-V": 4e-14, "A-B": None, "V-B": 4e-14}}
    rows = structure_caps.rows(SPINE, {s50: base, s200: longer})
    assert len(rows) == 1
    assert rows[0]["cg"]["V"]["substrate"] is None
    assert rows[0]["cg"]["A"]["substrate"] == pytest.approx(6e-15 / 1e-18 / 150)
    with pytest.raises(extract.ExtractError, match="no ground"):
        structure_caps.victim_ground(rows[0], "V")


def test_substrate_name_is_magicrc_sub():
    rc = kit.kit_file("magicrc").read_text()
    m = re.search(r"^\s*set\s+SUB\s+(\S+)", rc, re.MULTILINE)
    assert m, "the kit magicrc does not set SUB"
    for c in structure_caps.line_caps(SPINE, 200.0).values():
        assert c["sub"] == m.group(1)


def test_against_magic_tech_rule():
    """Magic's coupling against the kit tech's sidewall rule X/(s + offset), ground against area and perimeter.

    The values fit the rule with the tech's offset (-0.033 um) truncated to Magic's 5 nm internal
    unit (-0.030 um): that is what the runs show, checked here to 1e-4; against the rule as written
    (offset -0.033) they lie within 2.5 %. Either check fails on a factor 2 or swapped pair."""
    x, off = magic_tech.sidewall("Metal2")        # the typical variant of the kit's extract tech
    area = magic_tech.areacap("Metal2")
    perim = magic_tech.perimeter("Metal2")
    grid = config.study()["layout"]["grid_nm"] * 1e-3
    off_eff = math.trunc(off / grid) * grid
    caps = structure_caps.line_caps(SPINE, 200.0)
    for k, c in caps.items():
        s, w = c["space_um"], c["width_um"]
        cm = c["cm_af_um"]["A-V"]
        assert cm == pytest.approx(x / (s + off_eff), rel=1e-4)
        assert cm == pytest.approx(x / (s + off), rel=0.025)
        # ground: at least the area term, at most area + both edges' full perimeter term (+ line ends)
        ends = 2 * w * perim / c["length_um"]
        for net in "AVB":
            assert area * w < c["cg_af_um"][net] < area * w + 2 * perim + ends
        assert c["cg_af_um"]["A"] > c["cg_af_um"]["V"]      # the victim's fringe is shielded on both sides
    ks = sorted(caps)
    for lo, hi in zip(ks, ks[1:]):
        assert caps[lo]["cm_af_um"]["A-V"] > caps[hi]["cm_af_um"]["A-V"]
        assert caps[lo]["cg_af_um"]["V"] < caps[hi]["cg_af_um"]["V"]


def test_parse_sorted_whatever_the_order():
    a = extract.parse_netlist(NETLIST, "sub!", NETS)
    lines = NETLIST.splitlines()
    b = extract.parse_netlist("\n".join(lines[:2] + lines[2:][::-1]), "sub!", NETS)
    assert a == b
    assert a["ground"]["V"] == pytest.approx(1.4164e-15, rel=1e-12)
    assert a["ground"]["A"] == pytest.approx(8.03836e-15, rel=1e-12)
    assert a["coupling"] == {"A-B": None, "A-V": pytest.approx(45.5344e-15), "V-B": pytest.approx(45.5344e-15)}
    # a second line for the same pair adds (in either node order)
    c = extract.parse_netlist(NETLIST + "C9 V A 1f\n", "sub!", NETS)
    assert c["coupling"]["A-V"] == pytest.approx(46.5344e-15)


@pytest.mark.parametrize("text, msg", [
    (None, "no netlist"),
    ("", "does not name technology"),
    (NETLIST.replace("ihp-sg13g2", "nokit"), "does not name technology"),
    (NETLIST.splitlines()[0] + "\n", "no capacitors"),
    (NETLIST + "R1 A V 10\n", "unparsed netlist line"),
    (NETLIST + "C5 A V 1.0x\n", "unparsed capacitor value"),
    (NETLIST.replace("C3 V sub 1416.4a\n", "").replace("C0 B V 45.5344f\n", "").replace("C1 A V 45.5344f\n", ""),
     "net 'V' missing"),
    (NETLIST + "C7 a_0_82# sub 1f\n", "neither labelled nets"),
    (NETLIST.replace(" sub ", " gnd "), "neither labelled nets"),
])
def test_parse_garbled_netlist_fails(text, msg):
    with pytest.raises(extract.ExtractError, match=msg):
        extract.parse_netlist(text, "sub!", NETS)


# Magic's netlist of a lone Metal2 line over bare substrate (tests/test_extract.py::test_lone_line_over_bare_substrate
# draws and extracts it: Metal2, 0.2 x 50 um, label V)
LONE = """* SPICE3 file created from LONE_M2.ext - technology: ihp-sg13g2

C0 V sub 3.67552f **FLOATING
"""


def test_parse_floating_lone_net():
    """A lone net's capacitor to the substrate, written with ext2spice's **FLOATING marker, is read as a
    capacitor with its value; any other trailing text still fails."""
    p = extract.parse_netlist(LONE, "sub!", ("V",))
    assert p["ground"]["V"] == pytest.approx(3.67552e-15, rel=1e-12)
    assert p["coupling"] == {}
    for bad in ("**FLOATING extra", "**FLOAT", "*FLOATING", "**floating", "FLOATING"):
        with pytest.raises(extract.ExtractError, match="unparsed netlist line"):
            extract.parse_netlist(LONE.replace("**FLOATING", bad), "sub!", ("V",))


def _draw_lone_line(path, layer: str, length_um: float, width_um: float, cell: str):
    """One line of `layer` over bare substrate, labelled V at its middle, written as GDS with the kit's
    layer pairs (ribboncap.layouts.kit_layers) and the layout stage's database unit, no timestamps."""
    import klayout.db as kdb
    from ribboncap.layouts import kit_layers
    ly = kdb.Layout()
    ly.dbu = float(config.study()["layout"]["dbu_um"])
    top = ly.create_cell(cell)
    n = lambda um: round(um / ly.dbu)         # noqa: E731
    top.shapes(ly.layer(*kit_layers.drawing_pair(layer))).insert(kdb.Box(0, 0, n(length_um), n(width_um)))
    top.shapes(ly.layer(*kit_layers.label_pair(layer))).insert(
        kdb.Text("V", kdb.Trans(n(length_um / 2), n(width_um / 2))))
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return path


def test_lone_line_over_bare_substrate(tmp_path):
    """A lone Metal2 line (0.2 x 50 um) over bare substrate, drawn with KLayout and extracted with the
    project's Magic runner: Magic writes its one capacitor with the **FLOATING marker, and the parser reads
    it with the value written there, which is the kit tech's area and perimeter rule for the line
    (areacap x area + perimeter cap x perimeter; measured: equal to Magic's six printed digits)."""
    w, length = config.study()["layer"]["Metal2"]["min_width_um"], 50.0
    gds = _draw_lone_line(tmp_path / "lone_metal2.gds", "Metal2", length, w, "LONE_M2")
    run = extract.run_magic(gds, "LONE_M2", tmp_path / "run")
    sub = extract.check_log(run["log"], gds.name)
    lines = [ln.split() for ln in run["netlist"].splitlines() if ln.strip() and not ln.startswith("*")]
    assert len(lines) == 1 and lines[0][1:3] == ["V", sub.rstrip("!")] and lines[0][4:] == ["**FLOATING"], lines
    parsed = extract.parse_netlist(run["netlist"], sub, ("V",))
    assert parsed["ground"]["V"] == magic_parser.value_f(lines[0][3])
    rule = magic_tech.areacap("Metal2") * w * length + magic_tech.perimeter("Metal2") * 2 * (w + length)
    assert parsed["ground"]["V"] / 1e-18 == pytest.approx(rule, rel=1e-5)


LOG_OK = "RIBBONCAP tech: ihp-sg13g2\nRIBBONCAP sub: sub!\nexttospice finished.\nRIBBONCAP done\n"


@pytest.mark.parametrize("log, msg", [
    ("", "no tech name line"),
    (LOG_OK.replace("ihp-sg13g2", "nokit"), "loaded tech 'nokit'"),
    (LOG_OK + "Error while reading cell\n", "reported errors"),
    (LOG_OK.replace("RIBBONCAP done\n", ""), "RIBBONCAP done"),
    (LOG_OK.replace("exttospice finished.\n", ""), "exttospice finished"),
    (LOG_OK + "Warning:  There is nothing here to extract.\n", "nothing to extract"),
    (LOG_OK.replace("RIBBONCAP sub: sub!\n", ""), "did not print"),
])
def test_bad_log_fails(log, msg):
    with pytest.raises(extract.ExtractError, match=msg):
        extract.check_log(log, "x.gds")
    assert extract.check_log(LOG_OK, "x.gds") == "sub!"


def _spine_structure(k=1):
    return st.make(SPINE, k, 200.0)


def test_garbled_gds_fails(tmp_path):
    s = _spine_structure()
    good = layout.committed_path(_spine_structure()).read_bytes()
    bad = tmp_path / s.gds_name
    bad.write_bytes(good[:200] + b"garbled bytes" + good[260:])
    with pytest.raises(extract.ExtractError, match="reported errors"):
        extract.extract_gds(bad, s.cell, tmp_path / "run", s.nets)


def test_truncated_gds_fails(tmp_path):
    s = _spine_structure()
    bad = tmp_path / s.gds_name
    bad.write_bytes(layout.committed_path(_spine_structure()).read_bytes()[:100])
    with pytest.raises(extract.ExtractError):
        extract.extract_gds(bad, s.cell, tmp_path / "run", s.nets)


def test_missing_label_fails(tmp_path):
    s = _spine_structure()
    gds = layout.draw(s, tmp_path / s.gds_name, omit_labels=("V",))
    with pytest.raises(extract.ExtractError, match="net 'V' missing"):
        extract.extract_gds(gds, s.cell, tmp_path / "run", s.nets)


@pytest.mark.parametrize("net", ["BELOW", "ABOVE", "V"])
def test_missing_plane_or_line_label_fails(tmp_path, net):
    """Metal1 between GatPoly and Metal2: leaving out either plane's label (or the victim's) fails,
    because Magic then names the shape by an internal node, not the labelled net."""
    s = st.make(st.Family("Metal1", "two_planes"), 2, 50.0)
    gds = layout.draw(s, tmp_path / s.gds_name, omit_labels=(net,))
    with pytest.raises(extract.ExtractError, match="missing|neither labelled"):
        extract.extract_gds(gds, s.cell, tmp_path / "run", s.nets)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    s = _spine_structure()
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.extract_gds(layout.committed_path(_spine_structure()), s.cell, tmp_path / "run", s.nets)


def test_missing_tech_fails(tmp_path, monkeypatch):
    """An rc file that loads no tech: Magic still exits 0; the log check must fail."""
    empty_rc = tmp_path / "empty.magicrc"
    empty_rc.write_text("# loads no technology\n")
    real = kit.kit_file

    def fake(key, kit_name=None):
        return empty_rc if key == "magicrc" else real(key, kit_name)
    monkeypatch.setattr(kit, "kit_file", fake)
    s = _spine_structure()
    with pytest.raises(extract.ExtractError, match="tech"):
        extract.extract_gds(layout.committed_path(_spine_structure()), s.cell, tmp_path / "run", s.nets)


def test_missing_gds_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="GDS missing"):
        extract.run_magic(tmp_path / "none.gds", "X", tmp_path / "run")


def test_watchdog_fails_a_hung_magic(tmp_path, monkeypatch):
    # a magicrc whose Tcl loops forever: Magic hangs before reading the GDS; a 1 s watchdog fails the run
    import copy
    data = copy.deepcopy(config.study())
    data["watchdog"]["magic_s"] = 1
    monkeypatch.setattr(config, "study", lambda: data)
    loop_rc = tmp_path / "loop.magicrc"
    loop_rc.write_text("while {1} {}\n")
    real = kit.kit_file

    def fake(key, kit_name=None):
        return loop_rc if key == "magicrc" else real(key, kit_name)
    monkeypatch.setattr(kit, "kit_file", fake)
    gds = tmp_path / "any.gds"
    gds.write_bytes(b"\0" * 16)
    with pytest.raises(extract.ExtractError, match=r"watchdog: magic hung for more than 1 s on any\.gds: run failed"):
        extract.run_magic(gds, "X", tmp_path / "run")
