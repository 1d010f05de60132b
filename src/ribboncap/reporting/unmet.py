"""The list of unmet figures: every items.toml ID not yet built, and every figure not yet met.

An ID counts as built only when build/built.json, written at the end of the last test session, lists
it: a test claims an ID with `@pytest.mark.builds("id")`, and the session counts the claim only when
the test passed and touched that ID's anchors (ribboncap.reporting.anchors). Without that file every ID
is listed as not built. An ID that NOT_BUILT gives a reason for is listed whatever the file says: a test
session in which a passed test claims it fails (ribboncap.reporting.anchors.judge). ci.time is counted by CI's own
record of its wall time (build/ci_time.json, written by `ribboncap check-time`), never by a test. Accuracy gates are never on this list: they fail CI when missed.
Figures to reach (gate=False in build/figures.json, which the test session and `ribboncap run` each
start afresh) stand here with their measured value until met.
"""
from __future__ import annotations

from ribboncap.acceptance import figures
from ribboncap.inputs import config, paths
from ribboncap.reporting import anchors, ci_record

# Counted by CI's own record of its wall time (ribboncap.reporting.ci_record), never by a test's claim.
CI_TIME = "ci.time"

# Why an item is not built yet, where the reason is more than "a later issue". A test that claims one of
# these fails the test session (tests/conftest.py passes this to ribboncap.reporting.anchors.judge).
NOT_BUILT: dict[str, str] = {
    "analysis.typical": "the typical pair (typ PVT, nominal geometry) is configured and compared with the "
                        "specification, but no stage resolves it yet: the bench runs typ with Magic's drawn "
                        "geometry directly",
    "spef.magic": ("written at nominal drawn geometry only: Magic extracts the drawn layout, so it can't give "
                  "the delay or race geometry (corner widths are off the 5 nm grid; thickness is the tech's); its "
                  "nominal SPEF stands in place of both in the STA table"),
    "spef.three_conductor": ("written at nominal and race geometry; not at delay geometry: at 1x spacing the delay "
                            "corner's spacing (0.186 um) lies below its table's span (0.21-0.84 um), which it does "
                            "not extrapolate (OutsideTableError), so its setup analysis pair is not run"),
    "sta.shift_register": "two flops of sg13g2_dfrbp_1 only; the other victim cells are not in the design",
    "sta.slack": ("setup and hold slacks per SPEF with the kit's Liberty and with the project's (its setup_rising "
                 "and hold_rising arcs of sg13g2_dfrbp_1 at slow and fast); Magic's slacks are at nominal "
                 "geometry in place of delay and race; three_conductor has no setup slack at delay geometry"),
    "sta.vs_ngspice": ("path delays and capture clock latencies of every method compared with coupled ngspice "
                       "(accuracy.paths for Magic, figures sta.paths.<method>); setup and hold slacks compared for "
                       "Magic's SPEF only, at its nominal pair in place of delay and race geometry, with the project's "
                       "Liberty (the accuracy gate sta.vs_ngspice; the kit's Liberty is reported as a finding); the "
                       "other methods' slacks are not run in ngspice"),
    "accuracy.lib_kit_median": ("the plain-netlist half (25 %) is a gate of CI and of the main job; the extracted "
                                "half (10 %, accuracy.lib_kit_median_rel_extracted) does not exist: no cell views "
                                "extracted with parasitics are characterised"),
    "liberty.sg13g2_dfrbp_1": ("clk-to-q, clear and pin capacitances at every corner, setup_rising and hold_rising at "
                               "slow and fast, setup_rising, recovery, removal and the pulse widths at typ are "
                               "characterised and gated in CI (config [characterisation.samples.ci]); hold_rising at "
                               "typ is not; the main job (`ribboncap run`) characterises every arc at every corner, "
                               "which no test builds"),
    "liberty.sg13g2_dfrbp_2": ("characterised and gated (delay, clear, pin capacitance and constraint arcs at every "
                               "corner) by the main job only; CI writes its delay, clear and pin-capacitance tables at "
                               "typ and slow for the case c-qn-condition (config [characterisation.samples.ci_case]) "
                               "without gating them, so no test builds it"),
    "liberty.sg13g2_dfrbpq_1": ("characterised (delay, clear, pin capacitance and constraint arcs at every corner) "
                                "by the main job only; CI's sample does not hold it (left out so that CI ends within "
                                "the specification's time on 2 cores), so no test builds it"),
    "bench.sg13g2_dfrbp_1.D.sg13g2_inv_1": "the spine drives the victim with sg13g2_buf_4 only",
    "capture.sg13g2_dfrbp_1": "the capture check is not built",
}

# Figures to reach that every full build measures; a build that did not measure one lists it.
EXPECTED_FIGURES: list[str] = [
    "cap.median.single_wire",
    "cap.median.two_wire",
    "cap.median.area_perimeter",
    "cap.median.three_conductor",
    "xt.unseen_slew",
    "sta.paths.single_wire",
    "sta.paths.two_wire",
    "sta.paths.area_perimeter",
    "sta.paths.three_conductor",
    "sta.paths.field",
]


def expected_figures() -> list[str]:
    """EXPECTED_FIGURES, the independent check's figure of every family and quantity (Magic against
    the 2-D field solution, ribboncap.methods.fieldcompare) and the delay step convergence across the grid's other
    two corners at every corner (ribboncap.liberty.step_convergence)."""
    from ribboncap.layouts import structures as st
    from ribboncap.liberty import recipes
    from ribboncap.methods import fieldcompare
    return EXPECTED_FIGURES + [fieldcompare.fig_id(f.layer, f.surrounding, q)
                               for f in st.families() for q in fieldcompare.QUANTITIES] + \
        [f"step_convergence.delay_across.{pvt}" for pvt in recipes.corners()]


def rows() -> list[str]:
    out = []
    session = anchors.load_built()
    if session is None:
        out.append(f"not built  every ID: no test-session record found ({paths.shown(anchors.built_file())}); "
                   f"run the tests")
    built = session["built"] if session is not None else {}
    for item in config.items():
        iid = item["id"]
        if iid == CI_TIME:
            met, why = ci_record.verdict()
            if not met:
                out.append(f"not built  {iid}: {why}")
            continue
        if not built.get(iid) or iid in NOT_BUILT:
            out.append(f"not built  {iid}: {NOT_BUILT.get(iid, item['text'])}")
    measured = figures.load()
    for fid in expected_figures():
        if fid not in measured:
            out.append(f"not measured  {fid}: no value in build/figures.json (run the tests or `ribboncap run`)")
    for fid, f in sorted(measured.items()):
        if not f["gate"] and not f["passed"]:
            out.append(f"unmet figure  {fid}: {f['text']} [made by: {f['command']}]")
    return out


def text() -> str:
    r = rows()
    head = f"ribboncap unmet list: {len(r)} row(s)"
    return "\n".join([head] + ["  " + x for x in r])
