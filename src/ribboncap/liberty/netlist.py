"""The netlist copy the characterisation reads.

copy_for(pvt) writes build/char/netlist/<pvt>/cells.spice: the `.subckt` ... `.ends` blocks of every cell
the corner's sample characterises (recipes.cells and tie_cells), copied line by line from the kit's
cell netlist (config [kit] cell_netlist), with a comment naming that file. The table, pin-capacitance and
constraint decks include this copy (it holds a handful of cells where the kit's file holds all of them);
the direct, sample, response and AC decks include the kit's file where it lies. So a change in the copy
shows as a difference between the written tables and the direct runs.

A cell missing from the kit netlist, or a block with no `.ends`, raises NetlistError.
"""
from __future__ import annotations

import functools
import re
import threading
from pathlib import Path

from ribboncap.inputs import kit, paths
from ribboncap.liberty import recipes


class NetlistError(RuntimeError):
    pass


def subckt_blocks(text: str, cells: list[str]) -> dict[str, list[str]]:
    """{cell: lines from `.subckt <cell>` to its `.ends`} of a SPICE netlist text."""
    lines = text.splitlines()
    out: dict[str, list[str]] = {}
    for cell in cells:
        start = [i for i, ln in enumerate(lines)
                 if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", ln, re.IGNORECASE)]
        if len(start) != 1:
            raise NetlistError(f"{cell}: {len(start)} .subckt lines in the netlist (one expected)")
        end = next((j for j in range(start[0] + 1, len(lines))
                    if re.match(r"\s*\.ends\b", lines[j], re.IGNORECASE)), None)
        if end is None:
            raise NetlistError(f"{cell}: no .ends after its .subckt line")
        out[cell] = lines[start[0]:end + 1]
    return out


def copy_text(source: Path, cells: list[str]) -> str:
    blocks = subckt_blocks(Path(source).read_text(), cells)
    head = [f"* ribboncap: copy of the .subckt blocks of {', '.join(cells)}",
            f"* from {source} (the kit's cell netlist), line by line"]
    return "\n".join(head + [ln for c in cells for ln in blocks[c]]) + "\n"


_LOCK = threading.Lock()


def copy_for(pvt: str) -> Path:
    """Write (once per process) and return the corner's netlist copy. Threads that ask at once wait for the one
    that writes it (a deck never includes a copy being written)."""
    with _LOCK:
        return _copy_for(pvt)


@functools.cache
def _copy_for(pvt: str) -> Path:
    cells = list(dict.fromkeys(recipes.cells(pvt) + recipes.tie_cells(pvt)))
    dest = paths.build_dir() / "char" / "netlist" / pvt / "cells.spice"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(copy_text(kit.kit_file("cell_netlist"), cells))
    return dest
