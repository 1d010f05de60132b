"""A written Liberty read back for the comparisons: its delay and transition tables (read_tables, _ours: the
tables the characterisation must write, expected_tables, each present), the kit's (_kit_tables), and where a
kit index value stands in ours (positions). A table the written Liberty lacks raises CompareError.
"""
from __future__ import annotations

import math
from pathlib import Path

from ribboncap.inputs import kit, liberty_io
from ribboncap.liberty import recipes

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CompareError(RuntimeError):
    pass


def _unq(s) -> str:
    return str(s).strip('"')


def read_tables(lib, cells: list[str]) -> dict[tuple[str, str, str, str], tuple[list, list, list]]:
    """{(cell, pin, related_pin, table): (index_1, index_2, values)} in the file's units."""
    out = {}
    for cell in cells:
        found = lib.get_groups("cell", cell)
        if len(found) != 1:
            raise CompareError(f"cell {cell}: {len(found)} groups in the Liberty (one expected)")
        cg = found[0]
        for pg in cg.get_groups("pin"):
            pin = _unq(pg.args[0])
            for tg in pg.get_groups("timing"):
                rel = _unq(tg["related_pin"])
                for name in TABLES:
                    g = tg.get_groups(name)
                    if not g:
                        continue
                    t = g[0]
                    i1 = [float(v) for v in t.get_array("index_1")[0]]
                    i2 = [float(v) for v in t.get_array("index_2")[0]]
                    vals = [[float(v) for v in row] for row in t.get_array("values")]
                    out[(cell, pin, rel, name)] = (i1, i2, vals)
    return out


def expected_tables(pvt: str = "typ") -> list[tuple[str, str, str, str]]:
    """The tables the characterisation must write, from its cell recipes."""
    keys = []
    for cell in recipes.cells(pvt):
        if cell in recipes.COMB:
            s = recipes.COMB[cell]
            keys += [(cell, s.outpin, ip, n) for ip in s.inpins for n in TABLES]
        else:
            s = recipes.FFS[cell]
            keys += [(cell, o, s.clk, n) for o in recipes.outputs(s) for n in TABLES]
            keys += [(cell, s.q, s.rst, n) for n in ("cell_fall", "fall_transition")]
            if s.qn:
                keys += [(cell, s.qn, s.rst, n) for n in ("cell_rise", "rise_transition")]
    return keys


def _ours(lib_path: Path, pvt: str):
    text = Path(lib_path).read_text()
    lib = liberty_io.parse_text(text)
    tabs = read_tables(lib, recipes.cells(pvt))
    missing = [k for k in expected_tables(pvt) if k not in tabs]
    if missing:
        raise CompareError(f"tables missing from {lib_path}: {missing}")
    return lib, tabs


def _kit_tables(cells, pvt: str):
    return read_tables(liberty_io.parse_file(kit.liberty_path(pvt)), cells)


def positions(ours: list[float], kit_index: list[float], rel: float = 1e-6) -> list[int]:
    """Where each kit index value stands in our index; a kit value not in ours raises CompareError."""
    out = []
    for k in kit_index:
        hit = [a for a, x in enumerate(ours) if math.isclose(x, k, rel_tol=rel)]
        if len(hit) != 1:
            raise CompareError(f"kit index value {k} is not a point of our index {ours}")
        out.append(hit[0])
    return out


