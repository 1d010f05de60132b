"""Magic on one GDS: the script (ribboncap.extraction.magic.script), the run and the check of its log
(ribboncap.extraction.magic.runner), and the netlist's parse (ribboncap.extraction.magic.parser).

What Magic reports here is Magic's model (the kit's extraction rules), the capacitance reference the
specification names, not a field solution.
"""
from __future__ import annotations

from pathlib import Path

from ribboncap.extraction.magic.parser import ExtractError, parse_netlist
from ribboncap.extraction.magic.runner import check_log, run_magic

__all__ = ["ExtractError", "check_log", "extract_gds", "parse_netlist", "run_magic"]


def extract_gds(gds: Path, cell: str, run_dir: Path, nets: tuple[str, ...]) -> dict:
    """Magic run + log check + parse. Returns {"ground": {net: F|None}, "coupling": {pair: F|None}, "sub": $SUB}."""
    res = run_magic(gds, cell, run_dir)
    sub = check_log(res["log"], Path(gds).name)
    parsed = parse_netlist(res["netlist"], sub, nets)
    parsed["sub"] = sub
    return parsed
