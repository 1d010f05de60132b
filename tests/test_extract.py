"""Magic extraction: parsed numbers, Magic's own tech rule, and failures on bad input or environment."""
import math
import re

import pytest

from ribboncap.extraction import extract
from ribboncap.inputs import config, kit
from ribboncap.layouts import layout

NETLIST = """* SPICE3 file created from X.ext - technology: ihp-sg13g2

C0 B V 45.5344f
C1 A V 45.5344f
C2 A sub 8.03836f
C3 V sub 1416.4a
C4 B sub 8.03836f
"""


def _tech_rule(name="metal2", allname="allm2"):
    """defaultsidewall / defaultareacap / defaultperimeter of the typical variant "()" of the kit's extract style."""
    text = (kit.kit_file("magicrc").parent / "ihp-sg13g2-extract.tech").read_text()
    lines = text.splitlines()
    start = [i for i, ln in enumerate(lines) if ln.strip() == "variants ()"]
    assert len(start) == 1, "typical-variant block not found in the kit extract tech"
    out = {}
    for ln in lines[start[0] + 1:]:
        if ln.strip().startswith("variants"):
            break
        p = ln.split()
        if len(p) >= 4 and p[1] == allname and p[2] == name and p[0] in ("defaultsidewall", "defaultareacap",
                                                                         "defaultperimeter") and p[0] not in out:
            out[p[0]] = [float(v) for v in p[3:]]
    assert set(out) == {"defaultsidewall", "defaultareacap", "defaultperimeter"}, out
    return out


def test_spine_caps_shape_and_symmetry():
    caps = extract.spine_caps()
    assert sorted(caps) == sorted(config.spine()["spacing_multiples"])
    for k, c in caps.items():
        assert set(c["cg_af_um"]) == {"A", "V", "B"}
        assert set(c["cm_af_um"]) == {"A-V", "V-B", "A-B"}
        for v in list(c["cg_af_um"].values()) + list(c["cm_af_um"].values()):
            assert math.isfinite(v) and v >= 0
        assert c["cg_af_um"]["A"] == pytest.approx(c["cg_af_um"]["B"], rel=1e-9)
        assert c["cm_af_um"]["A-V"] == pytest.approx(c["cm_af_um"]["V-B"], rel=1e-9)
        assert c["cm_af_um"]["A-B"] == 0.0     # Magic couples facing edges only; V lies between A and B
        assert c["length_um"] == config.spine()["length_um"]


def test_all_lengths_extracted():
    """Every structure (3 spacings x 3 lengths) extracts. Magic's coupling is per facing length, so Cm/L is
    the same at every length; C to substrate per length falls with length (the line ends' fringe)."""
    caps = extract.structure_caps()
    assert len(caps) == 9
    for k in (1, 2, 4):
        cm = [caps[(k, length)]["cm_af_um"]["A-V"] for length in (10.0, 50.0, 200.0)]
        assert cm[0] == pytest.approx(cm[2], rel=1e-3) and cm[1] == pytest.approx(cm[2], rel=1e-3)
        cg = [caps[(k, length)]["cg_af_um"]["V"] for length in (10.0, 50.0, 200.0)]
        assert cg[0] > cg[1] > cg[2]
        assert caps[(k, 200.0)] is extract.spine_caps()[k]


def test_substrate_name_is_magicrc_sub():
    rc = kit.kit_file("magicrc").read_text()
    m = re.search(r"^\s*set\s+SUB\s+(\S+)", rc, re.MULTILINE)
    assert m, "the kit magicrc does not set SUB"
    for c in extract.spine_caps().values():
        assert c["sub"] == m.group(1)


def test_against_magic_tech_rule():
    """Magic's coupling against the kit tech's sidewall rule X/(s + offset), ground against area and perimeter.

    The values fit the rule with the tech's offset (-0.033 um) truncated to Magic's 5 nm internal
    unit (-0.030 um): that is what the runs show, checked here to 1e-4; against the rule as written
    (offset -0.033) they lie within 2.5 %. Either check fails on a factor 2 or swapped pair."""
    rule = _tech_rule()
    x, off = rule["defaultsidewall"]
    area = rule["defaultareacap"][0]
    perim = rule["defaultperimeter"][0]
    grid = config.spine()["grid_nm"] * 1e-3
    off_eff = math.trunc(off / grid) * grid
    caps = extract.spine_caps()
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
    a = extract.parse_netlist(NETLIST, "sub!")
    lines = NETLIST.splitlines()
    b = extract.parse_netlist("\n".join(lines[:2] + lines[2:][::-1]), "sub!")
    assert a == b
    assert a["ground"]["V"] == pytest.approx(1.4164e-15, rel=1e-12)
    assert a["ground"]["A"] == pytest.approx(8.03836e-15, rel=1e-12)
    assert a["coupling"] == {"A-B": 0.0, "A-V": pytest.approx(45.5344e-15), "V-B": pytest.approx(45.5344e-15)}
    # a second line for the same pair adds (in either node order)
    c = extract.parse_netlist(NETLIST + "C9 V A 1f\n", "sub!")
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
        extract.parse_netlist(text, "sub!")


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
    return [s for s in layout.spine_structures() if s.spacing_multiple == k][0]


def test_garbled_gds_fails(tmp_path):
    s = _spine_structure()
    good = layout.committed_gds()[1].read_bytes()
    bad = tmp_path / s.gds_name
    bad.write_bytes(good[:200] + b"garbled bytes" + good[260:])
    with pytest.raises(extract.ExtractError, match="reported errors"):
        extract.extract_gds(bad, s.name.upper(), tmp_path / "run")


def test_truncated_gds_fails(tmp_path):
    s = _spine_structure()
    bad = tmp_path / s.gds_name
    bad.write_bytes(layout.committed_gds()[1].read_bytes()[:100])
    with pytest.raises(extract.ExtractError):
        extract.extract_gds(bad, s.name.upper(), tmp_path / "run")


def test_missing_label_fails(tmp_path):
    s = _spine_structure()
    gds = layout.draw(s, tmp_path / s.gds_name, omit_labels=("V",))
    with pytest.raises(extract.ExtractError, match="net 'V' missing"):
        extract.extract_gds(gds, s.name.upper(), tmp_path / "run")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    s = _spine_structure()
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.extract_gds(layout.committed_gds()[1], s.name.upper(), tmp_path / "run")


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
        extract.extract_gds(layout.committed_gds()[1], s.name.upper(), tmp_path / "run")


def test_missing_gds_file_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="GDS missing"):
        extract.run_magic(tmp_path / "none.gds", "X", tmp_path / "run")
