"""Two-dimensional electrostatic field solver of a cross-section: per-unit-length Maxwell capacitance matrix.

Units: lengths in um, capacitance per unit length in aF/um. EPS0_AF_UM = 8.8541878128 aF/um
(8.8541878128e-12 F/m; 1 F/m = 1e12 aF/um, the factor ribboncap.methods uses; the same number is
8.8541878128e-3 fF/um).

Method (solve): node-based finite volumes on the graded tensor grid of grid.grid_lines. The potential
lives on the grid nodes; each cell takes the permittivity of the slab its centre lies in. The control
volume of a node reaches half way to its neighbours; the flux between two neighbouring nodes is
G * (phi_i - phi_j) with G = (sum over the two cells beside the edge of eps_cell * half the cell's extent
across the edge) / edge length, a cell outside the domain counting zero (zero normal flux on every
outer wall). This gives a symmetric 5-point operator A whose rows sum to zero. Nodes on or inside a
conductor are fixed (Dirichlet). The free-node block is factorised once (scipy.sparse.linalg.splu) and
solved for one right-hand side per conductor name (that conductor at 1 V, every other at 0 V). The
charge on each conductor is the residual A @ phi summed over its nodes (the discrete Gauss law on the
union of its control volumes), so C[i, j] = charge on i with j at 1 V.

Checks inside solve (raise SolverError): C symmetric (reciprocity) and every row summing to zero (a
closed zero-flux box holds total charge zero) to CHECK_REL of the largest diagonal entry; diagonal
entries positive and off-diagonal ones not positive beyond CHECK_REL (the operator is an M-matrix, so
the discrete potential obeys a maximum principle); every solved potential finite. CHECK_REL = 1e-8: on
the three-line benchmark below the measured asymmetry was at most 5e-16 and the largest row sum 1.5e-11 of
the largest diagonal entry (refine 1; 5e-13 at refine 0).

Convergence (solve_converged): the base grid and one more refinement (refine=1, every interval bisected).
A mutual capacitance is reported (Converged.value) only when its relative change between the two is at
most CONVERGENCE_REL = 0.01 (1 %); otherwise value() gives None: not reported.

Benchmark (run as `python -m ribboncap.extraction.field2d.solver`, not a test): benchmark_section(),
three lines 0.2 um wide, 0.49 um thick, 0.21 um apart, bottoms 2 um above a ground filling y in [-0.5, 0],
ten slabs, domain x in [-200, 200], y in [-0.5, 200], default GridSpec (h_edge 0.005 um, growth 1.15,
h_max 5 um), one process, measured on this machine (scipy 1.17.1, splu with the MMD_AT_PLUS_A column
order, OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1; wall time of solve() over three repeats, two runs):

    refine 0: 269 x 149 grid lines,  37258 free nodes, 0.126 to 0.146 s
    refine 1: 537 x 297 grid lines, 149055 free nodes, 0.634 to 0.668 s
    change under the refinement: A-V and V-B 0.21 %, A-B 0.13 %, A-gnd and B-gnd 0.15 %, V-gnd 0.04 %
    (mutuals on the refined grid: A-V 147.34, A-B 19.95, A-gnd 45.05, V-gnd 21.14 aF/um)

h_max: 5 um. On the benchmark, h_max 2 um and 20 um changed no entry of C by more than 1.7e-6 of its largest
entry (refine 0), so the far-field cell cap is not what limits accuracy; 5 um lies between them in cost
(37258 free nodes, against 72609 at 2 um and 27067 at 20 um).
"""
from __future__ import annotations

import time
from collections.abc import Iterable
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from ribboncap.extraction.field2d.grid import (LINE_TOL_UM, Conductor, GeometryError, GridSpec, Section, Slab,
                                               grid_lines)

__all__ = ["EPS0_AF_UM", "CONVERGENCE_REL", "CHECK_REL", "Conductor", "Slab", "Section", "GridSpec",
           "GeometryError", "SolverError", "CapMatrix", "Converged", "grid_lines", "solve", "solve_converged",
           "benchmark_section"]

