"""Locating the kit, checking cell names, and the ngspice environment."""
import pytest

from ribboncap.inputs import config, kit


def test_kit_found():
    assert kit.root().name == config.study()["kit"]["name"]
    for key in ("cell_netlist", "liberty_dir", "itf", "mos_corner_file", "spiceinit", "magicrc"):
        assert kit.kit_file(key).exists()


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")
    with pytest.raises(kit.KitError):
        kit.subckt_pins("sg13g2_inv_1", kit_name="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.root()


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_dfrbp_1"])
def test_spine_cells_in_netlist_and_liberty(cell):
    for pvt in ("typ", "slow", "fast"):
        kit.check_cell(cell, pvt)


def test_made_up_cell_fails():
    with pytest.raises(kit.KitError, match="sg13g2_nosuchcell_1"):
        kit.check_cell("sg13g2_nosuchcell_1")


def test_subckt_port_order():
    assert kit.subckt_pins("sg13g2_dfrbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit.subckt_pins("sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]


def test_ngspice_env_ignores_shell_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert kit.ngspice_env()["PDK"] == "ihp-sg13g2"


def test_spiceinit_copied_with_one_thread(tmp_path):
    p = kit.write_spiceinit(tmp_path)
    text = p.read_text()
    assert "osdi" in text and "set num_threads=1" in text


@pytest.mark.parametrize("pvt,section", [("typ", "mos_tt"), ("slow", "mos_ss"), ("fast", "mos_ff")])
def test_mos_corner_sections(pvt, section):
    assert kit.mos_lib_line(pvt) == f".lib cornerMOSlv.lib {section}"
    assert config.limits()["pvt"][pvt]["mos"] == section


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(kit.KitError, match="ngspice"):
        kit.tool("ngspice")
