"""The written Liberty read by the two tools that use it.

- sta_read(lib_path): OpenSTA reads the Liberty, links a small netlist of its cells (a flip-flop
  driving a buffer and an inverter) and reports a path; any warning or error fails (tools.run_sta).
- yosys_map(lib_path): Yosys maps a small register design (async-reset flip-flops, an inverter and a
  buffer path) with it: read_verilog, synth, dfflibmap -liberty, abc -liberty, opt_clean, stat; any
  warning fails (tools.run_yosys). synth runs with -noabc: its own abc run onto Yosys' internal gates
  prints ABC's "network is combinational" warning; the mapping onto the Liberty is abc -liberty's.
  abc runs ABC_SCRIPT: Yosys' default script for -liberty less `scorr` and `dretime`, the two
  sequential steps, which print that same warning on the combinational network Yosys hands to ABC
  (abc is run without -dff, so the network it maps never holds a latch). The mapped netlist (write_verilog) is read back: every cell instance
  must be a cell of the Liberty, the three registers flip-flops of recipes.FFS (Yosys' dfflibmap
  picks among the Liberty's flops: with sg13g2_dfrbpq_1 written, the one with fewer pins), and no
  internal $_DFF_ / $_ cell may remain.
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

from ribboncap.decks import tools
from ribboncap.inputs import config, paths
from ribboncap.liberty import corner as corner_
from ribboncap.liberty import delay_grid as dg
from ribboncap.liberty import liberty_build, recipes


class MapError(RuntimeError):
    pass


STA_NETLIST = """module ribboncap_libcheck (clk, rst_n, d, q, qb);
  input clk, rst_n, d;
  output q, qb;
  wire q0, qn0, b0;
  sg13g2_dfrbp_1 ff0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q0), .Q_N(qn0));
  sg13g2_buf_4 bf0 (.A(q0), .X(b0));
  sg13g2_inv_1 iv0 (.A(b0), .Y(q));
  sg13g2_inv_1 iv1 (.A(qn0), .Y(qb));
