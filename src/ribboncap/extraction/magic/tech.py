"""The capacitance coefficients the kit's Magic extraction tech declares, for one layer against one reference.

Source: the kit's Magic extract tech (ihp-sg13g2, libs.tech/magic), extract style "ngspice", the typical
variant only: the lines after the line `variants ()` up to the next `variants` line. Units as the tech's
own header comment states them: aF/um^2 for area terms, aF/um for perimeter and sidewall terms
(`units microns`).

Statements read (found by keyword, type list and plane names, never by position in the file):
- `defaultareacap T P value`: area C of types T on plane P to the substrate.
- `defaultperimeter T P value`: fringe C per um of edge of T to the substrate.
- `defaultoverlap T1 P1 T2 P2 value`: area C where T1 (on P1) lies over T2 (on P2). The first pair is the
  upper one: every "metalN->subs" group of the tech lists the metal first and the substrate (pwell well)
  second, and every "metalN->metalM" group lists the upper metal first.
- `defaultsideoverlap T1 P1 T2 P2 value`: fringe C per um of an edge of T1 to T2 lying below or above it.
  The first pair is the edge: a "metalN->metalM" group holds two such lines, N's edge down to M and M's
  edge up to N (metal2->metal1: 49.543 from Metal2 edges, 31.073 from Metal1 edges); the substrate
  appears only second (its "edge" carries no fringe); and the header comment says the default statements
  "take care of the reflexive sideoverlap definitions".
- `defaultsidewall T P value offset`: coupling per um between facing edges of T at separation s,
  value / (s + offset).

Which statement gives a layer's terms against a reference (layer_terms):
- substrate:         area = defaultareacap(layer),         fringe = defaultperimeter(layer)
- plane below (B):   area = defaultoverlap(layer over B),  fringe = defaultsideoverlap(layer edge -> B)
- plane above (U):   area = defaultoverlap(U over layer),  fringe = defaultsideoverlap(layer edge -> U)
Below or above is decided by the tech's own `planeorder` statements.

Layer names: GatPoly is Magic's `allpoly` on the `active` plane (the tech's poly types lie on the active
plane; its gatpoly group reads `allpoly active`); Metal1..Metal5 are allm1/metal1 .. allm5/metal5;
TopMetal1 is allm6/metal6. A type list such as `allm5,*mimcap` matches allm5.
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ribboncap.inputs import config, kit

SUBSTRATE = "substrate"
TYPICAL_BLOCK = "variants ()"
MAGIC_TYPES = {
    "GatPoly": ("allpoly", "active"),
    "Metal1": ("allm1", "metal1"),
    "Metal2": ("allm2", "metal2"),
    "Metal3": ("allm3", "metal3"),
    "Metal4": ("allm4", "metal4"),
    "Metal5": ("allm5", "metal5"),
    "TopMetal1": ("allm6", "metal6"),
}
# keyword -> number of numeric fields after the type/plane names (sidewall: value and offset)
_FORMS = {
    "defaultareacap": (1, 1),
    "defaultperimeter": (1, 1),
    "defaultoverlap": (2, 1),
    "defaultsideoverlap": (2, 1),
    "defaultsidewall": (1, 2),
}


class MagicTechError(ValueError):
    """The extract tech cannot give the asked value."""


class TechBlockError(MagicTechError):
    """The typical-variant block is missing, repeated or not closed."""


class TechLineError(MagicTechError):
    """A statement is missing, repeated or unreadable."""


@dataclass(frozen=True)
class LayerTerms:
    layer: str
    reference: str
    direction: str          # "substrate", "below" or "above": where the reference lies
    area: float             # aF/um^2
    fringe: float           # aF/um of edge
    statements: tuple[str, str]


def tech_path() -> Path:
    """The kit's Magic extraction tech, config [layout] magic_extract_tech (relative to the kit root)."""
    path = kit.root() / config.study()["layout"]["magic_extract_tech"]
    if not path.is_file():
        raise TechBlockError(f"kit file missing: {path}")
    return path


@functools.cache
def _kit_text() -> str:
    return tech_path().read_text()


def _text(text: str | None) -> str:
    return _kit_text() if text is None else text


def typical_block(text: str | None = None) -> tuple[str, ...]:
    """The lines after the one line `variants ()` up to the next `variants` line (not included)."""
    lines = _text(text).splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.strip() == TYPICAL_BLOCK]
    if len(starts) != 1:
        raise TechBlockError(f"{len(starts)} lines '{TYPICAL_BLOCK}' in the extract tech (one expected)")
    for j in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*variants\b", lines[j]):
            return tuple(lines[starts[0] + 1:j])
    raise TechBlockError(f"block '{TYPICAL_BLOCK}' is not closed by a following 'variants' line")


