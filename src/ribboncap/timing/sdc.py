"""SDC of the spine's shift register, from the study configuration [sdc].

The configuration gives times in ns (its key names say so); the SDC is written in the time unit of
the kit Liberty header (liberty_io.kit_header), which OpenSTA takes as the SDC's unit. read_values()
reads a written SDC back into ns so that a test can compare it with the specification.
"""
from __future__ import annotations

import re

from ribboncap.inputs import config
from ribboncap.inputs.liberty_io import Header
from ribboncap.timing.verilog import Design

_NS = 1e-9  # the configuration's unit for the *_ns keys


class SdcError(ValueError):
    pass


def _t(value_ns: float, header: Header) -> str:
    return f"{value_ns * _NS / header.time_s:.6g}"


def write(d: Design, header: Header, sdc_cfg: dict | None = None) -> str:
    s = dict(config.study()["sdc"] if sdc_cfg is None else sdc_cfg)
    if s["clock_port"] != d.clock_port:
        raise SdcError(f"clock port {s['clock_port']} is not the design's ({d.clock_port})")
    clk = s["clock_port"]
    ins = " ".join(d.data_inputs)
    outs = " ".join(d.output_ports)
    all_in = " ".join(d.input_ports)
    lines = [
        "# ribboncap spine SDC, from config/study.toml [sdc]; times in the kit Liberty time unit "
        f"({header.time_unit})",
        f"create_clock -name {clk} -period {_t(s['clock_period_ns'], header)} [get_ports {{{clk}}}]",
        f"set_clock_uncertainty {_t(s['clock_uncertainty_ns'], header)} [get_clocks {{{clk}}}]",
        f"set_input_delay {_t(s['input_delay_ns'], header)} -clock {clk} [get_ports {{{ins}}}]",
        f"set_output_delay {_t(s['output_delay_ns'], header)} -clock {clk} [get_ports {{{outs}}}]",
        f"set_input_transition {_t(s['input_transition_ns'], header)} [get_ports {{{all_in}}}]",
        # propagated clock: the capture flop's clock runs through the clock driver and the clock wire
        # clk_w (verilog.py), and the specification's clock victim is that wire. With an ideal clock
        # OpenSTA would put both flops' CLK at the edge with zero latency and the slew of the clock's
        # ideal transition, so neither the driver's delay nor the clock wire's R and C (the SPEF
        # being compared) would enter a slack; propagated, they set ff2/CLK's arrival and slew.
        f"set_propagated_clock [get_clocks {{{clk}}}]",
        f"set_max_transition {_t(s['max_transition_ns'], header)} [current_design]",
        f"set_timing_derate -early {float(s['derate_early']):.6g}",
        f"set_timing_derate -late {float(s['derate_late']):.6g}",
        "",
    ]
    return "\n".join(lines)


_PATTERNS = {
    "clock_period_ns": (r"^create_clock\b.*-period\s+(\S+)", True),
    "clock_uncertainty_ns": (r"^set_clock_uncertainty\s+(\S+)", True),
    "input_delay_ns": (r"^set_input_delay\s+(\S+)", True),
    "output_delay_ns": (r"^set_output_delay\s+(\S+)", True),
    "input_transition_ns": (r"^set_input_transition\s+(\S+)", True),
    "max_transition_ns": (r"^set_max_transition\s+(\S+)", True),
    "derate_early": (r"^set_timing_derate\s+-early\s+(\S+)", False),
    "derate_late": (r"^set_timing_derate\s+-late\s+(\S+)", False),
}


def read_values(text: str, header: Header) -> dict:
    """The values of a written SDC (times back in ns, the configuration's unit). A missing line raises."""
    out: dict = {}
    for key, (pat, is_time) in _PATTERNS.items():
        found = re.findall(pat, text, re.MULTILINE)
        if len(found) != 1:
            raise SdcError(f"SDC: {len(found)} lines for {key}")
        v = float(found[0])
        out[key] = v * header.time_s / _NS if is_time else v
    m = re.search(r"^create_clock\b.*\[get_ports \{(\S+)\}\]", text, re.MULTILINE)
    if not m:
        raise SdcError("SDC: no create_clock on a port")
    out["clock_port"] = m.group(1)
    return out
