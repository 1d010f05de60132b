"""The process kit: located from $PDK_ROOT and the kit name in the study configuration.

$PDK is never read: on these machines it names another kit. Every ngspice run gets PDK set to
the configured kit name (see ngspice_env).
"""
from __future__ import annotations

import functools
import os
import re
import shutil
from pathlib import Path

from ribboncap.inputs import config


class KitError(RuntimeError):
    pass


def root(kit_name: str | None = None) -> Path:
    name = kit_name or config.study()["kit"]["name"]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' not found under $PDK_ROOT ({path})")
    return path


def kit_file(key: str, kit_name: str | None = None) -> Path:
    """A kit file named by a key of [kit] in the study configuration, checked to exist."""
    rel = config.study()["kit"][key]
    path = root(kit_name) / rel
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def liberty_path(pvt_name: str, kit_name: str | None = None) -> Path:
    lib = config.pvt(pvt_name)["liberty"]
    path = root(kit_name) / config.study()["kit"]["liberty_dir"] / f"{lib}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty missing: {path}")
    return path


@functools.cache
def _subckt_pins(netlist: Path) -> dict[str, list[str]]:
    pins: dict[str, list[str]] = {}
    for line in netlist.read_text().splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)$", line, re.IGNORECASE)
        if m:
            pins[m.group(1)] = m.group(2).split()
    return pins


def subckt_pins(cell: str, kit_name: str | None = None) -> list[str]:
    """Port order of a cell's subcircuit in the kit netlist; a missing cell raises KitError."""
    table = _subckt_pins(kit_file("cell_netlist", kit_name))
    if cell not in table:
        raise KitError(f"cell '{cell}' not in the kit netlist")
    return table[cell]


@functools.cache
def _liberty_cells(path: Path) -> frozenset[str]:
    return frozenset(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", path.read_text(), re.MULTILINE))


def check_cell(cell: str, pvt_name: str = "typ", kit_name: str | None = None) -> None:
    """A cell name used anywhere must be in both the kit netlist and the kit Liberty."""
    subckt_pins(cell, kit_name)
    if cell not in _liberty_cells(liberty_path(pvt_name, kit_name)):
        raise KitError(f"cell '{cell}' not in the kit Liberty for {pvt_name}")


def ngspice_env() -> dict[str, str]:
    """Environment for every ngspice run: PDK set to the configured kit, whatever the shell says, and
    NGSPICE_MEAS_PRECISION set to config [ngspice] meas_precision (digits of every printed .meas value)."""
    env = dict(os.environ)
    env["PDK"] = config.study()["kit"]["name"]
    env["NGSPICE_MEAS_PRECISION"] = str(meas_precision())
    root()  # fails here if the kit is missing
    return env


def meas_precision() -> int:
    """Digits after the point of every printed .meas value (config [ngspice] meas_precision)."""
    return int(config.study()["ngspice"]["meas_precision"])


def write_spiceinit(run_dir: Path) -> Path:
    """Copy the kit's .spiceinit beside a deck, with one thread per ngspice run."""
    src = kit_file("spiceinit")
    dst = Path(run_dir) / ".spiceinit"
    shutil.copyfile(src, dst)
    with open(dst, "a") as fh:
        fh.write("\n* ribboncap: one thread per ngspice run\nset num_threads=1\n"
                 f"* ribboncap runs the decks here with NGSPICE_MEAS_PRECISION={meas_precision()} in the "
                 f"environment (.meas values printed with {meas_precision() + 1} significant digits)\n")
    return dst


def mos_lib_line(pvt_name: str) -> str:
    """The .lib line for a PVT corner's MOS section of cornerMOSlv.lib."""
    path = kit_file("mos_corner_file")
    section = config.pvt(pvt_name)["mos"]
    if not re.search(rf"^\.LIB\s+{re.escape(section)}\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise KitError(f"section {section} not in {path.name}")
    return f".lib {path.name} {section}"


def tool(name: str) -> str:
    """Path of a tool on PATH; a missing tool raises KitError naming it."""
    found = shutil.which(name)
    if not found:
        raise KitError(f"tool missing: {name}")
    return found
