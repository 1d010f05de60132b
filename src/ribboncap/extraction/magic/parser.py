"""Parser of the SPICE netlist Magic's ext2spice writes for a test structure: capacitors only.

Every non-comment line must be a capacitor line; the header must name the kit's technology; each
labelled net must appear; the substrate node is Magic's $SUB, written by ext2spice without its trailing
"!" ("sub"), and both spellings are accepted as the substrate and nothing else is. Magic's C lines come
out in a different order from run to run: the parser sorts them and sums by net (to the substrate) and
by net pair (between nets).

A lone net over bare substrate (no other net) is written by Magic with a trailing `**FLOATING` marker
(`C0 V sub 1.5f **FLOATING`): that marker, and only that one, may follow the value; the line is a
capacitor like any other.

A value Magic did not write is not reported, never 0: a net with no capacitor to the substrate has
ground None, and a net pair with no capacitor between them has coupling None (with this kit's tech Magic
reports no coupling between second neighbours, such as A-B with V between them).
"""
from __future__ import annotations

import re

from ribboncap.inputs import config


class ExtractError(RuntimeError):
    pass


FLOATING = "**FLOATING"      # ext2spice's marker after the value of a lone net's capacitor to the substrate
_SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value_f(text: str) -> float:
    m = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afpnum]?)", text.strip(), re.IGNORECASE)
    if not m:
        raise ExtractError(f"unparsed capacitor value: {text!r}")
    return float(m.group(1)) * _SUFFIX[m.group(2).lower()]


def pair_key(a: str, b: str, nets: tuple[str, ...]) -> str:
    order = {n: i for i, n in enumerate(nets)}
    x, y = sorted((a, b), key=order.get)
    return f"{x}-{y}"


def parse_netlist(text: str | None, sub: str, nets: tuple[str, ...]) -> dict:
    """{"ground": {net: F or None}, "coupling": {"X-Y": F or None}} for every net and net pair, in the
    order of nets. Anything unexpected raises ExtractError."""
    if text is None:
        raise ExtractError("Magic wrote no netlist")
    tech = config.study()["kit"]["name"]
    lines = text.splitlines()
    if not lines or not re.search(rf"technology:\s*{re.escape(tech)}\b", lines[0]):
        raise ExtractError(f"netlist header does not name technology {tech}: {lines[:1]}")
    sub_names = {sub, sub.rstrip("!")}
    caps: list[tuple[str, str, float]] = []
    for ln in lines[1:]:
        s = ln.strip()
        if not s or s.startswith("*") or s.lower() == ".end":
            continue
        parts = s.split()
        if len(parts) == 5 and parts[4] == FLOATING:
            parts = parts[:4]
        if len(parts) != 4 or not parts[0].upper().startswith("C"):
            raise ExtractError(f"unparsed netlist line: {ln!r}")
        caps.append((parts[1], parts[2], value_f(parts[3])))
    if not caps:
        raise ExtractError("netlist holds no capacitors")
    seen = {n for a, b, _ in caps for n in (a, b)}
    for net in nets:
        if net not in seen:
            raise ExtractError(f"net '{net}' missing from Magic's netlist (label dropped or not drawn)")
    unknown = seen - set(nets) - sub_names
    if unknown:
        raise ExtractError(f"netlist names nodes that are neither labelled nets nor $SUB: {sorted(unknown)}")
    ground: dict[str, float | None] = {n: None for n in nets}
    coupling: dict[str, float | None] = {f"{a}-{b}": None for i, a in enumerate(nets) for b in nets[i + 1:]}
    for a, b, c in sorted(caps):
        if a in sub_names and b in sub_names:
            raise ExtractError(f"capacitor from substrate to substrate: {a} {b}")
        if a == b:
            raise ExtractError(f"capacitor from a net to itself: {a}")
        if a in sub_names or b in sub_names:
            net = b if a in sub_names else a
            ground[net] = (ground[net] or 0.0) + c
        else:
            key = pair_key(a, b, nets)
            coupling[key] = (coupling[key] or 0.0) + c
    return {"ground": ground, "coupling": coupling}
