"""Geometry corners: values from the configuration, max/min on unequal inputs in both orders, derived limits."""
import itertools

import pytest

from ribboncap.inputs import config, geometry

M2 = {"min_width_um": 0.20, "min_space_um": 0.21, "thickness_nm": 490.0,
      "dw_nm": [-56.0, -16.0, 24.0], "rs_mohm_sq": [73.0, 88.0, 103.0], "area_cap_below_af_um2": [54.0, 68.0, 82.0]}


def _permuted(lay, key, order):
    d = dict(lay)
    d[key] = [lay[key][i] for i in order]
    return d


LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


@pytest.mark.parametrize("name", LAYERS)
@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_each_pick_independent_of_order(order, name):
    """On every layer, every permutation of each triple (including both reversed orders) gives the same
    corner values: the expected ones are read by position from limits.toml ([min, target, max] columns of
    the process specification), so a min/max exchanged in the code moves these exact numbers."""
    lim = config.limits()["layer"][name]
    lay = {k: config.layer(name)[k] for k in M2}
    dw_min, _, dw_max = lim["dw_nm"]
    rs_min, rs_t, rs_max = lim["rs_mohm_sq"]
    ca_min, ca_t, _ = lim["area_cap_below_af_um2"]
    assert dw_min < dw_max and rs_min < rs_t < rs_max and ca_min < ca_t      # unequal inputs
    for key in ("dw_nm", "rs_mohm_sq", "area_cap_below_af_um2"):
        p = _permuted(lay, key, order)
        assert geometry.width_um(p, "max") == pytest.approx(lim["min_width_um"] + dw_max * 1e-3, abs=1e-12)
        assert geometry.width_um(p, "min") == pytest.approx(lim["min_width_um"] + dw_min * 1e-3, abs=1e-12)
        assert geometry.width_um(p, "drawn") == lim["min_width_um"]
        assert geometry.t_min_nm(p) == pytest.approx(lim["thickness_nm"] * rs_t / rs_max, rel=1e-12)
        assert geometry.dielectric_max_factor(p) == pytest.approx(ca_t / ca_min, rel=1e-12)
        assert geometry.rs_mohm_sq(p, "min") == rs_max
        assert geometry.rs_mohm_sq(p, "nominal") == rs_t


def test_metal2_example_values():
    """Metal2's corner numbers written out (a check of the reading above on one layer)."""
    assert geometry.width_um(M2, "max") == pytest.approx(0.224, abs=1e-12)
    assert geometry.width_um(M2, "min") == pytest.approx(0.144, abs=1e-12)
    assert geometry.t_min_nm(M2) == pytest.approx(490.0 * 88.0 / 103.0, rel=1e-12)
    assert geometry.dielectric_max_factor(M2) == pytest.approx(68.0 / 54.0, rel=1e-12)


@pytest.mark.builds("corner.delay", "corner.race")
@pytest.mark.parametrize("name", LAYERS)
def test_corners_of_every_layer(name):
    """delay: max width, min thickness, nominal dielectric; race: min width, nominal thickness, max
    dielectric; on every layer, at every spacing, with the pitch kept."""
    lim = config.limits()["layer"][name]
    for k in (1, 2, 4):
        d, r, n = (geometry.corner(name, c, k) for c in ("delay", "race", "nominal"))
        assert d.width_um > n.width_um > r.width_um
        assert d.space_um < n.space_um < r.space_um
        assert d.thickness_um < n.thickness_um == r.thickness_um
        assert r.dielectric_factor > d.dielectric_factor == n.dielectric_factor == 1.0
        assert d.thickness_um * 1e3 == pytest.approx(lim["t_min_nm"], abs=0.05)
        assert r.dielectric_factor == pytest.approx(lim["dielectric_max_factor"], abs=0.5e-4)
        for g in (d, r, n):
            assert g.width_um + g.space_um == pytest.approx(lim["min_width_um"] + k * lim["min_space_um"], abs=1e-12)


def test_min_max_not_exchanged():
    lay = M2
    assert geometry.width_um(lay, "max") > geometry.width_um(lay, "drawn") > geometry.width_um(lay, "min")
    assert geometry.t_min_nm(lay) < lay["thickness_nm"]
    assert geometry.dielectric_max_factor(lay) > 1.0


@pytest.mark.builds("corner.delay", "corner.race")
def test_corners_from_config():
    d = geometry.corner("Metal2", "delay", 1)
    r = geometry.corner("Metal2", "race", 1)
    n = geometry.corner("Metal2", "nominal", 1)
    assert (d.width_um, d.space_um) == (pytest.approx(0.224), pytest.approx(0.186))
    assert d.thickness_um == pytest.approx(0.4186407766990291) and d.dielectric_factor == 1.0
    assert d.rs_mohm_sq == 103.0
    assert (r.width_um, r.space_um) == (pytest.approx(0.144), pytest.approx(0.266))
    assert r.thickness_um == pytest.approx(0.490) and r.dielectric_factor == pytest.approx(68 / 54)
    assert r.rs_mohm_sq == 88.0
    assert (n.width_um, n.space_um, n.thickness_um, n.dielectric_factor, n.rs_mohm_sq) == (
        0.2, 0.21, pytest.approx(0.49), 1.0, 88.0)
    assert d.r_ohm_per_um == pytest.approx(0.103 / 0.224)
    assert r.r_ohm_per_um == pytest.approx(0.088 / 0.144)


@pytest.mark.parametrize("corner", [pytest.param(c, marks=pytest.mark.builds(f"corner.{c}")) for c in ("delay", "race")]
                         + ["nominal"])
@pytest.mark.parametrize("k", [1, 2, 4])
def test_pitch_kept(corner, k):
    lay = config.layer("Metal2")
    g = geometry.corner("Metal2", corner, k)
    assert g.width_um + g.space_um == pytest.approx(lay["min_width_um"] + k * lay["min_space_um"], abs=1e-12)


@pytest.mark.parametrize("name", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_derived_values_equal_limits(name):
    lim = config.limits()["layer"][name]
    lay = config.layer(name)
    # limits.toml prints t_min_nm to 0.1 nm and dielectric_max_factor to 1e-4
    assert geometry.t_min_nm(lay) == pytest.approx(lim["t_min_nm"], abs=0.05)
    assert geometry.dielectric_max_factor(lay) == pytest.approx(lim["dielectric_max_factor"], abs=0.5e-4)


def test_unknown_choice_and_bad_spacing_fail():
    with pytest.raises(geometry.GeometryError):
        geometry.width_um(M2, "widest")
    with pytest.raises(geometry.GeometryError):
        geometry.thickness_nm(M2, "max")
    with pytest.raises(geometry.GeometryError):
        geometry.target([1.0, 2.0])
    with pytest.raises(geometry.GeometryError, match="not positive"):
        geometry.corner("Metal2", "delay", 0.1)


def test_corner_names_nominal_first_and_required(monkeypatch):
    """Every stage takes the geometry corners from [geometry_corner], nominal first; without a nominal
    corner the list can't be made."""
    names = geometry.corner_names()
    assert names[0] == "nominal" and sorted(names) == sorted(config.study()["geometry_corner"])
    study = dict(config.study())
    study["geometry_corner"] = {k: v for k, v in study["geometry_corner"].items() if k != "nominal"}
    monkeypatch.setattr(config, "study", lambda: study)
    with pytest.raises(geometry.GeometryError, match="no nominal"):
        geometry.corner_names()
