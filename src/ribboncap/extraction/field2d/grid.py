"""The cross-section and its graded tensor grid (lengths in um).

- Conductor, Slab, Section: the geometry. A Section checks itself when made and raises GeometryError
  (a ValueError) on a garbled input: slabs that do not tile [y_min, y_max] (a gap or an overlap larger
  than LINE_TOL_UM), a conductor reaching outside the domain, two conductors of different names that
  overlap or touch (closed boxes meeting within LINE_TOL_UM: they would share grid nodes), a conductor of
  zero width and zero thickness (a point, whose capacitance goes to zero as the grid is refined).
- GridSpec: cell size at conductor edges (h_edge_um), growth ratio of neighbouring cells away from an edge
  (growth > 1), largest cell (h_max_um, default 5 um).
- grid_lines(section, spec, refine): the x and y grid lines.

How the lines are made, per axis. The breakpoints are the domain edges, every conductor edge and (on y)
every slab interface; breakpoints closer than LINE_TOL_UM are merged into one line. The refinement points
are the coordinates of the conductors' corners that lie inside the domain: a corner with x on x_min or
x_max, or with y on y_min or y_max, is not a corner of the field, since a zero-flux wall is a mirror plane
and the conductor continues in its mirror image (a ground filling the domain's width gets no refinement at
the side walls). The target cell size at t is

    h(t) = min(h_max, h0 + ln(growth) * d(t)),    h0 = h_edge * ln(growth) / (growth - 1),

with d(t) the distance to the nearest refinement point (h(t) = h_max on an axis without one). Each
interval between neighbouring breakpoints is cut into n = ceil(S) cells of equal step in s(t) = integral
of dt / h(t), S its total over the interval. On a stretch where h grows linearly with slope ln(growth)
an equal step of at most 1 in s makes neighbouring cells differ by the ratio exp(ln(growth) * step) <=
growth, and the first cell beside a refinement point is at most h0 * (growth - 1) / ln(growth) = h_edge.
Within each interval the ratio of neighbouring cells is therefore at most growth (where h reaches h_max
or turns between two refinement points the ratio only drops). Across a breakpoint the ratio can exceed
growth where a short interval (S not near a whole number) forces a shorter step; that is the geometry's,
and is not smoothed. refine = k then bisects every interval k times.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

LINE_TOL_UM = 1e-6        # coordinates closer than this are one line; slab gaps/overlaps beyond it raise


class GeometryError(ValueError):
    pass


def _finite(*vals: float) -> bool:
    return all(isinstance(v, (int, float, np.floating, np.integer)) and math.isfinite(float(v)) for v in vals)


@dataclass(frozen=True)
class Conductor:
    """A perfect conductor, the box [x0, x1] x [y0, y1]; zero thickness (y0 == y1) or zero width
    (x0 == x1) is allowed, not both. Several boxes may share a name: they are one conductor."""
    name: str
    x0: float
    x1: float
    y0: float
    y1: float

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise GeometryError(f"conductor name must be a non-empty string, got {self.name!r}")
        if not _finite(self.x0, self.x1, self.y0, self.y1):
            raise GeometryError(f"conductor {self.name}: non-finite or non-numeric coordinate {self}")
        if self.x0 > self.x1 or self.y0 > self.y1:
            raise GeometryError(f"conductor {self.name}: needs x0 <= x1 and y0 <= y1, got {self}")
        if self.x1 - self.x0 <= LINE_TOL_UM and self.y1 - self.y0 <= LINE_TOL_UM:
            raise GeometryError(f"conductor {self.name}: zero width and zero thickness (a point) {self}")


@dataclass(frozen=True)
class Slab:
    """A dielectric layer across the whole domain width, y0 < y1, relative permittivity er > 0."""
    y0: float
    y1: float
    er: float

    def __post_init__(self):
        if not _finite(self.y0, self.y1, self.er):
            raise GeometryError(f"slab: non-finite or non-numeric value {self}")
        if not self.y0 < self.y1:
            raise GeometryError(f"slab: needs y0 < y1, got {self}")
        if not self.er > 0:
            raise GeometryError(f"slab: needs er > 0, got {self}")


@dataclass(frozen=True)
class Section:
    """A cross-section: conductors, slabs tiling [y_min, y_max], the domain box. Every outer boundary is
    zero normal flux (Neumann); a ground is a conductor the caller draws."""
    conductors: tuple[Conductor, ...]
    slabs: tuple[Slab, ...]
    x_min: float
    x_max: float
    y_min: float
    y_max: float

    def __post_init__(self):
        object.__setattr__(self, "conductors", tuple(self.conductors))
        object.__setattr__(self, "slabs", tuple(self.slabs))
        if not _finite(self.x_min, self.x_max, self.y_min, self.y_max):
            raise GeometryError(f"domain: non-finite or non-numeric edge "
                                f"({self.x_min}, {self.x_max}, {self.y_min}, {self.y_max})")
        if not (self.x_min < self.x_max and self.y_min < self.y_max):
            raise GeometryError(f"domain: needs x_min < x_max and y_min < y_max, got "
                                f"x [{self.x_min}, {self.x_max}] y [{self.y_min}, {self.y_max}]")
        for c in self.conductors:
            if not isinstance(c, Conductor):
                raise GeometryError(f"not a Conductor: {c!r}")
        for s in self.slabs:
            if not isinstance(s, Slab):
                raise GeometryError(f"not a Slab: {s!r}")
        self._check_slabs()
        self._check_conductors()

    def _check_slabs(self):
        if not self.slabs:
            raise GeometryError("no slabs: the dielectric must tile [y_min, y_max]")
        s = sorted(self.slabs, key=lambda b: b.y0)
        if abs(s[0].y0 - self.y_min) > LINE_TOL_UM:
            raise GeometryError(f"slabs start at y = {s[0].y0}, not at y_min = {self.y_min}")
        if abs(s[-1].y1 - self.y_max) > LINE_TOL_UM:
            raise GeometryError(f"slabs end at y = {s[-1].y1}, not at y_max = {self.y_max}")
        for a, b in zip(s, s[1:]):
            if b.y0 > a.y1 + LINE_TOL_UM:
                raise GeometryError(f"gap in the slabs between y = {a.y1} and y = {b.y0}")
            if b.y0 < a.y1 - LINE_TOL_UM:
                raise GeometryError(f"slabs overlap: {a} and {b}")

    def _check_conductors(self):
        t = LINE_TOL_UM
        for c in self.conductors:
            if (c.x0 < self.x_min - t or c.x1 > self.x_max + t or c.y0 < self.y_min - t or c.y1 > self.y_max + t):
                raise GeometryError(f"conductor {c.name} {c} reaches outside the domain "
                                    f"x [{self.x_min}, {self.x_max}] y [{self.y_min}, {self.y_max}]")
        cs = self.conductors
        for i, a in enumerate(cs):
            for b in cs[i + 1:]:
                if a.name == b.name:
                    continue
                if a.x0 <= b.x1 + t and b.x0 <= a.x1 + t and a.y0 <= b.y1 + t and b.y0 <= a.y1 + t:
                    raise GeometryError(f"conductors {a.name} and {b.name} overlap or touch: {a} {b}")

    def names(self) -> tuple[str, ...]:
        """Conductor names in order of first appearance."""
        return tuple(dict.fromkeys(c.name for c in self.conductors))

    def slab_bounds(self) -> tuple[np.ndarray, np.ndarray]:
        """(y0 of each slab, er of each slab), sorted by y0."""
        s = sorted(self.slabs, key=lambda b: b.y0)
        return np.array([b.y0 for b in s]), np.array([b.er for b in s])


@dataclass(frozen=True)
class GridSpec:
    """Cell size at conductor edges, growth ratio away from them, largest cell (um)."""
    h_edge_um: float = 0.005
    growth: float = 1.15
    h_max_um: float = 5.0

    def __post_init__(self):
        if not _finite(self.h_edge_um, self.growth, self.h_max_um):
            raise GeometryError(f"grid spec: non-finite or non-numeric value {self}")
        if not self.h_edge_um > 0:
            raise GeometryError(f"grid spec: h_edge_um must be > 0, got {self.h_edge_um}")
        if not self.growth > 1:
            raise GeometryError(f"grid spec: growth must be > 1, got {self.growth}")
        if not self.h_max_um >= self.h_edge_um:
            raise GeometryError(f"grid spec: h_max_um {self.h_max_um} < h_edge_um {self.h_edge_um}")


def _merge(points, tol: float = LINE_TOL_UM) -> np.ndarray:
    """Sorted points with those closer than tol to the previous kept one dropped."""
    p = np.sort(np.asarray(points, dtype=float))
    keep = [p[0]]
    for v in p[1:]:
        if v - keep[-1] > tol:
            keep.append(v)
    return np.array(keep)


def _size(t: np.ndarray, refs: np.ndarray, h0: float, slope: float, h_max: float) -> np.ndarray:
    """Target cell size at t: min(h_max, h0 + slope * distance to the nearest refinement point)."""
    if refs.size == 0:
        return np.full(t.shape, h_max)
    k = np.clip(np.searchsorted(refs, t), 1, refs.size - 1) if refs.size > 1 else np.zeros(t.shape, int)
    d = np.abs(t - refs[k])
    if refs.size > 1:
        d = np.minimum(d, np.abs(t - refs[k - 1]))
    return np.minimum(h_max, h0 + slope * d)


def _fill(a: float, b: float, refs: np.ndarray, h0: float, slope: float, h_max: float) -> np.ndarray:
    """Interior lines of (a, b): equal steps in s = integral dt / h(t), ceil(S) cells."""
    kinks = [a, b]
    kinks += [e for e in refs if a < e < b]
    if refs.size > 1:
        kinks += [m for m in 0.5 * (refs[1:] + refs[:-1]) if a < m < b]
    dcap = (h_max - h0) / slope
    kinks += [v for e in refs for v in (e - dcap, e + dcap) if a < v < b]
    t = np.unique(np.array(kinks, dtype=float))
    h = _size(t, refs, h0, slope, h_max)          # h is linear between neighbouring kinks
    L = np.diff(t)
    dh = np.diff(h)
    flat = np.abs(dh) <= 1e-12 * h[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        m = np.where(flat, 0.0, dh / L)
        ds = np.where(flat, L / h[:-1], np.log(h[1:] / h[:-1]) / np.where(flat, 1.0, m))
    cum = np.concatenate([[0.0], np.cumsum(ds)])
    S = cum[-1]
    n = max(1, math.ceil(S * (1 - 1e-12)))
    if n == 1:
        return np.empty(0)
    targets = S * np.arange(1, n) / n
    k = np.clip(np.searchsorted(cum, targets, side="right") - 1, 0, len(ds) - 1)
    u = targets - cum[k]
    mk, hk = m[k], h[:-1][k]
    with np.errstate(divide="ignore", invalid="ignore"):
        step = np.where(mk == 0.0, u * hk, hk * np.expm1(mk * u) / np.where(mk == 0.0, 1.0, mk))
    out = t[k] + step
    if not (np.all(np.diff(out) > 0) and out[0] > a and out[-1] < b):
        raise GeometryError(f"grid lines in ({a}, {b}) are not increasing: internal error")
    return out


def axis_lines(breaks, refs, spec: GridSpec, lo: float, hi: float) -> np.ndarray:
    """Graded lines along one axis through every breakpoint in [lo, hi] (see the module docstring)."""
    b = _merge([lo, hi] + [v for v in breaks if lo <= v <= hi])
    r = _merge(list(refs)) if len(refs) else np.empty(0)
    slope = math.log(spec.growth)
    h0 = spec.h_edge_um * slope / (spec.growth - 1.0)
    parts = [b[:1]]
    for a, c in zip(b[:-1], b[1:]):
        parts.append(_fill(a, c, r, h0, slope, spec.h_max_um))
        parts.append(np.array([c]))
    return np.concatenate(parts)


def _bisect(lines: np.ndarray, refine: int) -> np.ndarray:
    for _ in range(refine):
        mid = 0.5 * (lines[1:] + lines[:-1])
        out = np.empty(2 * lines.size - 1)
        out[0::2], out[1::2] = lines, mid
        lines = out
    return lines


def refinement_points(section: Section) -> tuple[list[float], list[float]]:
    """x and y of every conductor corner inside the domain (neither coordinate on a domain wall)."""
    t = LINE_TOL_UM
    rx, ry = [], []
    for c in section.conductors:
        for x in (c.x0, c.x1):
            if abs(x - section.x_min) <= t or abs(x - section.x_max) <= t:
                continue
            for y in (c.y0, c.y1):
                if abs(y - section.y_min) <= t or abs(y - section.y_max) <= t:
                    continue
                rx.append(x)
                ry.append(y)
    return rx, ry


def grid_lines(section: Section, spec: GridSpec = GridSpec(), refine: int = 0) -> tuple[np.ndarray, np.ndarray]:
    """x and y grid lines: every conductor edge, every slab interface and the domain edges are lines;
    cells are at most h_edge beside every conductor corner inside the domain and grow by at most
    `growth` away from them up to h_max (see the module docstring). refine = k bisects every interval
    k times."""
    if not isinstance(section, Section):
        raise TypeError(f"not a Section: {section!r}")
    if not isinstance(spec, GridSpec):
        raise TypeError(f"not a GridSpec: {spec!r}")
    if isinstance(refine, bool) or not isinstance(refine, (int, np.integer)) or refine < 0:
        raise ValueError(f"refine must be an integer >= 0, got {refine!r}")
    rx, ry = refinement_points(section)
    bx = [v for c in section.conductors for v in (c.x0, c.x1)]
    by = [v for c in section.conductors for v in (c.y0, c.y1)] + [v for s in section.slabs for v in (s.y0, s.y1)]
    x = axis_lines(bx, rx, spec, section.x_min, section.x_max)
    y = axis_lines(by, ry, spec, section.y_min, section.y_max)
    return _bisect(x, int(refine)), _bisect(y, int(refine))