EPS0_AF_UM = 8.8541878128          # vacuum permittivity in aF/um (= 8.8541878128e-12 F/m)
CONVERGENCE_REL = 0.01             # a mutual is reported when one more refinement changes it by <= 1 %
CHECK_REL = 1e-8                   # symmetry and zero-row-sum tolerance, relative to max diagonal of C


class SolverError(RuntimeError):
    pass


def _name_index(names: tuple[str, ...], a: str) -> int:
    try:
        return names.index(a)
    except ValueError:
        raise KeyError(f"no conductor named {a!r} (have {list(names)})") from None


@dataclass(frozen=True, eq=False)           # eq=False: an ndarray field has no truth value
class CapMatrix:
    """Maxwell capacitance matrix per unit length, aF/um: C[i, j] is the charge on i when j is at 1 V and
    every other conductor at 0 V. `nodes` is the number of unknowns solved (free grid nodes)."""
    names: tuple[str, ...]
    maxwell: np.ndarray
    nodes: int
    grid_shape: tuple[int, int] = (0, 0)     # (x lines, y lines)

    def mutual(self, a: str, b: str) -> float:
        """Coupling capacitance between a and b, -C[a, b] (>= 0), aF/um."""
        if a == b:
            raise ValueError(f"mutual of {a!r} with itself: use the diagonal of maxwell")
        return float(-self.maxwell[_name_index(self.names, a), _name_index(self.names, b)])

    def ground(self, a: str, to: Iterable[str]) -> float:
        """Sum of mutual(a, t) over t in `to` (names, at least one, none equal to a, no repeats), aF/um."""
        if isinstance(to, str):
            raise TypeError(f"`to` must be an iterable of names, not the string {to!r}")
        ts = list(to)
        if not ts:
            raise ValueError("ground(): `to` is empty")
        if len(set(ts)) != len(ts):
            raise ValueError(f"ground(): repeated names in {ts}")
        return float(sum(self.mutual(a, t) for t in ts))


@dataclass(frozen=True, eq=False)
class Converged:
    """A solve at the base grid and at one more refinement."""
    base: CapMatrix
    refined: CapMatrix
    rel: float = CONVERGENCE_REL

    def change(self, a: str, b: str) -> float:
        """|mutual refined - mutual base| / mutual refined."""
        r = self.refined.mutual(a, b)
        if not r > 0:
            raise SolverError(f"mutual({a}, {b}) = {r} aF/um on the refined grid: no relative change")
        return abs(r - self.base.mutual(a, b)) / r

    def value(self, a: str, b: str) -> float | None:
        """The refined mutual if change(a, b) <= rel, else None (not reported)."""
        return self.refined.mutual(a, b) if self.change(a, b) <= self.rel else None


def _cell_eps(section: Section, y: np.ndarray) -> np.ndarray:
    """Permittivity (aF/um) of each row of cells, from the slab holding the cell centre."""
    y0s, ers = section.slab_bounds()
    yc = 0.5 * (y[1:] + y[:-1])
    k = np.clip(np.searchsorted(y0s, yc, side="right") - 1, 0, len(ers) - 1)
    return EPS0_AF_UM * ers[k]


def _line_index(lines: np.ndarray, v: float) -> int:
    k = int(np.argmin(np.abs(lines - v)))
    if abs(lines[k] - v) > LINE_TOL_UM:
        raise SolverError(f"coordinate {v} is not on a grid line (nearest {lines[k]}): internal error")
    return k


