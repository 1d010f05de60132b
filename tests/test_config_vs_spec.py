"""The project's study configuration against the specification's limits.toml."""
import tomllib

import pytest

from ribboncap.inputs import config, paths

SAME_TABLES = ["kit", "pvt", "analysis", "geometry_corner", "sdc", "accuracy", "ci", "structures", "cells",
               "fill_paper"]
# Keys of a compared table that the project has and the specification lacks, each with its reason. Any
# other such key fails test_no_key_beyond_the_spec.
PROJECT_ONLY = {
    "kit": {"spiceinit": "the kit's .spiceinit copied beside each deck (specification section 1)",
            "magicrc": "Magic's extraction style is the kit's (specification section 1)"},
}
LAYER_KEYS = ["min_width_um", "min_space_um", "thickness_nm", "dw_nm", "rs_mohm_sq", "area_cap_below_af_um2"]


def _flatten(d, prefix=""):
    out = {}
    for k, v in d.items():
        if isinstance(v, dict):
            out.update(_flatten(v, f"{prefix}{k}."))
        else:
            out[f"{prefix}{k}"] = v
    return out


@pytest.mark.parametrize("table", SAME_TABLES)
def test_table_equals_spec(table):
    spec = _flatten(config.limits()[table])
    ours = _flatten(config.study()[table])
    for key, value in spec.items():
        assert key in ours, f"[{table}] {key} missing from config/study.toml"
        assert ours[key] == value, f"[{table}] {key}: config {ours[key]!r} != spec {value!r}"


@pytest.mark.parametrize("table", SAME_TABLES + ["layer"])
def test_no_key_beyond_the_spec(table):
    """A key the project has in a compared table that the specification lacks is flagged (fails) unless
    PROJECT_ONLY gives its reason."""
    spec = _flatten(config.limits()[table])
    ours = _flatten(config.study()[table])
    extra = sorted(k for k in ours if k not in spec and k.split(".")[-1] not in PROJECT_ONLY.get(table, {}))
    assert not extra, f"[{table}] keys not in the specification: {extra}"


def test_extra_key_is_flagged(monkeypatch):
    """The check above, on a configuration with one planted key, fails naming it."""
    data = dict(config.study())
    data["cells"] = dict(data["cells"], extra_driver="sg13g2_buf_8")
    monkeypatch.setattr(config, "study", lambda: data)
    with pytest.raises(AssertionError, match="extra_driver"):
        test_no_key_beyond_the_spec("cells")


def test_cells_and_fill_paper_equal_spec():
    assert config.study()["cells"] == config.limits()["cells"]
    assert config.study()["fill_paper"] == config.limits()["fill_paper"]
    assert (paths.SPEC_DIR / config.study()["fill_paper"]["reference"]).is_file()


def test_sdc_and_derates_equal_spec():
    s, l = config.study()["sdc"], config.limits()["sdc"]
    assert s == {k: s[k] for k in l} and all(s[k] == l[k] for k in l)
    assert s["derate_early"] == l["derate_early"] and s["derate_late"] == l["derate_late"]


@pytest.mark.builds("analysis.setup", "analysis.hold")
def test_corner_rc_pairs_equal_spec():
    for name in ("setup", "hold", "typical"):
        assert config.study()["analysis"][name] == config.limits()["analysis"][name]
    assert config.study()["analysis"]["setup"] == {"pvt": "slow", "geometry": "delay"}
    assert config.study()["analysis"]["hold"] == {"pvt": "fast", "geometry": "race"}
    # the pairs the STA stage resolves are the specification's
    from ribboncap.timing import sta
    assert sta.ANALYSES == ("setup", "hold")
    for name in sta.ANALYSES:
        assert sta._analysis(name) == config.limits()["analysis"][name]


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_layer_process_values_equal_spec(layer):
    spec = config.limits()["layer"][layer]
    ours = config.study()["layer"][layer]
    for key in LAYER_KEYS:
        assert ours[key] == spec[key], f"{layer}.{key}"


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_derived_corner_values_equal_spec(layer):
    """t_min = thickness * rs target / rs max; dielectric max factor = area cap target / min."""
    ours = config.study()["layer"][layer]
    spec = config.limits()["layer"][layer]
    rs_target, rs_max = ours["rs_mohm_sq"][1], max(ours["rs_mohm_sq"])
    ca_min, ca_target = min(ours["area_cap_below_af_um2"]), ours["area_cap_below_af_um2"][1]
    assert ours["thickness_nm"] * rs_target / rs_max == pytest.approx(spec["t_min_nm"], abs=0.05)
    assert ca_target / ca_min == pytest.approx(spec["dielectric_max_factor"], abs=5e-5)


def test_spine_cells_are_spec_cells():
    victims = {v["cell"]: v["pins"] for v in config.limits()["cells"]["victims"]}
    sp = config.spine()
    assert sp["victim_pin"] in victims[sp["victim_cell"]]
    assert sp["victim_driver"] in config.limits()["cells"]["drivers"]
    assert sp["aggressor_driver"] in config.limits()["cells"]["drivers"]
    assert sp["spacing_multiples"] == config.limits()["structures"]["spacing_multiples"]
    assert sp["length_um"] in config.limits()["structures"]["lengths_um"]


def test_missing_spec_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "SPEC_DIR", tmp_path / "nospec")
    config.limits.cache_clear()
    config.items.cache_clear()
    try:
        with pytest.raises(FileNotFoundError):
            config.limits()
        with pytest.raises(FileNotFoundError):
            config.items()
    finally:
        config.limits.cache_clear()
        config.items.cache_clear()


def test_garbled_spec_fails(monkeypatch, tmp_path):
    (tmp_path / "limits.toml").write_text("[sdc\nclock_period_ns = ")
    monkeypatch.setattr(paths, "SPEC_DIR", tmp_path)
    config.limits.cache_clear()
    try:
        with pytest.raises(tomllib.TOMLDecodeError):
            config.limits()
    finally:
        config.limits.cache_clear()
