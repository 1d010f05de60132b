"""The 2-D field solver (ribboncap.extraction.field2d) against closed forms: thin and wide strips over
ground (Hammerstad & Jensen), coplanar strips (elliptic integrals), two dielectrics in series; grid convergence on the three-line benchmark, garbled inputs, symmetry and
reciprocity, and the graded grid itself.

Error budgets quoted in the comments were measured with this solver at the default GridSpec (h_edge 0.005
um, growth 1.15, h_max 5 um) when the tests were written; every closed-form case is checked on the refined
grid of solve_converged (refine=1), whose value() must be reported (change under the refinement <= 1 %).
"""
import math

import numpy as np
import pytest
from scipy.special import ellipk

from ribboncap.extraction.field2d import grid, solver
from ribboncap.extraction.field2d.solver import (CONVERGENCE_REL, Conductor, GeometryError, GridSpec, Section,
                                                 Slab, SolverError, grid_lines, solve, solve_converged)

E0 = solver.EPS0_AF_UM


def test_eps0_units():
    # 8.8541878128e-12 F/m, 1 F/m = 1e12 aF/um (the factor ribboncap.methods uses)
    assert E0 == pytest.approx(8.8541878128e-12 * 1e12, rel=1e-15)


# ---------------------------------------------------------------- 1. thin strip over ground (Hammerstad & Jensen)

def hammerstad_jensen(u: float, er: float) -> float:
    """Zero-thickness microstrip in a homogeneous medium, aF/um: 2 pi eps / ln(F/u + sqrt(1 + 4/u^2))."""
    F = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return 2 * math.pi * E0 * er / math.log(F / u + math.sqrt(1 + 4 / u ** 2))


def strip_over_ground(W: float, h: float, er: float, half: float) -> Section:
    """Zero-thickness strip `s` of width W at height h over a zero-thickness ground `g` along the whole
    bottom wall (y = 0) of the box x in [-half, half], y in [0, half]."""
    return Section((Conductor("s", -W / 2, W / 2, h, h), Conductor("g", -half, half, 0.0, 0.0)),
                   (Slab(0.0, half, er),), -half, half, 0.0, half)


# Tolerance 0.5 %: the formula's own accuracy is 0.01 % (u <= 1) and 0.03 % (u <= 1000); the solver's
# measured error on the refined grid was +0.11 % (u = 1), +0.17 % (u = 0.5), +0.04 % (u = 4), with the
# refinement changing the value by 0.1 to 0.3 %; the box (half-width and top at 100 h) adds at most
# 0.015 % (measured: 100 h -> 200 h). 0.5 % holds that with margin and still fails on an error of a
# tenth of the fringe.
@pytest.mark.parametrize("u", [0.5, 1.0, 4.0])
def test_thin_strip_over_ground(u):
    h, er = 1.0, 4.1
    conv = solve_converged(strip_over_ground(u * h, h, er, 100 * h))
    c = conv.value("s", "g")
    assert c is not None, f"not converged: change {conv.change('s', 'g')}"
    assert c == pytest.approx(hammerstad_jensen(u, er), rel=5e-3)


# ---------------------------------------------------------------- 2. wide strip with its edge fringe (Hammerstad & Jensen)

# Tolerance 0.5 %, as for the thin strip: Hammerstad & Jensen's closed form holds to 0.03 % up to W/h = 1000.
# Measured on the refined grid (box 200 h, er 3.9): +0.018 % at W/h = 10 and -0.008 % at W/h = 20 (the
# refinement changing the value by 0.05 % and 0.03 %); a box of 400 h moves them by at most 0.012 %.
# Palmer's finite-plate formula, compared here before at 1.5 %, is dropped: it keeps only the leading
# terms in h/W (the solver lies 1.19 % and 0.39 % above it, which is Palmer's own error), so it checks
# nothing the closed form above does not check more tightly. The plain parallel-plate term eps W/h is low
# by 23 % and 14 % here: the test requires it to miss by more than 10 %, so a solver that dropped the
# fringe would fail.
@pytest.mark.parametrize("ratio", [10.0, 20.0])
def test_wide_strip_fringe(ratio):
    h, er = 1.0, 3.9
    W = ratio * h
    conv = solve_converged(strip_over_ground(W, h, er, 200 * h))
    c = conv.value("s", "g")
    assert c is not None, f"not converged: change {conv.change('s', 'g')}"
    assert c == pytest.approx(hammerstad_jensen(ratio, er), rel=5e-3)
    plate = E0 * er * W / h
    assert abs(plate / c - 1) > 0.10


