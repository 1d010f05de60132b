"""The main job: every stage of the spine once, in the order data flows.

kit and spec -> layouts (KLayout) -> extraction (Magic) -> methods -> SPEF and decks -> ngspice,
OpenSTA and Yosys runs -> measures -> Liberty and reports. Each stage is memoised in its own module,
so a test session and this flow compute each once per process.
"""
from __future__ import annotations

from ribboncap.inputs import paths


def layouts(sample: str) -> dict:
    """Redraw the sample's test structures into the build folder and check them against tests/cases/."""
    from ribboncap.layouts import layout, structures
    which = structures.sample(sample)
    drawn = layout.redraw(paths.build_dir() / "layout", which)
    committed = layout.committed_all(which)
    differ = [k for k, p in drawn.items() if p.read_bytes() != committed[k].read_bytes()]
    if differ:
        raise RuntimeError(f"redrawn GDS differ from tests/cases/: {sorted(differ)}")
    return drawn


def sta_gates(sta_result: dict) -> list:
    """The STA stage's accuracy gates (ribboncap.timing.sta.spine_sta's result): accuracy.paths (Magic's
    path delays and capture clock latencies) and sta.vs_ngspice (setup and hold slacks of the project's
    Liberty against coupled ngspice)."""
    return [sta_result["verdict"], sta_result["slack_check"]["verdict"]]


def run_all(sample: str = "ci", command: str | None = None) -> dict:
    """Every stage once. sample: the structures of the capacitance study ("all" for the main job's 135,
    "ci" for the sample config [capacitance.samples.ci] names); command: what the recorded figures of the
    capacitance study name as their maker."""
    command = command or ("ribboncap run" + ("" if sample == "all" else f" --sample {sample}"))
    from ribboncap.decks import bench, xtmodel
    from ribboncap.liberty import characterise, liberty_stage
    from ribboncap.methods import capcompare, fieldcompare
    from ribboncap.timing import sta
    res: dict = {"sample": sample}
    characterise.use_sample(sample)       # "all": every cell and constraint arc at every corner
    res["layouts"] = layouts(sample)
    res["capstudy"] = capcompare.run_study(sample, command=command)
    res["field"] = fieldcompare.run(res["capstudy"], sample=sample, command=command)
    res["caps"] = bench.spine_caps()
    res["xtalk"] = xtmodel.run_gates()
    res["liberty"] = liberty_stage.run()
    res["sta"] = sta.spine_sta()
    gate_verdicts = [res["xtalk"]["xt_unseen"], res["xtalk"]["glitch"], res["field"]["misses_check"],
                     *sta_gates(res["sta"]), *res["liberty"]["gates"]]
    res["gates"] = gate_verdicts
    res["gates_passed"] = all(v.passed for v in gate_verdicts)
    return res
