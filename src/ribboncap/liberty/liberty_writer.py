"""The one Liberty writer of the project.

The characterisation builds a Library (SI values: seconds, farads, volts, degrees C); text()
turns it into Liberty in the units of a Header read from the kit Liberty (liberty_io.kit_header),
with the same thresholds and units as that header. Nothing else in the project writes Liberty.

Tables: a delay table (cell_rise, cell_fall, rise_transition, fall_transition) has index_1 the input
transition (related pin) and index_2 the total output load, as its lu_table_template's variable_1 =
input_net_transition and variable_2 = total_output_net_capacitance. A constraint table (rise_constraint,
fall_constraint of setup_rising, hold_rising, recovery_rising, removal_rising) has index_1 the constrained
pin's transition and index_2 the related pin's (constrained_pin_transition, related_pin_transition); a
min_pulse_width table has index_1 only (constrained_pin_transition): its Table has index_2 [] and one row.
Constraint arcs carry no timing_sense (Timing.timing_sense None), as in the kit's Liberty.
Library.comments are written as a /* */ block after the library line.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.inputs import paths
from ribboncap.inputs.liberty_io import Header

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLE_NAMES = DELAY_TABLES + CONSTRAINT_TABLES
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
TIMING_TYPES = DELAY_TYPES + CONSTRAINT_TYPES
# lu_table_template variables by table kind
VARIABLES = {"delay": ("input_net_transition", "total_output_net_capacitance"),
             "constraint": ("constrained_pin_transition", "related_pin_transition"),
             "mpw": ("constrained_pin_transition",)}


class LibertyWriteError(ValueError):
    pass


@dataclass
class Table:
    index_1: list[float]            # input transition (constraint: constrained pin transition), s
    index_2: list[float]            # output load F (constraint: related pin transition s); [] for one axis
    values: list[list[float]]       # s; values[i][j] at (index_1[i], index_2[j]); one axis: [[v at index_1]]


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None        # None on a constraint arc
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
    comments: list[str] = field(default_factory=list)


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


def table_kind(timing_type: str) -> str:
    """delay, constraint or mpw: the lu_table_template variables of a timing group's tables."""
    if timing_type == "min_pulse_width":
        return "mpw"
    if timing_type in CONSTRAINT_TYPES:
        return "constraint"
    if timing_type in DELAY_TYPES:
        return "delay"
    raise LibertyWriteError(f"timing_type {timing_type}")


def _index_text(kind: str, tab: Table, h: Header) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """index_1 and index_2 of a table in library units (index_2 () for one axis)."""
    unit_2 = h.cap_f if kind == "delay" else h.time_s
    if kind == "mpw" and tab.index_2:
        raise LibertyWriteError("a min_pulse_width table has one axis")
    return (tuple(_num(v / h.time_s) for v in tab.index_1), tuple(_num(v / unit_2) for v in tab.index_2))


def _templates(lib: Library) -> dict[tuple, str]:
    """One lu_table_template per distinct (kind, index_1, index_2), in library units."""
    found: dict[tuple, str] = {}
    for cell in lib.cells:
        for pin in cell.pins:
            for t in pin.timings:
                kind = table_kind(t.timing_type)
                for tab in t.tables.values():
                    key = (kind,) + _index_text(kind, tab, lib.header)
                    if key not in found:
                        shape = f"{len(key[1])}x{len(key[2])}" if key[2] else f"{len(key[1])}"
                        found[key] = f"{kind}_template_{shape}_{len(found)}"
    return found


def _check_table(name: str, tab: Table) -> None:
    if not tab.index_2:
        if len(tab.values) != 1 or len(tab.values[0]) != len(tab.index_1):
            raise LibertyWriteError(f"{name}: one-axis table shape does not match its index")
        return
    if len(tab.values) != len(tab.index_1) or any(len(r) != len(tab.index_2) for r in tab.values):
        raise LibertyWriteError(f"{name}: table shape does not match its index")


def text(lib: Library) -> str:
    h = lib.header
    o = _Out()
    o.open(f"library ({lib.name})")
    if lib.comments:
        for c in lib.comments:
            if "*/" in c:
                raise LibertyWriteError("a comment holds */")
        o.line("/*")
        for c in lib.comments:
            o.line(f"  {c}")
        o.line("*/")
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
    for (kind, i1, i2), tname in templates.items():
        o.open(f"lu_table_template ({tname})")
        for k, var in enumerate(VARIABLES[kind], 1):
            o.line(f"variable_{k} : {var};")
        o.line(f'index_1 ("{", ".join(i1)}");')
        if i2:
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
            if t.timing_type not in TIMING_TYPES:
                raise LibertyWriteError(f"{cell.name}/{pin.name}: timing_type {t.timing_type}")
            kind = table_kind(t.timing_type)
            if kind == "delay" and t.timing_sense not in TIMING_SENSES:
                raise LibertyWriteError(f"{cell.name}/{pin.name}: timing_sense {t.timing_sense}")
            if kind != "delay" and t.timing_sense is not None:
                raise LibertyWriteError(f"{cell.name}/{pin.name}: a {t.timing_type} arc has no timing_sense")
            allowed = DELAY_TABLES if kind == "delay" else CONSTRAINT_TABLES
            wrong = set(t.tables) - set(allowed)
            if wrong:
                raise LibertyWriteError(f"{cell.name}/{pin.name}: tables {sorted(wrong)} on a {t.timing_type} arc")
            o.open("timing ()")
            o.line(f'related_pin : "{t.related_pin}";')
            if t.timing_sense is not None:
                o.line(f"timing_sense : {t.timing_sense};")
            o.line(f"timing_type : {t.timing_type};")
            for tname in TABLE_NAMES:
                if tname not in t.tables:
                    continue
                tab = t.tables[tname]
                _check_table(f"{cell.name}/{pin.name}/{tname}", tab)
                key = (kind,) + _index_text(kind, tab, h)
                o.open(f"{tname} ({templates[key]})")
                o.line(f'index_1 ("{", ".join(key[1])}");')
                if key[2]:
                    o.line(f'index_2 ("{", ".join(key[2])}");')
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
