"""The shift register's Verilog: the clock wire to the capturing flop through the clock driver, the
clock driver checked against the specification's drivers and the kit."""
import dataclasses
import re

import pytest

from ribboncap.inputs import config, kit
from ribboncap.timing import verilog


@pytest.fixture(scope="module")
def design():
    return verilog.design()


def _conn(text: str, inst: str) -> dict[str, str]:
    m = re.search(rf"^\s*(\S+) {re.escape(inst)} \((.*)\);$", text, re.MULTILINE)
    assert m, inst
    return dict(re.findall(r"\.(\w+)\((\w*)\)", m.group(2))) | {"__cell__": m.group(1)}


def test_clock_reaches_ff1_directly_and_ff2_through_the_clock_wire(design):
    text = verilog.write(design)
    ff1, ff2, drv = _conn(text, design.ff1), _conn(text, design.ff2), _conn(text, design.drv_clk)
    assert ff1[design.flop_clk] == design.clock_port
    assert ff2[design.flop_clk] == design.clk_w != design.clock_port
    assert drv["__cell__"] == design.clk_driver == config.study()["sta"]["clock_driver"]
    assert drv[design.clk_drv_in] == design.clock_port and drv[design.clk_drv_out] == design.clk_w
    assert re.search(rf"^\s*wire .*\b{design.clk_w}\b", text, re.MULTILINE)
    # the data victim is unchanged: the victim driver into ff2/D
    assert ff2[design.flop_d] == design.victim == _conn(text, design.drv_v)[design.drv_out]


def test_clock_driver_is_a_specification_driver(design):
    assert design.clk_driver in config.limits()["cells"]["drivers"]
    kit.check_cell(design.clk_driver)
    # a kit cell that is not one of the specification's drivers is refused
    with pytest.raises(verilog.VerilogError, match="specification"):
        verilog.check(dataclasses.replace(design, clk_driver="sg13g2_buf_1"))
    # the specification's inverter has no X pin (and would invert the capture clock): refused
    with pytest.raises(verilog.VerilogError, match="pin X"):
        verilog.check(dataclasses.replace(design, clk_driver="sg13g2_inv_1"))
    # a made-up cell named as a driver fails in the kit check
    with pytest.raises(kit.KitError):
        verilog.check(dataclasses.replace(design, clk_driver="sg13g2_nocell_1"), drivers=["sg13g2_nocell_1"])


def test_cells_and_pins_of_a_cell_used_twice(design):
    # sg13g2_buf_4 drives both the data victim and the clock wire: listed once, with its pins
    assert design.cells().count(design.driver) == 1
    pins = design.pins_used()
    assert set(pins[design.clk_driver]) >= {design.clk_drv_in, design.clk_drv_out}
    assert design.clk_driver in design.cells()


def test_instance_names_must_differ(design):
    with pytest.raises(verilog.VerilogError):
        verilog.write(dataclasses.replace(design, drv_clk=design.drv_v))
