"""Magic's input for one test structure: a Tcl script that reads the GDS, extracts all, and writes a
SPICE netlist with `ext2spice cthresh 0` (every capacitor kept). It prints the tech name and $SUB so that
the runner can check which tech was loaded, and an end marker so that a script that stopped early is seen."""
from __future__ import annotations

from pathlib import Path

_SCRIPT = """\
puts "RIBBONCAP tech: [tech name]"
puts "RIBBONCAP sub: $SUB"
gds read {{{gds}}}
load {{{cell}}}
select top cell
extract all
ext2spice cthresh 0
ext2spice -o {{{netlist}}}
puts "RIBBONCAP done"
quit -noprompt
"""


def script_text(gds: Path, cell: str, netlist_name: str) -> str:
    return _SCRIPT.format(gds=gds, cell=cell, netlist=netlist_name)