endmodule
"""

STA_TCL = """read_liberty {lib}
read_verilog ribboncap_libcheck.v
link_design ribboncap_libcheck
create_clock -name clk -period {period} [get_ports clk]
set_input_delay {in_delay} -clock clk [get_ports {{d rst_n}}]
set_output_delay {out_delay} -clock clk [get_ports {{q qb}}]
set_input_transition {in_tran} [all_inputs]
set_load {load} [all_outputs]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 4
report_checks -path_delay min -digits 4
exit
"""

YOSYS_DESIGN = """module ribboncap_regs (input clk, input rst_n, input [2:0] d, input a, input b,
                      output [2:0] q, output qi, output y);
  reg [2:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 3'b000;
    else r <= d;
  assign q = r;
  assign qi = ~r[0];
  assign y = ~(a & b) ^ r[2];
endmodule
"""

YOSYS_SCRIPT = """read_verilog ribboncap_regs.v
synth -top ribboncap_regs -noabc
dfflibmap -liberty {lib}
abc -liberty {lib} -script abc_map.script
opt_clean
stat -liberty {lib}
write_verilog -noattr mapped.v
"""


ABC_SCRIPT = """strash
&get -n
&fraig -x
&put
dc2
strash
&get -n
&dch -f
&nf
&put
"""


def _sta_values(pvt: str) -> dict[str, str]:
    """SDC values of the read check, from config [sdc] (ns keys) and the smallest grid load, in the
    Liberty's units (the kit header's)."""
    sdc = config.study()["sdc"]
    h = corner_.resolve(pvt).header
    ns = 1e-9          # the [sdc] keys are in ns by their names
    return {"period": f"{sdc['clock_period_ns'] * ns / h.time_s:g}",
            "in_delay": f"{sdc['input_delay_ns'] * ns / h.time_s:g}",
            "out_delay": f"{sdc['output_delay_ns'] * ns / h.time_s:g}",
            "in_tran": f"{sdc['input_transition_ns'] * ns / h.time_s:g}",
            "load": f"{min(dg.grid(pvt, c)[1][0] for c in recipes.cells(pvt)) / h.cap_f:g}"}


@functools.cache
def _lib_cells(lib_path: Path) -> frozenset[str]:
    from ribboncap.inputs import liberty_io
    lib = liberty_io.parse_text(Path(lib_path).read_text())
    return frozenset(str(g.args[0]).strip('"') for g in lib.get_groups("cell"))


def sta_read(pvt: str, lib_path: Path | None = None, run_dir: Path | None = None) -> str:
    """OpenSTA reads a corner's Liberty and times a small netlist of its cells; returns OpenSTA's output."""
    lib_path = Path(lib_path or liberty_build.liberty_file(pvt)).resolve()
    run_dir = Path(run_dir or paths.build_dir() / "liberty" / f"sta_read_{pvt}")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "ribboncap_libcheck.v").write_text(STA_NETLIST)
    out = tools.run_sta(STA_TCL.format(lib=lib_path, **_sta_values(pvt)), run_dir, "sta_read")
    if "Startpoint" not in out or "slack" not in out:
        raise MapError(f"OpenSTA printed no path report ({run_dir})")
    for cell in ("sg13g2_dfrbp_1", "sg13g2_buf_4", "sg13g2_inv_1"):
        if cell not in out:
            raise MapError(f"OpenSTA's path report does not go through {cell}")
    return out


def instances(mapped_verilog: str) -> list[tuple[str, str]]:
    """(cell type, instance name) of every instance in a flat mapped netlist."""
    body = re.sub(r"/\*.*?\*/", "", mapped_verilog, flags=re.S)
    found = re.findall(r"^\s*(\\?\$?[\w$\\.]+)\s+(\\?[\w$\\.\[\]:]+)\s*\(", body, re.M)
    return [(t, n) for t, n in found if t not in ("module", "input", "output", "wire", "assign", "reg")]


def check_mapped(mapped_verilog: str, lib_cells: frozenset[str], n_flops: int) -> dict[str, int]:
    """Counts of cell types; raises MapError for a leftover internal cell, a cell not in the
    Liberty, or a count of flip-flops (recipes.FFS) that differs from n_flops."""
    inst = instances(mapped_verilog)
    if not inst:
        raise MapError("mapped netlist has no instances")
    counts: dict[str, int] = {}
    for t, _ in inst:
        counts[t] = counts.get(t, 0) + 1
    internal = [t for t in counts if t.startswith("$") or t.startswith("\\$")]
    if internal:
        raise MapError(f"internal cells left after mapping: {internal}")
    foreign = [t for t in counts if t not in lib_cells]
    if foreign:
        raise MapError(f"cells not in the Liberty: {foreign}")
    flops = {t: n for t, n in counts.items() if t in recipes.FFS}
    if sum(flops.values()) != n_flops:
        raise MapError(f"{sum(flops.values())} flip-flops mapped ({flops}), {n_flops} expected")
    return counts


def yosys_map(pvt: str, lib_path: Path | None = None, run_dir: Path | None = None) -> dict[str, int]:
    """Map the small register design with a corner's Liberty; returns the cell counts of the mapped netlist."""
    lib_path = Path(lib_path or liberty_build.liberty_file(pvt)).resolve()
    run_dir = Path(run_dir or paths.build_dir() / "liberty" / f"yosys_map_{pvt}")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "ribboncap_regs.v").write_text(YOSYS_DESIGN)
    (run_dir / "abc_map.script").write_text(ABC_SCRIPT)
    mapped = run_dir / "mapped.v"
    if mapped.exists():
        mapped.unlink()
    tools.run_yosys(YOSYS_SCRIPT.format(lib=lib_path), run_dir, "yosys_map")
    if not mapped.is_file():
        raise MapError(f"Yosys wrote no mapped netlist ({run_dir})")
    return check_mapped(mapped.read_text(), _lib_cells(lib_path), n_flops=3)
