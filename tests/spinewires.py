"""Made-up ladders of the spine's three nets for the path-deck tests (test_pathsim, test_slack_check):
victim ground 40, coupling 80, aggressor ground 55, clock-wire ground 120 aF/um, 0.44 ohm/um, 200 um."""
from ribboncap.timing import spef


class _Geom:
    r_ohm_per_um = 0.44


def wires(design):
    lc = {"cg_af_um": {"A": 50.0, "V": 30.0, "B": 30.0}, "cm_af_um": {"A-V": 80.0, "V-B": 10.0, "A-B": 5.0},
          "geometry": _Geom()}
    return spef.spine_wires(design, spef.compose(lc), 200.0)
