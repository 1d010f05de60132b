"""The main job: every stage of the spine once, in the order data flows.

kit and spec -> layouts (KLayout) -> extraction (Magic) -> methods -> SPEF and decks -> ngspice,
OpenSTA and Yosys runs -> measures -> Liberty and reports. Each stage is memoised in its own module,
so a test session and this flow compute each once per process.
"""
from __future__ import annotations

from ribboncap.inputs import paths


def layouts() -> dict:
    """Redraw the test structures into the build folder and check them against tests/cases/."""
    from ribboncap.layouts import layout
    drawn = layout.redraw(paths.build_dir() / "layout")
    committed = layout.committed_all()
    differ = [k for k, p in drawn.items() if p.read_bytes() != committed[k].read_bytes()]
    if differ:
        raise RuntimeError(f"redrawn GDS differ from tests/cases/: {sorted(differ)}")
    return drawn


def run_all() -> dict:
    from ribboncap.decks import xtmodel
    from ribboncap.extraction import extract
    from ribboncap.liberty import liberty_stage
    from ribboncap.methods import capcompare
    from ribboncap.timing import sta
    res: dict = {}
    res["layouts"] = layouts()
    res["caps"] = extract.spine_caps()
    res["capcompare"] = capcompare.compare_spine(record=True)
    res["xtalk"] = xtmodel.run_gates()
    res["liberty"] = liberty_stage.run()
    res["sta"] = sta.spine_sta()
    gate_verdicts = [res["xtalk"]["xt_unseen"], res["xtalk"]["glitch"], res["sta"]["verdict"],
                     *res["liberty"]["gates"]]
    res["gates"] = gate_verdicts
    res["gates_passed"] = all(v.passed for v in gate_verdicts)
    return res
