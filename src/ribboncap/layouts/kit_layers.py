"""GDS layer and datatype pairs of the kit, and how Magic's GDS input reads them.

Read where the kit installs them (paths relative to the kit root, from config [layout]):
- the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp): each entry names a layer and
  purpose ("Metal2.drawing", "Metal2.text", "GatPoly.drawing") and gives its source "layer/datatype".
  The kit's KLayout stream map (sg13g2.map) gives the same pairs for Metal1..TopMetal2 but has no
  GatPoly line, so the layer properties are the one source read for every layer; tests compare the
  metal pairs with the map.
- Magic's GDS input rules (libs.tech/magic/ihp-sg13g2-cifin.tech): `calma NAME layer datatype` names a
  pair; a block `layer <magic layer> NAME,NAME2,...` forms a Magic layer from named pairs, and its
  `labels NAME [text|port]` lines say which pairs' texts become labels on that Magic layer.

A label is drawn on the first of the layer's purposes in LABEL_PURPOSES whose pair Magic reads as a
label (a `labels` line that is plain or `text`, not `port`) of the same Magic layer that the drawing pair
forms. For Metal1..Metal5 and TopMetal1 that is the `.text` purpose (datatype 25); GatPoly has no text
purpose in the kit, and Magic reads texts on its drawing pair (`labels POLY` in the poly block), so its
labels go on the drawing pair. A text on a pair Magic does not read as a label is dropped silently by
Magic; label_pair() raises instead.
"""
from __future__ import annotations

import functools
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from ribboncap.inputs import config, kit

LABEL_PURPOSES = ("text", "drawing")


class KitLayerError(ValueError):
    pass


def _kit_path(key: str) -> Path:
    path = kit.root() / config.study()["layout"][key]
    if not path.is_file():
        raise KitLayerError(f"kit file missing: {path}")
    return path


@functools.cache
def _properties(path: Path) -> dict[str, tuple[int, int]]:
    pairs: dict[str, tuple[int, int]] = {}
    for prop in ET.parse(path).getroot().iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        if not name or not source:
            continue
        m = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source)
        if m:
            pairs.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    if not pairs:
        raise KitLayerError(f"{path}: no layer entries read")
    return pairs


def properties() -> dict[str, tuple[int, int]]:
    """{"Metal2.drawing": (10, 0), ...} from the kit's KLayout layer properties."""
    return _properties(_kit_path("klayout_layer_properties"))


def pair(layer: str, purpose: str) -> tuple[int, int]:
    key = f"{layer}.{purpose}"
    table = properties()
    if key not in table:
        raise KitLayerError(f"{key} is not in the kit's KLayout layer properties")
    return table[key]


@functools.cache
def _cifin(path: Path) -> tuple[dict, dict]:
    """(calma names {NAME: (layer, datatype)}, Magic layer blocks {magic layer: {"sources": [...],
    "labels": {NAME: kind}}}) of the first style of Magic's GDS input rules."""
    text = path.read_text()
    calma: dict[str, tuple[int, int]] = {}
    for m in re.finditer(r"^\s*calma\s+(\w+)\s+(\d+)\s+(\d+)\s*$", text, re.MULTILINE):
        calma.setdefault(m.group(1), (int(m.group(2)), int(m.group(3))))
    blocks: dict[str, dict] = {}
    current = None
    for ln in text.splitlines():
        m = re.match(r"^\s*layer\s+(\w+)\s+(\S+)\s*$", ln)
        if m:
            current = None
            if m.group(1) in blocks:       # a later style redefines the layer: the first style is read
                continue
            current = blocks[m.group(1)] = {"sources": m.group(2).split(","), "labels": {}}
            continue
        if re.match(r"^\s*(style|templayer|calma|end)\b", ln):
            current = None
            continue
        m = re.match(r"^\s*labels\s+(\w+)(?:\s+(\w+))?\s*$", ln)
        if m and current is not None:
            current["labels"][m.group(1)] = m.group(2) or "plain"
    if not calma or not blocks:
        raise KitLayerError(f"{path}: no calma or layer lines read")
    return calma, blocks


def cifin() -> tuple[dict, dict]:
    return _cifin(_kit_path("magic_cifin"))


def _calma_names(p: tuple[int, int]) -> list[str]:
    return [n for n, v in cifin()[0].items() if v == p]


def magic_layer_of_drawing(layer: str) -> str:
    """The Magic layer that the drawing pair of `layer` forms: the first block, in the file's order, whose
    first source is the pair's calma name (later blocks such as `layer rm1 MET1` / `and MET1RES` carve
    special types out of the same pair)."""
    names = _calma_names(pair(layer, "drawing"))
    found = [ml for ml, b in cifin()[1].items() if b["sources"][0] in names]
    if not found:
        raise KitLayerError(f"{layer}.drawing {pair(layer, 'drawing')}: no Magic layer formed from it")
    return found[0]


def magic_layer_of_label(p: tuple[int, int]) -> list[str]:
    """Magic layers whose block reads texts on pair p as plain or text labels."""
    names = _calma_names(p)
    return [ml for ml, b in cifin()[1].items()
            if any(n in b["labels"] and b["labels"][n] in ("plain", "text") for n in names)]


def label_pair(layer: str) -> tuple[int, int]:
    """The pair a label of `layer` is drawn on (see the module docstring); raises if Magic would drop it."""
    target = magic_layer_of_drawing(layer)
    for purpose in LABEL_PURPOSES:
        try:
            p = pair(layer, purpose)
        except KitLayerError:
            continue
        if target in magic_layer_of_label(p):
            return p
    raise KitLayerError(f"{layer}: no purpose of {LABEL_PURPOSES} is read by Magic as a label of {target}")


def drawing_pair(layer: str) -> tuple[int, int]:
    return pair(layer, "drawing")
