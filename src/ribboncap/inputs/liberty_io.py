"""Reading Liberty with liberty-parser, and the kit header's thresholds and units.

The kit's `wire_load_from_area (0, 635, 0_1k);` lines parse without error but liberty-parser reads
the bare name `0_1k` as the number 1.0k, so the table name is lost. quote_bare_names() quotes the
third argument of those lines before parsing; it is the only place that does so.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

_WLFA = re.compile(r"(wire_load_from_area\s*\(\s*[^,()]+,\s*[^,()]+,\s*)([^\s\"(),;]+)(\s*\))")


def quote_bare_names(text: str) -> str:
    return _WLFA.sub(r'\1"\2"\3', text)


def parse_text(text: str):
    return parse_liberty(quote_bare_names(text))


@functools.cache
def parse_file(path: Path):
    return parse_text(Path(path).read_text())


@dataclass(frozen=True)
class Header:
    """Thresholds (fractions of the supply) and units of a Liberty library."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    time_s: float          # seconds per time unit
    cap_f: float           # farads per capacitive_load_unit
    voltage_v: float
    current_a: float
    resistance_ohm: float
    leakage_w: float
    nom_voltage: float
    nom_temperature: float
    time_unit: str
    cap_unit: tuple
    voltage_unit: str
    current_unit: str
    resistance_unit: str
    leakage_unit: str


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumkM]?){base}\s*", str(text).strip('"'), re.IGNORECASE if base == "ohm" else 0)
    if not m:
        raise ValueError(f"unparsed unit '{text}' (expected a number and {base})")
    prefix = m.group(2)
    return float(m.group(1)) * _SCALE[prefix]


def _attr(lib, name: str):
    value = lib[name]
    if value is None:
        raise ValueError(f"Liberty header has no '{name}'")
    return value


def _pct(lib, name: str) -> float:
    return float(_attr(lib, name)) / 100.0


def read_header(lib) -> Header:
    """Thresholds and units from a parsed library group. A missing or unparsed entry raises."""
    cap = None
    for ca in lib.attributes:
        if ca.name == "capacitive_load_unit":
            cap = ca.value
    if cap is None:
        raise ValueError("Liberty header has no 'capacitive_load_unit'")
    cap_val, cap_unit = float(cap[0]), str(cap[1]).strip('"').lower()
    cap_scale = {"ff": 1e-15, "pf": 1e-12}.get(cap_unit)
    if cap_scale is None:
        raise ValueError(f"unparsed capacitive_load_unit {cap}")
    return Header(
        input_rise=_pct(lib, "input_threshold_pct_rise"),
        input_fall=_pct(lib, "input_threshold_pct_fall"),
        output_rise=_pct(lib, "output_threshold_pct_rise"),
        output_fall=_pct(lib, "output_threshold_pct_fall"),
        slew_lower_rise=_pct(lib, "slew_lower_threshold_pct_rise"),
        slew_lower_fall=_pct(lib, "slew_lower_threshold_pct_fall"),
        slew_upper_rise=_pct(lib, "slew_upper_threshold_pct_rise"),
        slew_upper_fall=_pct(lib, "slew_upper_threshold_pct_fall"),
        slew_derate=float(_attr(lib, "slew_derate_from_library")),
        time_s=_unit(_attr(lib, "time_unit"), "s"),
        cap_f=cap_val * cap_scale,
        voltage_v=_unit(_attr(lib, "voltage_unit"), "V"),
        current_a=_unit(_attr(lib, "current_unit"), "A"),
        resistance_ohm=_unit(_attr(lib, "pulling_resistance_unit"), "ohm"),
        leakage_w=_unit(_attr(lib, "leakage_power_unit"), "W"),
        nom_voltage=float(_attr(lib, "nom_voltage")),
        nom_temperature=float(_attr(lib, "nom_temperature")),
        time_unit=str(_attr(lib, "time_unit")).strip('"'),
        cap_unit=(cap_val, cap_unit),
        voltage_unit=str(_attr(lib, "voltage_unit")).strip('"'),
        current_unit=str(_attr(lib, "current_unit")).strip('"'),
        resistance_unit=str(_attr(lib, "pulling_resistance_unit")).strip('"'),
        leakage_unit=str(_attr(lib, "leakage_power_unit")).strip('"'),
    )


def kit_header(pvt_name: str = "typ") -> Header:
    """The header of the kit Liberty for a PVT corner: the thresholds every measurement uses."""
    from ribboncap.inputs import kit
    return read_header(parse_file(kit.liberty_path(pvt_name)))
