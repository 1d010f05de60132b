"""Structural Verilog of the spine's two-flop shift register.

    d_in -> ff1 (victim cell) D;  ff1 Q -> net q1 -> drv_v (victim driver) A;
    drv_v X -> net `victim` (the Metal2 line of the spine) -> ff2 (victim cell) D;  ff2 Q -> q_out;
    clk -> ff1 CLK directly, and clk -> drv_clk (clock driver) A;  drv_clk X -> net `clk_w` (the clock
    victim wire: the same layer, surrounding, length and spacing as the data victim) -> ff2 CLK;
    RESET_B of both flops from one tie-high cell (tie_rst);
    agg_in -> drv_a (aggressor driver) A;  drv_a Y -> net/port `agg_out` (the aggressor line,
    routed beside the victim; its far end is an output port, so it carries no cell load).

The cells come from the study configuration ([spine] victim_cell, victim_driver, aggressor_driver,
[sta] tie_cell, clock_driver); each name and each pin used is checked against the kit netlist and
Liberty (kit.check_cell, kit.subckt_pins), and the clock driver must be one of the specification's
drivers (limits.toml [cells] drivers). The clock driver's pins are A (input) and X (output): a
driver without an X pin (sg13g2_inv_1, an inverter, which would also invert the capture clock) is
refused by the pin check. The same Design object names the nets for the SPEF writer,
the SDC writer, the Tcl template and the ngspice path deck.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.decks import tools
from ribboncap.inputs import config, kit, paths


class VerilogError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    top: str
    flop: str           # victim cell (launch ff1 and capture ff2)
    driver: str         # victim driver
    agg_driver: str     # aggressor driver
    tie: str            # tie-high cell for RESET_B
    clock_port: str
    clk_driver: str     # clock driver of the capturing flop's clock wire
    # pin names of the cells (checked against the kit netlist)
    flop_d: str = "D"
    flop_clk: str = "CLK"
    flop_q: str = "Q"
    flop_qn: str = "Q_N"
    flop_reset: str = "RESET_B"
    drv_in: str = "A"
    drv_out: str = "X"
    agg_in_pin: str = "A"
    agg_out_pin: str = "Y"
    tie_out: str = "L_HI"
    clk_drv_in: str = "A"
    clk_drv_out: str = "X"
    # instance names
    ff1: str = "ff1"
    ff2: str = "ff2"
    drv_v: str = "drv_v"
    drv_a: str = "drv_a"
    tie_rst: str = "tie_rst"
    drv_clk: str = "drv_clk"
    # nets and ports
    d_in: str = "d_in"
    q1: str = "q1"
    victim: str = "victim"
    q_out: str = "q_out"
    agg_in: str = "agg_in"
    agg_out: str = "agg_out"
    rst_hi: str = "rst_hi"
    clk_w: str = "clk_w"

    @property
    def input_ports(self) -> list[str]:
        return [self.clock_port, self.d_in, self.agg_in]

    @property
    def data_inputs(self) -> list[str]:
        return [self.d_in, self.agg_in]

    @property
    def output_ports(self) -> list[str]:
        return [self.q_out, self.agg_out]

    def cells(self) -> list[str]:
        return list(dict.fromkeys([self.flop, self.driver, self.agg_driver, self.tie, self.clk_driver]))

    def pins_used(self) -> dict[str, list[str]]:
        """Pins used per cell (a cell used twice, e.g. sg13g2_buf_4 as victim and clock driver, lists
        the pins of both uses)."""
        out: dict[str, list[str]] = {}
        for cell, pins in ((self.flop, [self.flop_d, self.flop_clk, self.flop_q, self.flop_qn, self.flop_reset]),
                           (self.driver, [self.drv_in, self.drv_out]),
                           (self.agg_driver, [self.agg_in_pin, self.agg_out_pin]),
                           (self.tie, [self.tie_out]),
                           (self.clk_driver, [self.clk_drv_in, self.clk_drv_out])):
            out.setdefault(cell, [])
            out[cell] += [p for p in pins if p not in out[cell]]
        return out


def design() -> Design:
    """The spine's shift register from the configuration; every cell and pin is checked in the kit."""
    sp = config.spine()
    st = config.study()["sta"]
    d = Design(top=st["top"], flop=sp["victim_cell"], driver=sp["victim_driver"],
               agg_driver=sp["aggressor_driver"], tie=st["tie_cell"],
               clock_port=config.study()["sdc"]["clock_port"], clk_driver=st["clock_driver"])
    check(d)
    return d