# ---------------------------------------------------------------- 3. coplanar strips (conformal map)

# Tolerance 0.5 %: the closed form is exact for zero-thickness strips in an unbounded homogeneous medium;
# the solver's measured error on the refined grid was +0.19 % (s/w = 0.5), +0.14 % (1), +0.11 % (2), the
# refinement changing it by 0.2 to 0.3 %; the box (+-100 w, zero-flux walls) adds at most 0.012 % (100 w
# -> 200 w).
@pytest.mark.parametrize("s_over_w", [0.5, 1.0, 2.0])
def test_coplanar_strips(s_over_w):
    w, er, half = 1.0, 3.9, 100.0
    s = s_over_w * w
    sec = Section((Conductor("a", -s / 2 - w, -s / 2, 0.0, 0.0), Conductor("b", s / 2, s / 2 + w, 0.0, 0.0)),
                  (Slab(-half, half, er),), -half, half, -half, half)
    conv = solve_converged(sec)
    c = conv.value("a", "b")
    assert c is not None, f"not converged: change {conv.change('a', 'b')}"
    k = s / (s + 2 * w)
    ref = E0 * er * ellipk(1 - k * k) / ellipk(k * k)       # scipy's ellipk takes m = k^2
    assert c == pytest.approx(ref, rel=5e-3)


# ---------------------------------------------------------------- 4. two dielectrics in series

T1, T2, ER1, ER2 = 0.3, 0.2, 3.9, 7.0
SERIES = E0 / (T1 / ER1 + T2 / ER2)          # aF/um per um of plate width


def test_two_dielectrics_full_width_plates():
    # Plates across the whole domain width: the zero-flux side walls are mirror planes, so this is the
    # infinite capacitor with no edge. The field is one-dimensional and the slab interface is a grid line,
    # so the finite-volume solution is exact: tolerance 1e-12 (round-off; measured 4e-16).
    X, D = 5.0, T1 + T2
    sec = Section((Conductor("bot", -X, X, 0.0, 0.0), Conductor("top", -X, X, D, D)),
                  (Slab(0.0, T1, ER1), Slab(T1, D, ER2), Slab(D, D + 1.0, 1.0)), -X, X, 0.0, D + 1.0)
    assert solve(sec).mutual("bot", "top") == pytest.approx(SERIES * 2 * X, rel=1e-12)


def guarded_capacitor(W: float, gap: float = 0.05, X: float = 30.0) -> Section:
    """Bottom plate across the domain; on top a measured plate `m` of width W between two guards `gd`
    (gap `gap`) reaching the side walls; the two slabs between, air above."""
    D = T1 + T2
    cs = (Conductor("bot", -X, X, 0.0, 0.0), Conductor("m", -W / 2, W / 2, D, D),
          Conductor("gd", -X, -W / 2 - gap, D, D), Conductor("gd", W / 2 + gap, X, D, D))
    return Section(cs, (Slab(0.0, T1, ER1), Slab(T1, D, ER2), Slab(D, D + 1.0, 1.0)), -X, X, 0.0, D + 1.0)


def test_two_dielectrics_guarded_difference():
    # C(m, bot) at W = 8 minus at W = 4 (guards at 0 V with m): the two gap fringes cancel, since the
    # guards reach the walls (no outer edge) and the gaps lie 8 plate separations apart, where their
    # interaction decays like exp(-pi * 8) ~ 1e-11. What remains is the grid's different sampling of the
    # gaps: measured 4e-7 (base) and 1.5e-7 (refined). Tolerance 1e-4. The fringe itself is about 1.2 % of
    # C(W = 4): checked below to be present, so the difference is what cancels it.
    c4, c8 = solve_converged(guarded_capacitor(4.0)), solve_converged(guarded_capacitor(8.0))
    v4, v8 = c4.value("m", "bot"), c8.value("m", "bot")
    assert v4 is not None and v8 is not None
    assert (v8 - v4) / 4.0 == pytest.approx(SERIES, rel=1e-4)
    assert abs(v4 / (SERIES * 4.0) - 1) > 5e-3


# ---------------------------------------------------------------- 5. grid convergence

PAIRS = [("A", "V"), ("V", "B"), ("A", "B"), ("A", "gnd"), ("V", "gnd"), ("B", "gnd")]


def test_three_line_benchmark_converges():
    # Every mutual changes by at most CONVERGENCE_REL (1 %) under one more refinement (measured: at most
    # 0.21 %, on A-V) and is reported as the refined value.
    conv = solve_converged(solver.benchmark_section())
    assert conv.refined.nodes > 3 * conv.base.nodes
    for a, b in PAIRS:
        assert conv.change(a, b) <= CONVERGENCE_REL
        v = conv.value(a, b)
        assert v is not None and v > 0
        assert v == conv.refined.mutual(a, b)


