"""The characterisation's cell recipes and its sample: which cells (COMB, FFS, TIES, their pins and declared
behaviour), which of them the active sample characterises at a corner (use_sample, sample_name, cells,
tie_cells), the arcs each deck measures (arcs, deck_arcs, deck_key), and the names the configuration gives
(settings: config [characterisation]; corners: config [pvt]; constraint_key, named_misses).
Data only: nothing here builds a deck or runs a tool.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ribboncap.inputs import config, kit
from ribboncap.liberty.liberty_writer import FF

LIB_PREFIX = "ribboncap_spine_"
# Unit of the config keys, by key suffix.
_KEY_UNIT = {"_ns": 1e-9, "_pf": 1e-12}


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class CombSpec:
    cell: str
    inpins: tuple[str, ...]  # one arc per input pin
    outpin: str
    timing_sense: str        # declared; checked against the simulated response
    function: str            # declared; checked against the simulated truth table
    side_level: int = 1      # level (0/1) of the other inputs while one input's arc is measured


@dataclass(frozen=True)
class FFSpec:
    cell: str
    clk: str
    d: str
    rst: str
    q: str
    qn: str | None           # None: the cell has no Q_N (sg13g2_dfrbpq_1)
    ff: FF
    # held input levels (fraction of the supply: before, after the hold time) while a pin's
    # capacitance is measured: D and CLK in the cleared state, CLK low while D moves.
    cap_states: dict = field(default_factory=dict)


COMB = {
    "sg13g2_inv_1": CombSpec("sg13g2_inv_1", ("A",), "Y", "negative_unate", "!A"),
    "sg13g2_buf_4": CombSpec("sg13g2_buf_4", ("A",), "X", "positive_unate", "A"),
    # Yosys' abc needs a library of three or more cell classes: a two-input cell besides inv_1 and buf_4
    "sg13g2_nand2_1": CombSpec("sg13g2_nand2_1", ("A", "B"), "Y", "negative_unate", "!(A&B)", side_level=1),
}
_FF_CAP_STATES = {"D": {"CLK": (0, 0), "RESET_B": (0, 1)},
                  "CLK": {"D": (0, 0), "RESET_B": (0, 1)},
                  "RESET_B": {"D": (0, 0), "CLK": (0, 0)}}


def _dff(cell: str, qn: str | None) -> FFSpec:
    """A rising-edge D flip-flop with an active-low clear (the kit's dfrbp family)."""
    return FFSpec(cell, "CLK", "D", "RESET_B", "Q", qn,
                  FF("IQ", "IQN", next_state="D", clocked_on="CLK", clear="!RESET_B"), cap_states=_FF_CAP_STATES)


FFS = {
    "sg13g2_dfrbp_1": _dff("sg13g2_dfrbp_1", "Q_N"),
    "sg13g2_dfrbp_2": _dff("sg13g2_dfrbp_2", "Q_N"),
    "sg13g2_dfrbpq_1": _dff("sg13g2_dfrbpq_1", None),
}
FF_FUNCTIONS = {"Q": "IQ", "Q_N": "IQN"}


@dataclass(frozen=True)
class TieSpec:
    cell: str
    outpin: str
    level: int               # declared constant (function "1" or "0"); checked against a simulated level


# Constant cells: no input and no timing arc; written with their function so that OpenSTA and Yosys
# read a design that ties a pin through them (the spine ties RESET_B high through sg13g2_tiehi).
TIES = {"sg13g2_tiehi": TieSpec("sg13g2_tiehi", "L_HI", 1)}


# ----------------------------------------------------------------------------- configuration
def settings() -> dict:
    return config.study()["characterisation"]


def corners() -> list[str]:
    """Every PVT corner of config [pvt], in the file's order."""
    names = list(config.study()["pvt"])
    if not names:
        raise CharError("config [pvt] has no corner")
    return names


def lib_name(pvt: str) -> str:
    return f"{LIB_PREFIX}{pvt}"


def si(key: str) -> list[float] | float:
    """A [characterisation] value in SI units, by the unit suffix of its key (_ns, _pf)."""
    for suffix, scale in _KEY_UNIT.items():
        if key.endswith(suffix):
            v = settings()[key]
            return [float(x) * scale for x in v] if isinstance(v, list) else float(v) * scale
    raise CharError(f"[characterisation] {key}: no unit suffix")


# The sample being characterised: "ci" (config [characterisation.samples.ci]: the cells of each corner
# named there) or "all" (every cell of [characterisation].cells at every corner). The main job sets
# "all" (use_sample) before anything is characterised; tests keep "ci".
_SAMPLE = ["ci"]


def use_sample(name: str) -> None:
    if name != "all" and name not in settings().get("samples", {}):
        raise CharError(f"no characterisation sample {name!r} (config [characterisation.samples])")
    _SAMPLE[0] = name


def sample_name() -> str:
    return _SAMPLE[0]


def sample_cells(pvt: str) -> list[str]:
    """The cells of [characterisation].cells that the active sample characterises at this corner."""
    names = list(settings()["cells"])
    if sample_name() == "all":
        return names
    per = settings()["samples"][sample_name()]["cells"]
    if pvt not in per:
        raise CharError(f"[characterisation.samples.{sample_name()}.cells] names no cell list for {pvt}")
    bad = [c for c in per[pvt] if c not in names]
    if bad:
        raise CharError(f"sample cells {bad} are not in [characterisation].cells")
    return [c for c in names if c in per[pvt]]


def cells(pvt: str = "typ") -> list[str]:
    names = sample_cells(pvt) + list(settings().get("extra_cells", []))
    for c in names:
        kit.check_cell(c, pvt)
        if c not in COMB and c not in FFS:
            raise CharError(f"no characterisation recipe for {c}")
    return names


def tie_cells(pvt: str = "typ") -> list[str]:
    """The constant cells of [characterisation].tie_cells, checked against the kit."""
    names = list(settings().get("tie_cells", []))
    for c in names:
        kit.check_cell(c, pvt)
        if c not in TIES:
            raise CharError(f"no constant-cell recipe for {c}")
    return names


def outputs(spec: FFSpec) -> list[str]:
    """The flop's output pins: Q, and Q_N where the cell has it."""
    return [spec.q] + ([spec.qn] if spec.qn else [])


def input_pins(cell: str) -> list[str]:
    if cell in COMB:
        return list(COMB[cell].inpins)
    if cell in FFS:
        s = FFS[cell]
        return [s.d, s.clk, s.rst]
    raise CharError(f"no characterisation recipe for {cell}")


def arcs(cell: str) -> list[str]:
    """Related pins of a cell's arcs."""
    if cell in COMB:
        return list(COMB[cell].inpins)
    if cell in FFS:
        return [FFS[cell].clk, FFS[cell].rst]
    raise CharError(f"no characterisation recipe for {cell}")


def deck_arcs(cell: str) -> dict[str, list[str]]:
    """{deck key: related pins measured by that deck}: one deck per related pin (a flip-flop: CLK,
    and RESET_B). A deck that measured several would be listed here; a RESET_B fall after further CLK
    rises in the CLK deck stopped ngspice (timestep too small) at two typ points, so they stay apart."""
    if cell in COMB:
        return {ip: [ip] for ip in COMB[cell].inpins}
    if cell in FFS:
        return {FFS[cell].clk: [FFS[cell].clk], FFS[cell].rst: [FFS[cell].rst]}
    raise CharError(f"no characterisation recipe for {cell}")


def deck_key(cell: str, related: str) -> str:
    for key, rels in deck_arcs(cell).items():
        if related in rels:
            return key
    raise CharError(f"{cell}: no arc from {related}")


def constraint_key(cell: str, arc, pvt: str) -> str:
    """The name of a constraint arc at a corner, as config [characterisation.constraint_misses] names it."""
    return f"{cell}/{arc.name}@{pvt}"


def named_misses() -> dict[str, str]:
    """{arc key: reason} of config [characterisation.constraint_misses]."""
    return dict(settings().get("constraint_misses", {}))