def check(d: Design, drivers: list[str] | None = None) -> None:
    """Every cell and pin of the design in the kit; the clock driver one of the specification's drivers
    (drivers: default limits.toml [cells] drivers)."""
    drivers = config.limits()["cells"]["drivers"] if drivers is None else drivers
    if d.clk_driver not in drivers:
        raise VerilogError(f"clock driver {d.clk_driver} is not one of the specification's drivers {drivers}")
    for cell, pins in d.pins_used().items():
        kit.check_cell(cell)
        have = kit.subckt_pins(cell)
        for p in pins:
            if p not in have:
                raise VerilogError(f"pin {p} of {cell} not in the kit netlist ({have})")


def write(d: Design) -> str:
    """The Verilog text of the design."""
    if len({d.ff1, d.ff2, d.drv_v, d.drv_a, d.tie_rst, d.drv_clk}) != 6:
        raise VerilogError("instance names must differ")
    ports = d.input_ports + d.output_ports
    lines = [
        f"// ribboncap spine: two-flop shift register with a victim net, an aggressor net and a clock wire",
        f"module {d.top} ({', '.join(ports)});",
        f"  input {', '.join(d.input_ports)};",
        f"  output {', '.join(d.output_ports)};",
        f"  wire {d.q1}, {d.victim}, {d.rst_hi}, {d.clk_w};",
        f"  {d.tie} {d.tie_rst} (.{d.tie_out}({d.rst_hi}));",
        f"  {d.flop} {d.ff1} (.{d.flop_d}({d.d_in}), .{d.flop_clk}({d.clock_port}), "
        f".{d.flop_reset}({d.rst_hi}), .{d.flop_q}({d.q1}), .{d.flop_qn}());",
        f"  {d.driver} {d.drv_v} (.{d.drv_in}({d.q1}), .{d.drv_out}({d.victim}));",
        f"  {d.clk_driver} {d.drv_clk} (.{d.clk_drv_in}({d.clock_port}), .{d.clk_drv_out}({d.clk_w}));",
        f"  {d.flop} {d.ff2} (.{d.flop_d}({d.victim}), .{d.flop_clk}({d.clk_w}), "
        f".{d.flop_reset}({d.rst_hi}), .{d.flop_q}({d.q_out}), .{d.flop_qn}());",
        f"  {d.agg_driver} {d.drv_a} (.{d.agg_in_pin}({d.agg_in}), .{d.agg_out_pin}({d.agg_out}));",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def yosys_check(verilog_path: Path, liberty: Path, top: str, run_dir: Path) -> str:
    """Yosys reads the Verilog with the kit Liberty cells as black boxes; any warning raises ToolError."""
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog {verilog_path}",
        f"hierarchy -check -top {top}",
        "check -assert",
        "stat",
        "",
    ])
    return tools.run_yosys(script, run_dir, "read_design")


@trace.cached()
@functools.cache
def build() -> tuple[Design, Path]:
    """Write the design's Verilog under build/sta/ and have Yosys read it (one Yosys run, under 1 s)."""
    d = design()
    out = paths.build_dir() / "sta"
    out.mkdir(parents=True, exist_ok=True)
    v = out / f"{d.top}.v"
    v.write_text(write(d))
    yosys_check(v, kit.liberty_path("typ"), d.top, out / "yosys")
    return d, v