def _operator(x: np.ndarray, y: np.ndarray, eps_row: np.ndarray) -> sp.csr_matrix:
    """The 5-point finite-volume operator on all nodes (node (i, j) -> i * ny + j), aF/um per V."""
    nx, ny = x.size, y.size
    dx, dy = np.diff(x), np.diff(y)
    E = np.broadcast_to(eps_row[None, :], (nx - 1, ny - 1))
    ey = np.zeros((nx - 1, ny + 1))
    ey[:, 1:-1] = E * dy[None, :] / 2
    gx = (ey[:, :-1] + ey[:, 1:]) / dx[:, None]              # edges (i, j)-(i+1, j): (nx-1, ny)
    ex = np.zeros((nx + 1, ny - 1))
    ex[1:-1, :] = E * dx[:, None] / 2
    gy = (ex[:-1, :] + ex[1:, :]) / dy[None, :]              # edges (i, j)-(i, j+1): (nx, ny-1)
    idx = np.arange(nx * ny).reshape(nx, ny)
    a = np.concatenate([idx[:-1, :].ravel(), idx[:, :-1].ravel()])
    b = np.concatenate([idx[1:, :].ravel(), idx[:, 1:].ravel()])
    g = np.concatenate([gx.ravel(), gy.ravel()])
    if not (np.all(np.isfinite(g)) and np.all(g > 0)):
        raise SolverError("non-positive or non-finite face conductance: internal error")
    diag = np.bincount(a, g, nx * ny) + np.bincount(b, g, nx * ny)
    rows = np.concatenate([a, b, np.arange(nx * ny)])
    cols = np.concatenate([b, a, np.arange(nx * ny)])
    vals = np.concatenate([-g, -g, diag])
    return sp.csr_matrix((vals, (rows, cols)), shape=(nx * ny, nx * ny))


def solve(section: Section, spec: GridSpec = GridSpec(), refine: int = 0) -> CapMatrix:
    """Node-based finite volumes: potential at grid nodes, permittivity per cell (from the slab the cell
    centre lies in), 5-point stencil with face conductances from the two cells beside each edge; nodes on
    or inside a conductor are fixed (Dirichlet). One sparse LU factorisation (scipy.sparse.linalg.splu)
    of the free-node system, solved for one right-hand side per conductor. The charge on each conductor
    is the residual of the full operator summed over its nodes (discrete Gauss law). Raises on fewer than
    two conductor names and on a failed check (see the module docstring)."""
    names = section.names()
    if len(names) < 2:
        raise GeometryError(f"need at least two conductors (names), got {list(names)}: a lone conductor in a "
                            "closed zero-flux box has no capacitance to anything")
    x, y = grid_lines(section, spec, refine)
    nx, ny = x.size, y.size
    owner = np.full((nx, ny), -1, dtype=np.int64)
    for c in section.conductors:
        k = names.index(c.name)
        i0, i1 = _line_index(x, c.x0), _line_index(x, c.x1)
        j0, j1 = _line_index(y, c.y0), _line_index(y, c.y1)
        blk = owner[i0:i1 + 1, j0:j1 + 1]
        if np.any((blk >= 0) & (blk != k)):
            raise GeometryError(f"conductor {c.name} shares grid nodes with another conductor")
        blk[...] = k
    owner = owner.ravel()
    free = np.flatnonzero(owner < 0)
    if free.size == 0:
        raise GeometryError("no free node: the conductors fill the domain")
    nc = len(names)
    A = _operator(x, y, _cell_eps(section, y))
    M = sp.csr_matrix((np.ones(owner.size - free.size), (np.flatnonzero(owner >= 0), owner[owner >= 0])),
                      shape=(owner.size, nc))                       # node -> conductor indicator
    Ac = A.tocsc()
    A_ff = Ac[free][:, free].tocsc()
    rhs = -(A[free] @ M).toarray()                                  # one column per conductor at 1 V
    lu = spla.splu(A_ff, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                   options={"SymmetricMode": True})
    phi_f = lu.solve(rhs)
    if not np.all(np.isfinite(phi_f)):
        raise SolverError("non-finite potential from the LU solve")
    phi = M.toarray()
    phi[free] = phi_f
    C = np.asarray(M.T @ (A @ phi))
    _check(C, names)
    C.setflags(write=False)
    return CapMatrix(names=names, maxwell=C, nodes=int(free.size), grid_shape=(nx, ny))