def test_coarse_grid_not_reported():
    # h_edge 0.2 um (a line is one cell wide): A-V changes by 8 % under the refinement (measured), above
    # the 1 % limit, so it is not reported (None, never 0 and never the coarse value).
    conv = solve_converged(solver.benchmark_section(), GridSpec(h_edge_um=0.2))
    missing = [(a, b) for a, b in PAIRS if conv.value(a, b) is None]
    assert ("A", "V") in missing
    for a, b in missing:
        assert conv.change(a, b) > CONVERGENCE_REL


# ---------------------------------------------------------------- 6. garbled inputs raise

def _box(conductors, slabs=((0.0, 10.0, 3.9),), dom=(-10.0, 10.0, 0.0, 10.0)):
    return Section(tuple(Conductor(*c) for c in conductors), tuple(Slab(*s) for s in slabs), *dom)


GOOD = (("a", -1.0, 1.0, 2.0, 2.0), ("g", -10.0, 10.0, 0.0, 0.0))


@pytest.mark.parametrize("make, what", [
    (lambda: _box(GOOD, slabs=((0.0, 4.0, 3.9), (4.5, 10.0, 3.9))), "gap"),
    (lambda: _box(GOOD, slabs=((0.0, 5.0, 3.9), (4.5, 10.0, 3.9))), "overlap"),
    (lambda: _box(GOOD, slabs=((0.0, 9.0, 3.9),)), "y_max"),
    (lambda: _box(GOOD, slabs=((0.5, 10.0, 3.9),)), "y_min"),
    (lambda: _box(GOOD + (("b", 9.0, 11.0, 2.0, 3.0),)), "outside"),
    (lambda: _box(GOOD + (("b", 0.5, 2.0, 1.5, 2.5),)), "overlap or touch"),
    (lambda: _box(GOOD + (("b", 1.0, 2.0, 2.0, 3.0),)), "overlap or touch"),
    (lambda: _box((("a", 0.0, 0.0, 1.0, 1.0), ("g", -10.0, 10.0, 0.0, 0.0))), "point"),
    (lambda: Conductor("a", 1.0, 0.0, 0.0, 1.0), "x0 <= x1"),
    (lambda: Slab(1.0, 1.0, 3.9), "y0 < y1"),
    (lambda: Slab(0.0, 1.0, 0.0), "er > 0"),
    (lambda: GridSpec(growth=1.0), "growth"),
    (lambda: GridSpec(growth=0.9), "growth"),
    (lambda: GridSpec(h_edge_um=0.0), "h_edge"),
    (lambda: solve(_box(GOOD[:1])), "at least two"),
    (lambda: solve(_box((("a", -1.0, 1.0, 2.0, 2.0), ("a", -10.0, 10.0, 0.0, 0.0)))), "at least two"),
])
def test_garbled_inputs_raise(make, what):
    with pytest.raises(GeometryError, match=what):
        make()


def test_same_name_boxes_may_overlap():
    # Several boxes of one name are one conductor: an L of two overlapping boxes solves.
    sec = _box(GOOD + (("a", 0.5, 1.0, 2.0, 3.0),))
    cm = solve(sec)
    assert cm.names == ("a", "g") and cm.mutual("a", "g") > 0


def test_bad_queries_raise():
    cm = solve(_box(GOOD))
    with pytest.raises(KeyError):
        cm.mutual("a", "nope")
    with pytest.raises(ValueError):
        cm.mutual("a", "a")
    with pytest.raises(TypeError):
        cm.ground("a", "g")                      # a string, not a list of names
    with pytest.raises(ValueError):
        cm.ground("a", [])
    assert cm.ground("a", ["g"]) == cm.mutual("a", "g")
    with pytest.raises(ValueError):
        grid_lines(_box(GOOD), GridSpec(), refine=-1)


def test_internal_checks_raise():
    # The checks solve() runs on C: asymmetry and a non-zero row sum beyond CHECK_REL raise.
    ok = np.array([[2.0, -1.0, -1.0], [-1.0, 2.0, -1.0], [-1.0, -1.0, 2.0]])
    solver._check(ok, ("a", "b", "c"))
    asym = ok.copy()
    asym[0, 1] += 1e-6
    asym[0, 0] -= 1e-6                            # row 0 still sums to zero
    with pytest.raises(SolverError, match="symmetric"):
        solver._check(asym, ("a", "b", "c"))
    leak = ok + 1e-6 * np.eye(3)
    with pytest.raises(SolverError, match="sum to zero"):
        solver._check(leak, ("a", "b", "c"))


