"""Magic's capacitances of the test structures: one Magic run per structure through a pool, then per
net pair, per unit length and the line-end term.

- extract_all(structures): Magic on each committed GDS (ribboncap.extraction.extract.extract_gds), one run
  folder per structure under build_dir()/extract/, runs spread over a thread pool of runlog.workers()
  (one Magic process per thread), memoised by structure within the process.
- rows(family, extracted): per-unit-length values (aF/um) of each spacing of a family from the difference
  of its two per-length structures ([capacitance].per_length_lengths_um: 200 um and 50 um), so that the
  line ends cancel: C' = (C(200) - C(50)) / 150 um. Per line (A, V, B): C to the substrate and to each plane
  of the structure; per line pair: coupling. A value Magic did not report at either length is None
  ("not reported by Magic"), never 0.
- line_ends(family, extracted): the line-end term the short structure gives: C(10) - 10 um x C' (aF).
- line_caps(family, length): the whole line's C over its drawn length (line ends included), for the
  crosstalk bench and the SPEF, which model a line of that length.
"""
from __future__ import annotations

import threading
from concurrent.futures import ThreadPoolExecutor

from ribboncap import runlog
from ribboncap.acceptance import trace
from ribboncap.extraction import extract
from ribboncap.inputs import config, paths
from ribboncap.layouts import layout
from ribboncap.layouts.structures import LINES, PLANE_NET, Family, Structure, make

AF = 1e-18

_lock = threading.Lock()
_done: dict[Structure, dict] = {}


def extract_one(s: Structure) -> dict:
    """Magic's parse of one committed structure: {"ground": {net: F|None}, "coupling": {pair: F|None}, "sub"}."""
    trace.touch(s.family.item_id)
    with _lock:
        if s in _done:
            return _done[s]
    import time
    t0 = time.perf_counter()
    parsed = extract.extract_gds(layout.committed_path(s), s.cell, paths.build_dir() / "extract" / s.name, s.nets)
    parsed["magic_s"] = time.perf_counter() - t0
    with _lock:
        _done[s] = parsed
    return parsed


def extract_all(structures: list[Structure]) -> dict[Structure, dict]:
    """Magic on every structure, through the pool; any failure raises (no structure is left out silently)."""
    todo = sorted(set(structures), key=lambda s: s.name)
    out: dict[Structure, dict] = {}
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = {s: pool.submit(extract_one, s) for s in todo}
        for i, s in enumerate(todo, 1):
            out[s] = futures[s].result()
            runlog.progress("Magic extraction", i, len(todo))
    return out


def _terms(s: Structure, parsed: dict) -> dict:
    """Farads per line and reference, per line pair: {"cg": {line: {ref: F|None}}, "cm": {pair: F|None}}."""
    cg = {}
    for line in LINES:
        refs = {"substrate": parsed["ground"][line]}
        for role, _ in s.planes:
            refs[role] = parsed["coupling"][f"{line}-{PLANE_NET[role]}"]
        cg[line] = refs
    cm = {p: parsed["coupling"][p] for p in ("A-V", "V-B", "A-B")}
    return {"cg": cg, "cm": cm}


def _diff(long_f, short_f, dl_um):
    if long_f is None or short_f is None:
        return None
    return (long_f - short_f) / AF / dl_um


def rows(family: Family, extracted: dict[Structure, dict]) -> list[dict]:
    """One row per spacing of the family found in `extracted` at both per-length lengths."""
    short_l, long_l = sorted(float(x) for x in config.study()["capacitance"]["per_length_lengths_um"])
    trace.touch(family.item_id)
    out = []
    for k in config.study()["structures"]["spacing_multiples"]:
        ss, sl = make(family, k, short_l), make(family, k, long_l)
        if ss not in extracted or sl not in extracted:
            continue
        ts, tl = _terms(ss, extracted[ss]), _terms(sl, extracted[sl])
        dl = long_l - short_l
        out.append({"layer": family.layer, "surrounding": family.surrounding, "spacing_multiple": int(k),
                    "width_um": sl.width_um, "space_um": sl.space_um, "planes": dict(sl.planes),
                    "cg": {ln: {r: _diff(tl["cg"][ln][r], ts["cg"][ln][r], dl) for r in tl["cg"][ln]} for ln in LINES},
                    "cm": {p: _diff(tl["cm"][p], ts["cm"][p], dl) for p in tl["cm"]}})
    return out


def line_ends(family: Family, extracted: dict[Structure, dict], rows_: list[dict]) -> list[dict]:
    """Line-end term (aF, both ends of a line together) of each spacing whose short structure ran:
    C(10) - 10 um x C'. None where either value was not reported."""
    length = float(config.study()["capacitance"]["line_end_length_um"])
    by_k = {r["spacing_multiple"]: r for r in rows_}
    out = []
    for k, r in sorted(by_k.items()):
        s = make(family, k, length)
        if s not in extracted:
            continue
        t = _terms(s, extracted[s])

        def end(c_f, per_um):
            return None if c_f is None or per_um is None else c_f / AF - length * per_um
        out.append({"layer": family.layer, "surrounding": family.surrounding, "spacing_multiple": k,
                    "length_um": length,
                    "cg": {ln: {ref: end(t["cg"][ln][ref], r["cg"][ln][ref]) for ref in t["cg"][ln]} for ln in LINES},
                    "cm": {p: end(t["cm"][p], r["cm"][p]) for p in t["cm"]}})
    return out


def victim_ground(row: dict, line: str = "V") -> float:
    """A line's C to ground per unit length: the sum of the terms Magic reported (substrate and planes)."""
    vals = [v for v in row["cg"][line].values() if v is not None]
    if not vals:
        raise extract.ExtractError(f"{row['layer']} {row['surrounding']} s{row['spacing_multiple']}x: "
                                   f"Magic reported no ground capacitance for {line}")
    return float(sum(vals))


def line_caps(family: Family, length_um: float) -> dict[int, dict]:
    """Each spacing's whole-line capacitances over the drawn length (line ends included), aF/um:
    {"cg_af_um": {line: C to every ground}, "cm_af_um": {"A-V", "V-B", "A-B": None where Magic reports
    none}, "length_um", "width_um", "space_um", "gds", "sub"}."""
    out = {}
    structs = [make(family, k, length_um) for k in config.study()["structures"]["spacing_multiples"]]
    ext = extract_all(structs)
    for s in structs:
        t = _terms(s, ext[s])
        cg = {ln: sum(v for v in t["cg"][ln].values() if v is not None) / AF / length_um for ln in LINES}
        cm = {p: (None if v is None else v / AF / length_um) for p, v in t["cm"].items()}
        out[s.spacing_multiple] = {"cg_af_um": cg, "cm_af_um": cm, "length_um": length_um, "width_um": s.width_um,
                                   "space_um": s.space_um, "gds": s.gds_name, "sub": ext[s]["sub"]}
    return out