def _magic(layer: str) -> tuple[str, str]:
    if layer not in MAGIC_TYPES:
        raise MagicTechError(f"layer {layer!r} has no Magic type (known: {sorted(MAGIC_TYPES)})")
    return MAGIC_TYPES[layer]


def _find(keyword: str, names: tuple[str, ...], text: str | None) -> tuple[float, ...]:
    """Numbers of the one statement `keyword` whose type lists and planes match names
    ((type, plane) or (type, plane, othertype, otherplane))."""
    n_names, n_values = _FORMS[keyword]
    n_values_allowed = {n_values, 1}          # defaultsidewall: Magic's offset may be left out
    found = []
    for ln in typical_block(text):
        tok = ln.split("#", 1)[0].split()
        if not tok or tok[0] != keyword or len(tok) < 1 + 2 * n_names:
            continue
        if not _names_match(tok[1:1 + 2 * n_names], names):
            continue
        if len(tok) - 1 - 2 * n_names not in n_values_allowed:
            raise TechLineError(f"unreadable statement: {ln.strip()!r}")
        found.append((ln.strip(), tok[1 + 2 * n_names:]))
    if len(found) != 1:
        raise TechLineError(f"{len(found)} statements '{keyword} {' '.join(names)}' in the typical block"
                            f" (one expected){': ' + repr([f[0] for f in found]) if found else ''}")
    line, raw = found[0]
    try:
        values = tuple(float(v) for v in raw)
    except ValueError:
        raise TechLineError(f"unreadable number in {line!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise TechLineError(f"non-finite number in {line!r}")
    if keyword == "defaultsidewall" and len(values) == 1:
        values = values + (0.0,)              # Magic's offset is optional and 0 when absent
    return values


def _names_match(tokens: list[str], names: tuple[str, ...]) -> bool:
    for k in range(0, len(names), 2):
        if names[k] not in tokens[k].split(",") or tokens[k + 1] != names[k + 1]:
            return False
    return True


def areacap(layer: str, text: str | None = None) -> float:
    return _find("defaultareacap", _magic(layer), text)[0]


def perimeter(layer: str, text: str | None = None) -> float:
    return _find("defaultperimeter", _magic(layer), text)[0]


def overlap(upper: str, lower: str, text: str | None = None) -> float:
    """Area C of upper lying over lower, aF/um^2."""
    return _find("defaultoverlap", _magic(upper) + _magic(lower), text)[0]


def sideoverlap(edge_layer: str, other: str, text: str | None = None) -> float:
    """Fringe C per um of an edge of edge_layer to other (below or above it), aF/um."""
    return _find("defaultsideoverlap", _magic(edge_layer) + _magic(other), text)[0]


def sidewall(layer: str, text: str | None = None) -> tuple[float, float]:
    """(value aF, offset um) of the coupling value / (s + offset) between facing edges of layer."""
    value, offset = _find("defaultsidewall", _magic(layer), text)
    return value, offset


def plane_order(plane: str, text: str | None = None) -> int:
    """The tech's `planeorder` number of a Magic plane (higher lies above)."""
    hits = re.findall(rf"^\s*planeorder\s+{re.escape(plane)}\s+(\S+)\s*$", _text(text), re.MULTILINE)
    if len(hits) != 1:
        raise TechLineError(f"{len(hits)} 'planeorder {plane}' statements in the extract tech (one expected)")
    try:
        return int(hits[0])
    except ValueError:
        raise TechLineError(f"unreadable planeorder for {plane}: {hits[0]!r}") from None


def layer_terms(layer: str, reference: str, text: str | None = None) -> LayerTerms:
    """The declared area and fringe coefficients of layer against reference ("substrate" or a layer name)."""
    if reference == SUBSTRATE:
        _magic(layer)
        return LayerTerms(layer, reference, "substrate", areacap(layer, text), perimeter(layer, text),
                          ("defaultareacap", "defaultperimeter"))
    lo, ro = plane_order(_magic(layer)[1], text), plane_order(_magic(reference)[1], text)
    if lo == ro:
        raise MagicTechError(f"{layer} and {reference} lie on planes of the same order")
    if ro < lo:
        return LayerTerms(layer, reference, "below", overlap(layer, reference, text),
                          sideoverlap(layer, reference, text), ("defaultoverlap", "defaultsideoverlap"))
    return LayerTerms(layer, reference, "above", overlap(reference, layer, text),
                      sideoverlap(layer, reference, text), ("defaultoverlap", "defaultsideoverlap"))