# ---------------------------------------------------------------- 7. symmetry and reciprocity

def test_mirror_symmetry_and_reciprocity():
    # The benchmark section is mirror-symmetric about x = 0 and so is its grid (lines built from mirrored
    # breakpoints; measured mismatch 9e-14 um). C[A,V] == C[V,B] and C[A,gnd] == C[B,gnd] to 1e-9
    # (measured 1e-15 and 4e-14); C symmetric to 1e-10 of its largest entry (measured 5e-16).
    cm = solve(solver.benchmark_section())
    C, i = cm.maxwell, {n: k for k, n in enumerate(cm.names)}
    assert C[i["A"], i["V"]] == pytest.approx(C[i["V"], i["B"]], rel=1e-9)
    assert C[i["A"], i["gnd"]] == pytest.approx(C[i["B"], i["gnd"]], rel=1e-9)
    assert C[i["A"], i["A"]] == pytest.approx(C[i["B"], i["B"]], rel=1e-9)
    assert np.max(np.abs(C - C.T)) <= 1e-10 * np.max(np.diag(C))


def test_reciprocity_unsymmetric_section():
    # No symmetry in the geometry (three different conductors, one of two boxes, three slabs): C is
    # still symmetric (reciprocity) to 1e-10 of its largest entry and every row sums to zero to 1e-8
    # (CHECK_REL; zero-flux box), mutuals positive.
    cs = (Conductor("p", -1.3, -0.2, 1.0, 1.4), Conductor("q", 0.4, 0.6, 1.7, 2.9), Conductor("q", 0.6, 2.0, 2.7, 2.9),
          Conductor("r", -20.0, 15.0, 0.0, 0.3))
    sl = (Slab(-1.0, 0.8, 3.9), Slab(0.8, 2.2, 6.6), Slab(2.2, 30.0, 1.0))
    cm = solve(Section(cs, sl, -25.0, 25.0, -1.0, 30.0))
    C = cm.maxwell
    assert np.max(np.abs(C - C.T)) <= 1e-10 * np.max(np.diag(C))
    assert np.max(np.abs(C.sum(axis=1))) <= solver.CHECK_REL * np.max(np.diag(C))
    for a, b in [("p", "q"), ("p", "r"), ("q", "r")]:
        assert cm.mutual(a, b) > 0


# ---------------------------------------------------------------- the graded grid

def test_grid_lines_graded():
    sec = solver.benchmark_section()
    spec = GridSpec()
    x, y = grid_lines(sec, spec)
    for lines in (x, y):
        assert np.all(np.diff(lines) > 0)
    # every conductor edge, slab interface and domain edge is a line (exactly: they are inserted as given)
    for v in [c.x0 for c in sec.conductors] + [c.x1 for c in sec.conductors] + [sec.x_min, sec.x_max]:
        assert v in x
    for v in ([c.y0 for c in sec.conductors] + [c.y1 for c in sec.conductors] + [s.y0 for s in sec.slabs]
              + [sec.y_max]):
        assert v in y
    # cells beside each conductor corner inside the domain are at most h_edge (the ground's corners lie on
    # the side walls: no refinement there)
    rx, ry = grid.refinement_points(sec)
    assert sorted(set(rx)) == [-0.51, -0.31, -0.1, 0.1, 0.31, 0.51] and sorted(set(ry)) == [2.0, 2.49]
    for lines, refs in ((x, rx), (y, ry)):
        d = np.diff(lines)
        for r in refs:
            k = int(np.flatnonzero(lines == r)[0])
            assert d[k - 1] <= spec.h_edge_um * (1 + 1e-12) and d[k] <= spec.h_edge_um * (1 + 1e-12)
        assert d.max() <= spec.h_max_um * (1 + 1e-12)
    # x has breakpoints only at the six line edges and the walls: neighbouring cells differ by at most growth
    dx = np.diff(x)
    assert np.max(np.maximum(dx[1:] / dx[:-1], dx[:-1] / dx[1:])) <= spec.growth * (1 + 1e-9)


def test_refine_bisects():
    sec = solver.benchmark_section()
    x0, y0 = grid_lines(sec)
    x2, y2 = grid_lines(sec, refine=2)
    assert x2.size == 4 * (x0.size - 1) + 1 and y2.size == 4 * (y0.size - 1) + 1
    assert np.array_equal(x2[::4], x0) and np.array_equal(y2[::4], y0)
