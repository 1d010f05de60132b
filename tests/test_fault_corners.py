"""Planted fault fault.corners_swapped: tests/faults/corners_swapped.patch swaps the race and delay geometry
corners in geometry.corner(). Applied to a copy of the code, the two-wire method's SPEFs are written and
OpenSTA runs the analysis pairs with the kit's Liberty (the spine's shift register, with its clock wire to
the capturing flop).

Caught by the value it moves, the hold check at the hold pair:
- the wire capacitance OpenSTA holds for the data victim and the clock wire at the hold pair (report_net)
  is compared with the race-geometry value this test computes from limits.toml's process values (width =
  drawn + the least line width delta, spacing with the pitch kept, nominal thickness, dielectric stretched
  by the area-capacitance factor; specification section 3) through the two-wire formulas, a reference
  the patch does not touch (it never passes through geometry.py);
- the product's own hold-pair check (corner_check.corner_check) must raise on the patched copy, and pass on the
  unpatched copy run the same way;
- the hold slack at the hold pair moves: it is reported, with the clean value beside it.
"""
from __future__ import annotations

import pytest

import faultcopy
from ribboncap.inputs import config, itf, paths
from ribboncap.methods import two_wire

PATCH = paths.ROOT / "tests" / "faults" / "corners_swapped.patch"

SNIPPET = """
import json
from ribboncap.inputs import liberty_io, paths
from ribboncap.timing import corner_check, sdc, sta, verilog
d, v = verilog.build()
base = paths.build_dir() / "fault_runs"
base.mkdir(parents=True, exist_ok=True)
sdc_path = base / f"{d.top}.sdc"
sdc_path.write_text(sdc.write(d, liberty_io.kit_header(sta._analysis("setup")["pvt"])))
corners = sta.corner_spefs(d, "two_wire", base)
pair = sta.make_pair("two_wire", "analysis", corners)
res = sta.run_pair(d, v, sdc_path, pair, base / "lib_kit", sta.liberty_paths("kit"), sdf_readback=False)
out = {"hold_slack": {e: res["reports"][("hold", e)].slack for e in ("rise", "fall")},
       "setup_slack": {e: res["reports"][("setup", e)].slack for e in ("rise", "fall")},
       "hold_wire_c_f": {net: res["net_caps"][("hold", net)][0] for net in (d.victim, "clk_w")},
       "setup_wire_c_f": {net: res["net_caps"][("setup", net)][0] for net in (d.victim, "clk_w")}}
try:
    corner_check.corner_check("two_wire")
    out["corner_check"] = "passed"
except sta.StaError as e:
    out["corner_check"] = "raised: " + str(e)
print(json.dumps(out))
"""


def spec_race_wire_c_f() -> float:
    """The two-wire method's whole-line C of the spine's victim (and of its clock wire, drawn alike) at the
    race geometry, from limits.toml's process values, in F: C to ground plus the coupling to both
    neighbours (A switching, B quiet; the clock wire's neighbours both quiet), over the spine's length."""
    lim = config.limits()
    sp = config.spine()
    layer = lim["layer"][sp["layer"]]
    assert lim["geometry_corner"]["race"] == {"width": "min", "metal_thickness": "nominal",
                                              "dielectric_thickness": "max"}
    dw_min = layer["dw_nm"][0]                           # the [min, target, max] columns, by position
    k = int(config.study()["sta"]["spacing_multiple"])
    w = layer["min_width_um"] + dw_min * 1e-3
    s = k * layer["min_space_um"] - (w - layer["min_width_um"])
    t = layer["thickness_nm"] * 1e-3
    assert sp["surrounding"] == "substrate"
    below = itf.below_plane(sp["layer"], "substrate")
    e = below["e_um"] * layer["dielectric_max_factor"]
    cg = two_wire.c_ground_af_um(w, t, s, e, below["er"])
    c12 = two_wire.c12_af_um(w, t, s, e, itf.er_beside(sp["layer"]))
    return (cg + 2 * c12) * float(sp["length_um"]) * 1e-18


def test_patch_header_states_deliberate_bug():
    assert PATCH.read_text().splitlines()[0].startswith("deliberate test bug: fault.corners_swapped")


@pytest.fixture(scope="module")
def runs():
    return {"clean": faultcopy.run_patched(None, SNIPPET), "faulty": faultcopy.run_patched(PATCH, SNIPPET)}


@pytest.mark.builds("fault.corners_swapped")
def test_corners_swapped_caught_at_the_hold_pair(runs):
    ref = spec_race_wire_c_f()
    clean, faulty = runs["clean"], runs["faulty"]
    # limits.toml prints dielectric_max_factor to 1e-4: the reference holds to about 1e-4 of the value
    for net, c in clean["hold_wire_c_f"].items():
        assert c == pytest.approx(ref, rel=1e-3), (net, c, ref)          # unpatched: race geometry at hold
    for net, c in faulty["hold_wire_c_f"].items():
        assert c > ref * 1.1, (net, c, ref)                               # patched: the delay geometry's C
    # the product's check: passes unpatched, raises on the patch, naming the hold pair
    assert clean["corner_check"] == "passed"
    assert faulty["corner_check"].startswith("raised:") and "hold" in faulty["corner_check"]
    # the setup pair gets the race geometry in the patched copy: its C falls below the clean hold C
    for net in clean["hold_wire_c_f"]:
        assert faulty["setup_wire_c_f"][net] == pytest.approx(clean["hold_wire_c_f"][net], rel=1e-9)
    # the value the check guards moves: the hold slack at the hold pair
    hold_clean = min(clean["hold_slack"].values())
    hold_faulty = min(faulty["hold_slack"].values())
    assert abs(hold_faulty - hold_clean) > 1e-4, (hold_clean, hold_faulty)


def test_garbled_patch_fails(tmp_path):
    """A patch that no longer applies fails rather than passes."""
    bad = tmp_path / "bad.patch"
    bad.write_text(PATCH.read_text().replace('["geometry_corner"][corner_name]', '["geometry_corner"][name]'))
    with pytest.raises(faultcopy.FaultCopyError, match="does not apply"):
        faultcopy.run_patched(bad, "print('{}')")


def test_reference_moves_with_the_process_values(monkeypatch):
    """The test's own reference is built from limits.toml: a least line width delta read as the greatest
    (a min/max swap in the reference) moves it by more than the 10 % the patched copy is judged by."""
    ref = spec_race_wire_c_f()
    lim = config.limits()
    swapped = dict(lim)
    lay = dict(lim["layer"][config.spine()["layer"]])
    lay["dw_nm"] = list(reversed(lay["dw_nm"]))
    swapped["layer"] = dict(lim["layer"], **{config.spine()["layer"]: lay})
    monkeypatch.setattr(config, "limits", lambda: swapped)
    assert spec_race_wire_c_f() > ref * 1.1
