"""The one Liberty writer of the project.

The characterisation builds a Library (SI values: seconds, farads, volts, degrees C); text()
turns it into Liberty in the units of a Header read from the kit Liberty (liberty_io.kit_header),
with the same thresholds and units as that header. Nothing else in the project writes Liberty.

Tables: index_1 is the input transition (related pin), index_2 the total output load, as the
lu_table_template's variable_1 = input_net_transition and variable_2 = total_output_net_capacitance.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.inputs import paths
from ribboncap.inputs.liberty_io import Header

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")


class LibertyWriteError(ValueError):
    pass


@dataclass
class Table:
    index_1: list[float]            # input transition, s
    index_2: list[float]            # output load, F
    values: list[list[float]]       # s; values[i][j] at (index_1[i], index_2[j])


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str                  # input / output
    function: str | None = None
    clock: bool = False
    capacitance: float | None = None        # F
    rise_capacitance: float | None = None   # F
    fall_capacitance: float | None = None   # F
    max_transition: float | None = None     # s
    max_capacitance: float | None = None    # F
    timings: list[Timing] = field(default_factory=list)


@dataclass
class FF:
    iq: str
    iqn: str
    next_state: str
    clocked_on: str
    clear: str | None = None


@dataclass
class Cell:
    name: str
    pins: list[Pin]
    ff: FF | None = None
    area: float | None = None


@dataclass
class Library:
    name: str
    header: Header
    vdd_v: float
    temp_c: float
    cells: list[Cell]
    process: float = 1.0            # Liberty's nominal process factor (the corner is in the MOS section)


def greatest(values) -> float:
    """The largest of a list of numbers (written as max_transition / max_capacitance)."""
    vals = [float(v) for v in values]
    if not vals:
        raise LibertyWriteError("no values")
    best = vals[0]
    for v in vals[1:]:
        if v > best:
            best = v
    return best


def _num(v: float) -> str:
    if not math.isfinite(v):
        raise LibertyWriteError(f"value not finite: {v}")
    return f"{v:.7g}"


def _row(vals) -> str:
    return ", ".join(_num(v) for v in vals)


class _Out:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, s: str):
        self.lines.append("  " * self.depth + s)

    def open(self, s: str):
        self.line(s + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _templates(lib: Library) -> dict[tuple, str]:
    """One lu_table_template per distinct (index_1, index_2) pair, in library units."""
    found: dict[tuple, str] = {}
    for cell in lib.cells:
        for pin in cell.pins:
            for t in pin.timings:
                for tab in t.tables.values():
                    key = (tuple(_num(v / lib.header.time_s) for v in tab.index_1),
                           tuple(_num(v / lib.header.cap_f) for v in tab.index_2))
                    if key not in found:
                        found[key] = f"delay_template_{len(key[0])}x{len(key[1])}_{len(found)}"
    return found


def _check_table(name: str, tab: Table) -> None:
    if len(tab.values) != len(tab.index_1) or any(len(r) != len(tab.index_2) for r in tab.values):
        raise LibertyWriteError(f"{name}: table shape does not match its index")


def text(lib: Library) -> str:
    h = lib.header
    o = _Out()
    o.open(f"library ({lib.name})")
    o.line("delay_model : table_lookup;")
    o.line(f'time_unit : "{h.time_unit}";')
    o.line(f'voltage_unit : "{h.voltage_unit}";')
    o.line(f'current_unit : "{h.current_unit}";')
    o.line(f'pulling_resistance_unit : "{h.resistance_unit}";')
    o.line(f'leakage_power_unit : "{h.leakage_unit}";')
    o.line(f"capacitive_load_unit ({_num(h.cap_unit[0])},{h.cap_unit[1]});")
    for attr, frac in (("input_threshold_pct_rise", h.input_rise), ("input_threshold_pct_fall", h.input_fall),
                       ("output_threshold_pct_rise", h.output_rise), ("output_threshold_pct_fall", h.output_fall),
                       ("slew_lower_threshold_pct_rise", h.slew_lower_rise),
                       ("slew_lower_threshold_pct_fall", h.slew_lower_fall),
                       ("slew_upper_threshold_pct_rise", h.slew_upper_rise),
                       ("slew_upper_threshold_pct_fall", h.slew_upper_fall)):
        o.line(f"{attr} : {_num(frac * 100)};")
    o.line(f"slew_derate_from_library : {_num(h.slew_derate)};")
    o.line(f"nom_process : {_num(lib.process)};")
    o.line(f"nom_temperature : {_num(lib.temp_c)};")
    o.line(f"nom_voltage : {_num(lib.vdd_v)};")
    o.open(f"operating_conditions ({lib.name})")
    o.line(f"process : {_num(lib.process)};")
    o.line(f"temperature : {_num(lib.temp_c)};")
    o.line(f"voltage : {_num(lib.vdd_v)};")
    o.close()
    o.line(f"default_operating_conditions : {lib.name};")
    templates = _templates(lib)
    for (i1, i2), tname in templates.items():
        o.open(f"lu_table_template ({tname})")
        o.line("variable_1 : input_net_transition;")
        o.line("variable_2 : total_output_net_capacitance;")
        o.line(f'index_1 ("{", ".join(i1)}");')
        o.line(f'index_2 ("{", ".join(i2)}");')
        o.close()
    for cell in lib.cells:
        _cell(o, lib, cell, templates)
    o.close()
    return "\n".join(o.lines) + "\n"


def _cell(o: _Out, lib: Library, cell: Cell, templates: dict) -> None:
    h = lib.header
    o.open(f"cell ({cell.name})")
    trace.touch(f"liberty.{cell.name}")
    if cell.area is not None:
        o.line(f"area : {_num(cell.area)};")
    if cell.ff is not None:
        ff = cell.ff
        o.open(f'ff ("{ff.iq}", "{ff.iqn}")')
        o.line(f'next_state : "{ff.next_state}";')
        o.line(f'clocked_on : "{ff.clocked_on}";')
        if ff.clear:
            o.line(f'clear : "{ff.clear}";')
        o.close()
    for pin in cell.pins:
        o.open(f"pin ({pin.name})")
        o.line(f"direction : {pin.direction};")
        if pin.clock:
            o.line("clock : true;")
        if pin.function:
            o.line(f'function : "{pin.function}";')
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = getattr(pin, attr)
            if v is not None:
                o.line(f"{attr} : {_num(v / h.cap_f)};")
        if pin.max_transition is not None:
            o.line(f"max_transition : {_num(pin.max_transition / h.time_s)};")
        if pin.max_capacitance is not None:
            o.line(f"max_capacitance : {_num(pin.max_capacitance / h.cap_f)};")
        for t in pin.timings:
            if t.timing_sense not in TIMING_SENSES:
                raise LibertyWriteError(f"{cell.name}/{pin.name}: timing_sense {t.timing_sense}")
            if t.timing_type not in TIMING_TYPES:
                raise LibertyWriteError(f"{cell.name}/{pin.name}: timing_type {t.timing_type}")
            o.open("timing ()")
            o.line(f'related_pin : "{t.related_pin}";')
            o.line(f"timing_sense : {t.timing_sense};")
            o.line(f"timing_type : {t.timing_type};")
            for tname in TABLE_NAMES:
                if tname not in t.tables:
                    continue
                tab = t.tables[tname]
                _check_table(f"{cell.name}/{pin.name}/{tname}", tab)
                i1 = [v / h.time_s for v in tab.index_1]
                i2 = [v / h.cap_f for v in tab.index_2]
                key = (tuple(_num(v) for v in i1), tuple(_num(v) for v in i2))
                o.open(f"{tname} ({templates[key]})")
                o.line(f'index_1 ("{_row(i1)}");')
                o.line(f'index_2 ("{_row(i2)}");')
                rows = ", \\\n".join(" " * (2 * o.depth + 2) + f'"{_row([v / h.time_s for v in r])}"'
                                      for r in tab.values)
                o.line("values ( \\")
                o.lines.append(rows + " \\")
                o.line(");")
                o.close()
            unknown = set(t.tables) - set(TABLE_NAMES)
            if unknown:
                raise LibertyWriteError(f"{cell.name}/{pin.name}: unknown tables {sorted(unknown)}")
            o.close()
        o.close()
    o.close()


def write(lib: Library, path: Path | None = None) -> Path:
    """Write the library; default path build/liberty/<name>.lib."""
    if path is None:
        path = paths.build_dir() / "liberty" / f"{lib.name}.lib"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(lib))
    return path