def _check(C: np.ndarray, names) -> None:
    scale = float(np.max(np.diag(C)))
    if not (np.all(np.isfinite(C)) and scale > 0):
        raise SolverError(f"capacitance matrix not finite or without a positive diagonal: {C}")
    asym = float(np.max(np.abs(C - C.T))) / scale
    rows = float(np.max(np.abs(C.sum(axis=1)))) / scale
    off = C - np.diag(np.diag(C))
    if asym > CHECK_REL:
        raise SolverError(f"C not symmetric: max |C - C^T| / max C_ii = {asym:.3e} > {CHECK_REL}")
    if rows > CHECK_REL:
        raise SolverError(f"rows of C do not sum to zero: max |row sum| / max C_ii = {rows:.3e} > {CHECK_REL}")
    if np.any(np.diag(C) <= 0):
        raise SolverError(f"non-positive self capacitance for {[n for n, v in zip(names, np.diag(C)) if v <= 0]}")
    if float(np.max(off)) > CHECK_REL * scale:
        raise SolverError(f"positive off-diagonal entry in C (max {float(np.max(off))} aF/um)")


def solve_converged(section: Section, spec: GridSpec = GridSpec(), rel: float = CONVERGENCE_REL) -> Converged:
    """The base grid and one more refinement (refine=1)."""
    if not 0 < rel < 1:
        raise ValueError(f"rel must be in (0, 1), got {rel}")
    return Converged(solve(section, spec, 0), solve(section, spec, 1), rel)


def benchmark_section() -> Section:
    """Three lines A, V, B (0.2 um wide, 0.49 um thick, 0.21 um apart, V centred on x = 0, bottoms at
    y = 2 um) over a ground `gnd` filling y in [-0.5, 0] across x in [-200, 200]; ten slabs up to y = 200
    (permittivities of a typical oxide/nitride back-end stack, not read from any kit file)."""
    w, s, t, h = 0.2, 0.21, 0.49, 2.0
    xs = {"A": (-1.5 * w - s, -0.5 * w - s), "V": (-0.5 * w, 0.5 * w), "B": (0.5 * w + s, 1.5 * w + s)}
    cond = [Conductor(n, a, b, h, h + t) for n, (a, b) in xs.items()]
    cond.append(Conductor("gnd", -200.0, 200.0, -0.5, 0.0))
    z = [-0.5, 0.0, 0.4, 0.64, 1.1, 1.5, 2.0, 2.49, 2.75, 4.0, 6.0, 200.0]
    er = [3.9, 3.9, 6.6, 4.1, 4.1, 6.6, 4.1, 6.6, 4.1, 3.9, 1.0]
    slabs = [Slab(a, b, e) for a, b, e in zip(z[:-1], z[1:], er)]
    return Section(tuple(cond), tuple(slabs), -200.0, 200.0, -0.5, 200.0)


def _benchmark(repeats: int = 3) -> None:
    """Print grid size, free nodes and wall time of solve() at refine 0 and 1 (each `repeats` times), the
    mutuals with their change under the refinement, and the asymmetry and row sums of C."""
    sec = benchmark_section()
    out = {}
    for r in (0, 1):
        times = []
        for _ in range(repeats):
            t0 = time.perf_counter()
            cm = solve(sec, GridSpec(), r)
            times.append(time.perf_counter() - t0)
        out[r] = cm
        C = cm.maxwell
        scale = np.max(np.diag(C))
        print(f"refine={r}: grid {cm.grid_shape[0]} x {cm.grid_shape[1]} lines, {cm.nodes} free nodes, "
              f"solve {', '.join(f'{t:.3f}' for t in times)} s; asymmetry {np.max(np.abs(C - C.T)) / scale:.1e}, "
              f"row sums {np.max(np.abs(C.sum(1))) / scale:.1e} of max C_ii")
    conv = Converged(out[0], out[1])
    for a, b in (("A", "V"), ("V", "B"), ("A", "B"), ("A", "gnd"), ("V", "gnd"), ("B", "gnd")):
        print(f"mutual({a},{b}) = {out[1].mutual(a, b):.4f} aF/um (base {out[0].mutual(a, b):.4f}), "
              f"change {conv.change(a, b):.2e}")


if __name__ == "__main__":
    _benchmark()
