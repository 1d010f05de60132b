"""Verdicts: one function per kind. Each takes named items (measured, reference) and a limit.

- worst_gate: every item within max(rel * |reference|, abs); the verdict names the worst item,
  the one with the largest |error| / allowance.
- median_gate: median of |error| / |reference| at most rel.
- abs_gate: every item within abs (same unit as the values).
An empty item set, or a value that is not finite, raises GateError: a check that cannot run fails.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np


class GateError(ValueError):
    pass


@dataclass
class Verdict:
    name: str
    kind: str
    passed: bool
    value: float            # the judged figure: worst |error|/allowance, or the median |rel error|
    limit: float
    worst_item: str
    detail: dict = field(default_factory=dict)   # item -> (measured, reference, error)

    def text(self) -> str:
        state = "met" if self.passed else "MISSED"
        return f"{self.name}: {self.kind} {self.value:.4g} against {self.limit:.4g} ({state}; worst item {self.worst_item})"


def _check(items: dict[str, tuple[float, float]]) -> None:
    if not items:
        raise GateError("no items to judge")
    for k, (m, r) in items.items():
        if not (math.isfinite(m) and math.isfinite(r)):
            raise GateError(f"{k}: value not finite ({m}, {r})")


def worst_gate(name: str, items: dict[str, tuple[float, float]], rel: float, abs_: float) -> Verdict:
    _check(items)
    ratios = {}
    detail = {}
    for k, (m, r) in items.items():
        err = abs(m - r)
        allow = max(rel * abs(r), abs_)
        if allow <= 0:
            raise GateError(f"{k}: zero allowance")
        ratios[k] = err / allow
        detail[k] = (m, r, m - r)
    worst = max(ratios, key=ratios.get)
    return Verdict(name, "worst |error|/max(rel*ref, abs)", ratios[worst] <= 1.0, ratios[worst], 1.0, worst, detail)


def median_gate(name: str, items: dict[str, tuple[float, float]], rel: float) -> Verdict:
    _check(items)
    errs = {}
    for k, (m, r) in items.items():
        if r == 0:
            raise GateError(f"{k}: zero reference for a relative error")
        errs[k] = abs(m - r) / abs(r)
    med = float(np.median(list(errs.values())))
    worst = max(errs, key=errs.get)
    detail = {k: (items[k][0], items[k][1], errs[k]) for k in items}
    return Verdict(name, "median |rel error|", med <= rel, med, rel, worst, detail)


def abs_gate(name: str, items: dict[str, tuple[float, float]], abs_: float) -> Verdict:
    _check(items)
    errs = {k: abs(m - r) for k, (m, r) in items.items()}
    worst = max(errs, key=errs.get)
    detail = {k: (items[k][0], items[k][1], items[k][0] - items[k][1]) for k in items}
    return Verdict(name, "worst |error|", errs[worst] <= abs_, errs[worst], abs_, worst, detail)
